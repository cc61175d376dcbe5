import sys

import numpy as np

from . import conversion
from .stage import decision_common_mode
from .wave import MeasureError, column, crossings, post


def after_ready(data, conv):
    """Conversions whose residue the back end takes with READY high: PHA falls after READY rises."""
    time = column(data, "time")
    clock = column(data, "clk")
    ready = column(data, "ready")
    half = 0.5 * (clock.max() + clock.min())
    rises = crossings(time, ready, half, rising=True)
    if len(rises) != 1 or ready[-1] < half:
        raise MeasureError(f"READY rises {len(rises)} times and ends {'high' if ready[-1] > half else 'low'}, "
                           "one rise expected")
    return conv["time"] > rises[0]


def measure(data):
    conv = conversion.extract(data)
    judged = after_ready(data, conv)
    if not judged.any():
        raise MeasureError("no residue delivered after READY")
    conv = {key: value[judged] for key, value in conv.items()}
    offset = np.mean(conv["error"])
    return {
        "conversion_errors": int(np.count_nonzero(conversion.wrong(conv, offset))),
        "conversions": len(conv["time"]),
        "cm_decision_mv": 1e3 * decision_common_mode(data, conv["time"]),
        "first_cm_decision_mv": 1e3 * decision_common_mode(data, conv["time"][:1]),
    }


def main(argv):
    return 0 if post(argv, "ready.txt", measure, "ready") is not None else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
