#!/usr/bin/env python3
import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/xschem/kb_banks.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/kb_banks_lvs.spice"))
    args = parser.parse_args()

    # The schematic's Cw* capacitors are wire-load estimates for simulation before layout. They are
    # ideal elements, which the kit's LVS refuses, and the extracted wiring takes their place.
    kept, dropped = [], []
    for line in Path(args.netlist).read_text().splitlines():
        (dropped if line[:2].lower() == "cw" else kept).append(line)
    if not dropped:
        raise SystemExit(f"no wire-load capacitor found in {args.netlist}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(kept) + "\n")
    print(f"wrote {out} without {len(dropped)} wire-load capacitors")


if __name__ == "__main__":
    main()
