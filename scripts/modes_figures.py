#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# modes_figures.py   figures of the whole-circuit modes run
# ------------------------------------------------------------------------------
"""Figures from the waveforms that the modes deck writes.

The table has the columns of the function run, whose definitions of the held
error, the amplifier error at SAMPLE, the refresh glitch, the SAMPLE lead and
the refresh period apply unchanged. The wake-up peak and arrival are taken in
every window that EN opens. In a periodic window they span the whole window,
as in the wake-up run. In the window of a write or of a reset release they end
at the rise of SAMPLE, because the switch then brings the old code's charge
onto AOUT. A window that a write or a reset restarts before its SAMPLE falls
is left to aout_error, because AOUT then starts from the old tap.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import function_figures  # noqa: E402
import wakeup  # noqa: E402
from waves import MeasurementError, corner_parameter, print_figures, read_table, run_directory  # noqa: E402

TABLE    = "modes_waves.txt"
BEFORE_S = 1e-6
AFTER_S  = 0.5e-6


def window_slice(table, start, end):
    time = table["time"]
    indices = [index for index, moment in enumerate(time) if start <= moment <= end]
    if len(indices) < 2:
        raise MeasurementError(f"the table holds no window between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    return {name: [column[index] for index in indices] for name, column in table.items()}


def wakeups(table, vdd, vref):
    """(EN rise, peak in V, arrival in s, kind) of every window that EN opens."""
    threshold = vdd / 2
    time = table["time"]
    en_rises = function_figures.edges(table, "en", threshold, True)
    en_falls = function_figures.edges(table, "en", threshold, False)
    sample_rises = function_figures.edges(table, "sample", threshold, True)
    sample_falls = function_figures.edges(table, "sample", threshold, False)
    starts = [rise for rise, _ in function_figures.writes(table, threshold)]
    starts += [moment for pair in function_figures.resets(table, threshold) for moment in pair]

    found = []
    previous_sample_off = time[0]
    for enable in en_rises:
        sample_on = function_figures.next_after(sample_rises, enable, "SAMPLE rise")
        sample_off = function_figures.next_after(sample_falls, sample_on, "SAMPLE fall")
        disable = function_figures.next_after(en_falls, enable, "EN fall")
        restarted = any(enable < start <= sample_off for start in starts)
        caused = any(previous_sample_off < start <= enable for start in starts)
        previous_sample_off = sample_off
        if restarted:
            continue
        window = window_slice(table, max(time[0], enable - BEFORE_S), min(time[-1], disable + AFTER_S))
        until = "sample_on" if caused else "sample_off"
        peak, arrival = wakeup.window_figures(window["time"], window["en"], window["sample"], window["aout"],
                                              window["tap"], vdd, vref, settled_before=until)
        found.append((enable, peak, arrival, "write" if caused else "periodic"))
    if not any(kind == "periodic" for *_, kind in found):
        raise MeasurementError("the run holds no periodic window for the wake-up figures")
    return found


def figures(table, vdd, vref):
    results = function_figures.figures(table, vdd, vref)
    windows = wakeups(table, vdd, vref)
    worst_peak = max(windows, key=lambda window: window[1])
    worst_arrival = max(windows, key=lambda window: window[2])
    results["wakeup_peak_mv"] = worst_peak[1] * 1e3
    results["wakeup_peak_at_us"] = worst_peak[0] * 1e6
    results["wakeup_arrival_us"] = worst_arrival[2] * 1e6
    results["wakeup_arrival_at_us"] = worst_arrival[0] * 1e6
    results["wakeup_windows"] = len(windows)
    return results


def measure():
    table = read_table(os.path.join(run_directory(), TABLE))
    return figures(table, corner_parameter("vdd"), corner_parameter("vref"))


def main():
    return print_figures("modes_figures", measure)


if __name__ == "__main__":
    sys.exit(main())
