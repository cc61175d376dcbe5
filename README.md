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

Every figure below comes from the schematic (the xschem leaf cells with estimated wire loads, inside the hand-written stage netlist), except the drawn op-amp's own row, which comes from its extracted layout. The stage figures come from the stage deck run alone at each corner with `tools/runblock.py` on the design of this landing (runs of 20 December 2026). The other figures come from the sign-off run of the same design in a clean clone that day, whose stage decks reached the bench's time limit, since raised. A block deck names its file in `bench/blocks/` and its record in `runs/blocks.txt`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 0 levels wrong at tt | 0 | stage deck at tt |
| function | 0 levels wrong, every corner | 0 at tt and ff_hot, 1 at ss_cold, 5 at ss_hot (unmet) | stage deck |
| residue_error | 1.5 mV after a common offset | 1.28 mV at tt, 1.91 at ff_hot, 4.76 at ss_cold, 6.48 at ss_hot (unmet) | stage deck |
| wake_time | 2 us | 0.79 us at tt; not measured at the other corners (unmet) | stage deck |
| active_power | 5 mW at tt | 3.24 mW (4.31 mW at ff_hot, no limit there) | stage deck |
| hold margin (printed, no row) | about 1 ns | 1.75 ns at tt, 1.55 at ff_hot, 1.97 at ss_hot, 2.00 at ss_cold | stage deck |
| pm_hold | at least 60 deg | 62.6 deg worst (ff_hot), with the loops closed through kb_banks | sign-off, loop bench |
| pm_amplify | at least 60 deg | 86.6 deg worst (ff_hot) | sign-off, loop bench |
| pm_common_mode | at least 45 deg | 55.2 deg worst (ff_hot) | sign-off, loop bench |
| opamp_pm_hold (own row, extracted op-amp) | at least 60 deg | 63.3 deg worst; DRC clean, LVS match | `signoff/kb_opamp.toml` |
| gain_match | 0.1% (mean and 3 sigma, 30 samples) | sample 7 void (its low level fell in code +2); the other 29 give +0.076% and -0.050% (unmet) | sign-off, mismatch bench at tt |
| offset_match | 4 mV (mean and 3 sigma, 30 samples) | sample 7 void; the other 29 give +2.64 and -2.39 mV (unmet) | sign-off, mismatch bench at tt |
| powerdown_current | 5 uA at ff_hot | 3.89 uA | sign-off, power-down bench |
| sequencer_cosim (own row) | 0 cycles | 0 at every corner | sign-off, wake-up bench |
| sequencer_bench | 0 failures | 0 | sign-off, sequencer bench in Icarus |
| flow rows | slack at least 0, derate at least 5% | setup 24.15 and 24.58 ns, hold 0.289 and 0.122 ns (slow, fast), 5% derate, 0 routing violations | sign-off, flow bench |
| model_agreement | 0.5 mV rms | the model bench is not in the sign-off run yet (unmet) | none |
| sndr, sfdr (stretch) | 58 dB, 64 dBc | printed by the mismatch bench from the model with each sample's bank figures | sign-off, mismatch bench |

The booster now regulates VBST against VRLP to 1.55 V, between 1.53 and 1.61 V in the block deck at every corner (1.632 V at the end of start-up at ff_hot), below the 1.65 V rating of the thin gate oxide. The stage converts at tt and ff_hot. Two faults of the wake-up remain. At ss_hot a residue error that alternates with the bank starts near 4 mV after READY and decays over 1.5 us (1.9 mV at ff_hot), and at ss_cold the second and third conversions after READY are off by up to 4.8 mV. Every row that is not met stands in `signoff/pending` with its figure.

The residue transfer and its error after the common offset at tt, made by `tools/plot_stage.py` from the tt stage record of this landing:

![Residue at tt](doc/residue_tt.png)

## Sign-off run time

The stage deck takes about 50 CPU-minutes at each corner with a 0.5 ns maximum step and sets the floor of the run, and the 30 mismatch samples take about 6 CPU-minutes each. The clean-clone CI run of this landing (`.ci/run`, empty HOME, 20 December 2026) took 4181 s, about 70 minutes, on the eight cores of this machine and ended SIGNOFF OPEN for `kombank` and SIGNOFF PASS for `kb_opamp`; one other stage simulation ran beside it for its first 40 minutes. The previous landing's run took 3028 s. The first sign-off run of this landing ran beside about seven other simulations, and its stage decks hit the bench's former 60-minute limit. The aim is 45 minutes with no deck over about 25 CPU-minutes, so `ci_time` stays in `signoff/pending`.

## Building and testing

The project needs the machine's EDA tools (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, Magic, Netgen, KLayout and OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a verdict of SIGNOFF PASS from `signoff run` on each configuration in `signoff/` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

There are two configurations. `signoff/kombank.toml` (kind models) judges every row of the specification on the stage's benches. `signoff/kb_opamp.toml` (kind analog) judges the drawn op-amp: DRC with the kit's KLayout deck, LVS with Netgen, and its hold margin on the extracted netlist.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the sequencer, and runs the stage bench at tt, printing its figures |
| `make test` | the test command: pytest, then `signoff run` on both configurations, then prints `signoff/pending` |
| `make block DECK=bench/blocks/X.spice NETS="cell ..." CORNER=ss_cold` | one block deck at one corner |
| `make blocks DECKS="kb_edges kb_boost"` | block decks at their corners, recorded in `runs/blocks.txt` (all decks without DECKS) |
| `make sequencer-bench` | the sequencer's self-checking testbench in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow for ihp-sg13g2, printing slack at the slow and fast corners, the derate and the routing violations |
| `make layout` | regenerates `layout/kb_opamp.mag` and the loop bench's nodesets for the extracted op-amp |
| `make layout-check` | DRC, LVS and extraction of the op-amp outside signoff, into `build/layout/check` |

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
| `layout/` | the op-amp's layout generator, the generated `.mag`, and the DRC, LVS and extraction script |
| `tests/` | pytest tests of the measurements and the flow script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | block-deck runner and recorder, the sequencer's synthesis script and netlist writer, run recorders |
| `doc/` | block interfaces, the design review table, the design notes and the datasheet |
| `runs/` | recorded results of sweeps too long for CI |
