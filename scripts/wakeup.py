#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wakeup.py   peak and arrival of AOUT after the enable
# ------------------------------------------------------------------------------
"""Wake-up figures of one refresh window, and of the wake-up deck's table.

A window runs from the rise of EN to its fall, with SAMPLE high inside it.
Logic levels are judged at vdd / 2. The settled tap and the final value of
AOUT are read just before SAMPLE falls, when the held value is taken. The
peak is the largest AOUT above the settled tap from the rise of EN to its
fall, and never less than zero. The arrival is the time from the rise of EN
to the last moment before SAMPLE falls at which AOUT lies outside 0.5 LSB of
its final value.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import (MeasurementError, corner_parameter, crossings, print_figures,  # noqa: E402
                   read_table, run_directory, value_at)

CODES    = 64
BAND_LSB = 0.5
BEFORE_S = 0.1e-6
TABLE    = "wakeup_waves.txt"
WAKEUP_CODES = [0, 1, 4, 32, 63]


def first_after(moments, start, what):
    later = [moment for moment in moments if moment > start]
    if not later:
        raise MeasurementError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def window_figures(time, en, sample, aout, tap, vdd, vref, settled_before="sample_off"):
    """(peak in V, arrival in s) of the first window that opens in the arrays.

    With settled_before = "sample_on" the window ends where SAMPLE rises: the
    settled values are read just before that rise, and the peak is taken up to
    it, as in the window of a write, where HOLD still carries the old code.
    """
    if settled_before not in ("sample_off", "sample_on"):
        raise MeasurementError(f"unknown end of the wake-up '{settled_before}'")
    if not len(time) == len(en) == len(sample) == len(aout) == len(tap):
        raise MeasurementError("the window's arrays differ in length")
    if len(time) < 2:
        raise MeasurementError("the window holds fewer than two points")
    if vdd <= 0 or vref <= 0:
        raise MeasurementError(f"vdd {vdd} and vref {vref} must be positive")
    threshold = vdd / 2
    band = BAND_LSB * vref / CODES

    # window edges
    if en[0] >= threshold:
        raise MeasurementError("EN is already high where the window starts")
    enable = first_after(crossings(time, en, threshold, True), time[0], "EN rise")
    sample_on = first_after(crossings(time, sample, threshold, True), enable, "SAMPLE rise")
    sample_off = first_after(crossings(time, sample, threshold, False), sample_on, "SAMPLE fall")
    disable = first_after(crossings(time, en, threshold, False), enable, "EN fall")
    if disable < sample_off:
        raise MeasurementError("EN falls before SAMPLE does")

    # settled values, read before the switch opens, or before it closes
    if settled_before == "sample_on":
        final_moment = sample_on - BEFORE_S
        end = sample_on
        if final_moment <= enable:
            raise MeasurementError("SAMPLE rises less than 0.1 us after EN")
    else:
        final_moment = sample_off - BEFORE_S
        end = disable
        if final_moment <= sample_on:
            raise MeasurementError("SAMPLE is high for less than 0.1 us")
    tap_final = value_at(time, tap, final_moment)
    aout_final = value_at(time, aout, final_moment)

    # peak above the settled tap
    inside = [index for index, moment in enumerate(time) if enable <= moment <= end]
    samples = [value_at(time, aout, enable), value_at(time, aout, end)]
    samples += [aout[index] for index in inside]
    peak = max(0.0, max(samples) - tap_final)

    # last crossing of either edge of the band around the final value, which
    # is an entry because AOUT ends inside it
    error = [value - aout_final for value in aout]
    edges = []
    for limit in (band, -band):
        for rising in (True, False):
            edges += crossings(time, error, limit, rising)
    edges = [moment for moment in edges if enable <= moment <= final_moment]
    arrival = max(edges) - enable if edges else 0.0
    return peak, arrival


def figures(table, vdd, vref, codes=WAKEUP_CODES):
    for name in ["en", "sample"] + [f"{kind}_c{code}" for code in codes for kind in ("aout", "tap")]:
        if name not in table:
            raise MeasurementError(f"the table has no column '{name}'")
    results = {}
    peaks, arrivals = {}, {}
    for code in codes:
        peak, arrival = window_figures(table["time"], table["en"], table["sample"],
                                       table[f"aout_c{code}"], table[f"tap_c{code}"], vdd, vref)
        peaks[code], arrivals[code] = peak * 1e3, arrival * 1e6
    worst_peak = max(codes, key=lambda code: peaks[code])
    worst_arrival = max(codes, key=lambda code: arrivals[code])
    results["wakeup_peak_mv"] = peaks[worst_peak]
    results["wakeup_arrival_us"] = arrivals[worst_arrival]
    results["wakeup_peak_code"] = worst_peak
    results["wakeup_arrival_code"] = worst_arrival
    for code in codes:
        results[f"wakeup_peak_c{code}_mv"] = peaks[code]
        results[f"wakeup_arrival_c{code}_us"] = arrivals[code]
    return results


def measure():
    table = read_table(os.path.join(run_directory(), TABLE))
    return figures(table, corner_parameter("vdd"), corner_parameter("vref"))


def main():
    return print_figures("wakeup", measure)


if __name__ == "__main__":
    sys.exit(main())
