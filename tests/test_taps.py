# ------------------------------------------------------------------------------
# test_taps.py   known answers for the select core tap figures
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import linearity  # noqa: E402
import taps  # noqa: E402
from waves import MeasurementError  # noqa: E402

VREF = 0.6
LSB  = VREF / 64


def ideal():
    return {code: code * LSB for code in range(4, 64)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_ideal_taps_have_no_error():
    result = taps.figures(ideal(), VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["tap_error_mv"] == pytest.approx(0, abs=1e-9)


def test_one_code_raised():
    voltages = ideal()
    voltages[30] += 0.3 * LSB
    result = taps.figures(voltages, VREF)
    assert result["dnl_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert result["tap_error_mv"] == pytest.approx(2.8125, rel=1e-6)


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_one_step_long_or_short(shift):
    # Codes 30 and up move by shift LSB, so the endpoint LSB is (59 + shift) / 59
    # and the step into code 30 carries the worst DNL and INL, of the sign of shift.
    voltages = {code: volts + (shift * LSB if code >= 30 else 0) for code, volts in ideal().items()}
    result = taps.figures(voltages, VREF)
    assert result["dnl_lsb"] == pytest.approx(abs(58 * shift / (59 + shift)), rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(abs(33 * shift / (59 + shift)), rel=1e-6)
    assert result["tap_error_mv"] == pytest.approx(0.3 * LSB * 1e3, rel=1e-6)


def test_bowed_string():
    # Endpoints stay put, so the LSB is exact. The bow is a (code - 4)(63 - code),
    # largest at codes 33 and 34 (870 a) and steepest at both ends (58 a).
    bow = 0.005 * LSB
    voltages = {code: volts + bow * (code - 4) * (63 - code) for code, volts in ideal().items()}
    result = taps.figures(voltages, VREF)
    assert result["dnl_lsb"] == pytest.approx(0.29, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(4.35, rel=1e-6)
    assert result["tap_error_mv"] == pytest.approx(4.35 * LSB * 1e3, rel=1e-6)


def test_gain_error_is_tap_error_only():
    voltages = {code: volts * 0.98 for code, volts in ideal().items()}
    result = taps.figures(voltages, VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["tap_error_mv"] == pytest.approx(63 * LSB * 0.02 * 1e3, rel=1e-6)


@pytest.mark.parametrize("shift", [0.004, -0.004])
def test_offset_is_tap_error_only(shift):
    voltages = {code: volts + shift for code, volts in ideal().items()}
    result = taps.figures(voltages, VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["tap_error_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.2, -0.45), (-0.45, 0.2)])
def test_worst_code_in_either_order(low, high):
    voltages = ideal()
    voltages[10] += low * LSB
    voltages[50] += high * LSB
    result = taps.figures(voltages, VREF)
    assert result["dnl_lsb"] == pytest.approx(0.45, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.45, rel=1e-6)
    assert result["tap_error_mv"] == pytest.approx(0.45 * LSB * 1e3, rel=1e-6)


def test_step_into_first_code_is_not_judged():
    voltages = ideal()
    voltages[3] = 0.0
    assert taps.figures(voltages, VREF)["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_falling_taps_fail():
    voltages = {code: (63 - code) * LSB for code in range(4, 64)}
    with pytest.raises(MeasurementError):
        taps.figures(voltages, VREF)


def test_missing_repeated_and_fractional_codes_fail():
    rows = [[code, code * LSB] for code in range(4, 64)]
    assert len(linearity.held_by_code(rows, "tap voltage")) == 60
    for broken in (rows[1:], rows[:-1], rows[:30] + rows[31:],
                   rows + [[40, 40 * LSB]], rows + [[40.5, 0.38]]):
        with pytest.raises(MeasurementError):
            linearity.held_by_code(broken, "tap voltage")


# ------------------------------------------------------------------------------
# Script on a run folder
# ------------------------------------------------------------------------------

def run_script(directory, vref="0.6"):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    environment.pop("SIGNOFF_VREF", None)
    if vref is not None:
        environment["SIGNOFF_VREF"] = vref
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "taps.py")],
                          env=environment, capture_output=True, text=True)


def printed(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def test_script_prints_figures(tmp_path):
    voltages = ideal()
    voltages[20] += 0.002
    lines = [f"tap {code} {volts:.9f}" for code, volts in voltages.items()]
    (tmp_path / "run.log").write_text("Circuit: taps\n" + "\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert set(figures) == {"dnl_lsb", "inl_lsb", "tap_error_mv"}
    assert figures["dnl_lsb"] == pytest.approx(0.002 / LSB, rel=1e-4)
    assert figures["inl_lsb"] == pytest.approx(0.002 / LSB, rel=1e-4)
    assert figures["tap_error_mv"] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("case", ["taps_missing.log", "taps_failed_measure.log", "taps_garbled.log"])
def test_script_refuses_bad_logs(tmp_path, case):
    text = open(os.path.join(HERE, "cases", case)).read()
    (tmp_path / "run.log").write_text(text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("taps: ")

    # the same log with code 40 restored is read
    repaired = [line for line in text.splitlines() if not line.startswith("tap 40")]
    repaired.append(f"tap 40 {40 * LSB:.6g}")
    (tmp_path / "run.log").write_text("\n".join(repaired) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done)["dnl_lsb"] == pytest.approx(0, abs=1e-4)


def test_script_fails_without_log_or_vref(tmp_path):
    assert run_script(tmp_path).returncode != 0
    lines = [f"tap {code} {volts:.9f}" for code, volts in ideal().items()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path).returncode == 0
    assert run_script(tmp_path, vref=None).returncode != 0
    assert run_script(tmp_path, vref="x").returncode != 0
