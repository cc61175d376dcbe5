#!/usr/bin/env python3
"""Run the block decks at their corners and collect their figures into runs/blocks.txt."""
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from runblock import run_folder  # noqa: E402

CELLS = ["kb_banks", "kb_bootsw", "kb_boost", "kb_opamp", "kb_comp", "kb_ladder", "kb_phases", "kb_dacdrv"]

# deck: corners, seeds
DECKS = {
    "kb_banks_ron": (["ss_cold", "tt"], []),
    "kb_banks_transfer": (["ss_cold", "tt"], []),
    "kb_banks_kick": (["ss_cold"], []),
    "kb_boost": (["ss_cold", "tt", "ff_hot"], []),
    "kb_bootsw": (["ss_cold", "tt", "ff_hot"], []),
    "kb_comp": (["ss_cold", "ss_hot", "tt", "ff_hot"], []),
    "kb_comp_offset": (["tt"], list(range(1, 21))),
    "kb_dacdrv": (["ss_hot", "tt"], []),
    "kb_edges": (["ss_cold", "tt", "ff_hot"], []),
    "kb_ladder": (["ss_cold"], []),
    "kb_opamp_op": (["ss_cold", "ss_hot", "tt", "ff_hot"], []),
    "kb_opamp_switched": (["ss_cold", "ss_hot", "tt", "ff_hot"], []),
    "kb_opamp_noise": (["ss_hot", "tt", "ff_hot"], []),
    "kb_opamp_offset": (["tt"], list(range(1, 11))),
    "kb_phases": (["ss_cold", "tt", "ff_hot"], []),
    "kb_stage_noise": (["ss_hot", "tt"], []),
    "kb_subadc": (["tt"], []),
    "kb_wakeup_syn": (["ff_hot"], []),
    "kb_core_split": (["tt", "ss_hot", "ff_hot"], []),
}
# decks that simulate drawn blocks from their extracted netlists (make build writes them)
DRAWN = {"kb_core_split": {"kb_opamp": "build/layout/kb_opamp_sim.spice", "kb_banks": "build/layout/kb_banks_sim.spice"}}
# ngspice prints small values with a capital E (6.18E-10)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def run(deck, corner, seed, corners_file=None):
    command = [sys.executable, str(ROOT / "tools/runblock.py"), str(ROOT / "bench/blocks" / f"{deck}.spice"),
               "--corner", corner]
    if corners_file is not None:
        command += ["--corners-file", str(corners_file)]
    if seed is not None:
        command += ["--seed", str(seed)]
    for cell in CELLS:
        netlist = DRAWN.get(deck, {}).get(cell, f"build/xschem/{cell}.spice")
        command += ["--include", str(ROOT / netlist)]
    return subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL).returncode


def read_figures(log):
    figures = []
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.append(match.groups())
    return figures


def jobs(decks):
    for deck in decks:
        corners, seeds = DECKS[deck]
        for corner in corners:
            for seed in seeds or [None]:
                yield deck, corner, seed


def kept_lines(decks, record=ROOT / "runs/blocks.txt"):
    """Lines of the other decks from the record as it stands, so that one deck can be run again alone."""
    if not record.is_file():
        return {}
    kept = {}
    for line in record.read_text().splitlines():
        words = line.split()
        if line.startswith("#") or not words or words[0] in decks:
            continue
        kept.setdefault(words[0], []).append(line)
    return kept


def collect(decks):
    drawn = ", ".join(sorted(DRAWN))
    lines = ["# Written by tools/record_blocks.py from the last run of each block deck (schematic netlists;"
             f" {drawn} on the extracted op-amp and banks).",
             "# deck corner seed figure value"]
    kept = kept_lines(decks)
    missing = []
    for deck in DECKS:
        if deck not in decks:
            lines += kept.get(deck, [])
            continue
        for _, corner, seed in jobs([deck]):
            figures = read_figures(run_folder(deck, corner, seed) / "run.log")
            if not figures:
                missing.append(f"{deck} {corner} {seed if seed is not None else '-'}")
            for name, value in figures:
                lines.append(f"{deck} {corner} {seed if seed is not None else '-'} {name} {value}")
    for item in missing:
        lines.append(f"# no figures: {item}")
    (ROOT / "runs/blocks.txt").write_text("\n".join(lines) + "\n")
    return missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="store_true", help="rerun every deck first")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--decks", nargs="+", choices=list(DECKS), default=list(DECKS),
                        help="only these decks; the record keeps the other decks' lines")
    args = parser.parse_args()
    if args.run:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda job: run(*job), jobs(args.decks)))
    missing = collect(args.decks)
    print(f"runs/blocks.txt written, {len(missing)} runs without figures")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
