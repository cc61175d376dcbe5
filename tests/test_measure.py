import importlib.util
import pathlib

import numpy as np
import pytest

from measure import conversion, mismatch, powerdown, ready, stage
from measure.wave import MeasureError, crossings, load

import waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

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


def test_residue_is_read_after_pha_falls_not_when_it_rises():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("pha_edge.txt", residues, codes, pha_rise_value=0.45))
    assert figures["residue_error_mv"] == pytest.approx(0, abs=1e-6)


def test_residue_is_read_when_the_next_stage_samples_not_after():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("kicked.txt", residues, codes, kick=0.010))
    assert figures["residue_error_mv"] == pytest.approx(0, abs=1e-6)


def test_sampled_and_held_residues_known_answer():
    residues, codes = waves.ideal(LEVELS)
    conv = conversion.extract(stage_case("held.txt", residues, codes, held_gain=-0.003))
    assert conv["residue"] == pytest.approx(residues, abs=1e-9)
    assert conv["held"] == pytest.approx(0.997 * residues, abs=1e-9)


def test_residue_follows_the_top_plate_opening():
    residues, codes = waves.ideal(LEVELS)
    conv = conversion.extract(stage_case("late_open.txt", residues, codes, open_after=2.0e-9, kick=0.010))
    assert conv["residue"] == pytest.approx(residues + 0.110, abs=1e-9)
    assert conv["held"] == pytest.approx(residues, abs=1e-9)
    assert conv["drift"] == pytest.approx(0.110, abs=1e-9)


@pytest.mark.parametrize("gain", [-0.003, 0.003])
def test_held_gain_known_answer(gain):
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("held_gain.txt", residues, codes, held_gain=gain))
    assert figures["held_gain_pct"] == pytest.approx(100 * gain, abs=1e-6)
    assert figures["residue_error_mv"] == pytest.approx(0, abs=1e-6)


def test_held_gain_needs_a_spread_of_residues():
    with pytest.raises(MeasureError):
        conversion.held_gain(np.full(32, 0.1), np.full(32, 0.1))


def test_drift_known_answer():
    residues, codes = waves.ideal(LEVELS)
    steps = np.zeros(len(LEVELS))
    steps[-7] = 0.004
    figures = stage.measure(stage_case("drift.txt", residues, codes, late_steps=steps))
    assert figures["amp_drift_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["residue_error_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", [(-0.002, 0.005), (0.005, -0.002)])
def test_drift_takes_the_worst_in_either_order(order):
    residues, codes = waves.ideal(LEVELS)
    steps = np.zeros(len(LEVELS))
    steps[-10], steps[-4] = order
    steps[2] = 0.020                      # before the judged conversions
    figures = stage.measure(stage_case("drifts.txt", residues, codes, late_steps=steps))
    assert figures["amp_drift_mv"] == pytest.approx(5.0, abs=1e-6)


def test_drift_ignores_moves_before_its_window():
    residues, codes = waves.ideal(LEVELS)
    steps = np.full(len(LEVELS), 0.010)
    figures = stage.measure(stage_case("early_drift.txt", residues, codes, late_steps=steps, step_before=7e-9))
    assert figures["amp_drift_mv"] == pytest.approx(0, abs=1e-6)


def test_drift_window_outside_the_record_fails():
    time = np.arange(0, 20e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        conversion.drift(time, np.zeros_like(time), 3e-9)


@pytest.mark.parametrize("peaks", [((60e-9, 1.64), (1.5e-6, 1.62)), ((60e-9, 1.62), (1.5e-6, 1.64))])
def test_boosted_rail_peak_in_either_order(peaks):
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("vbst.txt", residues, codes, boost_peaks=peaks))
    assert figures["vbst_max"] == pytest.approx(1.64, abs=1e-9)


@pytest.mark.parametrize("name", ["vbst", "vcmout", "vcm"])
def test_missing_stage_column_fails(name):
    residues, codes = waves.ideal(LEVELS)
    data = stage_case(f"no_{name}.txt", residues, codes)
    del data[name]
    with pytest.raises(MeasureError):
        stage.measure(data)


@pytest.mark.parametrize("steps", [((1000e-9, 0.030), (1500e-9, -0.020)), ((1000e-9, -0.020), (1500e-9, 0.030))])
def test_common_mode_at_decision_in_either_order(steps):
    residues, codes = waves.ideal(LEVELS)
    # judged conversions decide at the CLK falls 25 ns after each rise from 600 ns on
    steps = tuple((when + 24e-9, step) for when, step in steps)
    figures = stage.measure(stage_case("cm.txt", residues, codes, cm_steps=steps))
    assert figures["cm_decision_mv"] == pytest.approx(30.0, abs=1e-6)


def test_common_mode_away_from_decisions_is_not_read():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("cm_away.txt", residues, codes, cm_steps=((1010e-9, 0.050),)))
    assert figures["cm_decision_mv"] == pytest.approx(0.0, abs=1e-6)


def test_hold_margin_known_answer():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("margin.txt", residues, codes, open_after=0.6e-9))
    assert figures["hold_margin_ns"] == pytest.approx(0.7, abs=0.11)


@pytest.mark.parametrize("late", [-10, -25])
def test_hold_margin_takes_the_worst_in_either_order(late):
    residues, codes = waves.ideal(LEVELS)
    move_after = np.full(len(LEVELS), 3.0e-9)
    move_after[late] = 1.0e-9
    move_after[-35 - late] = 2.0e-9
    figures = stage.measure(stage_case("margins.txt", residues, codes, move_after=move_after))
    assert figures["hold_margin_ns"] == pytest.approx(0.5, abs=0.11)


def test_hold_margin_negative_when_the_output_moves_first():
    residues, codes = waves.ideal(LEVELS)
    figures = stage.measure(stage_case("early.txt", residues, codes, open_after=2.0e-9))
    assert figures["hold_margin_ns"] == pytest.approx(-0.7, abs=0.11)


@pytest.mark.parametrize("name", ["gnext", "vout", "vnext"])
def test_missing_residue_vector_fails(name):
    residues, codes = waves.ideal(LEVELS)
    data = stage_case(f"no_{name}.txt", residues, codes)
    del data[name]
    with pytest.raises(MeasureError):
        stage.measure(data)


def test_stuck_switch_gate_fails():
    residues, codes = waves.ideal(LEVELS)
    data = stage_case("stuck_gate.txt", residues, codes)
    data["gnext"] = np.full_like(data["time"], 1.7)
    with pytest.raises(MeasureError):
        conversion.extract(data)


def test_switch_that_stays_closed_for_one_conversion_fails():
    residues, codes = waves.ideal(LEVELS)
    data = stage_case("closed_once.txt", residues, codes)
    rise = (4 + 20 + 1) * waves.PERIOD
    data["gnext"][(data["time"] >= rise) & (data["time"] < rise + 27e-9)] = 1.7
    with pytest.raises(MeasureError):
        conversion.extract(data)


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


def test_stage_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "stage.txt").write_text((waves.CASES.parent / "garbled_stage.txt").read_text())
    assert stage.main(["stage", str(tmp_path)]) == 1


def test_stage_post_fails_without_its_record(tmp_path):
    assert stage.main(["stage", str(tmp_path)]) == 1


# FIRST CONVERSIONS AFTER READY
READY_AT = (4 + 4) * waves.PERIOD + 10e-9   # conversion 4 samples before it and delivers after it
READY_LEVELS = np.tile([0.396, -0.396, 0.388, -0.388, 0.380, -0.380, 0.372, -0.372, 0.0], 4)


def ready_case(name, residues, codes, rises=(READY_AT,), **kw):
    vectors = waves.stage_record(READY_LEVELS, residues, codes, alternating(len(READY_LEVELS)), **kw)
    level = np.zeros_like(vectors["time"])
    for k, when in enumerate(rises):
        level[vectors["time"] >= when] = waves.VDDD if k % 2 == 0 else 0.0
    vectors["ready"] = level
    return load(waves.write(name, vectors))


def test_ready_counts_only_residues_delivered_after_ready():
    residues, codes = waves.ideal(READY_LEVELS)
    codes = codes.copy()
    residues = residues.copy()
    residues[:4] += 0.3                   # wrong, but delivered before READY
    figures = ready.measure(ready_case("ready_before.txt", residues, codes))
    assert figures["conversion_errors"] == 0
    assert figures["conversions"] == len(READY_LEVELS) - 4
    codes[4] -= 1                         # the first after READY (0.380 V): one step low, residue out of range
    residues[4] += 0.5
    assert abs(residues[4]) > 0.5
    figures = ready.measure(ready_case("ready_first.txt", residues, codes))
    assert figures["conversion_errors"] == 1


def test_ready_common_mode_of_the_first_decision():
    residues, codes = waves.ideal(READY_LEVELS)
    first = (4 + 4) * waves.PERIOD + 25e-9      # CLK fall where conversion 4 decides
    steps = ((first - 1e-9, -0.040), (first + waves.PERIOD - 1e-9, -0.060))
    figures = ready.measure(ready_case("ready_cm.txt", residues, codes, cm_steps=steps))
    assert figures["first_cm_decision_mv"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["cm_decision_mv"] == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("rises", [(), (READY_AT, READY_AT + 100e-9, READY_AT + 200e-9), (READY_AT, READY_AT + 100e-9)])
def test_ready_must_rise_once_and_stay(rises):
    residues, codes = waves.ideal(READY_LEVELS)
    with pytest.raises(MeasureError):
        ready.measure(ready_case("ready_bad.txt", residues, codes, rises=rises))


def test_ready_after_every_conversion_fails():
    residues, codes = waves.ideal(READY_LEVELS)
    with pytest.raises(MeasureError):
        ready.measure(ready_case("ready_late.txt", residues, codes, rises=(60 * waves.PERIOD,)))


def test_ready_post_fails_without_its_record_or_its_vector(tmp_path):
    assert ready.main(["ready", str(tmp_path)]) == 1
    residues, codes = waves.ideal(READY_LEVELS)
    vectors = waves.stage_record(READY_LEVELS, residues, codes, alternating(len(READY_LEVELS)))
    waves.write("no_ready.txt", vectors)
    (tmp_path / "ready.txt").write_text((waves.CASES / "no_ready.txt").read_text())
    assert ready.main(["ready", str(tmp_path)]) == 1


# STAGE DECK LEVELS
def stage_levels():
    spec = importlib.util.spec_from_file_location("stage_levels", ROOT / "tools/stage_levels.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_stage_deck_holds_the_written_levels():
    writer = stage_levels()
    assert writer.sources(writer.levels()) in (ROOT / "bench/stage.spice").read_text()


def test_ready_deck_holds_the_written_levels():
    writer = stage_levels()
    levels = np.array(writer.ready_levels())
    assert writer.sources(levels, writer.READY_FIRST) in (ROOT / "bench/stage_ready.spice").read_text()
    outside = np.abs(levels[levels != 0]) - 0.3125
    assert outside.min() == pytest.approx(0.0595) and outside.max() == pytest.approx(0.0835)
    assert levels[0] > 0 > levels[1]
    for level in set(levels.tolist()):
        places = np.nonzero(levels == level)[0]
        assert {0, 1} <= set((places % 2).tolist())


def test_stage_levels_follow_their_rule():
    levels = np.array(stage_levels().levels())
    codes = conversion.ideal_code(levels)
    residues = 4 * levels - 0.5 * codes
    assert len(levels) == stage.LAST
    assert np.abs(levels).max() == pytest.approx(0.49)
    assert np.abs(levels[:, None] - conversion.THRESHOLDS).min() >= 0.015
    assert all(np.count_nonzero(codes == c) >= 4 for c in range(-3, 4))
    assert np.array_equal(np.sign(levels), np.where(np.arange(stage.LAST) // 2 % 2 == 0, 1, -1))
    assert np.abs(residues).max() == pytest.approx(0.46)
    assert np.abs(np.diff(residues)).max() == pytest.approx(0.92)
    for bank in (0, 1):
        assert {-1, 1} <= set(np.sign(residues[bank::2]).tolist())


# MISMATCH
def mismatch_record(name, bank_first="x", offset_x=0.0, gain_x=1.0, count=12, ready_from=0.0, **kw):
    levels = np.array([-0.04, -0.04, 0.04, 0.04] * 3)[:count]
    banks = np.arange(len(levels)) % 2 == (0 if bank_first == "x" else 1)
    residues = np.where(banks, 4 * gain_x * (levels + offset_x), 4 * levels)
    codes = np.zeros(len(levels), dtype=int)
    vectors = waves.stage_record(levels, residues, codes, banks, **kw)
    vectors["ready"] = np.where(vectors["time"] < ready_from, 0.0, waves.VDDD)
    return load(waves.write(name, vectors))


def mismatch_case(bank_first, **kw):
    return conversion.extract(mismatch.awake(mismatch_record(f"mismatch_{bank_first}.txt", bank_first, **kw)))


@pytest.mark.parametrize("gain_x", [1.002, 0.998])
def test_mismatch_gain_known_answer(gain_x):
    figures = mismatch.measure(mismatch_case("x", gain_x=gain_x))
    assert figures["gain_diff_pct"] == pytest.approx(100 * (gain_x - 1) / (0.5 * (gain_x + 1)), rel=1e-3)
    assert figures["gain_x"] == pytest.approx(gain_x, rel=1e-6)
    assert figures["gain_y"] == pytest.approx(1.0, rel=1e-6)
    assert figures["offset_diff_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first", ["x", "y"])
def test_bank_offset_sign_follows_the_bank_not_the_order(first):
    figures = mismatch.measure(mismatch_case(first, offset_x=0.003))
    assert figures["offset_diff_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["gain_diff_pct"] == pytest.approx(0, abs=1e-6)


def test_bank_offset_sign_flips_when_bank_order_is_swapped():
    conv = mismatch_case("x", offset_x=0.003)
    swapped = dict(conv, bank=~conv["bank"])
    assert mismatch.measure(conv)["offset_diff_mv"] == pytest.approx(3.0, rel=1e-3)
    assert mismatch.measure(swapped)["offset_diff_mv"] == pytest.approx(-3.0, rel=1e-3)


def test_mismatch_reads_where_the_next_stage_samples():
    figures = mismatch.measure(mismatch_case("x", gain_x=1.002, kick=0.010, held_gain=-0.003))
    assert figures["gain_diff_pct"] == pytest.approx(0.2 / 1.001, rel=1e-3)
    assert figures["gain_x"] == pytest.approx(1.002, rel=1e-6)


@pytest.mark.parametrize("order", [(0.002, -0.004), (-0.004, 0.002)])
def test_mismatch_drift_over_the_used_conversions(order):
    steps = np.zeros(12)
    steps[8], steps[10] = order
    steps[3] = 0.030                      # before the used conversions
    figures = mismatch.measure(mismatch_case("x", late_steps=steps))
    assert figures["amp_drift_mv"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("step_x, step_y", [(0.002, -0.004), (-0.004, 0.002)])
def test_mismatch_drift_of_each_bank(step_x, step_y):
    steps = np.zeros(12)
    steps[8], steps[9] = step_x, step_y   # conversions 8 and 9 are the first used ones of banks X and Y
    figures = mismatch.measure(mismatch_case("x", late_steps=steps))
    assert figures["amp_drift_x_mv"] == pytest.approx(1e3 * abs(step_x), abs=1e-6)
    assert figures["amp_drift_y_mv"] == pytest.approx(1e3 * abs(step_y), abs=1e-6)
    assert figures["amp_drift_mv"] == pytest.approx(4.0, abs=1e-6)


def test_mismatch_drift_of_each_bank_follows_the_bank_not_the_order():
    steps = np.zeros(12)
    steps[9] = 0.003                      # the first used conversion of the bank that starts second
    x_first = mismatch.measure(mismatch_case("x", late_steps=steps))
    y_first = mismatch.measure(mismatch_case("y", late_steps=steps))
    assert (x_first["amp_drift_x_mv"], x_first["amp_drift_y_mv"]) == pytest.approx((0, 3.0), abs=1e-6)
    assert (y_first["amp_drift_x_mv"], y_first["amp_drift_y_mv"]) == pytest.approx((3.0, 0), abs=1e-6)


def test_mismatch_post_fails_on_a_garbled_record(tmp_path, capsys):
    good = mismatch_record("mismatch_for_garbling.txt").keys()
    lines = [" ".join(good), " ".join(["1e-9"] * len(good)), "0.5 garbled", " ".join(["2e-9"] * len(good))]
    (tmp_path / "mismatch.txt").write_text("\n".join(lines) + "\n")
    assert mismatch.main(["mismatch", str(tmp_path)]) == 1
    assert "amp_drift" not in capsys.readouterr().out


def test_mismatch_levels_in_two_codes_fail():
    conv = mismatch_case("x")
    conv["code"] = conv["code"].copy()
    conv["code"][-1] = 1
    with pytest.raises(MeasureError):
        mismatch.measure(conv)


def test_mismatch_too_few_conversions_fail():
    with pytest.raises(MeasureError):
        mismatch.measure(mismatch_case("x", count=3))


def test_mismatch_one_bank_only_fails():
    conv = mismatch_case("x")
    with pytest.raises(MeasureError):
        mismatch.measure(dict(conv, bank=np.ones_like(conv["bank"])))


def test_mismatch_without_ready_at_the_start_fails():
    with pytest.raises(MeasureError):
        mismatch.awake(mismatch_record("mismatch_asleep.txt", ready_from=20e-9))


@pytest.mark.parametrize("name", ["ready", "vnext", "gnext", "vout"])
def test_mismatch_missing_vector_fails(name):
    data = mismatch_record(f"mismatch_no_{name}.txt")
    del data[name]
    with pytest.raises(MeasureError):
        conversion.extract(mismatch.awake(data))


def test_mismatch_post_fails_without_its_record(tmp_path):
    assert mismatch.main(["mismatch", str(tmp_path)]) == 1


# POWER-DOWN
def powerdown_case(name, currents, fall_at=1e-6, stop=2e-6, awake=None, ready_until=None):
    """Constant pin currents in power-down; awake currents, where given, flow until the settling time ends."""
    time = np.arange(0, stop, 1e-9)
    settled = fall_at + powerdown.SETTLE - 2e-9
    ready_until = fall_at + 20e-9 if ready_until is None else ready_until
    vectors = {"time": time, "en": np.where(time < fall_at, 1.2, 0.0), "ready": np.where(time < ready_until, 1.2, 0.0)}
    for pin in powerdown.PINS:
        before = (awake or {}).get(pin, currents.get(pin, 0.0))
        after = currents.get(pin, 0.0)
        vectors[f"q_{pin}"] = np.where(time < settled, before * time, before * settled + after * (time - settled))
    return load(waves.write(name, vectors))


def test_powerdown_known_answer():
    figures = powerdown.measure(powerdown_case("pd.txt", {"vdd": 1e-6, "ibias": 0.5e-6}))
    assert figures["idd_ua"] == pytest.approx(1.5, rel=1e-6)
    assert figures["i_vdd_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["i_ibias_ua"] == pytest.approx(0.5, rel=1e-6)


def test_powerdown_reads_after_the_settling_time():
    figures = powerdown.measure(powerdown_case("pd_settle.txt", {"vdd": 2e-6}, awake={"vdd": 2e-3, "vcm": 1e-4}))
    assert figures["idd_ua"] == pytest.approx(2.0, rel=1e-6)


def test_powerdown_sums_magnitudes():
    figures = powerdown.measure(powerdown_case("pd_refs.txt", {"vrlp": 2e-6, "vrln": -2e-6}))
    assert figures["idd_ua"] == pytest.approx(4.0, rel=1e-6)


def test_powerdown_missing_pin_fails():
    data = powerdown_case("pd_missing.txt", {"vdd": 1e-6})
    del data["q_vcmi"]
    with pytest.raises(MeasureError):
        powerdown.measure(data)


def test_powerdown_missing_ready_fails():
    data = powerdown_case("pd_no_ready.txt", {"vdd": 1e-6})
    del data["ready"]
    with pytest.raises(MeasureError):
        powerdown.measure(data)


def test_powerdown_ready_still_high_fails():
    with pytest.raises(MeasureError):
        powerdown.measure(powerdown_case("pd_awake.txt", {"vdd": 1e-6}, ready_until=2e-6))


def test_powerdown_short_window_fails():
    stop = 1e-6 + powerdown.SETTLE + powerdown.WINDOW - 10e-9
    with pytest.raises(MeasureError):
        powerdown.measure(powerdown_case("pd_short.txt", {"vdd": 1e-6}, stop=stop))


def test_powerdown_two_enable_falls_fail():
    data = powerdown_case("pd_twice.txt", {"vdd": 1e-6})
    data["en"] = np.where((data["time"] < 0.3e-6) | ((data["time"] > 0.5e-6) & (data["time"] < 1e-6)), 1.2, 0.0)
    with pytest.raises(MeasureError):
        powerdown.measure(data)


def test_powerdown_deck_leaves_the_post_a_window_with_margin():
    deck = (waves.CASES.parents[2] / "bench" / "powerdown.spice").read_text()
    line = next((line for line in deck.splitlines() if line.startswith(".param toff=")), None)
    assert line, "no .param toff= line in bench/powerdown.spice"
    params = {key: 1e-9 * float(value.removesuffix("n")) for key, value in (item.split("=") for item in line.split()[1:])}
    fall, stop = params["toff"] + 50e-12, params["tstop"]
    assert stop - fall - powerdown.SETTLE >= powerdown.WINDOW + 0.1e-6
    figures = powerdown.measure(powerdown_case("pd_deck.txt", {"vdd": 1e-6}, fall_at=fall, stop=stop))
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-6)
