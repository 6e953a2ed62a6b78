#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# function_figures.py   figures of the whole-circuit function run
# ------------------------------------------------------------------------------
"""Figures from the waveforms that the function deck writes.

The table holds time, hold, aout, tap, en, sample, code_we and code0 to code5.
Logic levels are judged at vdd / 2. A write is the rising edge of code_we, and
its code is read from the bench's code lines in the middle of the strobe. A
periodic window is one whose EN edge follows the previous EN edge with no
write between them, so the window at reset release is not one.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasurementError, corner_parameter, crossings, print_figures,  # noqa: E402
                   read_table, run_directory, value_at)

CODES        = 64
FIRST_CODE   = 4
LAST_CODE    = 63
RESET_CODE   = 0
PERIOD_US    = 1024.0
SETTLE_S     = 1e-6
BEFORE_S     = 0.1e-6
COLUMNS      = ["hold", "aout", "tap", "en", "sample", "code_we"] + [f"code{bit}" for bit in range(6)]


def edges(table, name, threshold, rising):
    return crossings(table["time"], table[name], threshold, rising)


def writes(table, threshold):
    rises = edges(table, "code_we", threshold, True)
    falls = edges(table, "code_we", threshold, False)
    found = []
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is None:
            raise MeasurementError(f"the code strobe rising at {rise * 1e6:.3f} us never falls")
        middle = (rise + fall) / 2
        code = sum((value_at(table["time"], table[f"code{bit}"], middle) > threshold) << bit for bit in range(6))
        found.append((rise, code))
    if not found:
        raise MeasurementError("the run holds no code write")
    return found


def next_after(moments, start, what):
    later = [moment for moment in moments if moment > start]
    if not later:
        raise MeasurementError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def figures(table, vdd, vref):
    for name in COLUMNS:
        if name not in table:
            raise MeasurementError(f"the table has no column '{name}'")
    threshold = vdd / 2
    time = table["time"]

    written = writes(table, threshold)
    en_rises = edges(table, "en", threshold, True)
    en_falls = edges(table, "en", threshold, False)
    sample_rises = edges(table, "sample", threshold, True)
    sample_falls = edges(table, "sample", threshold, False)
    if not en_rises or not sample_falls:
        raise MeasurementError("the run holds no complete window")

    def code_at(moment):
        code = RESET_CODE
        for rise, value in written:
            if rise <= moment:
                code = value
        return code

    # held error outside the span from each write to its SAMPLE fall
    excluded = [(rise, next_after(sample_falls, rise, "SAMPLE fall")) for rise, _ in written]
    held_error = 0.0
    for index, moment in enumerate(time):
        if any(start <= moment <= end for start, end in excluded):
            continue
        held_error = max(held_error, abs(table["hold"][index] - code_at(moment) * vref / CODES))

    # least time from SAMPLE falling to EN falling
    sample_lead = min(next_after(en_falls, fall, "EN fall") - fall for fall in sample_falls)

    # refresh period between EN rises with no write between them; the later
    # rise of each such pair opens a periodic window
    periods, periodic = [], []
    for earlier, later in zip(en_rises, en_rises[1:]):
        if not any(earlier < rise <= later for rise, _ in written):
            periods.append((later - earlier) * 1e6)
            periodic.append(later)
    if not periods:
        raise MeasurementError("no two windows follow each other without a write")
    refresh_period = max(periods, key=lambda period: abs(period - PERIOD_US))

    # amplifier output against its tap just before SAMPLE closes the switch,
    # in windows whose code lies in the specified range (the reset code lies
    # below the amplifier's output floor)
    ranged = [rise for rise in sample_rises if FIRST_CODE <= code_at(rise) <= LAST_CODE]
    if not ranged:
        raise MeasurementError("no window holds a code of the specified range")
    aout_error = max(abs(value_at(time, table["aout"], rise - BEFORE_S) - value_at(time, table["tap"], rise - BEFORE_S))
                     for rise in ranged)

    # movement of HOLD through each periodic window that no write restarts
    glitches = []
    for rise in periodic:
        end = next_after(en_falls, rise, "EN fall") + SETTLE_S
        if any(rise < write <= end for write, _ in written):
            continue
        start_value = value_at(time, table["hold"], rise)
        inside = [abs(value - start_value) for moment, value in zip(time, table["hold"]) if rise <= moment <= end]
        glitches.append(max(inside))
    if not glitches:
        raise MeasurementError("the run holds no periodic window")

    return {
        "held_error_mv":     held_error * 1e3,
        "sample_lead_us":    sample_lead * 1e6,
        "refresh_period_us": refresh_period,
        "aout_error_mv":     aout_error * 1e3,
        "refresh_glitch_mv": max(glitches) * 1e3,
        "writes":            len(written),
        "periodic_windows":  len(glitches),
    }


def measure():
    table = read_table(os.path.join(run_directory(), "function_waves.txt"))
    return figures(table, corner_parameter("vdd"), corner_parameter("vref"))


def main():
    return print_figures("function_figures", measure)


if __name__ == "__main__":
    sys.exit(main())
