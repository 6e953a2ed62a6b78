#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py   electrical characteristics table from a sign-off run
# ------------------------------------------------------------------------------
"""Write the datasheet's table of rows, limits, worst figures and margins.

Usage: datasheet_table.py OUTPUT CONFIG:VALUES [CONFIG:VALUES ...]

Each CONFIG is a sign-off configuration, and VALUES the spec/values.csv that
its last run wrote. Every row of the configuration must have a figure.
"""

import csv
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasurementError  # noqa: E402

# Source of each bench's figures
SOURCES = {
    "linearity":   "extracted cores",
    "settle":      "extracted cores",
    "current":     "extracted cores",
    "function":    "extracted cores",
    "startup":     "extracted cores",
    "supply_step": "extracted cores",
    "droop":       "extracted hold core",
    "stability":   "extracted hold core",
    "taps":        "extracted select core",
    "model":       "model against extracted cores",
    "logic":       "RTL",
    "flow":        "routed netlist",
}

# Figures of a bench whose source differs from the bench's own
FIGURE_SOURCES = {
    "model.dnl_lsb": "model",
}


def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes."""
    rows = []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    for path in [include] if isinstance(include, str) else include or []:
        rows += read_rows(path)
    return rows + data.get("spec", [])


def read_values(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise MeasurementError(f"{path}: row '{record.get('row')}' has no number")
            values.setdefault(record["row"], []).append((value, record["where"]))
    return values


def worst(row, measured):
    """The figure that lies closest to the row's limit, and where it was taken."""
    if "max" in row:
        return max(measured, key=lambda item: item[0])
    return min(measured, key=lambda item: item[0])


def margin(row, value):
    if "max" in row and "min" in row:
        return min(row["max"] - value, value - row["min"])
    if "max" in row:
        return row["max"] - value
    return value - row["min"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def escaped(text):
    """Text safe in a reStructuredText cell, where | and * are markup."""
    return text.replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*")


def number(value):
    return f"{value:.4g}"


def table_lines(entries):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 16 30 12 10 8 12 12",
        "",
        "   * - Row",
        "     - Figure",
        "     - Limit",
        "     - Worst",
        "     - Unit",
        "     - Where",
        "     - Margin",
    ]
    for entry in entries:
        lines += [
            f"   * - {entry['name']}",
            f"     - {entry['about']} ({entry['source']})",
            f"     - {entry['limit']}",
            f"     - {entry['worst']}",
            f"     - {entry['unit']}",
            f"     - {entry['where']}",
            f"     - {entry['margin']}",
        ]
    return lines


def entries_of(config, values_path):
    values = read_values(values_path)
    name = os.path.splitext(os.path.basename(config))[0]
    entries = []
    for row in read_rows(config):
        if "figure" not in row or row["figure"].split(".")[0] not in SOURCES:
            raise MeasurementError(f"{config}: row '{row.get('name')}' has no known bench")
        if row["name"] not in values:
            raise MeasurementError(f"{values_path}: row '{row['name']}' has no figure")
        value, where = worst(row, values[row["name"]])
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        if name != "windowhold_dac":
            label += f" ({name})"
        entries.append({
            "name":   label,
            "about":  escaped(row.get("about", row["figure"])),
            "source": FIGURE_SOURCES.get(row["figure"], SOURCES[row["figure"].split(".")[0]]),
            "limit":  limit_text(row),
            "worst":  number(value),
            "unit":   row.get("unit", ""),
            "where":  where,
            "margin": number(margin(row, value)),
        })
    return entries


def main(arguments):
    if len(arguments) < 2 or any(":" not in argument for argument in arguments[1:]):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    output = arguments[0]
    try:
        entries = []
        for argument in arguments[1:]:
            config, values_path = argument.split(":", 1)
            entries += entries_of(config, values_path)
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"datasheet_table: {problem}", file=sys.stderr)
        return 1
    header = [
        ".. Generated by scripts/datasheet_table.py from the values.csv of a sign-off",
        ".. run (make datasheet-figures). Do not edit by hand.",
        "",
    ]
    with open(output, "w") as handle:
        handle.write("\n".join(header + table_lines(entries)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
