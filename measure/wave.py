import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_folder(argv):
    if len(argv) > 1:
        return pathlib.Path(argv[1])
    if "SIGNOFF_DIR" in os.environ:
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    raise MeasureError("no run folder given and SIGNOFF_DIR is not set")


def load(path):
    """Read a file from ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header starting with time")
    try:
        values = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: values[:, i] for i, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no vector {name}")
    return data[name]


def crossings(time, signal, level, rising):
    """Times where signal passes level, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def at(time, signal, when):
    return np.interp(when, time, signal)


def average_current(time, charge, start, stop):
    """Mean current from a running charge integral between two times."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return (at(time, charge, stop) - at(time, charge, start)) / (stop - start)


def post(argv, record, measure, label):
    """Run one measurement as a bench's post: print its figures, or fail with the reason."""
    try:
        figures = measure(load(run_folder(argv) / record))
    except MeasureError as error:
        print(f"{label} measurement failed: {error}", file=sys.stderr)
        return None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures
