import math

import numpy as np

from measure.wave import MeasureError, column

BANKS = ("x", "y")
PHASES = ("hold", "amp")
WINDOWS = tuple(f"{phase}_{bank}_{edge}_ns" for phase in PHASES for bank in BANKS for edge in ("start", "end"))
FIGURES = WINDOWS + ("cycles", "judged_cycles")
CYCLE = 100e-9        # s, one conversion of each bank

# The amplify output approaches its end monotonically once it has slewed (about 2 ns), and its tail
# is fitted from 8 ns on. The hold rings after it slews, so its rate is read from the envelope of
# its error instead, between 1% and 0.03% of its largest excursion.
TAIL_START = 8e-9
ENVELOPE = (1e-2, 3e-4)
LEAST_EXCURSION = 10e-3   # V, a smaller hold step cannot be read down to 0.03%
EDGE_GUARD = 0.3e-9   # s before the window ends, clear of the switch that ends it
TAU_RANGE = (0.2e-9, 20e-9)
LEAST_POINTS = 20


# TAIL FIT
def residual(time, vout, tau):
    """Least-squares fit of a + b exp(-t/tau) for one tau: the sum of squares, a and b."""
    basis = np.vstack([np.ones_like(time), np.exp(-(time - time[0]) / tau)]).T
    coefficients, *_ = np.linalg.lstsq(basis, vout, rcond=None)
    return float(np.sum((basis @ coefficients - vout) ** 2)), coefficients


def tail(time, vout, start, end, skip):
    """Time constant and asymptote of the output from skip after start to the end of the window."""
    inside = (time >= start + skip) & (time <= end - EDGE_GUARD)
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise MeasureError(f"fewer than {LEAST_POINTS} points in the tail from {start + skip:g} s")
    t, v = time[inside], vout[inside]

    # coarse grid on a log scale, then golden-section search between the neighbours of the best
    grid = np.geomspace(*TAU_RANGE, 121)
    errors = [residual(t, v, tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"the tail from {start + skip:g} s has no time constant between "
                           f"{TAU_RANGE[0]:g} and {TAU_RANGE[1]:g} s")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if residual(t, v, math.exp(first))[0] < residual(t, v, math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp(0.5 * (low + high))
    squares, (asymptote, amplitude) = residual(t, v, tau)
    return {"tau": tau, "asymptote": asymptote, "amplitude": amplitude, "rms": math.sqrt(squares / len(t))}


# ENVELOPE
def falls_below(time, bound, level):
    """First time a falling bound passes level, interpolated between samples."""
    index = int(np.argmax(bound < level))
    if index == 0:
        return time[0]
    t0, t1, y0, y1 = time[index - 1], time[index], bound[index - 1], bound[index]
    return t0 + (y0 - level) * (t1 - t0) / (y0 - y1)


def envelope(time, vout, start, end):
    """Time constant of the envelope of the error against the last value of the window: the time it
    takes to fall from the upper to the lower level of ENVELOPE, over the log of their ratio."""
    inside = (time >= start) & (time <= end - EDGE_GUARD)
    if np.count_nonzero(inside) < LEAST_POINTS:
        raise MeasureError(f"fewer than {LEAST_POINTS} points in the window from {start:g} s")
    t, v = time[inside], vout[inside]
    error = np.abs(v - v[-1])
    bound = np.maximum.accumulate(error[::-1])[::-1]
    if bound[0] < LEAST_EXCURSION:
        raise MeasureError(f"the step from {start:g} s is {bound[0]:g} V, too small to read")
    first, last = (falls_below(t, bound, level * bound[0]) for level in ENVELOPE)
    if last <= first:
        raise MeasureError(f"the error from {start:g} s falls through both levels at once")
    return (last - first) / math.log(ENVELOPE[0] / ENVELOPE[1])


# WINDOWS OF THE DECK
def windows(figures, phase, banks=BANKS):
    """Start and end of every judged window of one phase, in s."""
    cycles, judged = int(figures["cycles"]), int(figures["judged_cycles"])
    if not 0 < judged <= cycles:
        raise MeasureError(f"{judged} judged cycles out of {cycles}")
    found = []
    for bank in banks:
        start, end = figures[f"{phase}_{bank}_start_ns"] * 1e-9, figures[f"{phase}_{bank}_end_ns"] * 1e-9
        if not 0 <= start < end:
            raise MeasureError(f"the {phase} window of bank {bank} is empty")
        found += [(k * CYCLE + start, k * CYCLE + end) for k in range(cycles - judged, cycles)]
    return found


def crossover(data, figures, phase, banks=BANKS):
    """The crossover that a single pole would need to settle as one phase does, 1/(2 pi tau) with the
    median tau over the judged windows, and the spread of tau."""
    time, vout = column(data, "time"), column(data, "vout")
    spans = windows(figures, phase, banks)
    if max(end for _, end in spans) > time[-1] or min(start for start, _ in spans) < time[0]:
        raise MeasureError(f"the record does not cover every {phase} window")
    if phase == "hold":
        taus = np.array([envelope(time, vout, start, end) for start, end in spans])
    else:
        taus = np.array([tail(time, vout, start, end, TAIL_START)["tau"] for start, end in spans])
    tau = float(np.median(taus))
    return {f"ugf_{phase}_mhz": 1e-6 / (2 * math.pi * tau),
            f"tau_{phase}_spread_pct": 100 * (taus.max() - taus.min()) / tau}
