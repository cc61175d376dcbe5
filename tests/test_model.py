import math
import pathlib

import numpy as np
import pytest

from measure import conversion, mismatch
from measure.wave import MeasureError, load
from model import bench, settling, simulate, spectrum
from model import params as parameters

import waves

CASES = pathlib.Path(__file__).parent / "cases"
IDEAL_10_BIT_DB = 6.02 * 10 + 1.76 + spectrum.LEVEL_DBFS


def ideal_params(**changes):
    params = {name: 0.0 for name in parameters.NAMES}
    params.update({"cs_x": 4.0, "cs_y": 4.0, "beta_hold": 0.5, "loop_hold": 1e12, "loop_amp": 1e12,
                   "ugf_hold": 1e12, "ugf_amp": 1e12, "time_hold": 20e-9, "time_amp": 20e-9, "vref": 0.5})
    for i in (1, 2, 3):
        params[f"unit{i}_x"] = params[f"unit{i}_y"] = 1.0
    for k, level in enumerate(conversion.THRESHOLDS, start=1):
        params[f"ladder{k}"] = level
    params.update(changes)
    return params


def block_figures(hold=(23.8, 23.9), amp=(21.8, 21.9)):
    loop = {"beta_hold": 0.47, "out_cm_hold": 0.6, "t0_hold_db": 72.0, "t0_amp_db": 68.0,
            "ugf_hold_mhz": 89.0, "ugf_amp_mhz": 71.0}
    units = {}
    for bank in parameters.BANKS:
        for side in parameters.SIDES:
            units[f"cs_{bank}{side}_pf"] = 15.0
            for unit in (1, 2, 3, 4):
                units[f"cf{unit}_{bank}{side}_pf"] = 3.75
    thresholds = {"ramp_misses": 0.0}
    for k, level in enumerate(conversion.THRESHOLDS, start=1):
        thresholds[f"ladder{k}_mv"] = 1e3 * level
        thresholds[f"threshold{k}_mv"] = 1e3 * level + 2.0
    windows = {"hold_window_x_ns": hold[0], "hold_window_y_ns": hold[1],
               "amp_window_x_ns": amp[0], "amp_window_y_ns": amp[1]}
    rates = {"ugf_hold_mhz": 75.0, "ugf_amp_mhz": 52.0}
    return loop, units, thresholds, windows, rates


def bank_line(result, bank):
    select = result["bank"] == bank
    slope, intercept = np.polyfit(result["vin"][select], result["residue"][select] + 0.5 * result["code"][select], 1)
    return slope, intercept / slope


# SPECTRUM
def test_coherent_bin_is_odd_and_near_2_mhz():
    signal_bin = spectrum.coherent_bin()
    assert signal_bin == 409
    assert signal_bin * spectrum.FS / spectrum.POINTS == pytest.approx(2e6, rel=2e-3)


def test_ideal_10_bit_converter_sndr():
    vin = spectrum.sine(spectrum.coherent_bin())
    codes = conversion.ideal_code(vin)
    rebuilt = spectrum.back_end(codes, 4 * vin - 0.5 * codes)
    figures = spectrum.figures(rebuilt, spectrum.coherent_bin())
    assert figures["sndr_db"] == pytest.approx(IDEAL_10_BIT_DB, abs=0.4)


def test_two_bits_less_in_the_back_end_cost_12_db():
    vin = spectrum.sine(spectrum.coherent_bin())
    codes = conversion.ideal_code(vin)
    rebuilt = spectrum.back_end(codes, 4 * vin - 0.5 * codes, bits=6)
    figures = spectrum.figures(rebuilt, spectrum.coherent_bin())
    assert figures["sndr_db"] == pytest.approx(IDEAL_10_BIT_DB - 12.04, abs=0.5)


def test_known_spur_level_and_bin():
    signal_bin = spectrum.coherent_bin()
    k = np.arange(spectrum.POINTS)
    record = np.sin(2 * np.pi * signal_bin * k / spectrum.POINTS) + 10 ** (-70 / 20) * np.sin(2 * np.pi * 300 * k / spectrum.POINTS)
    figures = spectrum.figures(record, signal_bin)
    assert figures["sfdr_dbc"] == pytest.approx(70.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["spur_bin"] == 300


def test_dc_and_half_rate_bins_are_left_out():
    signal_bin = spectrum.coherent_bin()
    k = np.arange(spectrum.POINTS)
    record = np.sin(2 * np.pi * signal_bin * k / spectrum.POINTS) + 1e-3 * np.sin(2 * np.pi * 123 * k / spectrum.POINTS)
    plain = spectrum.figures(record, signal_bin)
    loaded = spectrum.figures(record + 0.3 + 0.1 * (-1.0) ** k, signal_bin)
    assert loaded["sndr_db"] == pytest.approx(plain["sndr_db"], abs=1e-6)
    assert loaded["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)


def test_interleaving_image_of_a_gain_difference():
    signal_bin = spectrum.coherent_bin()
    k = np.arange(spectrum.POINTS)
    gains = 1 + 0.005 * (-1.0) ** k        # banks 1% apart
    record = gains * np.sin(2 * np.pi * signal_bin * k / spectrum.POINTS) + 1e-6 * np.sin(2 * np.pi * 7 * k / spectrum.POINTS)
    figures = spectrum.figures(record, signal_bin)
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert figures["spur_bin"] == spectrum.POINTS // 2 - signal_bin


def test_spectrum_refuses_a_broken_record():
    with pytest.raises(MeasureError):
        spectrum.figures(np.array([0.0, 1.0, np.nan] * 10 + [0.0, 1.0]), 3)
    with pytest.raises(MeasureError):
        spectrum.figures(np.sin(np.arange(64)), 40)
    with pytest.raises(MeasureError):
        spectrum.figures(np.sin(2 * np.pi * 5 * np.arange(64) / 64), 5)   # nothing but the signal


# SINE FIT
def test_sine_fit_known_answer():
    signal_bin = 409
    k = np.arange(4096)
    record = 0.25 * np.sin(2 * np.pi * signal_bin * k / 4096 - 1.1) + 0.02
    fit = spectrum.fit_sine(record, signal_bin)
    assert fit["amplitude"] == pytest.approx(0.25, rel=1e-9)
    assert fit["phase"] == pytest.approx(-1.1, abs=1e-9)
    assert fit["offset"] == pytest.approx(0.02, abs=1e-12)
    assert np.abs(fit["residual"]).max() < 1e-12


def test_sine_fit_at_the_wrong_bin_leaves_the_signal():
    k = np.arange(4096)
    fit = spectrum.fit_sine(np.sin(2 * np.pi * 409 * k / 4096), 411)
    assert fit["amplitude"] < 0.01
    assert np.std(fit["residual"]) == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_sine_fit_refuses_a_broken_record():
    with pytest.raises(MeasureError):
        spectrum.fit_sine([0.0, 1.0, float("inf"), 0.0, 1.0], 1)


# PARAMETER EXTRACTION
@pytest.mark.parametrize("hold, amp", [((23.8, 23.9), (21.9, 21.8)), ((23.9, 23.8), (21.8, 21.9))])
def test_shorter_window_of_either_bank(hold, amp):
    params = parameters.extract(*block_figures(hold, amp))
    assert params["time_hold"] == pytest.approx(23.8e-9)
    assert params["time_amp"] == pytest.approx(21.8e-9)


def test_extraction_known_answers():
    params = parameters.extract(*block_figures())
    assert params["cs_x"] == pytest.approx(4.0)
    assert params["unit3_y"] == pytest.approx(1.0)
    assert params["loop_amp"] == pytest.approx(10 ** (68 / 20))
    assert params["ugf_hold"] == pytest.approx(75e6)      # the switched op-amp's, not the loop deck's
    assert params["ugf_amp"] == pytest.approx(52e6)
    assert params["comp_offset1"] == pytest.approx(2e-3)
    assert params["ladder6"] == pytest.approx(0.3125)


def test_extraction_averages_the_sides():
    loop, units, thresholds, windows, rates = block_figures()
    units["cs_xp_pf"] = 15.15                  # +1% on one side
    params = parameters.extract(loop, units, thresholds, windows, rates)
    assert params["cs_x"] == pytest.approx(4.02)
    assert params["cs_y"] == pytest.approx(4.0)


def test_extraction_refuses_bad_figures():
    with pytest.raises(MeasureError):
        parameters.extract(*block_figures(hold=(23.8, -1.0)))
    loop, units, thresholds, windows, rates = block_figures()
    thresholds["threshold2_mv"] = -400.0       # below comparator 1
    with pytest.raises(MeasureError):
        parameters.extract(loop, units, thresholds, windows, rates)
    loop, units, thresholds, windows, rates = block_figures()
    thresholds["ramp_misses"] = 1.0
    with pytest.raises(MeasureError):
        parameters.extract(loop, units, thresholds, windows, rates)
    loop, units, thresholds, windows, rates = block_figures()
    rates["ugf_amp_mhz"] = 0.0
    with pytest.raises(MeasureError):
        parameters.extract(loop, units, thresholds, windows, rates)


# SETTLING OF THE SWITCHED OP-AMP
def settling_record(tau_hold=2.0e-9, tau_amp=3.0e-9, cycles=8, step=1e-10):
    """Output of the settling deck with exact exponentials: each bank holds from -0.4 V and
    amplifies towards +0.2 V in its windows, and a slew ramp fills the first 2 ns of each phase."""
    figures = {"cycles": cycles, "judged_cycles": 6,
               "hold_x_start_ns": 53.27, "hold_x_end_ns": 76.97, "amp_x_start_ns": 78.76, "amp_x_end_ns": 100.38,
               "hold_y_start_ns": 3.22, "hold_y_end_ns": 26.97, "amp_y_start_ns": 28.76, "amp_y_end_ns": 50.38}
    time = np.arange(0, cycles * 100e-9 + 1e-9, step)
    vout = np.zeros_like(time)
    for k in range(cycles):
        for bank in ("x", "y"):
            for phase, tau, start_level, final in (("hold", tau_hold, 0.2, -0.4), ("amp", tau_amp, -0.4, 0.2)):
                start = k * 100e-9 + figures[f"{phase}_{bank}_start_ns"] * 1e-9
                end = k * 100e-9 + figures[f"{phase}_{bank}_end_ns"] * 1e-9
                inside = (time >= start) & (time < end)
                t = time[inside] - start
                ramp = start_level + (final - start_level) * np.minimum(t / 2e-9, 0.9)
                vout[inside] = np.where(t < 2e-9, ramp, final + 0.1 * (start_level - final) * np.exp(-(t - 2e-9) / tau))
    return {"time": time, "vout": vout}, figures


def test_held_op_amp_lines_are_in_the_settling_deck():
    lines = (bench.ROOT / bench.BLOCKS["settling"][0]).read_text().splitlines()
    assert all(line in lines for line in bench.HELD)


def test_settling_known_time_constants():
    data, figures = settling_record()
    hold = settling.crossover(data, figures, "hold")
    amp = settling.crossover(data, figures, "amp")
    assert hold["ugf_hold_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 2.0e-9), rel=5e-3)
    assert amp["ugf_amp_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 3.0e-9), rel=1e-3)
    assert amp["tau_amp_spread_pct"] < 0.1


def test_settling_phases_not_swapped():
    data, figures = settling_record(tau_hold=1.5e-9, tau_amp=3.5e-9)
    assert settling.crossover(data, figures, "hold")["ugf_hold_mhz"] > 2 * settling.crossover(data, figures, "amp")["ugf_amp_mhz"]


def test_settling_one_bank():
    data, figures = settling_record()
    del figures["amp_y_start_ns"], figures["amp_y_end_ns"]
    amp = settling.crossover(data, figures, "amp", banks=("x",))
    assert amp["ugf_amp_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 3.0e-9), rel=1e-3)


def test_settling_envelope_of_a_ringing_hold():
    time = np.arange(0, 24e-9, 1e-11)
    vout = -0.4 + 0.3 * np.exp(-time / 2e-9) * np.cos(2 * np.pi * time / 1e-9)
    tau = settling.envelope(time, vout, 0.0, 24e-9)
    assert tau == pytest.approx(2e-9, rel=0.1)


def test_settling_envelope_refuses_a_step_too_small():
    time = np.arange(0, 24e-9, 1e-11)
    with pytest.raises(MeasureError):
        settling.envelope(time, 1e-3 * np.exp(-time / 2e-9), 0.0, 24e-9)


def test_settling_tail_fit_known_answer():
    time = np.arange(0, 20e-9, 1e-11)
    vout = 0.3 - 0.05 * np.exp(-time / 2.5e-9)
    fit = settling.tail(time, vout, 0.0, 20e-9, 5e-9)
    assert fit["tau"] == pytest.approx(2.5e-9, rel=1e-4)
    assert fit["asymptote"] == pytest.approx(0.3, abs=1e-9)


def test_settling_refuses_a_flat_or_short_record():
    time = np.arange(0, 20e-9, 1e-11)
    with pytest.raises(MeasureError):
        settling.tail(time, 0.3 + 1e-3 * time / 20e-9, 0.0, 20e-9, 5e-9)      # a ramp has no time constant
    data, figures = settling_record(cycles=8)
    figures["cycles"] = 9                      # a window past the end of the record
    with pytest.raises(MeasureError):
        settling.crossover(data, figures, "amp")
    data, figures = settling_record()
    figures["judged_cycles"] = 0
    with pytest.raises(MeasureError):
        settling.crossover(data, figures, "hold")


def test_figures_from_a_log():
    text = "noise\nbeta_hold = 0.47\nbeta_amp = 2.1e-01\nbeta_hold = 0.47\n"
    assert parameters.figures(text, ("beta_hold", "beta_amp")) == {"beta_hold": 0.47, "beta_amp": 0.21}


@pytest.mark.parametrize("text", ["beta_hold = 0.47\n", "beta_hold = 0.47\nbeta_amp = 0.2.1\n",
                                  "beta_hold = 0.47\nbeta_amp = nan\n", "beta_hold = 0.47\nbeta_hold = 0.48\nbeta_amp = 0.2\n"])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        parameters.figures(text, ("beta_hold", "beta_amp"))


# PARAMETER FILES
def test_file_round_trip_names_its_generator(tmp_path):
    path = parameters.write(tmp_path / "tt.txt", ideal_params(), "a test")
    assert path.read_text().splitlines()[0] == "# Written by model/params.py from a test"
    assert parameters.read(path) == ideal_params()


@pytest.mark.parametrize("name", ["model_garbled_params.txt", "model_short_params.txt", "none.txt"])
def test_missing_or_garbled_file_fails(name):
    with pytest.raises(MeasureError):
        parameters.read(CASES / name)


@pytest.mark.parametrize("name", ["model_garbled_params.txt", "model_short_params.txt", "none.txt"])
def test_model_refuses_missing_or_garbled_file(tmp_path, name):
    with pytest.raises(MeasureError):
        simulate.run_file(tmp_path, CASES / name, [0.1, -0.1])


def test_committed_parameter_files_read():
    files = sorted((bench.ROOT / "model/params").glob("*.txt"))
    assert [f.stem for f in files] == ["ff_hot", "ss_cold", "ss_hot", "tt"]
    for path in files:
        assert path.read_text().startswith("# Written by model/corners.py")
        parameters.read(path)


# MODEL
LEVELS = np.array([-0.47, 0.47, 0.035, -0.25, 0.215, -0.09, 0.16, -0.40, 0.30, -0.30])


def test_ideal_model_converts_exactly(tmp_path):
    result = simulate.run(tmp_path, ideal_params(), LEVELS)
    ideal_codes = conversion.ideal_code(LEVELS)
    assert np.array_equal(result["code"], ideal_codes)
    assert result["residue"] == pytest.approx(4 * LEVELS - 0.5 * ideal_codes, abs=1e-9)
    assert result["bank"].tolist() == [True, False] * 5


def test_finite_amplify_loop_gain(tmp_path):
    result = simulate.run(tmp_path, ideal_params(loop_amp=1000.0), LEVELS)
    ideal = 4 * LEVELS - 0.5 * conversion.ideal_code(LEVELS)
    assert result["residue"] == pytest.approx(ideal / (1 + 1 / 1000), abs=1e-9)


def test_incomplete_amplify_settling(tmp_path):
    # 2 time constants: the residue keeps e^-2 of its step from the held value
    params = ideal_params(ugf_amp=2 / (2 * math.pi * 20e-9))
    result = simulate.run(tmp_path, params, LEVELS)
    ideal = 4 * LEVELS - 0.5 * conversion.ideal_code(LEVELS)
    assert result["residue"] == pytest.approx(ideal + (LEVELS - ideal) * math.exp(-2), abs=1e-9)


def test_comparator_offset_moves_a_code(tmp_path):
    result = simulate.run(tmp_path, ideal_params(comp_offset4=0.04), [0.09, 0.11])
    assert result["code"].tolist() == [0, 1]


@pytest.mark.parametrize("sign", [+1, -1])
def test_bank_differences_keep_their_sign(tmp_path, sign):
    params = parameters.with_banks(ideal_params(), sign * 0.5, sign * 4.0)
    levels = np.array([0.02, 0.03, -0.03, -0.02, 0.025, -0.025])
    result = simulate.run(tmp_path, params, levels)
    slope_x, offset_x = bank_line(result, True)
    slope_y, offset_y = bank_line(result, False)
    assert 100 * (slope_x - slope_y) / (0.5 * (slope_x + slope_y)) == pytest.approx(sign * 0.5, rel=1e-3)
    assert 1e3 * (offset_x - offset_y) == pytest.approx(sign * 4.0, rel=1e-3)


def test_model_sndr_with_a_known_gain_difference(tmp_path):
    from model import sndr
    figures = sndr.sine_figures(parameters.with_banks(ideal_params(), 1.0, 0.0), tmp_path)
    assert figures["image_dbc"] == pytest.approx(20 * math.log10(0.005), abs=0.1)
    assert figures["sfdr_dbc"] == pytest.approx(-20 * math.log10(0.005), abs=0.1)


# BENCH
def empty_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    return header, header


def test_a_deck_prints_its_figures(tmp_path):
    body = tmp_path / "divider.spice"
    body.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet b = v(b)\necho \"b_v = $&b\"\n.endc\n.end\n")
    text = bench.run_deck(body, tmp_path / "run", *empty_inputs(tmp_path))
    assert parameters.figures(text, ("b_v",))["b_v"] == pytest.approx(0.75)


def test_a_deck_line_can_be_replaced_only_if_it_is_there(tmp_path):
    body = tmp_path / "divider.spice"
    body.write_text("divider\n.param top=1\nV1 a 0 {top}\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet b = v(b)\n"
                    "echo \"b_v = $&b\"\n.endc\n.end\n")
    text = bench.run_deck(body, tmp_path / "run", *empty_inputs(tmp_path), replace={".param top=1": ".param top=2"})
    assert parameters.figures(text, ("b_v",))["b_v"] == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        bench.run_deck(body, tmp_path / "again", *empty_inputs(tmp_path), replace={".param top=3": ".param top=2"})


def test_threshold_deck_has_the_common_mode_line():
    assert bench.THRESHOLD_CM in (bench.ROOT / bench.BLOCKS["thresholds"][0]).read_text().splitlines()


def test_a_deck_that_fails_is_refused(tmp_path):
    body = tmp_path / "broken.spice"
    body.write_text("broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nothere)\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        bench.run_deck(body, tmp_path / "run", *empty_inputs(tmp_path))


def sweep_record(residues, codes, banks, **kw):
    vectors = waves.stage_record(LEVELS, residues, codes, banks, enable_at=0.0, **kw)
    vectors["ready"] = np.full_like(vectors["time"], waves.VDDD)
    return vectors


def test_sweep_reads_the_output_where_the_next_stage_samples():
    residues, codes = waves.ideal(LEVELS)
    vectors = sweep_record(residues, codes, np.arange(len(LEVELS)) % 2 == 0, held_gain=-0.003)
    transistor = bench.sweep(load(waves.write("model_sweep.txt", vectors)))
    assert transistor["residue"] == pytest.approx(residues, abs=1e-9)
    assert transistor["held"] == pytest.approx(0.997 * residues, abs=1e-9)


def test_sweep_refuses_a_stage_that_is_not_ready():
    residues, codes = waves.ideal(LEVELS)
    vectors = sweep_record(residues, codes, np.arange(len(LEVELS)) % 2 == 0)
    vectors["ready"][len(vectors["time"]) // 2] = 0.0
    with pytest.raises(MeasureError):
        bench.sweep(load(waves.write("model_sweep_asleep.txt", vectors)))


def test_comparison_removes_one_common_offset():
    count = 9
    model = {"bank": np.arange(count) % 2 == 0, "code": np.zeros(count, int), "residue": np.linspace(-0.3, 0.3, count)}
    wiggle = 0.2e-3 * (-1.0) ** np.arange(count)
    transistor = dict(model, residue=model["residue"] + 1e-3 + wiggle, held=model["residue"] + 2 * wiggle)
    transistor["residue"][0] += 0.05          # the first conversion is left out
    figures = bench.compare(transistor, model)
    used = wiggle[1:] - wiggle[1:].mean()
    assert figures["residue_rms_mv"] == pytest.approx(1e3 * np.sqrt(np.mean(used ** 2)), rel=1e-6)
    assert figures["held_rms_mv"] == pytest.approx(2e3 * np.sqrt(np.mean(used ** 2)), rel=1e-6)
    assert figures["common_offset_mv"] == pytest.approx(1.0 + 1e3 * wiggle[1:].mean(), rel=1e-6)
    assert figures["conversions"] == count - 1


def test_comparison_refuses_another_bank_order():
    count = 9
    model = {"bank": np.arange(count) % 2 == 0, "code": np.zeros(count, int), "residue": np.zeros(count)}
    transistor = dict(model, bank=~model["bank"], held=np.zeros(count))
    with pytest.raises(MeasureError):
        bench.compare(transistor, model)


# MISMATCH POST
def test_mismatch_spectral_figures(tmp_path):
    typical = parameters.write(tmp_path / "tt.txt", ideal_params(), "a test")
    figures = mismatch.spectral({"gain_diff_pct": 1.0, "offset_diff_mv": 0.0}, tmp_path / "run", typical)
    assert figures["sfdr_dbc"] == pytest.approx(-20 * math.log10(0.005), abs=0.1)
    assert figures["sndr_db"] < IDEAL_10_BIT_DB


def test_mismatch_spectral_needs_the_typical_set(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.spectral({"gain_diff_pct": 0.0, "offset_diff_mv": 0.0}, tmp_path, tmp_path / "none.txt")
