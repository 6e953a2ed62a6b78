#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# taps.py   DNL, INL and tap error of the select core
# ------------------------------------------------------------------------------
"""Static figures from the settled tap voltages that the taps deck logs.

The deck writes one line 'tap CODE VOLTS' per code. The ideal tap is
code x vref / 64, and codes 4 to 63 are judged.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from linearity import CODES, FIRST_CODE, LAST_CODE, endpoint_lines, held_by_code  # noqa: E402
from waves import (MeasurementError, corner_parameter, print_figures, read_tagged_lines,  # noqa: E402
                   run_directory)


def figures(taps, vref):
    if vref <= 0:
        raise MeasurementError(f"vref {vref} is not positive")
    dnl, inl = endpoint_lines(taps)
    codes = range(FIRST_CODE, LAST_CODE + 1)
    return {
        "dnl_lsb":      max(abs(dnl[code]) for code in codes if code > FIRST_CODE),
        "inl_lsb":      max(abs(inl[code]) for code in codes),
        "tap_error_mv": max(abs(taps[code] - code * vref / CODES) for code in codes) * 1e3,
    }


def measure():
    log = os.path.join(run_directory(), "run.log")
    return figures(held_by_code(read_tagged_lines(log, "tap", 2), "tap voltage"), corner_parameter("vref"))


def main():
    return print_figures("taps", measure)


if __name__ == "__main__":
    sys.exit(main())
