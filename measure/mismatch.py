import sys

import numpy as np

from model import params as model_params
from model import sndr

from . import conversion
from .wave import MeasureError, column, post, run_folder

USED = 4   # the last conversions: two levels in each bank


def bank_line(conv, select):
    """Slope and input-referred offset of one bank, from its levels inside one code."""
    vin = conv["vin"][select]
    residue = conv["residue"][select]
    codes = np.unique(conv["code"][select])
    if len(codes) != 1:
        raise MeasureError(f"the levels of a bank fall in codes {codes.tolist()}, one expected")
    if np.ptp(vin) < 10e-3:
        raise MeasureError("a bank saw less than 10 mV between its levels")
    slope, intercept = np.polyfit(vin, residue + conversion.REFERENCE * codes[0], 1)
    return slope, intercept / slope


def measure(conv):
    """Each bank's gain and offset from its two levels, their differences, and the output's largest
    movement over the last 5 ns of amplify (conversion.DRIFT_WINDOW) before the next stage samples,
    over the used conversions and for each bank's own (DR35)."""
    if len(conv["time"]) < USED:
        raise MeasureError(f"only {len(conv['time'])} conversions, {USED} needed")
    last = {key: value[-USED:] for key, value in conv.items()}
    bank_x = last["bank"]
    if bank_x.all() or not bank_x.any():
        raise MeasureError("one bank only in the used conversions")
    slope_x, offset_x = bank_line(last, bank_x)
    slope_y, offset_y = bank_line(last, ~bank_x)
    return {
        "gain_diff_pct": 100 * (slope_x - slope_y) / (0.5 * (slope_x + slope_y)),
        "offset_diff_mv": 1e3 * (offset_x - offset_y),
        "gain_x": slope_x / conversion.GAIN,
        "gain_y": slope_y / conversion.GAIN,
        "amp_drift_mv": 1e3 * last["drift"].max(),
        "amp_drift_x_mv": 1e3 * last["drift"][bank_x].max(),
        "amp_drift_y_mv": 1e3 * last["drift"][~bank_x].max(),
    }


def awake(data):
    """Refuse a run in which READY is ever low. The bench presets the settled state by .ic, and ngspice
    only warns about a preset node that no longer exists."""
    clock = column(data, "clk")
    ready = column(data, "ready")
    if ready.min() < 0.5 * (clock.max() + clock.min()):
        raise MeasureError("READY is low in the run, so the stage did not start awake")
    return data


def spectral(figures, folder, typical=sndr.TYPICAL):
    """SNDR and SFDR of the model with this sample's bank gain and offset differences on the typical
    parameter set."""
    params = model_params.with_banks(model_params.read(typical), figures["gain_diff_pct"], figures["offset_diff_mv"])
    result = sndr.sine_figures(params, folder)
    return {"sndr_db": result["sndr_db"], "sfdr_dbc": result["sfdr_dbc"]}


def main(argv):
    figures = post(argv, "mismatch.txt", lambda data: measure(conversion.extract(awake(data))), "mismatch")
    if figures is None:
        return 1
    try:
        model = spectral(figures, run_folder(argv) / "model")
    except MeasureError as error:
        print(f"mismatch model run failed: {error}", file=sys.stderr)
        return 1
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
