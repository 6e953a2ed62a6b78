#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py   DNL, endpoint INL and absolute error
# ------------------------------------------------------------------------------
"""Static figures from the held voltages that the linearity deck logs.

The deck writes one line 'held CODE VOLTS' per code. The ideal output is
code x vref / 64, and codes 4 to 63 are judged.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasurementError, corner_parameter, print_figures, read_tagged_lines,  # noqa: E402
                   run_directory)

FIRST_CODE = 4
LAST_CODE  = 63
CODES      = 64


def held_by_code(rows, what="held voltage"):
    held = {}
    for code, volts in rows:
        if code != int(code):
            raise MeasurementError(f"code {code} is not a whole number")
        code = int(code)
        if code in held:
            raise MeasurementError(f"code {code} is logged twice")
        held[code] = volts
    missing = [code for code in range(FIRST_CODE, LAST_CODE + 1) if code not in held]
    if missing:
        raise MeasurementError(f"codes {missing} have no {what}")
    return held


def endpoint_lines(held):
    """DNL of the step into each code and endpoint INL, in LSB, by code.

    The LSB is the mean step from code 4 to code 63. held maps codes to
    volts and must hold both end codes; a code whose lower neighbour is
    missing has no DNL.
    """
    first, last = held[FIRST_CODE], held[LAST_CODE]
    step = (last - first) / (LAST_CODE - FIRST_CODE)
    if step <= 0:
        raise MeasurementError("the held output does not rise from the first to the last code")
    dnl = {code: (held[code] - held[code - 1]) / step - 1 for code in held if code - 1 in held}
    inl = {code: (held[code] - (first + (code - FIRST_CODE) * step)) / step for code in held}
    return dnl, inl


def figures(held, vref):
    if vref <= 0:
        raise MeasurementError(f"vref {vref} is not positive")
    dnl, inl = endpoint_lines(held)
    error = [held[code] - code * vref / CODES for code in range(FIRST_CODE, LAST_CODE + 1)]
    return {
        "dnl_lsb":      max(abs(dnl[code]) for code in range(FIRST_CODE + 1, LAST_CODE + 1)),
        "inl_lsb":      max(abs(inl[code]) for code in range(FIRST_CODE, LAST_CODE + 1)),
        "abs_error_mv": max(abs(value) for value in error) * 1e3,
    }


def measure():
    log = os.path.join(run_directory(), "run.log")
    return figures(held_by_code(read_tagged_lines(log, "held", 2)), corner_parameter("vref"))


def main():
    return print_figures("linearity", measure)


if __name__ == "__main__":
    sys.exit(main())
