#!/usr/bin/env python3
"""Set two stage records of the same deck side by side, conversion by conversion."""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import conversion, stage  # noqa: E402
from measure.wave import load  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("loose", help="stage.txt at the sign-off settings")
    parser.add_argument("tight", help="stage.txt of the same deck at the tighter settings")
    parser.add_argument("--loose-label", default="reltol 1e-3, TMAX 0.5 ns")
    parser.add_argument("--tight-label", default="reltol 1e-4, TMAX 0.1 ns")
    parser.add_argument("--out", default=str(ROOT / "runs/tolerance.txt"))
    args = parser.parse_args()

    records = [load(args.loose), load(args.tight)]
    conversions = [conversion.extract(record) for record in records]
    figures = [stage.measure(record) for record in records]
    count = min(len(c["time"]) for c in conversions)
    if count < stage.LAST:
        raise SystemExit(f"only {count} conversions in common, {stage.LAST} needed")

    lines = [f"# Written by tools/compare_tolerance.py from {args.loose} and {args.tight}.",
             f"# loose: {args.loose_label}; tight: {args.tight_label}; residues in mV, as measure.conversion reads them",
             "# conversion pha_fall_ns vin_mv code bank residue_loose residue_tight difference"]
    loose, tight = conversions[0], conversions[1]
    for k in range(-stage.LAST, 0):
        lines.append(f"{k + stage.LAST + 1} {1e9 * loose['time'][k]:.2f} {1e3 * loose['vin'][k]:.2f} "
                     f"{loose['code'][k]:+d} {'x' if loose['bank'][k] else 'y'} "
                     f"{1e3 * loose['residue'][k]:.4f} {1e3 * tight['residue'][k]:.4f} "
                     f"{1e3 * (loose['residue'][k] - tight['residue'][k]):+.4f}")
    difference = 1e3 * (loose["residue"][-stage.LAST:] - tight["residue"][-stage.LAST:])
    lines.append(f"# residue difference: largest {np.abs(difference).max():.4f} mV, "
                 f"rms {np.sqrt(np.mean(difference ** 2)):.4f} mV")
    for name in figures[0]:
        if name in figures[1]:
            lines.append(f"# {name}: loose {figures[0][name]:.6g}, tight {figures[1][name]:.6g}")
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-len(figures[0]) - 1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
