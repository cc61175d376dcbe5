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

Figures come from the schematic (xschem leaf cells with estimated wire loads, the hand-written stage netlist) unless a row says otherwise. Each names the run that made it.

| Row | Limit | Corner | Figure | Source and run |
|---|---|---|---|---|
| function_tt | 0 levels wrong | tt | to be filled | schematic, `signoff run` |

The CI run's time on this machine is recorded below once measured.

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
