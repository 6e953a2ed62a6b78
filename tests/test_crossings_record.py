# ------------------------------------------------------------------------------
# test_crossings_record.py   known answers for the crossings table
# ------------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import crossings_record  # noqa: E402
from waves import MeasurementError  # noqa: E402

KNOWN   = os.path.join(HERE, "cases", "crossings_known")
GARBLED = os.path.join(HERE, "cases", "crossings_garbled")
BENCHES = {"": ["droop", "function"], "_headroom": ["headroom"]}


def test_every_figure_is_read_with_its_bench():
    rows = crossings_record.collect(KNOWN, ["hot"], BENCHES)
    assert rows == [
        ("hot", "droop", "ref4", pytest.approx(0.037)),
        ("hot", "droop", "droop_lsb", pytest.approx(0.0642)),
        ("hot", "function", "held_error_mv", pytest.approx(2.5)),
        ("hot", "function", "write_overshoot_mv", pytest.approx(0.15)),
        ("hot", "headroom", "sink_margin_c4_v", pytest.approx(0.057)),
    ]


def test_a_missing_bench_fails():
    with pytest.raises(MeasurementError):
        crossings_record.collect(KNOWN, ["hot"], {"": ["droop", "stability"]})


def test_a_missing_crossing_fails():
    with pytest.raises(MeasurementError):
        crossings_record.collect(KNOWN, ["hot", "cold"], BENCHES)


def test_a_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        crossings_record.collect(GARBLED, ["hot"], {"": ["droop"]})


def test_a_bench_without_figures_fails(tmp_path):
    folder = tmp_path / "hot" / "spec" / "droop" / "fast_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("no figures here\n")
    with pytest.raises(MeasurementError):
        crossings_record.collect(str(tmp_path), ["hot"], {"": ["droop"]})
