import argparse
import concurrent.futures
import pathlib
import sys
import tomllib

from measure.wave import MeasureError

from . import params as parameters
from .bench import ROOT, block_parameters

sys.path.insert(0, str(ROOT / "tools"))
from runblock import header  # noqa: E402

CELLS = ["kb_banks", "kb_bootsw", "kb_boost", "kb_opamp", "kb_comp", "kb_ladder", "kb_phases", "kb_dacdrv"]
GENERATOR = "model/corners.py (make model-params)"


def corners():
    data = tomllib.loads((ROOT / "signoff/corners.limits.toml").read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def one_corner(corner, work, out):
    folder = work / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, None))
    missing = [cell for cell in CELLS if not (ROOT / "build/xschem" / f"{cell}.spice").is_file()]
    if missing:
        raise MeasureError(f"netlists missing (run make build): {', '.join(missing)}")
    (folder / "cells.spice").write_text("".join(f".include {ROOT / 'build/xschem' / cell}.spice\n" for cell in CELLS))
    params, _ = block_parameters(folder / "blocks", folder / "header.spice", folder / "cells.spice")
    return parameters.write(out / f"{corner['name']}.txt", params, f"block simulations at {corner['name']}", GENERATOR)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the model's parameter file of each corner.")
    parser.add_argument("--corner", action="append", help="one corner (default: every corner)")
    parser.add_argument("--work", default=str(ROOT / "build/model_params"))
    parser.add_argument("--out", default=str(ROOT / "model/params"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv[1:])

    known = corners()
    chosen = args.corner or list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        print(f"unknown corner: {', '.join(unknown)}", file=sys.stderr)
        return 1
    work, out = pathlib.Path(args.work), pathlib.Path(args.out)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {name: pool.submit(one_corner, known[name], work, out) for name in chosen}
        for name, job in jobs.items():
            try:
                print(f"{name}: {job.result()}")
            except MeasureError as error:
                print(f"{name}: failed: {error}", file=sys.stderr)
                failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
