import math

import numpy as np

from measure.wave import MeasureError, column

BANKS = ("x", "y")
PHASES = ("hold", "amp")
WINDOWS = tuple(f"{phase}_{bank}_{edge}_ns" for phase in PHASES for bank in BANKS for edge in ("start", "end"))
FIGURES = WINDOWS + ("cycles", "judged_cycles")
CYCLE = 100e-9        # s, one conversion of each bank

# The tail is fitted from this long after the phase starts. A full-scale hold at ss_cold slews for
# about 10 ns and overshoots until about 12 ns, and the amplify slews for about 2 ns.
TAIL_START = {"hold": 14e-9, "amp": 8e-9}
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
    """The crossover that a single pole would need to settle as the tails of one phase do, 1/(2 pi tau)
    with the median tau over the judged windows, and the spread of tau."""
    time, vout = column(data, "time"), column(data, "vout")
    spans = windows(figures, phase, banks)
    if spans[-1][1] > time[-1] or any(start < time[0] for start, _ in spans):
        raise MeasureError(f"the record does not cover every {phase} window")
    taus = np.array([tail(time, vout, start, end, TAIL_START[phase])["tau"] for start, end in spans])
    tau = float(np.median(taus))
    return {f"ugf_{phase}_mhz": 1e-6 / (2 * math.pi * tau),
            f"tau_{phase}_spread_pct": 100 * (taus.max() - taus.min()) / tau}
