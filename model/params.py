import math
import pathlib
import re

from measure.wave import MeasureError

GENERATOR = "model/params.py"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
VREF = 0.5   # V, VREFP - VREFN as the benches drive them

BANKS = ("x", "y")
SIDES = ("p", "n")

NAMES = (
    [f"cs_{b}" for b in BANKS]
    + [f"unit{i}_{b}" for i in (1, 2, 3) for b in BANKS]
    + [f"offset_{b}" for b in BANKS]
    + ["beta_hold", "loop_hold", "loop_amp", "ugf_hold", "ugf_amp", "time_hold", "time_amp", "vref"]
    + [f"ladder{k}" for k in range(1, 7)]
    + [f"comp_offset{k}" for k in range(1, 7)]
)

# FIGURES OF EACH BLOCK DECK
LOOP = ("beta_hold", "out_cm_hold", "t0_hold_db", "t0_amp_db", "ugf_hold_mhz", "ugf_amp_mhz")
UNITS = tuple(f"{cap}_{b}{s}_pf" for cap in ("cs", "cf1", "cf2", "cf3", "cf4") for b in BANKS for s in SIDES)
THRESHOLDS = tuple(f"{kind}{k}_mv" for kind in ("threshold", "ladder") for k in range(1, 7)) + ("ramp_misses",)
WINDOWS = tuple(f"{phase}_window_{b}_ns" for phase in ("hold", "amp") for b in BANKS)


def figures(text, names):
    """The figures a deck printed as 'name = value'. Every name must be there, once or with one value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{name} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"figures missing: {', '.join(missing)}")
    return found


def shortest(first, second):
    if first <= 0 or second <= 0:
        raise MeasureError(f"a settling window is not positive ({first:g}, {second:g} ns)")
    return min(first, second)


def ratio(units, bank, cap):
    """Ratio of a capacitor to CF1 of the same bank, the mean of both sides."""
    values = []
    for side in SIDES:
        reference = units[f"cf1_{bank}{side}_pf"]
        if reference <= 0:
            raise MeasureError(f"CF1 of bank {bank}, side {side} is not positive")
        values.append(units[f"{cap}_{bank}{side}_pf"] / reference)
    return sum(values) / len(values)


def extract(loop, units, thresholds, windows, settling):
    """Model parameters from the figures of the block decks at one corner. The loop gains come from
    the op-amp at its static point, and the crossovers from the tails of the switched op-amp."""
    params = {}
    for b in BANKS:
        params[f"cs_{b}"] = ratio(units, b, "cs")
        for i in (1, 2, 3):
            params[f"unit{i}_{b}"] = ratio(units, b, f"cf{i + 1}")
        params[f"offset_{b}"] = 0.0
    if not 0 < loop["beta_hold"] < 1:
        raise MeasureError(f"feedback factor in hold out of range: {loop['beta_hold']:g}")
    params["beta_hold"] = loop["beta_hold"]
    for phase in ("hold", "amp"):
        params[f"loop_{phase}"] = 10 ** (loop[f"t0_{phase}_db"] / 20)
        if settling[f"ugf_{phase}_mhz"] <= 0:
            raise MeasureError(f"no settling rate in {phase}")
        params[f"ugf_{phase}"] = settling[f"ugf_{phase}_mhz"] * 1e6
        # The model settles both banks for the shorter of their two windows.
        params[f"time_{phase}"] = shortest(windows[f"{phase}_window_x_ns"], windows[f"{phase}_window_y_ns"]) * 1e-9
    params["vref"] = VREF
    if thresholds["ramp_misses"] != 0:
        raise MeasureError("a threshold ramp did not start below or end above its comparator's threshold")
    for k in range(1, 7):
        params[f"ladder{k}"] = thresholds[f"ladder{k}_mv"] * 1e-3
        params[f"comp_offset{k}"] = (thresholds[f"threshold{k}_mv"] - thresholds[f"ladder{k}_mv"]) * 1e-3
    trips = [params[f"ladder{k}"] + params[f"comp_offset{k}"] for k in range(1, 7)]
    if any(later <= earlier for earlier, later in zip(trips, trips[1:])):
        raise MeasureError("comparator thresholds are not in rising order")
    return params


def write(path, params, source, generator=GENERATOR):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# Written by {generator} from {source}"]
    lines += [f"{name} {params[name]:.9g}" for name in NAMES]
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path):
    """A parameter file as the model reads it: every name once, every value a finite number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in NAMES:
            raise MeasureError(f"{path}:{number}: unreadable line: {line}")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {fields[1]}") from None
        if not math.isfinite(value) or fields[0] in params:
            raise MeasureError(f"{path}:{number}: {fields[0]} is not finite or given twice")
        params[fields[0]] = value
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasureError(f"{path}: parameters missing: {', '.join(missing)}")
    return params


def with_banks(params, gain_diff_pct, offset_diff_mv):
    """A parameter set whose banks differ by a measured gain and input-referred offset, split evenly
    about the typical set (positive figures make bank X the larger)."""
    changed = dict(params)
    half = gain_diff_pct / 200
    changed["cs_x"] = params["cs_x"] * (1 + half)
    changed["cs_y"] = params["cs_y"] * (1 - half)
    changed["offset_x"] = params["offset_x"] + offset_diff_mv * 0.5e-3
    changed["offset_y"] = params["offset_y"] - offset_diff_mv * 0.5e-3
    return changed
