#!/usr/bin/env python3
"""Copy the figures of the last sign-off run into runs/signoff/, one file per bench and corner."""
import argparse
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from record_blocks import FIGURE  # noqa: E402

RUNS = ROOT / "build/signoff/kombank/spec"
BENCHES = ["stage", "loop", "mismatch", "powerdown", "wakeup", "opamp_dc", "vbcreg", "switched", "model"]


def figures(folder):
    found = []
    for name in ("run.log", "post.log", "command.log"):
        log = folder / name
        if log.is_file():
            found += [m.groups() for m in map(FIGURE.match, log.read_text(errors="replace").splitlines()) if m]
    return found


def netlists():
    """What the sign-off configuration simulates: schematics, and the drawn blocks it names."""
    settings = tomllib.loads((ROOT / "signoff/kombank.toml").read_text())
    drawn = sorted(cell["name"] for cell in settings.get("cell", []) if "layout" in cell)
    if not drawn:
        return "schematic netlists"
    return f"schematic netlists, {' and '.join(drawn)} from their extracted layouts"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help="spec folder of a signoff run or of one signoff sim")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="one bench (default: every bench)")
    args = parser.parse_args(argv[1:])
    runs = pathlib.Path(args.runs).resolve()
    source = runs.relative_to(ROOT) if runs.is_relative_to(ROOT) else runs

    out = ROOT / "runs/signoff"
    out.mkdir(parents=True, exist_ok=True)
    missing = 0
    for bench in args.bench or BENCHES:
        folders = sorted((runs / bench).glob("*"), key=lambda p: (len(p.name), p.name))
        if not folders:
            print(f"{bench}: no runs in {runs / bench}")
            missing += 1
            continue
        corners = sorted({f.name.split("_sample_")[0] for f in folders})
        for corner in corners:
            lines = [f"# Written by tools/record_signoff.py from {source}/{bench}/ ({netlists()})."]
            for folder in folders:
                if folder.name.split("_sample_")[0] != corner:
                    continue
                prefix = f"{folder.name} " if "_sample_" in folder.name else ""
                found = figures(folder)
                if not found:
                    lines.append(f"{prefix}no figures")
                    missing += 1
                lines += [f"{prefix}{name} = {value}" for name, value in found]
            (out / f"{bench}_{corner}.txt").write_text("\n".join(lines) + "\n")
    print(f"runs/signoff written, {missing} runs without figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
