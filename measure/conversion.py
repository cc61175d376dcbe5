import numpy as np

from .wave import MeasureError, at, column, crossings

THRESHOLDS = np.array([-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125])  # V, differential
REFERENCE = 0.5       # V, VREFP - VREFN
GAIN = 4
RANGE = 0.5           # V, the back end's input range
LSB = 1.0 / 1024      # V, 10-bit step at the input
CODE_SETUP = 0.3e-9   # s, D and BANK are read this long before PHA falls


def ideal_code(vin):
    return np.searchsorted(THRESHOLDS, vin) - 3


def extract(data):
    """One entry for each fall of PHA: the residue that the next stage holds once its switch has
    opened (read at the following CLK fall), the code and bank before the fall, and the input that
    the bank sampled at the clock rise one period earlier."""
    time = column(data, "time")
    clock = column(data, "clk")
    pha = column(data, "pha")
    half = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise MeasureError("the clock does not toggle")

    clock_rises = crossings(time, clock, half, rising=True)
    clock_falls = crossings(time, clock, half, rising=False)
    pha_falls = crossings(time, pha, half, rising=False)
    bits = np.array([column(data, f"d{i}") for i in range(6)])
    bank = column(data, "bank")
    vin = column(data, "vin")
    held = column(data, "vnext")

    rows = []
    for fall in pha_falls:
        k = np.searchsorted(clock_rises, fall) - 1
        if k < 1 or fall - clock_rises[k] > 10e-9:
            continue
        later = clock_falls[clock_falls > fall]
        if len(later) == 0:
            continue
        read = fall - CODE_SETUP
        code_bits = np.array([at(time, b, read) for b in bits]) > half
        rows.append((fall, at(time, vin, clock_rises[k - 1]), at(time, held, later[0]), code_bits,
                     at(time, bank, read) > half))
    if not rows:
        raise MeasureError("no conversion found")

    result = {
        "time": np.array([r[0] for r in rows]),
        "vin": np.array([r[1] for r in rows]),
        "residue": np.array([r[2] for r in rows]),
        "bits": np.array([r[3] for r in rows]),
        "bank": np.array([r[4] for r in rows]),
    }
    result["code"] = result["bits"].sum(axis=1) - 3
    result["thermometer"] = np.all(result["bits"][:, :-1] >= result["bits"][:, 1:], axis=1)
    result["error"] = result["residue"] - (GAIN * result["vin"] - REFERENCE * result["code"])
    return result


def wrong(conv, offset):
    """Conversions the back end could not use: a broken code, a code more than one step from the
    ideal, a residue out of range, or an input rebuilt more than one LSB off after the common offset."""
    return (~conv["thermometer"]
            | (np.abs(conv["code"] - ideal_code(conv["vin"])) > 1)
            | (np.abs(conv["residue"]) > RANGE)
            | (np.abs(conv["error"] - offset) > GAIN * LSB))
