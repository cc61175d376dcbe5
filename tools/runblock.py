#!/usr/bin/env python3
"""Run a block deck at one corner of the specification, outside signoff."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
STDCELLS = MODELS.parents[2] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOCKED_CORNERS = ROOT / "signoff/corners.limits.toml"


def corners(path=LOCKED_CORNERS):
    data = tomllib.loads(pathlib.Path(path).read_text())
    return {c["name"]: c for c in data["corner"]}


def run_folder(deck_stem, corner, seed=None):
    name = deck_stem + (f"_s{seed}" if seed is not None else "")
    return ROOT / "build/blocks" / name / corner


def header(corner, seed):
    process = corner.get("process", "tt")
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    tail = "_mismatch" if seed is not None else ""
    lines = [
        f"* {corner['name']}, {corner['vdd']} V, {corner['temp']} C, passives {res}, {cap}, {hbt}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}{tail}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{tail}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {STDCELLS}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corners-file", default=str(LOCKED_CORNERS),
                        help="corner table (bench/crossed_corners.toml for the crossed corners)")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", default=None)
    parser.add_argument("--include", action="append", default=[], help="netlist to include")
    args = parser.parse_args()

    table = corners(args.corners_file)
    if args.corner not in table:
        parser.error(f"corner {args.corner} is not in {args.corners_file} ({', '.join(table)})")
    corner = table[args.corner]
    deck = pathlib.Path(args.deck).resolve()
    out = pathlib.Path(args.out or run_folder(deck.stem, args.corner, args.seed)).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    init = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    init += [f"osdi {OSDI}/{f}" for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    init.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (out / ".spiceinit").write_text("\n".join(init) + "\n")

    text = deck.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = [text[0], header(corner, args.seed)]
    body += [f".include {pathlib.Path(p).resolve()}" for p in args.include]
    body += text[1:]
    (out / "run.sp").write_text("\n".join(body) + "\n")

    env = dict(os.environ, SIGNOFF_CORNER=args.corner, ROOT=str(ROOT))
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    sys.stdout.write((out / "run.log").read_text())
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
