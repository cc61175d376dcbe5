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
| VCM, VCMI | in | 0.6 V output and bottom-plate common mode, and 0.6 V summing-node reset and op-amp input common mode |
| IBIAS | in | 20 µA at 27 C, PTAT, sunk by the macro and opened in power-down |
| CLK | in | 20 MHz, 50% duty |
| EN | in | enable, asynchronous; low is power-down |
| READY | out | the wake-up count is done |
| D[5:0] | out | thermometer code of the six comparators, valid while PHA is high |
| BANK, PHA | out | the bank whose code and residue are out, and the back end's sampling phase |
| VDD, VDDD, VSS | supply | analog, logic and common ground |

## Results

Every figure below comes from the schematic (the xschem leaf cells with estimated wire loads, inside the hand-written stage netlist), except the rows of the drawn op-amp and banks, which come from their extracted layouts with the other block as its schematic. The stage, loop, mismatch, power-down, sequencer and flow figures come from the clean-clone sign-off run of this landing (20 December 2026), recorded in `runs/signoff/` by `tools/record_signoff.py`. A block deck names its file in `bench/blocks/` and its record in `runs/blocks.txt`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 0 levels wrong at tt | 0 | sign-off, stage deck at tt |
| function | 0 levels wrong, every corner | 0 at tt and ff_hot, 1 at ss_cold, 5 at ss_hot (unmet) | sign-off, stage deck |
| residue_error | 1.5 mV after a common offset | 1.28 mV at tt, 1.91 at ff_hot, 4.76 at ss_cold, 6.48 at ss_hot (unmet) | sign-off, stage deck |
| wake_time | 2 us | 0.79 us at tt; not measured at the other corners (unmet) | sign-off, stage deck |
| active_power | 5 mW at tt | 3.24 mW (4.31 mW at ff_hot, no limit there) | sign-off, stage deck |
| hold margin (printed, no row) | about 1 ns | 1.75 ns at tt, 1.55 at ff_hot, 1.97 at ss_hot, 2.00 at ss_cold | sign-off, stage deck |
| pm_hold | at least 60 deg | 62.6 deg worst (ff_hot), with the loops closed through kb_banks | sign-off, loop bench |
| pm_amplify | at least 60 deg | 86.6 deg worst (ff_hot) | sign-off, loop bench |
| pm_common_mode | at least 45 deg | 55.2 deg worst (ff_hot) | sign-off, loop bench |
| opamp_pm_hold (own row, extracted op-amp) | at least 60 deg | 63.3 deg worst; DRC clean, LVS match | `signoff/kb_opamp.toml` |
| banks_pm_hold (own row, extracted banks) | at least 60 deg | 62.2 deg worst (ff_hot); DRC clean, LVS match, layout fault caught | `signoff/kb_banks.toml` |
| gain_match | 0.1% (mean and 3 sigma, 30 samples) | +0.079% and -0.070% (mean and 3 sigma), all 30 samples | sign-off, mismatch bench at tt |
| offset_match | 4 mV (mean and 3 sigma, 30 samples) | +2.05 and -1.74 mV, all 30 samples | sign-off, mismatch bench at tt |
| powerdown_current | 5 uA at ff_hot | 3.89 uA | sign-off, power-down bench |
| sequencer_cosim (own row) | 0 cycles | 0 at every corner | sign-off, wake-up bench |
| sequencer_bench | 0 failures | 0 | sign-off, sequencer bench in Icarus |
| flow rows | slack at least 0, derate at least 5% | setup 24.15 and 24.58 ns, hold 0.289 and 0.122 ns (slow, fast), 5% derate, 0 routing violations | sign-off, flow bench |
| model_agreement | 0.5 mV rms | the model bench is not in the sign-off run yet (unmet) | none |
| sndr, sfdr (stretch) | 58 dB, 64 dBc | 60.5 dB and 70.8 dBc worst (sample 8) | sign-off, mismatch bench, model with each sample's bank figures |
| noise (estimate, no row) | about 80 uV in the plan | 86.8 uV rms input-referred at tt, 92.2 at ss_hot | `kb_stage_noise` block deck, `.noise` |

The stage converts at tt and ff_hot. At ss_cold and ss_hot, and at ff_hot by its residue error, the amplify output is still moving when the back end samples it: fitted over the end of each amplify in the sign-off records, its settling time constant is 2.7 ns at tt, 3.3 at ss_cold, 4.15 at ss_hot and 2.3 at ff_hot, and the test line alternates the residue's sign with the bank, which made it look like a bank-alternating error. The cascode gates of the op-amp's paths are switched at every bank change and draw more charge from their bias than it supplies. A first attempt at a fix (gates kept on their bias, 1.5 times the amplify current) settled in 2.5 ns at ss_hot but overshot at each hold start and converted worse, so it did not land (see `doc/design_notes.rst`). Every row that is not met stands in `signoff/pending` with its figure. `doc/datasheet.rst` gives the figures by corner.

The residue transfer and its error after the common offset at tt, made by `tools/plot_stage.py` from the tt stage record:

![Residue at tt](doc/residue_tt.png)

## Sign-off run time

The stage deck takes about 50 CPU-minutes at each corner with a 0.5 ns maximum step and sets the floor of the run, and the 30 mismatch samples take about 7 CPU-minutes each. Device evaluation in the logic edges after each CLK edge takes about 90% of that time (see the design notes). The clean-clone CI run of this landing (`.ci/run`, empty HOME, 20 December 2026) took 3348 s, about 56 minutes, on the eight cores of this machine with nothing else running, and ended SIGNOFF OPEN for `kombank` and SIGNOFF PASS for `kb_opamp` and `kb_banks`. The previous landing's run took 4181 s with one other simulation beside it. The aim is 45 minutes with no deck over about 25 CPU-minutes, so `ci_time` stays in `signoff/pending`.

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
| `make layout` | regenerates `layout/kb_opamp.mag`, `layout/kb_banks.mag` and the loop bench's nodesets for the extracted op-amp |
| `make layout-check` | DRC, LVS and extraction of both drawn blocks outside signoff, into `build/layout/` |
| `make layout-plots` | the layout pictures in `doc/`, with `$PYTHON_EXE` (Python with the klayout module) |
| `make blocks DECKS=kb_stage_noise` | the noise estimate of the stage in hold and amplify at tt and ss_hot, recorded in `runs/blocks.txt` |

The files under `signoff/*.limits.toml` are the specification's locked limits and are never edited. `tools/record_signoff.py` copies the figures of the last sign-off run into `runs/signoff/`, and `tools/compare_tolerance.py` writes `runs/tolerance.txt` from two stage records.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `stage/` | the stage netlist and the d_cosim wrapper of the sequencer's RTL |
| `rtl/` | the wake-up sequencer |
| `bench/` | ngspice decks run by signoff, the sequencer testbench, and block decks in `bench/blocks/` |
| `measure/` | the Python measurements run after each deck |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints and the script that reads its reports |
| `layout/` | the layout generators of the op-amp and the banks, the generated `.mag` files, and the DRC, LVS and extraction script |
| `tests/` | pytest tests of the measurements and the flow script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | block-deck runner and recorder, the sequencer's synthesis script and netlist writer, run recorders |
| `doc/` | block interfaces, the design review table, the design notes and the datasheet |
| `runs/` | recorded results of sweeps too long for CI |
