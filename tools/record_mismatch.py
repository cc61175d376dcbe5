#!/usr/bin/env python3
"""Run the mismatch bench's 30 samples at tt through `signoff sim` and record them in runs/mismatch_tt.txt:
every sample's figures, the samples without figures and why, the statistics that gain_match and
offset_match judge (mean and mean plus and minus three sigma), the worst sample, and the CPU time."""
import argparse
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from record_blocks import FIGURE  # noqa: E402

CONFIG = "signoff/kombank.toml"
OUT = ROOT / "build/mismatch"
RECORD = ROOT / "runs/mismatch_tt.txt"
ROWS = ("gain_match", "offset_match")
# the lines of an ngspice or post log that say why a run has no figures
FAILURE = re.compile(r"(error|failed|too small|aborted|not converge|measurement failed)", re.IGNORECASE)


def limits():
    """The rows' figure, bounds and sample count from the locked limits."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    rows = tomllib.loads((ROOT / config["include"]).read_text())["spec"]
    found = {}
    for row in rows:
        if row["name"] in ROWS:
            found[row["name"]] = (row["figure"].split(".", 1)[1], row["min"], row["max"], row["samples"])
    return found


def run(jobs, samples):
    command = ["signoff", "sim", CONFIG, "mismatch", "--corner", "tt", "--samples", str(samples), "-j", str(jobs),
               "--out", str(OUT.relative_to(ROOT))]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result.returncode, time.time() - start, usage.ru_utime + usage.ru_stime, " ".join(command)


def sample_number(folder):
    return int(folder.name.rsplit("_", 1)[1])


def read_sample(folder):
    """Figures of one sample from its logs, or the reason it has none."""
    figures, reasons = {}, []
    for name in ("run.log", "post.log"):
        log = folder / name
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
            elif FAILURE.search(line) and not line.startswith(("Note:", "Warning:")):
                reasons.append(f"{name}: {line.strip()}")
    return figures, reasons


def statistics(values):
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean, sigma, mean + 3 * sigma, mean - 3 * sigma


def record(folders, command, wall_s, cpu_s, jobs, rows):
    lines = [f"# Written by tools/record_mismatch.py (make mismatch) from {OUT.relative_to(ROOT)}/spec/mismatch/ "
             "(schematic netlists).",
             f"# Command: {command}",
             f"# {len(folders)} samples on {jobs} cores: {wall_s:.0f} s wall, {cpu_s:.0f} s CPU in all, "
             f"{cpu_s / max(len(folders), 1):.0f} s CPU per sample (ngspice, the post and its model run)."]
    figures = {}
    body = []
    for folder in folders:
        found, reasons = read_sample(folder)
        key = folder.name
        if not found:
            body.append(f"{key} no figures")
            body += [f"{key} reason {reason}" for reason in reasons[-3:]] or [f"{key} reason none found in the logs"]
            continue
        figures[sample_number(folder)] = found
        body += [f"{key} {name} = {value:.6g}" for name, value in found.items()]
    void = [sample_number(f) for f in folders if sample_number(f) not in figures]
    for row, (figure, low, high, wanted) in rows.items():
        values = np.array([figures[k][figure] for k in sorted(figures) if figure in figures[k]])
        if len(values) < 2:
            lines.append(f"# {row}: too few samples with {figure}")
            continue
        mean, sigma, upper, lower = statistics(values)
        worst = max((k for k in figures if figure in figures[k]), key=lambda k: abs(figures[k][figure]))
        met = len(values) == wanted and low <= lower and upper <= high
        lines.append(f"# {row}: {figure} over {len(values)} of {wanted} samples: mean {mean:+.4g}, sigma {sigma:.4g}, "
                     f"mean+3sigma {upper:+.4g}, mean-3sigma {lower:+.4g} (limits {low:g} and {high:g}); worst sample "
                     f"{worst} at {figures[worst][figure]:+.4g}; {'met' if met else 'not met'}")
    lines.append(f"# samples without figures: {', '.join(map(str, void)) if void else 'none'}")
    return lines + body, void


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", action="store_true", help="run the samples first (otherwise record the last run)")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    rows = limits()
    samples = max(row[3] for row in rows.values())
    if args.run:
        code, wall_s, cpu_s, command = run(args.jobs, samples)
        print(f"signoff sim exited with {code} after {wall_s:.0f} s")
    else:
        wall_s = cpu_s = float("nan")
        command = "(not run by this command; times unknown)"
    folders = sorted((OUT / "spec/mismatch").glob("tt_sample_*"), key=sample_number)
    if not folders:
        print(f"no samples in {OUT / 'spec/mismatch'}")
        return 1
    lines, void = record(folders, command, wall_s, cpu_s, args.jobs, rows)
    RECORD.write_text("\n".join(lines) + "\n")
    print("\n".join(line for line in lines if line.startswith("#")))
    print(f"{RECORD.relative_to(ROOT)} written")
    return 1 if void else 0


if __name__ == "__main__":
    sys.exit(main())
