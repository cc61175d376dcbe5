#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
LAYERS = KIT / "libs.tech/klayout/tech/sg13g2.lyp"


def write_gds(cell, work):
    work.mkdir(parents=True, exist_ok=True)
    (work / "gds.tcl").write_text("\n".join([
        "crashbackups stop", "drc off", f"load {ROOT / 'layout' / cell}", f"gds write {cell}.gds",
        'puts "GDS WRITTEN"', "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "gds.tcl"],
                            cwd=work, capture_output=True, text=True, timeout=600)
    if "GDS WRITTEN" not in result.stdout:
        sys.exit(f"magic wrote no GDS of {cell}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return work / f"{cell}.gds"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--gds", help="an existing GDS; by default one is written from layout/CELL.mag")
    parser.add_argument("--out", help="default doc/CELL_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--work", default=str(ROOT / "build/work/plot"))
    args = parser.parse_args()
    gds = Path(args.gds) if args.gds else write_gds(args.cell, Path(args.work))
    out = Path(args.out) if args.out else ROOT / "doc" / f"{args.cell}_layout.png"

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(args.cell).dbbox()
    height = max(200, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))

    # Fill and implant layers hide the devices at this scale, so only drawn metal, cuts, wells,
    # active, poly and the MIM are shown.
    shown = {1, 5, 6, 8, 9, 10, 19, 29, 30, 31, 36, 49, 50, 66, 67, 125, 126, 133, 134}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = node.source_layer in shown
        iterator.next()

    view.save_image(str(out), args.width, height)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB, {args.width} x {height})")


if __name__ == "__main__":
    main()
