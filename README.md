# kombank

kombank is the first stage of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2, built as a hard macro for the receive path of a single-pair industrial Ethernet PHY. It samples a 1 Vpp differential line signal, resolves 2.5 bits with six comparators and hands a residue amplified by four to the back end. The sample-and-hold and the first MDAC are merged: two capacitor banks take turns, each sampling the line for a whole clock period on bootstrapped switches while the one shared op-amp first holds and then amplifies the other bank's sample. Each bank runs at 10 MS/s and there is no extra reset phase. The main figure is the gain matching between the two banks.

```
 VINP/N --[kb_bootsw]--+-- bank X (CS 4u, CF 4u per side) --+-- path X --+
                       +-- bank Y (CS 4u, CF 4u per side) --+-- path Y --+-- kb_opamp --+-- VOUTP/N
 VREFP/N, VCM, VCMI ---+        kb_banks                     extra path --+              |
 VRLP/N -- kb_ladder -- 6 x kb_comp <------------------------------------------------------+
 kb_comp rails -- kb_dacdrv --> kb_boost (VDD-level cells) --> bank DAC switches;  D[5:0], BANK, PHA --> back end
 CLK -- kb_phases --> kb_boost (VBST against VRLP) --> switch phases;  EN -- kb_wakeup --> RUN, READY
```

The circuit runs from 1.14 to 1.26 V over -40 to 85 C on sg13_lv devices. References, the bias current and the 20 MHz clock come from outside.

## Ports

| Pin | Direction | Use |
|---|---|---|
| VINP, VINN | in | line input, ±0.5 V differential around 0.6 V |
| VOUTP, VOUTN | out | hold and residue output |
| VREFP, VREFN | in | 0.85 V and 0.35 V, DAC charge only |
| VRLP, VRLN | in | the same voltages for the threshold ladder |
| VCM, VCMI | in | 0.6 V output and bottom-plate common mode, and 0.5 V summing-node reset and op-amp input common mode |
| IBIAS | in | 20 µA at 27 C, PTAT, sunk by the macro and opened in power-down |
| CLK | in | 20 MHz, 50% duty |
| EN | in | enable, asynchronous; low is power-down. EN must be low while VDD and VDDD come up and stay low until VBST has settled at VDD through the park device, as after any power-down; the wake-up figures start from that state |
| READY | out | the wake-up count is done. If EN is high during the supply ramp or rises right after it, READY can rise before the residue is valid |
| D[5:0] | out | thermometer code of the six comparators, valid while PHA is high |
| BANK, PHA | out | the bank whose code and residue are out, and the back end's sampling phase |
| VDD, VDDD, VSS | supply | analog, logic and common ground |

## Results

Every bench of the sign-off run now simulates the drawn op-amp and banks from their extracted layouts (Magic's extraction with each drawn transistor's fingers merged, `layout/merge_fingers.py`, built by `make build`); every other block is its schematic (the xschem leaf cells with estimated wire loads, inside the hand-written stage netlist). The figures below come from the clean-clone sign-off run of commit 36da625 (24 December 2026), recorded in `runs/signoff/` by `tools/record_signoff.py`; its time is below. Block decks are recorded in `runs/blocks.txt` and the crossed corners in `runs/crossed.txt`; `runs/mismatch_tt.txt` holds the 30 mismatch samples of the schematic core from `make mismatch`.

On the drawn core the stage misses residue_error at every corner, so wake_time is not measured, and function fails at ff_hot. The layout now keeps every summing node, first-stage output, output and net of the common-mode loop between grounded shields with mirrored neighbours, which removed the banks' offset split (3.0 and 1.2 mV from the banks and the op-amp, now 0.1 to 0.3 mV in `bench/blocks/kb_core_split.spice`) and most of the common-mode error at the comparators' decision. The error left is about -4.9 mV per volt of input at tt, half of it from the hold, and a block deck traces it to the capacitance on the op-amp's tail-steering and cascode-gate control lines. At ff_hot that error puts one residue 4.19 mV off, past the one input LSB that the function count allows, so function fails there too. READY now rises four periods after the op-amp leaves park, once the output common mode at the comparators' decision has settled: with READY one period after it, the first residue taken with READY high was decided 46 mV below VCM at ff_hot and coded +0.396 V as +2, which the ready deck (`bench/stage_ready.spice`, row function_ready) shows on the previous design. In steady state the common mode at the decision still sits about 30 mV below VCM at ff_hot, which leaves the outer thresholds 49.5 to 59.5 mV out of 62.5 mV of redundancy. These rows stand in `signoff/pending` with their figures, and `doc/design_notes.rst` gives the runs.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 0 levels wrong at tt | 0 | stage deck at tt |
| function | 0 levels wrong, every corner | 0 at tt, ss_cold and ss_hot, 1 at ff_hot (unmet; a residue 4.19 mV off after the common offset, every code within one step) | stage deck |
| function_ready (own row) | 0 levels wrong at ff_hot from READY on, levels 59.5 to 83.5 mV outside the outer thresholds | 0 of 18; common mode 30.0 mV below VCM at the first decision (1 wrong on the previous design) | `bench/stage_ready.spice` |
| residue_error | 1.5 mV after a common offset | 3.19 mV at tt, 2.64 at ss_cold, 2.00 at ss_hot, 4.19 at ff_hot (unmet; 0.49 to 0.74 mV on the schematic core) | stage deck |
| wake_time | 2 us | not measured, no residue stays within 1.5 mV (unmet; 0.74 to 0.79 us on the schematic core) | stage deck |
| active_power | 5 mW at tt | 4.28 mW (5.73 mW at ff_hot, no limit there) | stage deck |
| boost_max (own row) | 1.65 V | 1.623 V at tt, 1.597 at ss_cold, 1.598 at ss_hot, 1.608 at ff_hot, above the 1.6 V at which the kit's model cards rate sg13_lv devices at tt and ff_hot | stage deck |
| hold margin, common mode at the decision (printed, no rows) | about 1 ns | 1.85 ns at tt, 2.12 at ss_cold, 2.48 at ss_hot, 1.65 at ff_hot; common mode -6.2, +19.0, +26.5 and -30.7 mV from VCM | stage deck |
| pm_hold | at least 60 deg | 66.5 deg worst (ff_hot), the next stage's switch open in hold | loop bench |
| pm_amplify | at least 60 deg | 85.8 deg worst (ff_hot) | loop bench |
| pm_common_mode | at least 45 deg | 61.4 deg worst (ff_hot) | loop bench |
| opamp_a0 (own row) | at least 80 dB over +-0.5 V | 72.8 dB at ss_hot, 73.0 at ff_hot, 80.7 at ss_cold (unmet) | `bench/opamp_dc.spice` |
| vbcreg_pm_low, vbcreg_pm_high (own rows) | at least 60 deg | 86.0 and 81.6 deg worst; the regulator's schematic against the drawn op-amp's references | `bench/vbcreg.spice` |
| vbcreg_startup (own row) | 450 ns | 276 to 333 ns | `bench/vbcreg.spice` |
| vbc_dip, pair_headroom (own rows) | 10 mV, at least 200 mV | 6.7 to 7.9 mV; 248 mV at ss_hot | switched op-amp deck |
| opamp_pm_hold (own row, extracted op-amp) | at least 60 deg | 63.7 deg worst (ff_hot); DRC clean, LVS match | `signoff/kb_opamp.toml` |
| banks_pm_hold (own row, extracted banks) | at least 60 deg | 64.8 deg worst (ff_hot); DRC clean, LVS match, layout fault caught | `signoff/kb_banks.toml` |
| gain_match | 0.1% (mean and 3 sigma, 30 samples) | +0.093% and -0.081% over 30 samples (+0.069% and -0.063% on the schematic core, `runs/mismatch_tt.txt`) | mismatch bench at tt |
| offset_match | 4 mV (mean and 3 sigma, 30 samples) | +3.33 and -3.01 mV | mismatch bench at tt |
| powerdown_current | 5 uA at ff_hot | 4.33 uA (VDD 2.14, VDDD 1.16, VCMI 0.99) | power-down deck at ff_hot |
| sequencer_cosim (own row) | 0 cycles | 0 at every corner | wake-up bench |
| sequencer_bench | 0 failures | 0 | sequencer bench in Icarus |
| flow rows | slack at least 0, derate at least 5% | setup 24.15 and 24.58 ns, hold 0.289 and 0.122 ns (slow, fast), 5% derate, 0 routing violations | flow bench |
| model_agreement | 0.5 mV rms | 1.54 mV at tt, 1.14 at ss_cold, 1.06 at ss_hot, 318 mV at ff_hot (unmet; 0.043 to 0.077 mV on the schematic core) | model bench |
| sndr, sfdr (stretch) | 58 dB, 64 dBc | 60.4 dB and 69.8 dBc worst (60.6 dB and 72.6 dBc on the schematic core) | mismatch bench, model with each sample's bank figures |
| noise (estimate, no row) | about 80 uV in the plan | 91.7 uV rms input-referred at tt, 96.9 at ss_hot | `kb_stage_noise` block deck, `.noise` |

The op-amp now settles at every corner. Its cascode bias vbc comes from a regulator (kb_vbcreg) with about 100 pF of decoupling, so the switched cascode gates no longer pull it down, and VCMI is 0.50 V, which gives the input pair 0.21 V of Vds at ss_hot in operation. The second stage carries 1.5 times its former current, so the hold slews out of a full-scale residue of the other sign at ss_cold, and a smaller Miller capacitor with a smaller nulling resistor removes a slow pole-zero pair from amplify. The op-amp's DC gain stays under 80 dB over the swing at the hot corners after three attempts; the residue error above includes it. The bank matching seemed worse than in the previous landing (+0.86% and -0.56% of gain difference against +0.079% and -0.070%), but the mismatch bench's hand-typed settled-state preset was the cause: it came from the previous op-amp, and at its release the op-amp's X path went idle with its pair's source and drains far from their settled values and up to 63 mV apart, a charge that entered bank X's first hold when the path switched on and, with each sample's pair mismatch, spoiled that conversion by up to 3.5 mV. The preset is now generated from a wake-up of the current netlists (`make settled-state`, which a change to any netlist calls for again), every sample finds its operating point, and the bench uses the default solver, since KLU stopped one sample on a near-balanced decision of the booster's regulation comparator. The gain difference now follows the capacitor ratios alone (correlated 0.985 with them, 0.0039% sigma added by the circuit, from an operating-point run that prints each sample's bank capacitances, not recorded in `runs/`). `doc/design_notes.rst` gives each failure on the way, and every row that is not met stands in `signoff/pending` with its figure.

The residue transfer and its error after the common offset at tt, made by `tools/plot_stage.py` from the tt stage record:

![Residue at tt](doc/residue_tt.png)

## Sign-off run time

The stage deck sets the floor of the run, with a 0.4 ns maximum step. With the drawn op-amp and banks in every bench, the four stage decks took 23 to 27 minutes each in the last clean-clone run, running side by side with the other benches, about what the schematic took, because the merged extraction keeps one instance for each schematic device. The clean-clone CI run of commit 36da625 (`.ci/run` in a fresh clone, empty HOME, 24 December 2026, nothing else running) printed `CI time: 4651 s on 8 cores`, 78 minutes, which misses the 70 minutes aimed at once the stage rows run on the extracted core (and stays within the 120 minutes that CI allows); the spec check took 3000 s, against 2167 s before, because the mismatch bench now steps at 0.4 ns and the ready deck (about 18 CPU-minutes at ff_hot) runs beside the stage decks. It judged `kombank` SIGNOFF OPEN (23 of 28 spec items passed; the other five and the model's planted fault stand in `signoff/pending`) and `kb_opamp` and `kb_banks` SIGNOFF PASS. The model bench and its planted fault add about 26 CPU-minutes each over the four corners.

## Building and testing

The project needs the machine's EDA tools (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a verdict of SIGNOFF PASS from `signoff run` on each configuration in `signoff/` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

There are three configurations. `signoff/kombank.toml` (kind models) judges every row of the specification on the stage's benches. `signoff/kb_opamp.toml` and `signoff/kb_banks.toml` (kind analog) judge the drawn op-amp and the drawn capacitor banks: DRC with the kit's KLayout decks, LVS with Netgen, and one hold-margin row each on the extracted netlist of that block, with the other block as its schematic. `kb_banks.toml` also holds the planted layout fault (a dummy unit left floating, caught by LVS).

| Command | What it does |
|---|---|
| `make` | builds the netlists and the sequencer, and runs the stage bench at tt, printing its figures |
| `make test` | the test command: pytest, then `signoff run` on each configuration, then prints `signoff/pending` |
| `make block DECK=bench/blocks/X.spice NETS="cell ..." CORNER=ss_cold` | one block deck at one corner |
| `make blocks DECKS="kb_edges kb_boost"` | block decks at their corners, recorded in `runs/blocks.txt` (all decks without DECKS) |
| `make sequencer-bench` | the sequencer's self-checking testbench in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow for ihp-sg13g2, printing slack at the slow and fast corners, the derate and the routing violations |
| `make layout` | regenerates `layout/kb_opamp.mag`, `layout/kb_banks.mag` and the loop bench's nodesets for the extracted op-amp; `make build` then extracts both (`build/layout/kb_opamp_sim.spice`, `build/layout/kb_banks_sim.spice`), the netlists that every bench simulates |
| `make blocks DECKS=kb_core_split` | both banks converting one level on the extracted op-amp and banks, at tt, ss_hot and ff_hot: each bank's residue error and their difference |
| `make layout-check` | DRC, LVS and extraction of both drawn blocks outside signoff, into `build/layout/` |
| `make layout-plots` | the layout pictures in `doc/`, with `$PYTHON_EXE` (Python with the klayout module) |
| `make model-params` | the model's parameter file of each corner from its block decks, into `model/params/` |
| `make model-sndr` | SNDR, SFDR and the interleaving image of the model at each corner |
| `make blocks DECKS=kb_stage_noise` | the noise estimate of the stage in hold and amplify at tt and ss_hot, recorded in `runs/blocks.txt` |
| `make blocks DECKS=kb_opamp_switched` | the op-amp switched as in the stage with both banks, at every corner: residue and hold errors, the last 5 ns of amplify, vbc's step and the pair's Vds |
| `make settled-state` | writes `bench/settled_state.spice`, the settled-state preset (.ic of every node) that the mismatch bench and the model sweep include, from a tt wake-up of the netlists (about 10 CPU-minutes); run it after any change to a netlist, since a test fails while the netlists it records differ |
| `make mismatch JOBS=3` | the mismatch bench's 30 samples at tt through `signoff sim` on JOBS cores, recorded in `runs/mismatch_tt.txt` with the statistics of gain_match and offset_match, the samples without figures and the CPU time |
| `make crossed` | each block's shortest deck at the crossed corners of `bench/crossed_corners.toml` (ss at -40 C with bcs passives, ff at 85 C and 1.14 V, ff at 85 C with wcs passives), recorded in `runs/crossed.txt` |

The files under `signoff/*.limits.toml` are the specification's locked limits and are never edited. `tools/record_signoff.py` copies the figures of the last sign-off run into `runs/signoff/`, and `tools/compare_tolerance.py` writes `runs/tolerance.txt` from two stage records.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `stage/` | the stage netlist and the d_cosim wrapper of the sequencer's RTL |
| `rtl/` | the wake-up sequencer |
| `bench/` | ngspice decks run by signoff, the generated settled-state preset, the sequencer testbench, and block decks in `bench/blocks/` |
| `measure/` | the Python measurements run after each deck |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script that reads its reports |
| `layout/` | the layout generators of the op-amp and the banks, the generated `.mag` files, and the DRC, LVS and extraction script |
| `tests/` | pytest tests of the measurements and the flow script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | block-deck runner and recorder, the sequencer's synthesis script and netlist writer, the settled-state generator, run recorders |
| `doc/` | block interfaces, the design review table, the design notes and the datasheet |
| `runs/` | recorded results of sweeps too long for CI |
