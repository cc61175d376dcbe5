import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def merge(tmp_path, extraction):
    out = tmp_path / "cell_sim.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(CASES / extraction),
                             str(CASES / "merge_schematic.spice"), str(out)], capture_output=True, text=True)
    return result, out


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_join_per_schematic_instance(tmp_path):
    result, out = merge(tmp_path, "merge_extraction.spice")
    assert result.returncode == 0, result.stderr
    lines = instances(out.read_text())
    pairs = [words for words in lines if words[2] == "inp"]
    assert sorted(words[0] for words in pairs) == ["XMA1", "XMA2"]
    for words in pairs:
        assert words[1:5] == ["out", "inp", "tail", "vss"]
        assert "w=4e-06" in words and "ng=2" in words and "ad=8e-13" in words
    load = [words for words in lines if words[0] == "XMB"]
    assert load and "w=3e-06" in load[0] and "ng=1" in load[0]


def test_mim_units_capacitance_and_header(tmp_path):
    result, out = merge(tmp_path, "merge_extraction.spice")
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".subckt cell inp inn out vdd vss" in text
    assert sum(1 for words in instances(text) if words[-1].startswith("w=") and "cap_cmim" in words) == 2
    capacitances = [line.split()[1:] for line in text.splitlines() if line.startswith("C")]
    assert capacitances == [["a_10_20#", "out", "0.2f"], ["inp", "out", "1.5f"]]
    assert "Rfloat0 a_10_20# 0 1e+15" in text


@pytest.mark.parametrize("extraction", ["merge_extraction_mims_joined.spice", "merge_extraction_finger_missing.spice",
                                        "no_header.txt"])
def test_wrong_extraction_fails(tmp_path, extraction):
    result, out = merge(tmp_path, extraction)
    assert result.returncode != 0
    assert not out.exists()
