#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# function_figures.py   figures of the whole-circuit function run
# ------------------------------------------------------------------------------
"""Figures from the waveforms that the function deck writes.

The table holds time, hold, aout, tap, en, sample, rst_n, code_we and code0 to
code5. Logic levels are judged at vdd / 2. A write is the rising edge of
code_we, and its code is read from the bench's code lines in the middle of the
strobe. A reset counts as a write of RESET_CODE from its assertion, and its
window is the one that opens at release. A periodic window is one whose EN edge
follows the previous EN edge with no write or reset between them, so the window
at reset release is not one.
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
LATENCY_S    = 4e-6
COLUMNS      = ["hold", "aout", "tap", "en", "sample", "rst_n", "code_we"] + [f"code{bit}" for bit in range(6)]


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


def resets(table, threshold):
    """(assertion, release) of each reset; a run that starts in reset asserts it at its first moment."""
    assertions = edges(table, "rst_n", threshold, False)
    releases = edges(table, "rst_n", threshold, True)
    if table["rst_n"][0] < threshold:
        assertions.insert(0, table["time"][0])
    found = []
    for assertion in assertions:
        release = next((moment for moment in releases if moment > assertion), None)
        if release is None:
            raise MeasurementError(f"the reset asserted at {assertion * 1e6:.3f} us is never released")
        found.append((assertion, release))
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
    lsb = vref / CODES
    time = table["time"]
    hold = table["hold"]

    written = writes(table, threshold)
    reset = resets(table, threshold)
    en_rises = edges(table, "en", threshold, True)
    en_falls = edges(table, "en", threshold, False)
    sample_rises = edges(table, "sample", threshold, True)
    sample_falls = edges(table, "sample", threshold, False)
    if not en_rises or not sample_falls:
        raise MeasurementError("the run holds no complete window")
    for rise, _ in written:
        if any(assertion <= rise <= release for assertion, release in reset):
            raise MeasurementError(f"the code strobe at {rise * 1e6:.3f} us rises during reset")

    # Writes and resets as events, each with the window that takes its code:
    # (start, code, is_write, SAMPLE rise, SAMPLE fall)
    # A write's own window opens at most 4 cycles after its strobe rises and
    # samples 6 cycles later, so a SAMPLE rise sooner than 4 us after the rise
    # belongs to the window that the write interrupts.
    events = []
    for rise, code in written:
        sample_on = next_after(sample_rises, rise + LATENCY_S, "SAMPLE rise")
        events.append((rise, code, True, sample_on, next_after(sample_falls, sample_on, "SAMPLE fall")))
    for assertion, release in reset:
        sample_on = next_after(sample_rises, release, "SAMPLE rise")
        events.append((assertion, RESET_CODE, False, sample_on, next_after(sample_falls, sample_on, "SAMPLE fall")))
    events.sort()
    starts = [event[0] for event in events]

    def code_at(moment):
        code = RESET_CODE
        for start, value, *_ in events:
            if start <= moment:
                code = value
        return code

    def forced_by_reset(moment):
        return any(assertion - BEFORE_S <= moment <= release for assertion, release in reset)

    # held error outside the span from each write or reset to the SAMPLE fall
    # of its own window
    excluded = [(start, sample_off) for start, _, _, _, sample_off in events]
    held_error = 0.0
    for index, moment in enumerate(time):
        if any(start <= moment <= end for start, end in excluded):
            continue
        held_error = max(held_error, abs(hold[index] - code_at(moment) * vref / CODES))

    # Overshoot of HOLD in each write's window, against its value when SAMPLE
    # falls. A write that another write or a reset overtakes before its SAMPLE
    # rise has no window of its own and is passed over. HOLD is read just
    # before each SAMPLE edge, because a row of the table that straddles the
    # edge already holds part of the step that the switch itself makes there.
    overshoots = []
    for start, code, is_write, sample_on, sample_off in events:
        if not is_write or any(start < other <= sample_on for other in starts):
            continue
        initial = value_at(time, hold, sample_on - BEFORE_S)
        final = value_at(time, hold, sample_off - BEFORE_S)
        gap = code * lsb - initial
        inside = [initial, final] + [value for moment, value in zip(time, hold) if sample_on < moment < sample_off]
        above = max(inside) - final
        below = final - min(inside)
        if gap >= lsb:
            overshoots.append(above)
        elif gap <= -lsb:
            overshoots.append(below)
        else:
            overshoots.append(max(above, below))
    if not overshoots:
        raise MeasurementError("no write has a sampling window of its own")

    # least time from SAMPLE falling to EN falling; a reset drops both at once
    leads = []
    for fall in sample_falls:
        en_off = next_after(en_falls, fall, "EN fall")
        if not forced_by_reset(fall) and not forced_by_reset(en_off):
            leads.append(en_off - fall)
    if not leads:
        raise MeasurementError("every EN fall is forced by a reset")
    sample_lead = min(leads)

    # refresh period between EN rises with no write or reset between them;
    # the later rise of each such pair opens a periodic window
    periods, periodic = [], []
    for earlier, later in zip(en_rises, en_rises[1:]):
        if not any(earlier < start <= later for start in starts):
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

    # movement of HOLD through each periodic window that no write or reset
    # restarts
    glitches = []
    for rise in periodic:
        end = next_after(en_falls, rise, "EN fall") + SETTLE_S
        if any(rise < start <= end for start in starts):
            continue
        start_value = value_at(time, hold, rise)
        inside = [abs(value - start_value) for moment, value in zip(time, hold) if rise <= moment <= end]
        glitches.append(max(inside))
    if not glitches:
        raise MeasurementError("the run holds no periodic window")

    return {
        "held_error_mv":      held_error * 1e3,
        "write_overshoot_mv": max(overshoots) * 1e3,
        "sample_lead_us":     sample_lead * 1e6,
        "refresh_period_us":  refresh_period,
        "aout_error_mv":      aout_error * 1e3,
        "refresh_glitch_mv":  max(glitches) * 1e3,
        "writes":             len(written),
        "resets":             len(reset),
        "periodic_windows":   len(glitches),
    }


def measure():
    table = read_table(os.path.join(run_directory(), "function_waves.txt"))
    return figures(table, corner_parameter("vdd"), corner_parameter("vref"))


def main():
    return print_figures("function_figures", measure)


if __name__ == "__main__":
    sys.exit(main())
