# kombank

kombank is the first stage of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2, built as a hard macro for the receive path of a single-pair industrial Ethernet PHY. It samples a 1 Vpp differential line signal, resolves 2.5 bits with six comparators and hands a residue amplified by four to the back end. The sample-and-hold and the first MDAC are merged: two capacitor banks take turns, each sampling the line for a whole clock period on bootstrapped switches while the one shared op-amp first holds and then amplifies the other bank's sample. Each bank runs at 10 MS/s and there is no extra reset phase. The main figure is the gain matching between the two banks.

```
 VINP/N --[kb_bootsw]--+-- bank X (CS 4u, CF 4u per side) --+-- path X --+
                       +-- bank Y (CS 4u, CF 4u per side) --+-- path Y --+-- kb_opamp --+-- VOUTP/N
 VREFP/N, VCM, VCMI ---+        kb_banks                     extra path --+              |
 VRLP/N -- kb_ladder -- 6 x kb_comp <------------------------------------------------------+
 kb_comp rails -- kb_dacdrv --> kb_boost --> bank DAC switches;  D[5:0], BANK, PHA --> back end
 CLK -- kb_phases --> kb_boost --> switch phases;  EN -- kb_wakeup --> RUN, READY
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

Every figure below comes from the schematic: the xschem leaf cells with estimated wire loads, inside the hand-written stage netlist. Nothing is drawn yet, so no figure comes from an extracted layout, and the model is not built. Each figure names its run: `signoff` is the sign-off run in the working tree, whose bench outputs are copied to `runs/signoff/`, and a block deck names its file in `bench/blocks/` and its record in `runs/blocks.txt`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 0 levels wrong at tt | 14 of 32, unmet: every code is right, the residue gain is 2.3% high | signoff, stage bench at tt (`runs/signoff/stage_tt.txt`) |
| function | 0 levels wrong, every corner | 14 at tt, 6 at ss_hot, 6 at ff_hot; ss_cold was still running when recorded | signoff, stage bench |
| residue_error | 1.5 mV after a common offset | 9.78 mV at tt, 7.48 mV at ss_hot, 6.77 mV at ff_hot, unmet | signoff, stage bench |
| wake_time | 2 us | not measured, because no residue stays within 1.5 mV | signoff, stage bench |
| active_power | 5 mW at tt | 3.23 mW (4.32 mW at ff_hot, no limit there) | signoff, stage bench |
| pm_hold | at least 60 deg | 64.4 deg worst (ff_hot), 68.3 at tt | signoff, loop bench |
| pm_amplify | at least 60 deg | 89.2 deg worst (ff_hot) | signoff, loop bench |
| pm_common_mode | at least 45 deg | 59.3 deg worst (ff_hot) | signoff, loop bench |
| A0 in amplify (printed, no row) | 80 dB in the budget | 77.0 dB worst (ss_hot) | signoff, loop bench |
| gain_match | 0.1% (mean and 3 sigma, 30 samples) | single samples from -0.46% to +0.43%, unmet | signoff, mismatch bench at tt |
| offset_match | 4 mV (mean and 3 sigma, 30 samples) | single samples up to -2.07 mV; some samples stop (time reversal in the co-simulation), unmet | signoff, mismatch bench at tt |
| powerdown_current | 5 uA at ff_hot | 8.6 uA (VCM 3.56, VDDD 3.43, VDD 1.54), unmet | block-deck run of `bench/powerdown.spice` at ff_hot through `tools/runblock.py`, made before the early CS phase and with EN falling at 1 us |
| model_agreement | 0.5 mV rms | not built | none |
| sndr, sfdr (stretch) | 58 dB, 64 dBc | not built | none |
| sequencer_bench | 0 failures | 0 of 81 checks failed | signoff, sequencer bench in Icarus |
| flow rows | slack and derate | not built | none |

The residue transfer and its error after the common offset at tt:

![Residue at tt](doc/residue_tt.png)

The figure was made by `tools/plot_stage.py` from the stage record of the sign-off run. The stage converts every level into the right code, but the residue is 2.3% larger than four times the input. The amplify output itself settles to within 0.3 mV of the ideal residue, but about 0.5 ns after CLK rise, before PHA has fallen at the pin, the output starts to move, and the back end samples the moved residue. The timing points at the DAC switches opening (see the design notes). Every row that is not met stands in `signoff/pending` with its figure.

The sign-off run in the working tree had run for about 65 minutes when these figures were recorded, with the stage bench finished at tt, ss_hot and ff_hot and 12 of the 30 mismatch samples done or stopped. From those rates the whole run takes about 95 minutes on the eight cores of this machine, against an aim of 30: the stage bench takes about 65 CPU-minutes at each corner and each mismatch sample about 12. A clean clone was checked through its build, pytest, lock and sequencer steps only; the full `.ci/run` on a clean clone was not run to its end in this session.

## Building and testing

The project needs the machine's EDA tools (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. Only a verdict of SIGNOFF PASS from `signoff run signoff/kombank.toml` is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the netlists and the sequencer, and runs the stage bench at tt, printing its figures |
| `make test` | the test command: pytest on the measurements, then `signoff run signoff/kombank.toml`, then prints `signoff/pending` |
| `make block DECK=bench/blocks/X.spice NETS="cell ..." CORNER=ss_cold` | one block deck at one corner |
| `make sequencer-bench` | the sequencer's self-checking testbench in Icarus |

The files under `signoff/*.limits.toml` are the specification's locked limits and are never edited.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one schematic and symbol each |
| `stage/` | the stage netlist and the co-simulated sequencer wrapper |
| `rtl/` | the wake-up sequencer |
| `bench/` | ngspice decks run by signoff, the sequencer testbench, and block decks in `bench/blocks/` |
| `measure/` | the Python measurements run after each deck |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | block-deck runner, the sequencer's synthesis script and netlist writer |
| `doc/` | block interfaces, the design review table and the design notes |
| `runs/` | recorded results of sweeps too long for CI |
