#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset_summary.py   hold core error terms over mismatch seeds
# ------------------------------------------------------------------------------
"""Mean, sigma and worst of each error term of the offset bench.

Usage: offset_summary.py RUN_FOLDER SAMPLES

RUN_FOLDER holds one folder per seed (CORNER_sample_N), each with the run.log
that the offset deck printed. Every term is read at codes 4, 32 and 63 and
pooled over the codes. The offset is judged as |mean| + 3 sigma, the others
by their worst magnitude, each against its budget in mV.
"""

import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasurementError, finite  # noqa: E402

CODES = (4, 32, 63)

# term, budget in mV, how it is judged
TERMS = [
    ("offset",    10.0, "3sigma"),
    ("injection",  1.0, "worst"),
    ("residual",   1.0, "worst"),
]

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


def read_log(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = FIGURE.match(line)
            if match and match.group(1).endswith("_mv"):
                found[match.group(1)] = finite(match.group(2), f"{path}:{number}")
    wanted = [f"{term}_c{code}_mv" for term, _, _ in TERMS for code in CODES]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def read_samples(folder, expected):
    paths = sorted(glob.glob(os.path.join(folder, "*_sample_*", "run.log")))
    if len(paths) != expected:
        raise MeasurementError(f"{folder}: {len(paths)} seed runs, expected {expected}")
    return [read_log(path) for path in paths]


def statistics(values):
    count = len(values)
    if count < 2:
        raise MeasurementError("fewer than two values")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    worst = max(values, key=abs)
    return mean, sigma, worst


def summary(samples):
    rows = []
    for term, budget, judged in TERMS:
        values = [sample[f"{term}_c{code}_mv"] for sample in samples for code in CODES]
        mean, sigma, worst = statistics(values)
        figure = abs(mean) + 3 * sigma if judged == "3sigma" else abs(worst)
        rows.append({"term": term, "mean": mean, "sigma": sigma, "worst": worst,
                     "judged": judged, "figure": figure, "budget": budget,
                     "within": figure <= budget})
    return rows


def main(arguments):
    if len(arguments) != 2:
        print("usage: offset_summary.py RUN_FOLDER SAMPLES", file=sys.stderr)
        return 2
    try:
        samples = read_samples(arguments[0], int(arguments[1]))
        rows = summary(samples)
    except (MeasurementError, ValueError) as problem:
        print(f"offset_summary: {problem}", file=sys.stderr)
        return 1

    print(f"{len(samples)} seeds, codes {', '.join(str(code) for code in CODES)}, figures in mV")
    print(f"{'term':<10} {'mean':>8} {'sigma':>8} {'worst':>8} {'judged as':>14} {'budget':>7}  result")
    for row in rows:
        judged = f"{row['figure']:.3f} ({row['judged']})"
        result = "within" if row["within"] else "over budget"
        print(f"{row['term']:<10} {row['mean']:8.3f} {row['sigma']:8.3f} {row['worst']:8.3f} "
              f"{judged:>14} {row['budget']:7.1f}  {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
