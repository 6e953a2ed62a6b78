# ------------------------------------------------------------------------------
# waves.py   readers for ngspice tables and logs
# ------------------------------------------------------------------------------
"""Readers shared by the measurement scripts.

Every reader raises MeasurementError on a missing, empty or garbled input, so
that a bench whose data cannot be read fails instead of printing a figure.
"""

import math
import os
import re
import sys


class MeasurementError(Exception):
    pass


def run_directory():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return directory


def corner_parameter(name):
    value = os.environ.get("SIGNOFF_" + name.upper())
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    return finite(value, f"SIGNOFF_{name.upper()}")


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}' is not finite")
    return value


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats; the first column is the
    time scale and is returned under 'time'.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    names = lines[0]
    columns = {name: [] for name in ["time"] + names[1:]}
    order = ["time"] + names[1:]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(order, fields):
            columns[name].append(finite(field, f"{path}:{number}"))

    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def read_tagged_lines(path, tag, fields):
    """Collect lines 'TAG v1 v2 ...' with exactly `fields` numbers after the tag."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    pattern = re.compile(r"^\s*" + re.escape(tag) + r"\s+(.*)$")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = pattern.match(line)
            if not match:
                continue
            parts = match.group(1).split()
            if len(parts) != fields:
                raise MeasurementError(f"{path}:{number}: '{line.strip()}' has {len(parts)} values, expected {fields}")
            rows.append([finite(part, f"{path}:{number}") for part in parts])
    if not rows:
        raise MeasurementError(f"{path}: no '{tag}' lines")
    return rows


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold in one direction, interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            share = (threshold - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    """Linear interpolation of values at one moment inside the table."""
    if moment < time[0] or moment > time[-1]:
        raise MeasurementError(f"time {moment:g} s lies outside the table")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def print_figures(program, measure):
    """Print the figures that measure() returns as 'name = value', or fail."""
    try:
        results = measure()
    except MeasurementError as problem:
        print(f"{program}: {problem}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
