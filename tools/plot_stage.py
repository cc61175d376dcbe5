#!/usr/bin/env python3
"""Plot the residue transfer and the residue error of one stage run (needs matplotlib)."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from measure import conversion, stage  # noqa: E402
from measure.wave import load  # noqa: E402


def main(record, output, title):
    conv = conversion.extract(load(record))
    last = slice(-stage.LAST, None)
    vin = conv["vin"][last]
    residue = conv["residue"][last]
    error = conv["error"][last] - np.mean(conv["error"][last])
    order = np.argsort(vin)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    top.plot(vin[order], residue[order], "o-", markersize=3)
    top.set_ylabel("residue (V)")
    top.set_title(title, fontsize=9)
    top.grid(True, alpha=0.3)
    bottom.plot(vin[order], 1e3 * error[order], "o", markersize=3)
    bottom.axhline(1.5, color="r", lw=0.8)
    bottom.axhline(-1.5, color="r", lw=0.8)
    bottom.set_xlabel("input (V, differential)")
    bottom.set_ylabel("error after offset (mV)")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_stage.py RECORD OUTPUT.png TITLE")
    main(*sys.argv[1:])
