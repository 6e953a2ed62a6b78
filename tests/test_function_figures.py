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

VDD  = 1.8
VREF = 0.6
LSB  = VREF / 64
STEP = 0.1e-6


def synthetic_run(first_glitch=0.002, second_glitch=0.0, hold_error=0.003, writes=((30.5, 63), (1100.5, 4)),
                  sample_on=6, sample_off=19, en_off=24, end_us=2160, reset_glitch=0.0025):
    """A run like the function deck's: a window at reset release, then two
    writes, each followed by a periodic window."""
    window_starts = [(4.0, 0, False)]
    for write_us, code in writes:
        window_starts.append((write_us + 0.5, code, False))
        window_starts.append((write_us + 0.5 + 1024, code, True))
    count = int(round(end_us * 1e-6 / STEP)) + 1
    columns = {name: [] for name in ["time"] + function_figures.COLUMNS}
    for index in range(count):
        moment = index * STEP
        us = round(moment * 1e6, 6)
        en = sample = 0.0
        code = 0
        target = 0.0
        for start, window_code, periodic in window_starts:
            if us >= start:
                code = window_code
            if start <= us < start + en_off:
                en = VDD
            if start + sample_on <= us < start + sample_off:
                sample = VDD
        for write_us, write_code in writes:
            if us >= write_us + 0.5 + sample_on + 2:
                target = write_code * LSB
        hold = target
        for number, (start, window_code, periodic) in enumerate(s for s in window_starts if s[2]):
            glitch = first_glitch if number == 0 else second_glitch
            if start + 8 <= us < start + 9:
                hold += glitch
        if 1500 <= us < 1501:
            hold += hold_error
        if 12 <= us < 13:
            hold += reset_glitch
        strobe = any(write_us <= us < write_us + 1 for write_us, _ in writes)
        strobe_code = next((c for w, c in writes if w - 0.5 <= us < w + 1.5), 0)
        columns["time"].append(moment)
        columns["hold"].append(hold)
        columns["tap"].append(code * LSB)
        offset = 0.001 if code else 0.0047
        columns["aout"].append(code * LSB + offset * (en > 0) + 0.009 * (sample > 0))
        columns["en"].append(en)
        columns["sample"].append(sample)
        columns["code_we"].append(VDD if strobe else 0.0)
        for bit in range(6):
            columns[f"code{bit}"].append(VDD if (strobe_code >> bit) & 1 else 0.0)
    return columns


def test_known_run():
    result = function_figures.figures(synthetic_run(), VDD, VREF)
    assert result["held_error_mv"] == pytest.approx(3.0, rel=1e-6)
    assert result["sample_lead_us"] == pytest.approx(5.0, abs=0.01)
    assert result["refresh_period_us"] == pytest.approx(1024.0, abs=0.01)
    assert result["aout_error_mv"] == pytest.approx(1.0, rel=1e-3)
    assert result["refresh_glitch_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["writes"] == 2
    assert result["periodic_windows"] == 2


@pytest.mark.parametrize("first, second", [(0.002, 0.0045), (0.0045, 0.002), (-0.0045, 0.002)])
def test_worst_glitch_in_either_order(first, second):
    result = function_figures.figures(synthetic_run(first_glitch=first, second_glitch=second), VDD, VREF)
    assert result["refresh_glitch_mv"] == pytest.approx(4.5, rel=1e-6)


def test_held_error_of_either_sign():
    result = function_figures.figures(synthetic_run(hold_error=-0.007), VDD, VREF)
    assert result["held_error_mv"] == pytest.approx(7.0, rel=1e-6)


def test_short_sample_lead():
    result = function_figures.figures(synthetic_run(sample_off=21), VDD, VREF)
    assert result["sample_lead_us"] == pytest.approx(3.0, abs=0.01)


def test_run_without_periodic_window_fails():
    with pytest.raises(MeasurementError):
        function_figures.figures(synthetic_run(writes=((30.5, 63),), end_us=900), VDD, VREF)


def test_missing_column_fails():
    table = synthetic_run(end_us=200, writes=((30.5, 63),))
    del table["aout"]
    with pytest.raises(MeasurementError):
        function_figures.figures(table, VDD, VREF)


def run_script(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD="1.8", SIGNOFF_VREF="0.6")
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "function_figures.py")],
                          env=environment, capture_output=True, text=True)


def test_script_reads_table(tmp_path):
    table = synthetic_run()
    names = ["time"] + function_figures.COLUMNS
    rows = [" ".join(names)] + [" ".join(f"{table[name][index]:.9e}" for name in names)
                                for index in range(len(table["time"]))]
    (tmp_path / "function_waves.txt").write_text("\n".join(rows) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["held_error_mv"]) == pytest.approx(3.0, rel=1e-4)


def test_script_fails_on_missing_or_garbled_table(tmp_path):
    assert run_script(tmp_path).returncode != 0
    garbled = open(os.path.join(HERE, "cases", "function_garbled.txt")).read()
    (tmp_path / "function_waves.txt").write_text(garbled)
    assert run_script(tmp_path).returncode != 0
