#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_function.py   HOLD, EN and SAMPLE of the function run
# ------------------------------------------------------------------------------
"""Plot the function run and print the held output at its main moments.

Usage: plot_function.py TABLE PNG
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasurementError, crossings, read_table, value_at  # noqa: E402


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = arguments
    try:
        table = read_table(source)
        for name in ("hold", "en", "sample"):
            if name not in table:
                raise MeasurementError(f"{source}: no column '{name}'")
    except MeasurementError as problem:
        print(f"plot_function: {problem}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    time = table["time"]
    high = max(table["en"])
    microseconds = [moment * 1e6 for moment in time]

    # held output after each window and at the end
    print(f"{'moment':>28}  {'HOLD (mV)':>10}")
    for fall in crossings(time, table["en"], high / 2, False):
        moment = min(fall + 1e-6, time[-1])
        print(f"{'EN fall + 1 us, ' + format(fall * 1e6, '.1f') + ' us':>28}  {value_at(time, table['hold'], moment) * 1e3:10.3f}")
    print(f"{'end, ' + format(time[-1] * 1e6, '.1f') + ' us':>28}  {table['hold'][-1] * 1e3:10.3f}")

    # waveforms
    figure, axes = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4), gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(microseconds, [value * 1e3 for value in table["hold"]], color="tab:blue", linewidth=1)
    axes[0].set_ylabel("HOLD (mV)")
    axes[0].grid(True, linewidth=0.3)
    axes[1].plot(microseconds, table["en"], color="tab:orange", linewidth=1, label="EN")
    axes[1].plot(microseconds, table["sample"], color="tab:green", linewidth=1, label="SAMPLE")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[1].grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
