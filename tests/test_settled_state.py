import importlib.util
import pathlib

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "settled_state", pathlib.Path(__file__).parent.parent / "tools" / "settled_state.py")
settled_state = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settled_state)

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(bank)\tvoltage
\t2\tv(ready)\tvoltage
\t3\ti(vvdd)\tcurrent
\t4\tv(xdut.xopamp.vbc)\tvoltage
Values:
 0\t1.000000e-07
\t1.2
\t1.2
\t-1e-3
\t0.90

 1\t1.500000e-07
\t0.0
\t1.2
\t-1e-3
\t0.91

 2\t2.000000e-07
\t1.2
\t1.2
\t-1e-3
\t0.92
"""


def test_raw_reader_keeps_node_voltages(tmp_path):
    (tmp_path / "wake.raw").write_text(RAW)
    time, nodes = settled_state.read_ascii_raw(tmp_path / "wake.raw")
    assert time == pytest.approx([100e-9, 150e-9, 200e-9])
    assert set(nodes) == {"bank", "ready", "xdut.xopamp.vbc"}
    assert nodes["xdut.xopamp.vbc"] == pytest.approx([0.90, 0.91, 0.92])


def test_raw_reader_fails_on_a_garbled_value(tmp_path):
    (tmp_path / "wake.raw").write_text(RAW.replace("\t0.91", "\t0.9x1"))
    with pytest.raises(ValueError):
        settled_state.read_ascii_raw(tmp_path / "wake.raw")


def test_capture_takes_the_last_rise_of_bank_x_and_the_same_phase_two_periods_back():
    time = np.arange(6) * 50e-9
    bank = np.array([1.2, 0, 1.2, 0, 1.2, 0])
    now, before = settled_state.capture(time, {"bank": bank, "ready": np.full(6, 1.2)}, 1.2)
    assert (now, before) == (4, 2)


def test_capture_needs_ready():
    time = np.arange(6) * 50e-9
    bank = np.array([1.2, 0, 1.2, 0, 1.2, 0])
    ready = np.array([0, 0, 0, 0, 1.2, 1.2])
    with pytest.raises(SystemExit):
        settled_state.capture(time, {"bank": bank, "ready": ready}, 1.2)


def test_held_nodes_are_those_of_sources_to_ground():
    deck = "Vvdd vdd 0 {vdd}\nVibias ibias_s ibias 0\nVx 0 neg 1\nRrefp vrefp_s vrefp 10\n.param v=1"
    assert settled_state.held_nodes([deck]) == {"vdd", "neg"}


def test_line_level_from_the_first_pwl_point(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\nVinp vinp_s 0 pwl(0 0.835 8n 0.835)\nVinn vinn_s 0 pwl(0 0.365 8n 0.365) r=8n\n")
    assert settled_state.line_level(deck) == (0.835, 0.365)


@pytest.mark.parametrize("value, text", [(1.2, "{vdd}"), (1.1995, "{vdd}"), (1.5874, "1.5874"), (3e-8, "0"),
                                         (0.4842, "0.4842")])
def test_values_at_the_rail_follow_the_corner(value, text):
    assert settled_state.value_text(value, 1.2) == text


def test_preset_matches_the_netlists():
    paths = settled_state.netlists() + [settled_state.STAGE, settled_state.HARNESS]
    if not all(p.is_file() for p in paths):
        pytest.skip("the netlists are not built (make build)")
    assert settled_state.recorded_hashes() == settled_state.digest(paths), \
        "bench/settled_state.spice was written from other netlists: run make settled-state"
