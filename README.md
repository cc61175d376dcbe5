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

Every figure below comes from the schematic: the xschem leaf cells with estimated wire loads, inside the hand-written stage netlist. Nothing is drawn yet, so no figure comes from an extracted layout, and the model is not built. `signoff` names the sign-off run in the working tree of 20 December 2026, whose figures `tools/record_signoff.py` copied to `runs/signoff/`. A block deck names its file in `bench/blocks/` and its record in `runs/blocks.txt`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 0 levels wrong at tt | 32 of 32, unmet: the first conversion after READY is 263 mV off, and conversions 2 to 32 lie within 1.06 mV of their common offset | signoff, stage bench at tt |
| function | 0 levels wrong, every corner | 0 at ff_hot, 23 at ss_hot, 32 at tt, 31 at ss_cold with the pump not started (24 and 32 at ss_hot and ss_cold in the clean-clone CI run, which presets VBST) | signoff, stage bench |
| residue_error | 1.5 mV after a common offset | 2.2 mV at ff_hot, 254 mV at tt (1.06 mV without the first conversion), unmet | signoff, stage bench |
| wake_time | 2 us | not measured, because the residue still moves after READY | signoff, stage bench |
| active_power | 5 mW at tt | 3.21 mW (4.28 mW at ff_hot, no limit there) | signoff, stage bench |
| hold margin (printed, no row) | about 1 ns | 1.75 ns at tt, 1.58 ns at ff_hot, 2.23 ns at ss_hot | signoff, stage bench |
| edge order at CLK rise (no row) | about 1 ns | 1.38 ns at ff_hot, 1.53 ns at tt, 1.75 ns at ss_cold from the next stage's switch opening to the first phase | block deck `kb_edges` |
| pm_hold | at least 60 deg | 64.4 deg worst (ff_hot), 68.3 at tt; the planted Miller-cap fault is caught | signoff, loop bench |
| pm_amplify | at least 60 deg | 89.2 deg worst (ff_hot) | signoff, loop bench |
| pm_common_mode | at least 45 deg | 59.3 deg worst (ff_hot) | signoff, loop bench |
| A0 in amplify (printed, no row) | 80 dB in the budget | 77.0 dB worst (ss_hot) | signoff, loop bench |
| gain_match | 0.1% (mean and 3 sigma, 30 samples) | 29 samples: mean and 3 sigma +0.093% and -0.071%; sample 19 void (operating point failed), so unmet | signoff, mismatch bench at tt |
| offset_match | 4 mV (mean and 3 sigma, 30 samples) | 29 samples: mean and 3 sigma +2.54 and -2.69 mV; sample 19 void, so unmet | signoff, mismatch bench at tt |
| powerdown_current | 5 uA at ff_hot | 8.90 uA (VDDD 3.65, VCM 3.56, VDD 1.61), unmet | signoff, power-down bench at ff_hot |
| sequencer_cosim (own row) | 0 cycles | 0 at ss_cold (signoff sim), 0 at tt, ss_hot and ff_hot | wake-up bench, block runs |
| model_agreement | 0.5 mV rms | not built | none |
| sndr, sfdr (stretch) | 58 dB, 64 dBc | not built | none |
| sequencer_bench | 0 failures | 0 of 93 checks failed | sequencer bench in Icarus |
| flow rows | slack and derate | not built | none |

At CLK rise PHA now falls one gate after the clock, and every phase of the stage runs about 1.7 ns behind it, so the back end holds the residue before anything in the stage moves. The residue gain error of the first cut (2.3% at tt) is gone: at tt the conversions after the first keep every code and lie within 1.06 mV of their common offset. Two faults of the wake-up remain. The first conversion after READY is wrong, because the op-amp slews out of its park state through its first hold, and a residue error that alternates with the bank decays over the whole run (0.6 mV at tt, 2.2 mV at ff_hot, 3 to 5 mV at ss_hot after READY). Every row that is not met stands in `signoff/pending` with its figure.

The residue transfer and its error after the common offset at tt, made by `tools/plot_stage.py` from the stage record of the sign-off run:

![Residue at tt](doc/residue_tt.png)

## Sign-off run time

The CI run on a clean clone of 20 December 2026 (`.ci/run`, empty HOME) took 3028 s, about 50 minutes, on the eight cores of this machine and ended SIGNOFF OPEN. The sign-off run in the working tree the same day took 61 minutes with two other simulations beside it. The stage deck takes about 40 CPU-minutes at each corner with a 0.5 ns maximum step, so it sets the floor, and the 30 mismatch samples take about 4 CPU-minutes each. The aim is 45 minutes with no deck over about 25 CPU-minutes, so `ci_time` stays in `signoff/pending`.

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
