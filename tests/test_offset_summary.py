# ------------------------------------------------------------------------------
# test_offset_summary.py   known answers for the seed-run summary
# ------------------------------------------------------------------------------

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import offset_summary  # noqa: E402
from waves import MeasurementError  # noqa: E402

KNOWN   = os.path.join(HERE, "cases", "offset_known")
GARBLED = os.path.join(HERE, "cases", "offset_garbled")


def rows_by_term():
    samples = offset_summary.read_samples(KNOWN, 3)
    return {row["term"]: row for row in offset_summary.summary(samples)}


def test_offset_is_judged_at_three_sigma():
    offset = rows_by_term()["offset"]
    sigma = math.sqrt(28 / 8)
    assert offset["mean"] == pytest.approx(0, abs=1e-12)
    assert offset["sigma"] == pytest.approx(sigma, rel=1e-9)
    assert offset["figure"] == pytest.approx(3 * sigma, rel=1e-9)
    assert offset["within"]


def test_worst_keeps_its_sign_and_is_judged_by_magnitude():
    injection = rows_by_term()["injection"]
    assert injection["worst"] == pytest.approx(-0.6)
    assert injection["figure"] == pytest.approx(0.6)
    assert injection["within"]


def test_a_term_over_its_budget_is_reported():
    residual = rows_by_term()["residual"]
    assert residual["worst"] == pytest.approx(1.5)
    assert not residual["within"]


@pytest.mark.parametrize("values, worst", [
    ([0.2, -0.9, 0.5], -0.9),
    ([-0.9, 0.2, 0.5], -0.9),
    ([0.9, -0.2, 0.1], 0.9),
    ([0.1, -0.2, 0.9], 0.9),
])
def test_worst_is_the_largest_magnitude_in_either_order(values, worst):
    assert offset_summary.statistics(values)[2] == pytest.approx(worst)


def test_sigma_is_the_sample_deviation():
    mean, sigma, _ = offset_summary.statistics([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(2.0))


def test_a_missing_seed_fails():
    with pytest.raises(MeasurementError):
        offset_summary.read_samples(KNOWN, 4)


def test_a_garbled_log_fails():
    with pytest.raises(MeasurementError):
        offset_summary.read_samples(GARBLED, 2)
    assert offset_summary.main([GARBLED, "2"]) == 1


def test_a_log_without_a_figure_fails(tmp_path):
    folder = tmp_path / "slow_cold_sample_1"
    folder.mkdir()
    (folder / "run.log").write_text("offset_c4_mv = 1\n")
    with pytest.raises(MeasurementError):
        offset_summary.read_samples(str(tmp_path), 1)


def test_an_empty_folder_fails(tmp_path):
    assert offset_summary.main([str(tmp_path), "30"]) == 1
