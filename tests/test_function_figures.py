# ------------------------------------------------------------------------------
# test_function_figures.py   known answers for the function figures
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import function_figures  # noqa: E402
from waves import MeasurementError  # noqa: E402

VDD   = 1.8
VREF  = 0.6
LSB   = VREF / 64
STEP  = 0.1e-6
LAST  = 1023

# HOLD reaches the new tap this long after SAMPLE rises
ARRIVAL_US = 2


def synthetic_run(first_glitch=0.002, second_glitch=0.0, hold_error=0.003, writes=((30.5, 63), (1100.5, 4)),
                  resets=((0.0, 3.5),), sample_on=6, sample_off=19, en_off=24, end_us=2160, reset_glitch=0.0025,
                  bumps=(), settled=None):
    """A run like the function deck's, from a cycle model of the sequencer.

    Writes are (strobe start in us, code) with one-cycle strobes, resets are
    (assertion, release) in us, and bumps are (start, end, volts) added to
    HOLD. HOLD takes the value of the window's code, or settled[code], once
    SAMPLE has been high for ARRIVAL_US. A reset drops SAMPLE at once and EN
    one step later, so that the two falls are not simultaneous.
    """
    settled = settled or {}
    bumps = list(bumps) + [(12, 13, reset_glitch), (1500, 1501, hold_error)]
    count = int(round(end_us * 1e-6 / STEP)) + 1
    columns = {name: [] for name in ["time"] + function_figures.COLUMNS}

    def in_reset(us):
        return any(assertion <= us < release for assertion, release in resets)

    def strobe(us):
        return next((code for start, code in writes if start <= us < start + 1), None)

    cycle, en, sample, select = LAST, False, False, 0
    released = False
    sample_since = None
    hold = 0.0
    glitch_windows = []
    for index in range(count):
        moment = index * STEP
        us = round(moment * 1e6, 6)

        # sequencer: reset at once, everything else on whole microseconds
        if in_reset(us):
            cycle, sample, select = LAST, False, 0
            en = en and not in_reset(round(us - STEP * 1e6, 6))
            released = True
        elif us == int(us) and us > 0:
            written = strobe(us)
            if written is not None:
                cycle, select = 0, written
            else:
                cycle = 0 if cycle == LAST else cycle + 1
            if cycle == 0 and written is None and not released:
                glitch_windows.append(us)
            if cycle == 0:
                released = False
            en = cycle < en_off
            sample = sample_on <= cycle < sample_off
        if sample and sample_since is None:
            sample_since = us
        if not sample:
            sample_since = None
        if sample_since is not None and us - sample_since >= ARRIVAL_US:
            hold = settled.get(select, select * LSB)

        # glitches in the periodic windows, first and later ones
        value = hold
        for number, start in enumerate(glitch_windows):
            if start + 8 <= us < start + 9:
                value += first_glitch if number == 0 else second_glitch
        for start, end, delta in bumps:
            if start <= us < end:
                value += delta

        code_lines = next((code for start, code in writes if start - 0.5 <= us < start + 1.5), 0)
        columns["time"].append(moment)
        columns["hold"].append(value)
        columns["tap"].append(select * LSB)
        offset = 0.001 if select else 0.0047
        columns["aout"].append(select * LSB + offset * en + 0.009 * sample)
        columns["en"].append(VDD if en else 0.0)
        columns["sample"].append(VDD if sample else 0.0)
        columns["rst_n"].append(0.0 if in_reset(us) else VDD)
        columns["code_we"].append(VDD if strobe(us) is not None else 0.0)
        for bit in range(6):
            columns[f"code{bit}"].append(VDD if (code_lines >> bit) & 1 else 0.0)
    return columns


def figures(**options):
    return function_figures.figures(synthetic_run(**options), VDD, VREF)


# ------------------------------------------------------------------------------
# Held error, lead, period, amplifier error and refresh glitch
# ------------------------------------------------------------------------------

def test_known_run():
    result = figures()
    assert result["held_error_mv"] == pytest.approx(3.0, rel=1e-6)
    assert result["write_overshoot_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["sample_lead_us"] == pytest.approx(5.0, abs=0.01)
    assert result["refresh_period_us"] == pytest.approx(1024.0, abs=0.01)
    assert result["aout_error_mv"] == pytest.approx(1.0, rel=1e-3)
    assert result["refresh_glitch_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["writes"] == 2
    assert result["resets"] == 1
    assert result["periodic_windows"] == 2


@pytest.mark.parametrize("first, second", [(0.002, 0.0045), (0.0045, 0.002), (-0.0045, 0.002)])
def test_worst_glitch_in_either_order(first, second):
    assert figures(first_glitch=first, second_glitch=second)["refresh_glitch_mv"] == pytest.approx(4.5, rel=1e-6)


def test_held_error_of_either_sign():
    assert figures(hold_error=-0.007)["held_error_mv"] == pytest.approx(7.0, rel=1e-6)


def test_short_sample_lead():
    assert figures(sample_off=21)["sample_lead_us"] == pytest.approx(3.0, abs=0.01)


def test_run_without_periodic_window_fails():
    with pytest.raises(MeasurementError):
        figures(writes=((30.5, 63),), end_us=900)


# ------------------------------------------------------------------------------
# Write overshoot
# ------------------------------------------------------------------------------
# The write of code 63 samples from 37 to 50 us and reaches its tap at 39 us,
# the write of code 4 samples from 1107 to 1120 us and reaches it at 1109 us.

def test_overshoot_of_a_rising_write():
    assert figures(bumps=[(40, 41, 0.005)])["write_overshoot_mv"] == pytest.approx(5.0, rel=1e-6)


def test_undershoot_of_a_falling_write():
    assert figures(bumps=[(1110, 1111, -0.004)])["write_overshoot_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("bumps", [[(40, 41, -0.005)], [(1110, 1111, 0.004)]])
def test_excursion_against_the_step_is_not_overshoot(bumps):
    assert figures(bumps=bumps)["write_overshoot_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rising, falling", [(0.005, 0.007), (0.007, 0.005)])
def test_worst_overshoot_in_either_order(rising, falling):
    result = figures(bumps=[(40, 41, rising), (1110, 1111, -falling)])
    assert result["write_overshoot_mv"] == pytest.approx(7.0, rel=1e-6)


def test_overshoot_against_a_static_error():
    # settles 10 mV short of code 63 after passing 6 mV beyond its final value
    result = figures(settled={63: 63 * LSB - 0.010}, bumps=[(40, 41, 0.006)])
    assert result["write_overshoot_mv"] == pytest.approx(6.0, rel=1e-6)


def test_window_cut_short_by_a_write():
    # Code 4 is written at 41.5 us, while code 63 samples, so SAMPLE falls at
    # 42 us with HOLD 5 mV below its peak; the write of code 4 has its own
    # window from 48 to 61 us.
    result = figures(writes=((30.5, 63), (41.5, 4), (1100.5, 4)), bumps=[(40, 41, 0.005)])
    assert result["write_overshoot_mv"] == pytest.approx(5.0, rel=1e-6)
    assert result["held_error_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("error, bump, expected", [
    (0.008, 0.003, 3.0),
    (0.008, -0.003, 3.0),
    (-0.008, 0.003, 3.0),
    (0.010, 0.003, 0.0),
    (0.010, -0.003, 3.0),
    (-0.010, -0.003, 0.0),
    (-0.010, 0.003, 3.0),
])
def test_write_of_the_held_code(error, bump, expected):
    # Code 4 is held 8 or 10 mV off its tap and written again at 1200.5 us
    # (SAMPLE 1207 to 1220 us). Under 1 LSB of gap both sides count; over it
    # only the side of the step does.
    result = figures(writes=((30.5, 63), (1100.5, 4), (1200.5, 4)), end_us=2300, settled={4: 4 * LSB + error},
                     bumps=[(1212, 1213, bump)])
    assert result["write_overshoot_mv"] == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------------
# Reset in the middle of a window
# ------------------------------------------------------------------------------
# The reset at 1112.5 us drops EN and SAMPLE of the code-4 window together;
# the window at release samples code 0 from 1122 to 1135 us.

def test_reset_in_a_window():
    run = dict(writes=((30.5, 63), (1100.5, 4), (1140.5, 4)), resets=((0.0, 3.5), (1112.5, 1115.5)), end_us=2210)
    result = figures(**run)
    assert result["resets"] == 2
    assert result["sample_lead_us"] == pytest.approx(5.0, abs=0.01)
    assert result["refresh_period_us"] == pytest.approx(1024.0, abs=0.01)
    assert result["periodic_windows"] == 2
    assert result["held_error_mv"] == pytest.approx(3.0, rel=1e-6)

    # code 0 is held from the fall of SAMPLE at 1135 us to the write at 1140.5 us
    moved = figures(bumps=[(1137, 1138, 0.0045)], **run)
    assert moved["held_error_mv"] == pytest.approx(4.5, rel=1e-6)

    # inside the reset's own span the error is left out
    spanned = figures(bumps=[(1130, 1131, 0.0045)], **run)
    assert spanned["held_error_mv"] == pytest.approx(3.0, rel=1e-6)


def test_reset_never_released_fails():
    with pytest.raises(MeasurementError):
        figures(resets=((0.0, 3.5), (2150.5, 2200)))


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["aout", "rst_n"])
def test_missing_column_fails(column):
    table = synthetic_run(end_us=200, writes=((30.5, 63),))
    del table[column]
    with pytest.raises(MeasurementError):
        function_figures.figures(table, VDD, VREF)


def test_write_without_window_fails():
    with pytest.raises(MeasurementError):
        figures(writes=((30.5, 63), (1100.5, 4), (2150.5, 63)))


def write_table(path, table):
    names = ["time"] + function_figures.COLUMNS
    rows = [" ".join(names)] + [" ".join(f"{table[name][index]:.9e}" for name in names)
                                for index in range(len(table["time"]))]
    path.write_text("\n".join(rows) + "\n")


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD="1.8", SIGNOFF_VREF="0.6")
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "function_figures.py")],
                          env=environment, capture_output=True, text=True)


def test_script_reads_table(tmp_path):
    write_table(tmp_path / "function_waves.txt", synthetic_run(bumps=[(40, 41, 0.005)]))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["held_error_mv"]) == pytest.approx(3.0, rel=1e-4)
    assert float(printed["write_overshoot_mv"]) == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("case", ["function_garbled.txt", "function_without_reset.txt"])
def test_script_fails_on_garbled_table(tmp_path, case):
    garbled = open(os.path.join(HERE, "cases", case)).read()
    (tmp_path / "function_waves.txt").write_text(garbled)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_script_fails_on_missing_table(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
