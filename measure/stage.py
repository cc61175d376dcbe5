import sys

import numpy as np

from . import conversion
from .wave import MeasureError, at, column, crossings, post

LAST = 32          # conversions judged for residue error and function
SETTLED = 1.5e-3   # V, residue band for the wake-up time
MOVED = 3e-3       # V, above the kick of the back end's own input switch (1.4 mV at 0.42 V, tt)
WATCH = 10e-9      # s after CLK rise searched for that move


def hold_margin(data, conversions):
    """Worst time from the opening of the next stage's switch (its gate through half swing) to the
    first move of the output after the CLK rise that ends each conversion."""
    time = column(data, "time")
    clock = column(data, "clk")
    gate = column(data, "gnext")
    vout = column(data, "vout")
    rises = crossings(time, clock, 0.5 * (clock.max() + clock.min()), rising=True)
    opens = crossings(time, gate, 0.5 * (gate.max() + gate.min()), rising=False)
    margins = []
    for fall in conversions:
        rise = rises[rises < fall][-1]
        opening = opens[opens > rise]
        if len(opening) == 0 or opening[0] > rise + WATCH:
            raise MeasureError(f"the next stage's switch does not open after the CLK rise at {rise:g} s")
        window = (time > rise) & (time < rise + WATCH)
        moved = np.nonzero(np.abs(vout[window] - at(time, vout, rise)) > MOVED)[0]
        first = time[window][moved[0]] if len(moved) else rise + WATCH   # a still output is a lower bound
        margins.append(first - opening[0])
    return min(margins)


def decision_common_mode(data, conversions):
    """Output common mode less VCM at the CLK fall ahead of each conversion, where the comparators
    decide; the largest in magnitude, with its sign."""
    time = column(data, "time")
    clock = column(data, "clk")
    offset = column(data, "vcmout") - column(data, "vcm")
    falls = crossings(time, clock, 0.5 * (clock.max() + clock.min()), rising=False)
    values = []
    for end in conversions:
        before = falls[falls < end]
        if len(before) == 0:
            raise MeasureError(f"no CLK fall ahead of the conversion at {end:g} s")
        values.append(at(time, offset, before[-1]))
    return max(values, key=abs)


def measure(data):
    conv = conversion.extract(data)
    if len(conv["time"]) < LAST:
        raise MeasureError(f"only {len(conv['time'])} conversions, {LAST} needed")
    last = slice(-LAST, None)
    offset = np.mean(conv["error"][last])
    deviation = np.abs(conv["error"] - offset)

    figures = {
        "conversion_errors": int(np.count_nonzero(conversion.wrong(conv, offset)[last])),
        "residue_error_mv": 1e3 * deviation[last].max(),
        "offset_mv": 1e3 * offset / conversion.GAIN,
        "hold_margin_ns": 1e9 * hold_margin(data, conv["time"][last]),
        "amp_drift_mv": 1e3 * conv["drift"][last].max(),
        "held_gain_pct": 100 * conversion.held_gain(conv["residue"][last], conv["held"][last]),
        "vbst_max": column(data, "vbst").max(),
        "cm_decision_mv": 1e3 * decision_common_mode(data, conv["time"][last]),
    }

    time = column(data, "time")
    enable = column(data, "en")
    half = 0.5 * (enable.max() + enable.min())
    rises = crossings(time, enable, half, rising=True)
    if len(rises) != 1:
        raise MeasureError(f"EN rises {len(rises)} times, once expected")
    outside = np.nonzero(deviation > SETTLED)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first <= len(deviation) - LAST:
        figures["wake_us"] = 1e6 * (conv["time"][first] - rises[0])

    clock = column(data, "clk")
    edges = crossings(time, clock, 0.5 * (clock.max() + clock.min()), rising=True)
    start, stop = edges[-LAST - 1], edges[-1]
    energy = column(data, "energy")
    figures["power_mw"] = 1e3 * (at(time, energy, stop) - at(time, energy, start)) / (stop - start)
    return figures


def main(argv):
    figures = post(argv, "stage.txt", measure, "stage")
    if figures is None:
        return 1
    if "wake_us" not in figures:
        print("wake_us not measured: the residue never stays within 1.5 mV through the last conversions")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
