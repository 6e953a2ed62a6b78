# ------------------------------------------------------------------------------
# test_wakeup.py   known answers for the wake-up figures
# ------------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import wakeup  # noqa: E402
from waves import MeasurementError  # noqa: E402

VDD  = 1.6
VREF = 0.6
LSB  = VREF / 64
STEP = 0.01


def window(code, bumps=(), ramp_us=2.0, en_rise=1.0, sample_on=7.0, sample_off=20.0, en_fall=25.0, end=27.0):
    """One window: AOUT ramps from VSS to the tap in ramp_us after EN; bumps
    are (start, end, volts) in us after the EN rise, added to AOUT."""
    time, en, sample, aout, tap = [], [], [], [], []
    for index in range(int(round(end / STEP)) + 1):
        us = round(index * STEP, 6)
        enabled = en_rise <= us < en_fall
        level = min(1.0, max(0.0, (us - en_rise) / ramp_us)) * code * LSB if enabled else 0.0
        level += sum(volts for begin, finish, volts in bumps if en_rise + begin <= us < en_rise + finish)
        time.append(us * 1e-6)
        en.append(VDD if enabled else 0.0)
        sample.append(VDD if sample_on <= us < sample_off else 0.0)
        aout.append(level)
        tap.append(code * LSB)
    return time, en, sample, aout, tap


def figures_of(code, **options):
    return wakeup.window_figures(*window(code, **options), VDD, VREF)


def test_ramp_arrives_where_it_enters_the_band():
    peak, arrival = figures_of(63)
    assert peak == pytest.approx(0.0, abs=1e-9)
    assert arrival * 1e6 == pytest.approx(2.0 * (1 - 0.5 / 63), abs=0.011)


def test_overshoot_sets_peak_and_arrival():
    peak, arrival = figures_of(32, bumps=[(3.0, 3.5, 0.008)])
    assert peak * 1e3 == pytest.approx(8.0, rel=1e-6)
    assert arrival * 1e6 == pytest.approx(3.5, abs=0.011)


def test_bump_inside_the_band_leaves_the_arrival():
    peak, arrival = figures_of(32, bumps=[(3.0, 3.5, 0.003)])
    assert peak * 1e3 == pytest.approx(3.0, rel=1e-6)
    assert arrival * 1e6 == pytest.approx(2.0 * (1 - 0.5 / 32), abs=0.011)


def test_undershoot_is_no_peak_but_delays_the_arrival():
    peak, arrival = figures_of(32, bumps=[(4.0, 4.2, -0.008)])
    assert peak == pytest.approx(0.0, abs=1e-9)
    assert arrival * 1e6 == pytest.approx(4.2, abs=0.011)


@pytest.mark.parametrize("until, expected", [("sample_off", 9.0), ("sample_on", 0.0)])
def test_end_of_the_wake_up(until, expected):
    # the bump lies after SAMPLE rises at 6 us from the EN edge
    peak, _ = wakeup.window_figures(*window(32, bumps=[(8.0, 8.2, 0.009)]), VDD, VREF, settled_before=until)
    assert peak * 1e3 == pytest.approx(expected, abs=1e-6)


def table_of(bumps_by_code):
    table = {}
    for code in wakeup.WAKEUP_CODES:
        time, en, sample, aout, tap = window(code, bumps=bumps_by_code.get(code, ()))
        table.update({"time": time, "en": en, "sample": sample, f"aout_c{code}": aout, f"tap_c{code}": tap})
    return table


@pytest.mark.parametrize("first, second", [(0.006, 0.009), (0.009, 0.006)])
def test_worst_code_in_either_order(first, second):
    result = wakeup.figures(table_of({0: [(3.0, 3.2, first)], 63: [(4.0, 4.2, second)]}), VDD, VREF)
    assert result["wakeup_peak_mv"] == pytest.approx(9.0, rel=1e-6)
    assert result["wakeup_peak_code"] == (63 if second > first else 0)
    assert result["wakeup_arrival_us"] == pytest.approx(4.2, abs=0.011)
    assert result["wakeup_arrival_code"] == 63


def test_missing_column_fails():
    table = table_of({})
    del table["tap_c32"]
    with pytest.raises(MeasurementError):
        wakeup.figures(table, VDD, VREF)


def test_window_open_from_the_start_fails():
    with pytest.raises(MeasurementError):
        figures_of(32, en_rise=0.0)


def test_window_without_sample_fall_fails():
    with pytest.raises(MeasurementError):
        figures_of(32, sample_off=40.0, en_fall=26.0)
