import sys

import numpy as np

from . import conversion
from .wave import MeasureError, column, post

USED = 4   # the last conversions: two levels in each bank


def bank_line(conv, select):
    """Slope and input-referred offset of one bank, from its levels inside one code."""
    vin = conv["vin"][select]
    residue = conv["residue"][select]
    codes = np.unique(conv["code"][select])
    if len(codes) != 1:
        raise MeasureError(f"the levels of a bank fall in codes {codes.tolist()}, one expected")
    if np.ptp(vin) < 10e-3:
        raise MeasureError("a bank saw less than 10 mV between its levels")
    slope, intercept = np.polyfit(vin, residue + conversion.REFERENCE * codes[0], 1)
    return slope, intercept / slope


def measure(conv):
    if len(conv["time"]) < USED:
        raise MeasureError(f"only {len(conv['time'])} conversions, {USED} needed")
    last = {key: value[-USED:] for key, value in conv.items()}
    bank_x = last["bank"]
    if bank_x.all() or not bank_x.any():
        raise MeasureError("one bank only in the used conversions")
    slope_x, offset_x = bank_line(last, bank_x)
    slope_y, offset_y = bank_line(last, ~bank_x)
    return {
        "gain_diff_pct": 100 * (slope_x - slope_y) / (0.5 * (slope_x + slope_y)),
        "offset_diff_mv": 1e3 * (offset_x - offset_y),
        "gain_x": slope_x / conversion.GAIN,
        "gain_y": slope_y / conversion.GAIN,
    }


def awake(data):
    """Refuse a run in which READY is ever low. The bench presets the settled state by .ic, and ngspice
    only warns about a preset node that no longer exists."""
    clock = column(data, "clk")
    ready = column(data, "ready")
    if ready.min() < 0.5 * (clock.max() + clock.min()):
        raise MeasureError("READY is low in the run, so the stage did not start awake")
    return data


def main(argv):
    figures = post(argv, "mismatch.txt", lambda data: measure(conversion.extract(awake(data))), "mismatch")
    return 1 if figures is None else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
