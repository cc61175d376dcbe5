# Stage model

`kb_stage.sv` is a real-number model of the stage for Icarus (`iverilog -g2012`). It converts once per CLK period, in the same order as the transistors: at a CLK rise the sampling bank takes the line and the op-amp holds it, at the CLK fall the comparators decide on the held value and the bank amplifies its residue, and PHA falls at the next rise. The RTL of `kb_wakeup` runs inside it, so the model converts nothing until READY. A bank's equations are those of its charge:

- hold: `held = CS/CF * vin / (1 + 1/T_hold)`, with CF = CF1 + CF2 + CF3 + CF4;
- summing node left on CS: `beta_hold * (held - CS/CF * vin)`, which is how an unsettled hold reaches the residue;
- amplify: `residue = (CS/CF1 * (vin + node) - sum(CFi/CF1 * D_i * vref)) / (1 + 1/T_amp)`, with D_i = +1, 0 or -1 for the units CF2 to CF4 as the code sets them;
- each phase settles exponentially from where the output stood, with the time constant 1/(2π f) of its settling rate f, for the shorter of the two banks' windows;
- comparator k trips where the held value passes its ladder tap difference plus its own offset, both taken at the op-amp's output common mode.

The input-referred offset of each bank is added to the line. Every capacitor and offset is the bank's own, so the mismatch post can give each sample's bank gain and offset differences to the model. The DAC decode is ideal, and so are the sampling switches.

## Parameters

One file per corner in `params/`, one `name value` pair per line in SI units, written by `make model-params` (`python3 -m model.corners`) from five block decks in `bench/blocks_model/`. The model reads the file named by `+params=FILE` at time zero and stops on a missing name or an unreadable line.

| Name | Meaning | Deck |
|---|---|---|
| `cs_x`, `cs_y` | CS / CF1 of each bank | `units.spice` (ac current into each summing node) |
| `unit1_x` .. `unit3_y` | CF2, CF3, CF4 over CF1, the DAC units | `units.spice` |
| `offset_x`, `offset_y` | input-referred bank offset (zero at a corner) | mismatch bench |
| `beta_hold` | feedback factor in hold, summing node over output | `loop.spice` |
| `loop_hold`, `loop_amp` | DC loop gain in hold and amplify, op-amp at its static point | `loop.spice` (at 1 kHz) |
| `ugf_hold`, `ugf_amp` | settling rate in hold and amplify, 1/(2π τ) of the switched op-amp's tail | `settling.spice`, fitted by `settling.py` |
| `time_hold`, `time_amp` | settling window, hld rise to hcs fall and amp rise to CLK rise | `windows.spice` (kb_phases) |
| `vref` | VREFP - VREFN at the DAC units | the benches' references |
| `ladder1` .. `ladder6` | tap difference seen by each comparator | `thresholds.spice` |
| `comp_offset1` .. `comp_offset6` | trip point less tap difference, at the output common mode of `loop.spice` | `thresholds.spice` |

The settling deck runs kb_opamp with both banks, their bootstrapped switches and the next stage's load, with the tails, cascode gates and CMFB switched by bench sources at the edges of kb_phases at tt. Bank X converts with code -3 and bank Y with code +3 over six judged cycles, which gives amplify steps of 0.07 to 0.58 V and hold steps of 0.1 to 0.68 V. `settling.py` reads a time constant τ from each window, and the median over the twelve windows of a phase sets its rate:

- amplify: the output approaches its end without overshoot once it has slewed, and `a + b exp(-t/τ)` is fitted to it from 8 ns after the DAC switches close. The remaining error at the end of the window (about 0.1% of the step at ss_hot) is measured against the fitted asymptote.
- hold: the output slews, overshoots and rings, so τ is the time that the envelope of its error takes to fall from 1% to 0.03% of its largest excursion, over ln(33). The hold ends within a few tens of µV, and the rate only has to show that, so its spread from window to window (27 to 111% over the corners) does not matter. The amplify tails agree within 3%.

## Benches

`python3 -m model.bench` is the command bench `model` of `signoff/kombank.toml`. At its corner it runs the five block decks, writes the parameters, runs the settling deck once more with the op-amp's phase inputs held in bank X's amplify state, runs `bench/model_sweep.spice` (the stage awake from the settled state of the mismatch bench, one level in each code, one conversion each, banks alternating) and drives the model with the inputs that the transistors sampled. It takes about 7 CPU-minutes at a corner and prints:

| Figure | Meaning |
|---|---|
| `residue_rms_mv` | rms difference of the residues after one common offset, over every conversion but the first (model_agreement) |
| `residue_max_mv`, `common_offset_mv` | largest difference after the offset, and the offset |
| `held_rms_mv` | the same against the value the next stage holds (see below) |
| `code_mismatches`, `conversions` | conversions whose code differs, and the number compared |
| `ugf_hold_mhz`, `ugf_amp_mhz` | settling rates of the switched op-amp, as in the parameter file |
| `tau_hold_spread_pct`, `tau_amp_spread_pct` | spread of τ over the windows, against its median |
| `ugf_amp_held_mhz` | amplify rate with the op-amp held in its amplify state |
| `loop_crossover_hold_mhz`, `loop_crossover_amp_mhz` | loop deck crossovers at the static point |
| `cpu_minutes` | CPU time of the simulations |

The transistor residue is the stage output at the instant the next stage's top plates open. The value that the next stage then holds differs from it by about -0.3% of the residue at tt, which the model does not contain, so it is compared apart.

`python3 -m model.sndr` prints SNDR, SFDR and the fs/2 - fin image of each parameter file for a 2 MHz coherent sine at -1 dBFS, 4096 points, with an ideal 8-bit back end, DC and fs/2 bins left out. `--gain-diff-pct` and `--offset-diff-mv` add bank differences. The mismatch post runs the same with each sample's figures on `params/tt.txt`.
