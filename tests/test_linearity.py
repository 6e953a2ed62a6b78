# ------------------------------------------------------------------------------
# test_linearity.py   known answers for the linearity figures
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import linearity  # noqa: E402
from waves import MeasurementError  # noqa: E402

VREF = 0.6
LSB  = VREF / 64


def ideal():
    return {code: code * LSB for code in range(64)}


def test_ideal_output_has_no_error():
    result = linearity.figures(ideal(), VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["abs_error_mv"] == pytest.approx(0, abs=1e-9)


def test_one_code_raised():
    held = ideal()
    held[30] += 0.3 * LSB
    result = linearity.figures(held, VREF)
    assert result["dnl_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert result["abs_error_mv"] == pytest.approx(0.3 * LSB * 1e3, rel=1e-6)


def test_gain_error_is_absolute_only():
    held = {code: value * 1.01 for code, value in ideal().items()}
    result = linearity.figures(held, VREF)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["abs_error_mv"] == pytest.approx(63 * LSB * 0.01 * 1e3, rel=1e-6)


def test_offset_is_absolute_only():
    held = {code: value - 0.005 for code, value in ideal().items()}
    result = linearity.figures(held, VREF)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["abs_error_mv"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.2, -0.4), (-0.4, 0.2)])
def test_worst_code_in_either_order(low, high):
    held = ideal()
    held[10] += low * LSB
    held[50] += high * LSB
    result = linearity.figures(held, VREF)
    assert result["inl_lsb"] == pytest.approx(0.4, rel=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0.4, rel=1e-6)


def test_falling_output_fails():
    held = {code: (63 - code) * LSB for code in range(64)}
    with pytest.raises(MeasurementError):
        linearity.figures(held, VREF)


def test_missing_and_repeated_codes_fail():
    rows = [[code, code * LSB] for code in range(4, 63)]
    with pytest.raises(MeasurementError):
        linearity.held_by_code(rows)
    with pytest.raises(MeasurementError):
        linearity.held_by_code(rows + [[63, 0.59], [63, 0.59]])


def run_script(directory, vref="0.6"):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    environment.pop("SIGNOFF_VREF", None)
    if vref is not None:
        environment["SIGNOFF_VREF"] = vref
    return subprocess.run([sys.executable, os.path.join(HERE, "..", "scripts", "linearity.py")],
                          env=environment, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    lines = [f"held {code} {code * LSB + (0.002 if code == 20 else 0):.9f}" for code in range(4, 64)]
    (tmp_path / "run.log").write_text("Circuit: linearity\n" + "\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["abs_error_mv"]) == pytest.approx(2.0, rel=1e-4)


def test_script_fails_on_bad_input(tmp_path):
    assert run_script(tmp_path).returncode != 0
    garbled = os.path.join(HERE, "cases", "held_garbled.log")
    (tmp_path / "run.log").write_text(open(garbled).read())
    assert run_script(tmp_path).returncode != 0
    lines = [f"held {code} {code * LSB:.9f}" for code in range(4, 64)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path, vref=None).returncode != 0
    assert run_script(tmp_path, vref="x").returncode != 0
