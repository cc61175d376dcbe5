#!/usr/bin/env python3
"""Run the shortest deck of each block at the crossed corners and collect their figures into runs/crossed.txt."""
import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from record_blocks import kept_lines, read_figures, run  # noqa: E402
from runblock import corners, run_folder  # noqa: E402

CROSSED_CORNERS = ROOT / "bench/crossed_corners.toml"
RECORD = ROOT / "runs/crossed.txt"
DECKS = ["kb_comp", "kb_ladder", "kb_bootsw", "kb_banks_ron", "kb_banks_kick", "kb_dacdrv", "kb_subadc",
         "kb_boost", "kb_phases", "kb_edges", "kb_opamp_op", "kb_opamp_switched"]
FAILURES = {"exit_status", "no_figures", "not_run"}


def run_lines(deck, corner, status):
    figures = read_figures(run_folder(deck, corner) / "run.log")
    lines = [f"{deck} {corner} - {name} {value}" for name, value in figures]
    if status != 0:
        lines.append(f"{deck} {corner} - exit_status {status}")
    if not figures:
        lines.append(f"{deck} {corner} - no_figures 1")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--decks", nargs="+", choices=DECKS, default=DECKS,
                        help="only these decks; the record keeps the other decks' lines")
    args = parser.parse_args()
    names = list(corners(CROSSED_CORNERS))

    # RUNS
    jobs = [(deck, corner) for deck in args.decks for corner in names]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        statuses = dict(zip(jobs, pool.map(lambda job: run(*job, None, CROSSED_CORNERS), jobs)))

    # RECORD
    # A deck and corner that was never run gets a not_run row, so that the record is never
    # read as complete before every listed deck has run.
    kept = kept_lines(args.decks, RECORD)
    rows = []
    for deck in DECKS:
        for corner in names:
            if deck in args.decks:
                rows += run_lines(deck, corner, statuses[deck, corner])
            else:
                old = [line for line in kept.get(deck, []) if line.split()[1] == corner]
                rows += old or [f"{deck} {corner} - not_run 1"]
    header = ["# Written by tools/record_crossed.py from the last run of each block deck at the corners of",
              "# bench/crossed_corners.toml (schematic netlists). Failed runs have an exit_status, no_figures",
              "# or not_run row.",
              "# deck corner seed figure value"]
    RECORD.write_text("\n".join(header + rows) + "\n")

    failed = sorted({tuple(row.split()[:2]) for row in rows if row.split()[3] in FAILURES})
    for deck, corner in failed:
        print(f"failed or not run: {deck} {corner}")
    print(f"runs/crossed.txt written, {len(failed)} of {len(DECKS) * len(names)} runs failed or not run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
