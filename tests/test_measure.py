import numpy as np
import pytest

from measure import conversion, mismatch, powerdown, stage
from measure.wave import MeasureError, crossings, load

import waves

LEVELS = np.linspace(-0.47, 0.47, 40)


def alternating(count):
    return np.arange(count) % 2 == 0


def stage_case(name, residues, codes, **kw):
    vectors = waves.stage_record(LEVELS, residues, codes, alternating(len(LEVELS)), **kw)
    return load(waves.write(name, vectors))


# WAVEFORM READER
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "none.txt")


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        load(waves.CASES.parent / "garbled_stage.txt")


def test_missing_header_fails():
    with pytest.raises(MeasureError):
        load(waves.CASES.parent / "no_header.txt")


def test_time_must_increase():
    path = waves.write("backwards.txt", {"time": np.array([0, 2e-9, 1e-9]), "clk": np.zeros(3)})
    with pytest.raises(MeasureError):
        load(path)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, signal, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([1.5])


# STAGE
def test_ideal_stage_converts_every_level():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("ideal.txt", residues, codes))
    assert figures["conversion_errors"] == 0
    assert figures["residue_error_mv"] == pytest.approx(0, abs=1e-6)


def test_residue_error_known_answer():
    residues, codes = waves.ideal(LEVELS)
    residues = residues + 0.010           # common offset, removed
    residues[-5] += 0.002                 # one residue 2 mV off
    figures = stage.measure(stage_case("one_off.txt", residues, codes))
    assert figures["residue_error_mv"] == pytest.approx(2.0 * 31 / 32, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(10.0 / 4 + 2.0 / 32 / 4, rel=1e-3)


@pytest.mark.parametrize("order", [(+1, -1), (-1, +1)])
def test_residue_error_takes_the_worst_in_either_order(order):
    residues, codes = waves.ideal(LEVELS)
    residues[-10] += order[0] * 0.001
    residues[-4] += order[1] * 0.003
    figures = stage.measure(stage_case("two_off.txt", residues, codes))
    assert figures["residue_error_mv"] == pytest.approx(3.0 - order[1] * (order[0] * 1 + order[1] * 3) / 32, rel=1e-3)


def test_residue_is_read_when_pha_falls_not_when_it_rises():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("pha_edge.txt", residues, codes, pha_rise_value=0.45))
    assert figures["residue_error_mv"] == pytest.approx(0, abs=1e-6)


def test_wrong_code_counts_as_conversion_error():
    residues, codes = waves.ideal(LEVELS)
    codes = codes.copy()
    residues = residues.copy()
    k = int(np.argmin(np.abs(LEVELS - 0.01)))
    codes[k] += 2                         # two steps off, residue consistent with it
    residues[k] -= 1.0
    figures = stage.measure(stage_case("bad_code.txt", residues, codes))
    assert figures["conversion_errors"] == 1


def test_residue_out_of_range_counts_as_conversion_error():
    residues, codes = waves.ideal(LEVELS)
    k = int(np.argmin(np.abs(LEVELS - 0.06)))
    codes = codes.copy()
    residues = residues.copy()
    codes[k] -= 1                         # one step low: allowed, but the residue leaves the range
    residues[k] += 0.5
    assert abs(residues[k]) > 0.5
    figures = stage.measure(stage_case("range.txt", residues, codes))
    assert figures["conversion_errors"] == 1


def test_wake_time_known_answer():
    residues, codes = waves.ideal(LEVELS)
    residues = residues.copy()
    residues[:5] += 0.020                 # conversions 0 to 4 still settling
    figures = stage.measure(stage_case("wake.txt", residues, codes, enable_at=100e-9))
    first_settled = (4 + 5 + 1) * waves.PERIOD + 0.3e-9
    assert figures["wake_us"] == pytest.approx((first_settled - 100e-9) * 1e6, abs=1e-3)


def test_wake_time_absent_when_never_settled():
    residues, codes = waves.ideal(LEVELS)
    residues = residues.copy()
    residues[-1] += 0.020
    figures = stage.measure(stage_case("unsettled.txt", residues, codes))
    assert "wake_us" not in figures


def test_power_known_answer():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("power.txt", residues, codes, energy_slope=4e-3))
    assert figures["power_mw"] == pytest.approx(4.0, rel=1e-6)


def test_too_few_conversions_fail():
    levels = LEVELS[:10]
    residues, codes = waves.ideal(levels)
    vectors = waves.stage_record(levels, residues, codes, alternating(10))
    with pytest.raises(MeasureError):
        stage.measure(load(waves.write("short.txt", vectors)))


# MISMATCH
def mismatch_case(bank_first, offset_x=0.0, gain_x=1.0):
    levels = np.array([-0.04, -0.04, 0.04, 0.04] * 3)
    banks = np.arange(len(levels)) % 2 == (0 if bank_first == "x" else 1)
    residues = np.where(banks, 4 * gain_x * (levels + offset_x), 4 * levels)
    codes = np.zeros(len(levels), dtype=int)
    vectors = waves.stage_record(levels, residues, codes, banks)
    return conversion.extract(load(waves.write(f"mismatch_{bank_first}.txt", vectors)))


def test_mismatch_gain_known_answer():
    figures = mismatch.measure(mismatch_case("x", gain_x=1.002))
    assert figures["gain_diff_pct"] == pytest.approx(0.2 / 1.001, rel=1e-3)


@pytest.mark.parametrize("first", ["x", "y"])
def test_bank_offset_sign_follows_the_bank_not_the_order(first):
    figures = mismatch.measure(mismatch_case(first, offset_x=0.003))
    assert figures["offset_diff_mv"] == pytest.approx(3.0, rel=1e-3)


def test_bank_offset_sign_flips_when_bank_order_is_swapped():
    conv = mismatch_case("x", offset_x=0.003)
    swapped = dict(conv, bank=~conv["bank"])
    assert mismatch.measure(conv)["offset_diff_mv"] == pytest.approx(3.0, rel=1e-3)
    assert mismatch.measure(swapped)["offset_diff_mv"] == pytest.approx(-3.0, rel=1e-3)


def test_mismatch_levels_in_two_codes_fail():
    conv = mismatch_case("x")
    conv["code"] = conv["code"].copy()
    conv["code"][-1] = 1
    with pytest.raises(MeasureError):
        mismatch.measure(conv)


# POWER-DOWN
def powerdown_case(name, currents, fall_at=1e-6, stop=2e-6):
    time = np.arange(0, stop, 1e-9)
    vectors = {"time": time, "en": np.where(time < fall_at, 1.2, 0.0)}
    for pin in powerdown.PINS:
        vectors[f"q_{pin}"] = currents.get(pin, 0.0) * time
    return load(waves.write(name, vectors))


def test_powerdown_known_answer():
    figures = powerdown.measure(powerdown_case("pd.txt", {"vdd": 1e-6, "ibias": 0.5e-6}))
    assert figures["idd_ua"] == pytest.approx(1.5, rel=1e-6)


def test_powerdown_sums_magnitudes():
    figures = powerdown.measure(powerdown_case("pd_refs.txt", {"vrlp": 2e-6, "vrln": -2e-6}))
    assert figures["idd_ua"] == pytest.approx(4.0, rel=1e-6)


def test_powerdown_missing_pin_fails():
    data = powerdown_case("pd_missing.txt", {"vdd": 1e-6})
    del data["q_vcmi"]
    with pytest.raises(MeasureError):
        powerdown.measure(data)
