"""Synthetic bench records with known answers, written as ngspice's wrdata would write them."""
import pathlib

import numpy as np

CASES = pathlib.Path(__file__).parent / "cases" / "generated"
PERIOD = 50e-9
STEP = 0.1e-9
VDDD = 1.2


def write(name, vectors):
    CASES.mkdir(parents=True, exist_ok=True)
    path = CASES / name
    names = list(vectors)
    table = np.column_stack([vectors[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, table, fmt="%.9e")
    return path


def stage_record(levels, residues, codes, banks, enable_at=100e-9, first_conversion=4, energy_slope=0.0,
                 pha_rise_value=None, kick=0.0, open_after=0.5e-9, move_after=None, held_gain=0.0,
                 late_steps=None, step_before=3e-9, boost_peaks=(), cm_steps=()):
    """Conversion k reads levels[k] at clock rise (first_conversion + k) and puts out residues[k] and
    codes[k] while PHA is high, until just after clock rise (first_conversion + k + 1). The next
    stage's top plates open open_after that CLK rise, and the output leaves the residue move_after[k]
    after it (1.3 ns for all by default), by 0.1 V plus kick. Before step_before ahead of the CLK
    rise the output sits late_steps[k] below the residue. Across its capacitors the next stage
    holds the residue times (1 + held_gain). VBST sits at 1.55 V with a 1 ns pulse to each
    (time, value) of boost_peaks. The output common mode sits at VCM (0.6 V) and moves by each
    (time, step) of cm_steps for 2 ns from that time."""
    count = len(levels)
    stop = (first_conversion + count + 2) * PERIOD
    time = np.arange(0, stop, STEP)
    phase = np.mod(time, PERIOD)
    edge = np.floor(time / PERIOD).astype(int)   # index of the last clock rise

    clock = np.where(phase < PERIOD / 2, VDDD, 0.0)
    enable = np.where(time >= enable_at, VDDD, 0.0)

    # input staircase: level k is held across clock rise first_conversion + k
    vin = np.zeros_like(time)
    for k, level in enumerate(levels):
        held = (time >= (first_conversion + k - 1) * PERIOD + 2e-9) & (time < (first_conversion + k) * PERIOD + 2e-9)
        vin[held] = level

    pha = np.zeros_like(time)
    vout = np.zeros_like(time)
    vnext = np.zeros_like(time)
    gate = np.zeros_like(time)
    if move_after is None:
        move_after = np.full(count, 1.3e-9)
    if late_steps is None:
        late_steps = np.zeros(count)
    bank = np.zeros_like(time)
    bits = np.zeros((6, len(time)))
    for k in range(count):
        start = (first_conversion + k) * PERIOD + 27e-9
        stop_k = (first_conversion + k + 1) * PERIOD + 0.3e-9
        window = (time >= start) & (time < stop_k)
        pha[window] = VDDD
        rise = (first_conversion + k + 1) * PERIOD
        moved = rise + move_after[k]
        vout[(time >= start) & (time < moved)] = residues[k]
        vout[(time >= start) & (time < rise - step_before)] = residues[k] - late_steps[k]
        vout[(time >= moved) & (time < moved + 2e-9)] = residues[k] + 0.1 + kick
        gate[(time >= start) & (time < rise + open_after)] = 1.7
        vnext[time >= start] = residues[k] * (1 + held_gain)
        if pha_rise_value is not None:
            vout[(time >= start) & (time < start + 2e-9)] = pha_rise_value
            vnext[(time >= start) & (time < start + 2e-9)] = pha_rise_value
        span = (time >= (first_conversion + k) * PERIOD + 26e-9) & (time < stop_k + 1e-9)
        bank[span] = VDDD if banks[k] else 0.0
        for bit in range(6):
            bits[bit, span] = VDDD if bit < codes[k] + 3 else 0.0

    vectors = {"time": time, "clk": clock, "en": enable, "pha": pha, "bank": bank, "vin": vin, "vout": vout, "vnext": vnext,
               "gnext": gate}
    vectors.update({f"d{i}": bits[i] for i in range(6)})
    vectors["energy"] = energy_slope * time
    vbst = np.full_like(time, 1.55)
    for when, value in boost_peaks:
        vbst[(time >= when) & (time < when + 1e-9)] = value
    vectors["vbst"] = vbst
    vectors["vcm"] = np.full_like(time, 0.6)
    common = np.full_like(time, 0.6)
    for when, step in cm_steps:
        common[(time >= when) & (time < when + 2e-9)] += step
    vectors["vcmout"] = common
    return vectors


def ideal(levels):
    thresholds = np.array([-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125])
    codes = np.searchsorted(thresholds, levels) - 3
    return 4 * np.asarray(levels) - 0.5 * codes, codes
