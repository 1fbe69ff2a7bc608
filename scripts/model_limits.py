#!/usr/bin/env python3
"""Write the datasheet's timing limits for one corner and supply into a model parameter file.

Between two of the tables' supplies each figure is the larger of its two neighbours, never an
interpolation, so the limit holds whichever way the figure bends with supply.
"""
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MARK = "# limits"

# table, its figure column and the model's name; the last two tables are optional
TABLES = [
    ("timing.csv", [("setup_a_ns", "t_setup_a_ns"), ("hold_a_ns", "t_hold_a_ns"),
                    ("setup_cs_ns", "t_setup_cs_ns"), ("hold_cs_ns", "t_hold_cs_ns"),
                    ("setup_we_ns", "t_setup_we_ns"), ("hold_we_ns", "t_hold_we_ns"),
                    ("setup_d_ns", "t_setup_d_ns"), ("hold_d_ns", "t_hold_d_ns"),
                    ("recovery_rst_n_ns", "t_recovery_rst_n_ns"), ("removal_rst_n_ns", "t_removal_rst_n_ns"),
                    ("recovery_rdone_ns", "t_recovery_rdone_ns")], True),
    ("clock_high.csv", [("clock_high_min_ns", "t_clock_high_write_ns")], True),
    ("clock_high_read.csv", [("clock_high_read_min_ns", "t_clock_high_read_ns")], False),
    ("clock_low.csv", [("clock_low_min_ns", "t_clock_low_ns")], False),
]
NAMES = [name for _, columns, _ in TABLES for _, name in columns]
TOLERANCE = 1e-6


class LimitsError(Exception):
    pass


def read_table(path, columns):
    """Rows of a datasheet CSV (comment lines skipped) as (corner, temp, vdd, {column: value})."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    header = reader.fieldnames or []
    missing = [column for column in ["corner", "temp_c", "vdd_v", "sample"] + columns if column not in header]
    if missing:
        raise LimitsError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, 2):
        try:
            rows.append((row["corner"], float(row["temp_c"]), float(row["vdd_v"]),
                         {column: float(row[column]) for column in columns}))
        except (TypeError, ValueError):
            raise LimitsError(f"{path}: row {number} is not read as numbers: {row}") from None
    return rows


def figure_at(rows, column, corner, temp, vdd, path):
    """The figure at a corner and supply: the worst sample, and the larger neighbour between supplies."""
    at_corner = [(row_vdd, values[column]) for row_corner, row_temp, row_vdd, values in rows
                 if row_corner == corner and abs(row_temp - temp) < TOLERANCE]
    if not at_corner:
        raise LimitsError(f"{path}: no row for {corner} at {temp:g} C")
    worst = {}
    for row_vdd, value in at_corner:
        worst[row_vdd] = max(value, worst.get(row_vdd, value))
    supplies = sorted(worst)
    for supply in supplies:
        if abs(supply - vdd) < TOLERANCE:
            return worst[supply], f"{supply:g} V"
    lower = [supply for supply in supplies if supply < vdd]
    upper = [supply for supply in supplies if supply > vdd]
    if not lower or not upper:
        raise LimitsError(f"{path}: {vdd:g} V is outside the supplies of {corner} ({', '.join(f'{s:g}' for s in supplies)} V)")
    low, high = lower[-1], upper[0]
    return max(worst[low], worst[high]), f"the larger of {low:g} V and {high:g} V"


def limits(corner, temp, vdd, folders=(ROOT / "doc",)):
    """Model limit names and values at one point, and the tables and supplies that they came from.

    Each table is taken from the first folder that holds it.
    """
    values = {}
    used = []
    supplies = set()
    for table, columns, required in TABLES:
        found = [path for path in ((Path(folder) / table).resolve() for folder in folders) if path.is_file()]
        if not found:
            if required:
                raise LimitsError(f"no table {table} in {', '.join(str(folder) for folder in folders)}")
            continue
        path = found[0]
        rows = read_table(path, [column for column, _ in columns])
        for column, name in columns:
            values[name], supply = figure_at(rows, column, corner, temp, vdd, path)
            supplies.add(supply)
        used.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path))
    source = (f"{MARK} at {corner}, {temp:g} C, {vdd:g} V, written by scripts/model_limits.py from "
              f"{', '.join(used)} ({'; '.join(sorted(supplies))}); do not edit")
    return values, source


def params_vdd(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "vdd_v":
            return float(words[1])
    raise LimitsError("the parameter file gives no vdd_v")


def with_limits(text, corner, temp, folders=(ROOT / "doc",)):
    """The parameter file's text with its limit lines replaced by those of the tables now."""
    values, source = limits(corner, temp, params_vdd(text), folders)
    kept = [line for line in text.splitlines()
            if not line.startswith(MARK) and (line.split() or [""])[0] not in NAMES]
    return "\n".join(kept + [source] + [f"{name} {values[name]:.6g}" for name in NAMES if name in values]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file, rewritten in place")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--tables", nargs="+", default=[str(ROOT / "doc")],
                        help="folders of the datasheet's tables, the first that holds a table is used")
    args = parser.parse_args()
    path = Path(args.params)
    try:
        text = with_limits(path.read_text(), args.corner, args.temp, args.tables)
    except (LimitsError, OSError) as error:
        print(f"model_limits: {error}", file=sys.stderr)
        return 1
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
