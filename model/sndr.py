import argparse
import pathlib
import sys

from measure.wave import MeasureError

from . import params as parameters
from . import simulate, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "model/params/tt.txt"


def sine_figures(params, folder, points=spectrum.POINTS):
    """SNDR, SFDR and the interleaving image of the model, with an ideal back end, for a coherent
    sine near 2 MHz at -1 dBFS."""
    signal_bin = spectrum.coherent_bin(points=points)
    levels = spectrum.sine(signal_bin, points=points)
    conversions = simulate.run(folder, params, levels, name="sine")
    rebuilt = spectrum.back_end(conversions["code"], conversions["residue"])
    figures = spectrum.figures(rebuilt, signal_bin)
    figures["fin_mhz"] = signal_bin * spectrum.FS / points / 1e6
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR, SFDR and fs/2 - fin image of the stage model.")
    parser.add_argument("params", nargs="*", help="parameter files (default: model/params/*.txt)")
    parser.add_argument("--gain-diff-pct", type=float, default=0.0, help="bank gain difference to add")
    parser.add_argument("--offset-diff-mv", type=float, default=0.0, help="bank offset difference to add")
    parser.add_argument("--work", default=str(ROOT / "build/model_sndr"))
    args = parser.parse_args(argv[1:])

    files = [pathlib.Path(p) for p in args.params] or sorted((ROOT / "model/params").glob("*.txt"))
    if not files:
        print("no parameter files", file=sys.stderr)
        return 1
    print(f"Model, ideal 8-bit back end, -1 dBFS, {spectrum.POINTS} points, bank gain difference "
          f"{args.gain_diff_pct:g}%, offset difference {args.offset_diff_mv:g} mV")
    print()
    print(f"| {'parameters':<12} | {'fin (MHz)':>9} | {'SNDR (dB)':>9} | {'SFDR (dBc)':>10} | {'fs/2-fin (dBc)':>14} |")
    print(f"|{'-' * 14}|{'-' * 11}|{'-' * 11}|{'-' * 12}|{'-' * 16}|")
    failed = 0
    for path in files:
        try:
            params = parameters.with_banks(parameters.read(path), args.gain_diff_pct, args.offset_diff_mv)
            f = sine_figures(params, pathlib.Path(args.work) / path.stem)
        except MeasureError as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"| {path.stem:<12} | {f['fin_mhz']:>9.4f} | {f['sndr_db']:>9.2f} | {f['sfdr_dbc']:>10.2f} | {f['image_dbc']:>14.2f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
