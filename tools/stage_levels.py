#!/usr/bin/env python3
"""Print the line input of bench/stage.spice, the PWL sources of its 32 judged levels, or with --ready
that of bench/stage_ready.spice."""
import sys

THRESHOLDS = (0.0625, 0.1875, 0.3125)   # V, differential, the positive half
MARGIN = 0.0175                          # V, nearest approach of a level to a threshold
TOP = 0.49                               # V, highest level, 10 mV inside full scale
END_LEVELS = 6                           # levels in code +3
INNER_LEVELS = 4                         # levels in codes +1 and +2, and in code 0 over both signs
COUNT = 32
FIRST = 908                              # ns, end of the first level, 8 ns after a CLK rise
READY_FIRST = 1608                      # ns, the same in bench/stage_ready.spice, whose EN rises 700 ns later
PERIOD = 50                              # ns
EDGE = 0.5                               # ns, ramp of each change
COMMON = 0.6                             # V


def spread(low, high, count):
    return [low + (high - low) * i / (count - 1) for i in range(count)]


def code(level):
    return sum(level > t for t in THRESHOLDS) - sum(level < -t for t in THRESHOLDS)


def residue(level):
    return 4 * level - 0.5 * code(level)


def magnitudes():
    """The 16 level magnitudes, in order of falling residue and, for equal residues, falling level."""
    inner = spread(-THRESHOLDS[0] + MARGIN, THRESHOLDS[0] - MARGIN, INNER_LEVELS)
    found = [v for v in inner if v > 0]
    for low, high in zip(THRESHOLDS, THRESHOLDS[1:]):
        found += spread(low + MARGIN, high - MARGIN, INNER_LEVELS)
    found += spread(THRESHOLDS[-1] + MARGIN, TOP, END_LEVELS)
    found = [round(v, 6) for v in found]
    return sorted(found, key=lambda v: (-round(abs(residue(v)), 6), -v))


def levels():
    """Signs run +, +, -, -, ... and a mirror pair (+v, -v) straddles every sign change, so the
    largest residues of both signs follow each other. The pair of the smallest residue is split
    over the first and the last level."""
    order = magnitudes()
    if 2 * len(order) != COUNT:
        raise SystemExit(f"{len(order)} magnitudes for {COUNT} levels")
    found = []
    for k in range(COUNT):
        sign = 1 if (k // 2) % 2 == 0 else -1
        pair = (k - 1) // 2 if 0 < k < COUNT - 1 else len(order) - 1
        found.append(sign * order[pair])
    return found


def ready_levels():
    """From 59.5 to 83.5 mV outside the outer thresholds, of both signs, the largest first, then 0 V. The
    nine levels repeat once, so each reaches both banks."""
    outside = [0.396, 0.388, 0.380, 0.372]
    return ([sign * v for v in outside for sign in (1, -1)] + [0.0]) * 2


def pin(level, side):
    return f"{COMMON + side * level / 2:.5f}"


def sources(values, first=FIRST):
    text = []
    for name, side in (("Vinp vinp_s", 1), ("Vinn vinn_s", -1)):
        lines = [f"{name} 0 pwl(", f"+ 0 {pin(values[0], side)}"]
        for k in range(1, len(values)):
            t = first + PERIOD * (k - 1)
            lines.append(f"+ {t}n {pin(values[k - 1], side)} {t + EDGE}n {pin(values[k], side)}")
        lines[-1] += ")"
        text += lines
    return "\n".join(text)


def main(argv):
    print(sources(ready_levels(), READY_FIRST) if "--ready" in argv else sources(levels()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
