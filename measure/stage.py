import sys

import numpy as np

from . import conversion
from .wave import MeasureError, at, column, crossings, post

LAST = 32          # conversions judged for residue error and function
SETTLED = 1.5e-3   # V, residue band for the wake-up time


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
