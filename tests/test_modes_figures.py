# ------------------------------------------------------------------------------
# test_modes_figures.py   known answers for the modes figures
# ------------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import modes_figures  # noqa: E402
from waves import MeasurementError  # noqa: E402

VDD   = 1.8
VREF  = 0.6
LSB   = VREF / 64
STEP  = 0.1
RAMP  = 2.0

# Windows of the run, in us: (EN rise, [(SAMPLE rise, SAMPLE fall), ...], EN
# fall, code from the EN rise, code after a restart and its time). Reset is
# asserted until 3.5 us, code 63 is written at 30.5 us, code 4 at 2085.5 us,
# just before the second short window samples, which restarts it at 2089 us.
WINDOWS = [
    (5,    [(11, 24)],                29,   0,  None),
    (34,   [(40, 53)],                58,   63, None),
    (1058, [(1062, 1066)],            1070, 63, None),
    (2082, [(2086, 2088), (2095, 2108)], 2113, 63, (4, 2089)),
    (3113, [(3117, 3121)],            3125, 4,  None),
]
WRITES = [(30.5, 63), (2085.5, 4)]


def synthetic_run(bumps=(), end_us=3130.0):
    """AOUT ramps from VSS to its tap in RAMP us after each EN rise; bumps are
    (EN rise of the window, start after it, end after it, volts) added to AOUT."""
    count = int(round(end_us / STEP)) + 1
    names = ["time", "hold", "aout", "tap", "en", "sample", "rst_n", "code_we"] + [f"code{bit}" for bit in range(6)]
    columns = {name: [] for name in names}
    for index in range(count):
        us = round(index * STEP, 6)
        en, sample, code, aout = False, False, 0, 0.0
        held = 0 if us < 53 else 63 if us < 2108 else 4
        for rise, samples, fall, first, restart in WINDOWS:
            if rise <= us < fall:
                en = True
                code = first
                if restart and us >= restart[1]:
                    code = restart[0]
                sample = any(on <= us < off for on, off in samples)
                share = min(1.0, (us - rise) / RAMP)
                aout = share * first * LSB if restart is None or us < restart[1] else code * LSB
                aout += sum(volts for window, begin, finish, volts in bumps
                            if window == rise and rise + begin <= us < rise + finish)
        strobe = next((value for begin, value in WRITES if begin <= us < begin + 4), None)
        lines = next((value for begin, value in WRITES if begin - 0.5 <= us < begin + 4.5), 0)
        columns["time"].append(us * 1e-6)
        columns["hold"].append(held * LSB)
        columns["aout"].append(aout)
        columns["tap"].append(code * LSB)
        columns["en"].append(VDD if en else 0.0)
        columns["sample"].append(VDD if sample else 0.0)
        columns["rst_n"].append(0.0 if us < 3.5 else VDD)
        columns["code_we"].append(VDD if strobe is not None else 0.0)
        for bit in range(6):
            columns[f"code{bit}"].append(VDD if (lines >> bit) & 1 else 0.0)
    return columns


def figures(**options):
    return modes_figures.figures(synthetic_run(**options), VDD, VREF)


def ramp_arrival_us(code):
    return RAMP * (1 - 0.5 * LSB / (code * LSB))


# ------------------------------------------------------------------------------
# Wake-up figures in every window
# ------------------------------------------------------------------------------

def test_known_run():
    result = figures(bumps=[(1058, 3.0, 3.2, 0.003)])
    assert result["wakeup_peak_mv"] == pytest.approx(3.0, rel=1e-6)
    assert result["wakeup_peak_at_us"] == pytest.approx(1058, abs=0.1)
    assert result["wakeup_arrival_us"] == pytest.approx(ramp_arrival_us(63), abs=0.11)
    assert result["wakeup_windows"] == 4
    assert result["refresh_period_us"] == pytest.approx(1024, abs=0.1)
    assert result["held_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_bump_outside_the_band_sets_the_arrival():
    result = figures(bumps=[(3113, 3.0, 3.4, 0.006)])
    assert result["wakeup_peak_mv"] == pytest.approx(6.0, rel=1e-6)
    assert result["wakeup_arrival_us"] == pytest.approx(3.4, abs=0.11)
    assert result["wakeup_arrival_at_us"] == pytest.approx(3113, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.005, 0.007), (0.007, 0.005)])
def test_worst_peak_in_either_order(first, second):
    result = figures(bumps=[(1058, 3.0, 3.2, first), (3113, 3.0, 3.2, second)])
    assert result["wakeup_peak_mv"] == pytest.approx(7.0, rel=1e-6)


def test_periodic_window_counts_after_sample_rises():
    # the short window at 1058 us samples from 4 to 8 us after EN
    assert figures(bumps=[(1058, 5.0, 5.2, 0.006)])["wakeup_peak_mv"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("begin, expected", [(4.0, 20.0), (8.0, 0.0)])
def test_write_window_ends_where_sample_rises(begin, expected):
    # the write's window at 34 us samples from 6 us after EN
    result = figures(bumps=[(34, begin, begin + 0.2, 0.020)])
    assert result["wakeup_peak_mv"] == pytest.approx(expected, abs=1e-6)


def test_run_without_periodic_window_fails():
    with pytest.raises(MeasurementError):
        figures(end_us=1000)


def test_missing_column_fails():
    table = synthetic_run(end_us=1100)
    del table["aout"]
    with pytest.raises(MeasurementError):
        modes_figures.figures(table, VDD, VREF)


def test_unknown_end_of_the_wake_up_fails():
    table = synthetic_run(end_us=80)
    with pytest.raises(MeasurementError):
        modes_figures.wakeup.window_figures(table["time"], table["en"], table["sample"], table["aout"],
                                            table["tap"], VDD, VREF, settled_before="en_off")
