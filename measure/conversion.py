import numpy as np

from .wave import MeasureError, at, column, crossings

THRESHOLDS = np.array([-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125])  # V, differential
REFERENCE = 0.5       # V, VREFP - VREFN
GAIN = 4
RANGE = 0.5           # V, the back end's input range
LSB = 1.0 / 1024      # V, 10-bit step at the input
CODE_SETUP = 0.3e-9   # s, D and BANK are read this long before PHA falls
DRIFT_WINDOW = 5e-9   # s before the sampling instant


def ideal_code(vin):
    return np.searchsorted(THRESHOLDS, vin) - 3


def drift(time, vout, instant):
    """Largest distance of the output from its value at the instant, over the window before it."""
    start = instant - DRIFT_WINDOW
    if start < time[0]:
        raise MeasureError(f"the record starts less than {DRIFT_WINDOW:g} s before the sample at {instant:g} s")
    inside = vout[(time > start) & (time < instant)]
    return np.abs(np.append(inside, at(time, vout, start)) - at(time, vout, instant)).max()


def extract(data):
    """One entry for each fall of PHA. The residue is the output where the next stage samples it,
    when its top plates open (gnext falling through half swing) after the CLK rise that ends the
    conversion. The held residue is the one across the next stage's capacitors at the following CLK
    fall, after its bottom plates have opened too. The code and bank are read before the PHA fall,
    and the input at the CLK rise one period earlier, when the bank sampled it."""
    time = column(data, "time")
    clock = column(data, "clk")
    pha = column(data, "pha")
    half = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise MeasureError("the clock does not toggle")
    gate = column(data, "gnext")
    if gate.max() - gate.min() < 0.5:
        raise MeasureError("the next stage's top-plate switch does not toggle")

    clock_rises = crossings(time, clock, half, rising=True)
    clock_falls = crossings(time, clock, half, rising=False)
    pha_falls = crossings(time, pha, half, rising=False)
    opens = crossings(time, gate, 0.5 * (gate.max() + gate.min()), rising=False)
    bits = np.array([column(data, f"d{i}") for i in range(6)])
    bank = column(data, "bank")
    vin = column(data, "vin")
    vout = column(data, "vout")
    held = column(data, "vnext")

    rows = []
    for fall in pha_falls:
        k = np.searchsorted(clock_rises, fall) - 1
        if k < 1 or fall - clock_rises[k] > 10e-9:
            continue
        later = clock_falls[clock_falls > fall]
        if len(later) == 0:
            continue
        opening = opens[(opens > clock_rises[k]) & (opens < later[0])]
        if len(opening) == 0:
            raise MeasureError(f"the next stage does not sample between the CLK rise at {clock_rises[k]:g} s "
                               "and the following fall")
        sample = opening[0]
        read = fall - CODE_SETUP
        code_bits = np.array([at(time, b, read) for b in bits]) > half
        rows.append((fall, sample, at(time, vin, clock_rises[k - 1]), at(time, vout, sample),
                     at(time, held, later[0]), drift(time, vout, sample), code_bits, at(time, bank, read) > half))
    if not rows:
        raise MeasureError("no conversion found")

    names = ("time", "sample", "vin", "residue", "held", "drift", "bits", "bank")
    result = {name: np.array([r[i] for r in rows]) for i, name in enumerate(names)}
    result["code"] = result["bits"].sum(axis=1) - 3
    result["thermometer"] = np.all(result["bits"][:, :-1] >= result["bits"][:, 1:], axis=1)
    result["error"] = result["residue"] - (GAIN * result["vin"] - REFERENCE * result["code"])
    return result


def held_gain(residue, held):
    """Slope of the held minus the sampled residue against the sampled one."""
    if np.ptp(residue) < 0.1:
        raise MeasureError("the residues span less than 0.1 V, too little for the held gain")
    return np.polyfit(residue, held - residue, 1)[0]


def wrong(conv, offset):
    """Conversions the back end could not use: a broken code, a code more than one step from the
    ideal, a residue out of range, or an input rebuilt more than one LSB off after the common offset."""
    return (~conv["thermometer"]
            | (np.abs(conv["code"] - ideal_code(conv["vin"])) > 1)
            | (np.abs(conv["residue"]) > RANGE)
            | (np.abs(conv["error"] - offset) > GAIN * LSB))
