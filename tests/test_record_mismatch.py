import importlib.util
import math
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "record_mismatch", pathlib.Path(__file__).parent.parent / "tools" / "record_mismatch.py")
record_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record_mismatch)

ROWS = {"gain_match": ("gain_diff_pct", -0.1, 0.1, 3)}


def sample(root, number, post=None, run=""):
    folder = root / f"tt_sample_{number}"
    folder.mkdir()
    (folder / "run.log").write_text(run)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def test_statistics_known_answer():
    mean, sigma, upper, lower = record_mismatch.statistics([1.0, 3.0])
    assert (mean, sigma) == pytest.approx((2.0, math.sqrt(2)))
    assert (upper, lower) == pytest.approx((2 + 3 * math.sqrt(2), 2 - 3 * math.sqrt(2)))


@pytest.mark.parametrize("values", [(0.05, -0.08, 0.01), (-0.08, 0.05, 0.01)])
def test_record_names_the_worst_sample_in_either_order(tmp_path, values):
    folders = [sample(tmp_path, k + 1, f"gain_diff_pct = {v}\n") for k, v in enumerate(values)]
    lines, void = record_mismatch.record(folders, "cmd", 1.0, 3.0, 1, ROWS)
    worst = values.index(-0.08) + 1
    assert f"worst sample {worst} at -0.08" in "\n".join(lines)
    assert void == []


def test_record_keeps_a_failed_sample_and_its_reason(tmp_path):
    folders = [sample(tmp_path, 1, "gain_diff_pct = 0.01\n"),
               sample(tmp_path, 2, None, "doAnalyses: TRAN:  Timestep too small; time = 1.758e-07\n"),
               sample(tmp_path, 3, "gain_diff_pct = -0.02\n")]
    lines, void = record_mismatch.record(folders, "cmd", 1.0, 3.0, 1, ROWS)
    text = "\n".join(lines)
    assert void == [2]
    assert "tt_sample_2 no figures" in text
    assert "Timestep too small" in text
    assert "over 2 of 3 samples" in text and "not met" in text


def test_garbled_figure_leaves_the_sample_without_figures(tmp_path):
    folders = [sample(tmp_path, 1, "gain_diff_pct = 0.0x1\n"), sample(tmp_path, 2, "gain_diff_pct = 0.01\n"),
               sample(tmp_path, 3, "gain_diff_pct = 0.02\n")]
    lines, void = record_mismatch.record(folders, "cmd", 1.0, 3.0, 1, ROWS)
    assert void == [1]
    assert "tt_sample_1 no figures" in "\n".join(lines)
