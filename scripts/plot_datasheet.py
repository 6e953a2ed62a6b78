#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py   datasheet curves from a sign-off run
# ------------------------------------------------------------------------------
"""Draw the datasheet's transfer, droop, current and wake-up curves.

Usage: plot_datasheet.py SPEC_DIR FIGURE_DIR

SPEC_DIR is the spec folder of a sign-off run of signoff/windowhold_dac.toml
(build/signoff/windowhold_dac/spec). Every input must be there, or nothing is
drawn.
"""

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from linearity import FIRST_CODE, LAST_CODE, endpoint_lines, held_by_code  # noqa: E402
from waves import MeasurementError, read_table, read_tagged_lines  # noqa: E402

VREF = 0.6
LSB  = VREF / 64

TRANSFER_CORNER = "tt"
DROOP_CORNER    = "fast_hot"
CURRENT_CORNER  = "tt"
MODEL_CORNER    = "tt"
WAKEUP_CORNER   = "slow_cold"
WAKEUP_CODES    = (0, 4, 63)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_csv(path, columns, skip_empty=False):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    table = {}
    for column in columns:
        if column not in rows[0]:
            raise MeasurementError(f"{path}: no column '{column}'")
        try:
            table[column] = [float(row[column]) for row in rows if row[column] or not skip_empty]
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: column '{column}' holds a value that is not a number")
    return table


def transistor_transfer(spec):
    log = os.path.join(spec, "linearity", TRANSFER_CORNER, "run.log")
    held = held_by_code(read_tagged_lines(log, "held", 2))
    codes = list(range(FIRST_CODE, LAST_CODE + 1))
    dnl, inl = endpoint_lines({code: held[code] for code in codes})
    error = [(held[code] - code * LSB) * 1e3 for code in codes]
    return codes, error, [dnl[code] for code in codes[1:]], [inl[code] for code in codes]


def model_transfer(spec):
    """The model's 64 codes; code 0 has no DNL, which the table leaves empty."""
    path = os.path.join(spec, "model", MODEL_CORNER, "model_transfer.csv")
    table = read_csv(path, ("code", "model_hold_v", "ideal_v", "inl_lsb"))
    dnl = read_csv(path, ("dnl_lsb",), skip_empty=True)["dnl_lsb"]
    codes = [int(code) for code in table["code"]]
    if codes != list(range(64)) or len(dnl) != 63:
        raise MeasurementError(f"{path}: the model's transfer does not hold codes 0 to 63")
    error = [(held - ideal) * 1e3 for held, ideal in zip(table["model_hold_v"], table["ideal_v"])]
    return codes, error, dnl, table["inl_lsb"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def plot_transfer(pyplot, spec, target):
    codes, error, dnl, inl = transistor_transfer(spec)
    model_codes, model_error, model_dnl, model_inl = model_transfer(spec)
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(model_codes, model_error, ".", color="tab:orange", label="model, 64 codes")
    axes[0].plot(codes, error, "-", color="tab:blue", linewidth=1, label="transistors, codes 4 to 63")
    axes[0].set_ylabel("held - ideal (mV)")
    axes[0].legend(fontsize=8)
    axes[1].plot(model_codes[1:], model_dnl, ".", color="tab:orange")
    axes[1].plot(codes[1:], dnl, "-", color="tab:blue", linewidth=1)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(model_codes, model_inl, ".", color="tab:orange")
    axes[2].plot(codes, inl, "-", color="tab:blue", linewidth=1)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Transfer at {TRANSFER_CORNER}: model and extracted cores", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def plot_droop(pyplot, spec, target):
    table = read_table(os.path.join(spec, "droop", DROOP_CORNER, "droop_waves.txt"))
    model = read_csv(os.path.join(spec, "model", MODEL_CORNER, "model_droop.csv"),
                     ("time_s", "hold_c4_v", "hold_c32_v", "hold_c63_v"))
    time = table["time"]
    start = next(index for index, moment in enumerate(time) if moment >= 26e-6)
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5))
    for name, color in (("hold4", "tab:blue"), ("hold32", "tab:green"), ("hold63", "tab:red")):
        if name not in table:
            raise MeasurementError(f"droop table: no column '{name}'")
        reference = table[name][start]
        axes[0].plot([(moment - time[start]) * 1e3 for moment in time[start:]],
                     [(value - reference) / LSB for value in table[name][start:]],
                     color=color, linewidth=1, label=f"code {name[4:]}")
    axes[0].set_title(f"Transistors, extracted hold core, {DROOP_CORNER}", fontsize=9)
    for name, code, color in (("hold_c4_v", 4, "tab:blue"), ("hold_c32_v", 32, "tab:green"),
                              ("hold_c63_v", 63, "tab:red")):
        reference = model[name][0]
        axes[1].plot([moment * 1e3 for moment in model["time_s"]],
                     [(value - reference) / LSB for value in model[name]],
                     color=color, linewidth=1, label=f"code {code}")
    axes[1].set_title(f"Model, {MODEL_CORNER}", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time after SAMPLE falls (ms)")
        axis.set_ylabel("droop (LSB)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def plot_current(pyplot, spec, target):
    table = read_table(os.path.join(spec, "current", CURRENT_CORNER, "current_waves.txt"))
    for name in ("en", "supply", "reference", "bias"):
        if name not in table:
            raise MeasurementError(f"current table: no column '{name}'")
    time = table["time"]
    total = [(supply + reference + bias) * 1e6
             for supply, reference, bias in zip(table["supply"], table["reference"], table["bias"])]
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5))
    axes[0].semilogy([moment * 1e6 for moment in time], [max(abs(value), 1e-6) for value in total],
                     color="tab:blue", linewidth=1)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("|current| (uA)")
    axes[0].set_title(f"Supply, reference and bias current, {CURRENT_CORNER}", fontsize=9)
    high = max(table["en"])
    rise = next(index for index, value in enumerate(table["en"]) if index > 0 and value > high / 2
                and table["en"][index - 1] <= high / 2 and time[index] > 20e-6)
    window = [index for index, moment in enumerate(time) if time[rise] - 2e-6 <= moment <= time[rise] + 30e-6]
    axes[1].plot([(time[index] - time[rise]) * 1e6 for index in window], [total[index] for index in window],
                 color="tab:blue", linewidth=1)
    # window means for the datasheet's current split
    inside = [index for index, moment in enumerate(time) if time[rise] + 5e-6 <= moment <= time[rise] + 22e-6]
    for name in ("supply", "reference", "bias"):
        mean = sum(abs(table[name][index]) for index in inside) / len(inside)
        print(f"current window mean, {name}: {mean * 1e6:.3f} uA")
    axes[1].set_xlabel("time after EN rises for the write of code 32 (us)")
    axes[1].set_ylabel("current (uA)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def plot_wakeup(pyplot, spec, target):
    table = read_table(os.path.join(spec, "wakeup", WAKEUP_CORNER, "wakeup_waves.txt"))
    for name in ["en"] + [f"{kind}_c{code}" for code in WAKEUP_CODES for kind in ("aout", "tap")]:
        if name not in table:
            raise MeasurementError(f"wakeup table: no column '{name}'")
    time = table["time"]
    high = max(table["en"])
    rise = next(time[index] for index in range(1, len(time))
                if table["en"][index] > high / 2 >= table["en"][index - 1])
    figure, axis = pyplot.subplots(figsize=(7, 3.8))
    for code in WAKEUP_CODES:
        line, = axis.plot([(moment - rise) * 1e6 for moment in time], [value * 1e3 for value in table[f"aout_c{code}"]],
                          linewidth=1, label=f"AOUT, code {code}")
        axis.plot([(moment - rise) * 1e6 for moment in time], [value * 1e3 for value in table[f"tap_c{code}"]],
                  linewidth=0.8, linestyle="--", color=line.get_color())
    axis.set_xlim(-1, 8)
    axis.set_xlabel("time after EN rises (us)")
    axis.set_ylabel("voltage (mV)")
    axis.set_title(f"Wake from the parked state, AOUT (solid) and TAP (dashed), {WAKEUP_CORNER}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    spec, folder = arguments
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    os.makedirs(folder, exist_ok=True)
    try:
        plot_transfer(pyplot, spec, os.path.join(folder, "transfer_tt.png"))
        plot_droop(pyplot, spec, os.path.join(folder, "droop.png"))
        plot_current(pyplot, spec, os.path.join(folder, "current_tt.png"))
        plot_wakeup(pyplot, spec, os.path.join(folder, "wakeup_slow_cold.png"))
    except (MeasurementError, StopIteration) as problem:
        print(f"plot_datasheet: {problem or 'an event was not found'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
