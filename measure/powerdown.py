import sys

import numpy as np

from .wave import MeasureError, average_current, column, crossings, post

PINS = ("vdd", "vddd", "ibias", "vrefp", "vrefn", "vrlp", "vrln", "vcm", "vcmi")
SETTLE = 0.5e-6   # s after EN falls before the window opens
WINDOW = 0.2e-6   # s, shortest window accepted


def measure(data):
    time = column(data, "time")
    enable = column(data, "en")
    falls = crossings(time, enable, 0.5 * (enable.max() + enable.min()), rising=False)
    if len(falls) != 1:
        raise MeasureError(f"EN falls {len(falls)} times, once expected")
    start, stop = falls[0] + SETTLE, time[-1]
    if stop - start < WINDOW:
        raise MeasureError(f"the window after power-down is {1e6 * (stop - start):.3f} us, {1e6 * WINDOW:g} us needed")
    ready = column(data, "ready")
    if ready[time >= start].max() > 0.5 * (enable.max() + enable.min()):
        raise MeasureError("READY is high in the window, so the stage is not in power-down")
    # magnitudes, so that a pin sourcing current cannot hide one sinking it
    currents = {pin: abs(average_current(time, column(data, f"q_{pin}"), start, stop)) for pin in PINS}
    figures = {"idd_ua": 1e6 * sum(currents.values())}
    figures.update({f"i_{pin}_ua": 1e6 * value for pin, value in currents.items()})
    return figures


def main(argv):
    figures = post(argv, "powerdown.txt", measure, "power-down")
    return 1 if figures is None else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
