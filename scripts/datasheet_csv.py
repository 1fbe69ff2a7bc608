#!/usr/bin/env python3
"""Collect figures printed by signoff sim runs into one CSV for the datasheet."""
import argparse
import re
import sys
from pathlib import Path

CONDITION = re.compile(r"_(temp|vdd)_(-?\d+(?:\.\d+)?)")
RUN = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)(?P<conditions>(?:_(?:temp|vdd)_-?\d+(?:\.\d+)?)*)"
                 r"(?:_sample_(?P<sample>[1-9]\d*))?$")
FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")

CORNER_TEMPS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0, "sf_cold": -40.0, "fs_hot": 125.0}
CORNER_VDDS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98, "sf_cold": 1.35, "fs_hot": 1.98}


class CollectError(Exception):
    pass


def conditions(folder_name):
    """Corner, temperature, supply and mismatch sample (0 for none) of a run folder named by signoff sim."""
    match = RUN.match(folder_name)
    if not match:
        raise CollectError(f"{folder_name}: not a corner and condition")
    corner = match["corner"]
    if corner not in CORNER_TEMPS:
        raise CollectError(f"{folder_name}: unknown corner {corner}")
    found = dict(CONDITION.findall(match["conditions"]))
    temp = float(found.get("temp", CORNER_TEMPS[corner]))
    vdd = float(found.get("vdd", CORNER_VDDS[corner]))
    return corner, temp, vdd, int(match["sample"] or 0)


def figures(log, names):
    """Named figures from a run's log; ngspice's own lines are skipped, an error line fails."""
    if not log.is_file():
        raise CollectError(f"{log}: no such file")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        text = line.strip()
        if text.lower().startswith("error"):
            raise CollectError(f"{log}: {text}")
        match = FIGURE.match(text)
        if match and match["name"] in names:
            if match["name"] in values:
                raise CollectError(f"{log}: {match['name']} printed twice")
            values[match["name"]] = float(match["value"])
    missing = [name for name in names if name not in values]
    if missing:
        raise CollectError(f"{log}: no {', '.join(missing)}")
    return values


def collect(folders, bench, names, log_name="run.log", keep_failed=False):
    """One row a run: corner, temperature, supply, sample and the figures, sorted.

    With keep_failed, a run that printed an error or lacks a figure gets None for
    its figures and the error as its status, in place of stopping the collection.
    """
    rows = []
    for folder in folders:
        runs = sorted(Path(folder).glob(f"spec/{bench}/*/{log_name}"))
        if not runs:
            raise CollectError(f"{folder}: no {bench} runs")
        for log in runs:
            where = conditions(log.parent.name)
            try:
                values = figures(log, names)
            except CollectError as error:
                if not keep_failed:
                    raise
                message = str(error).split(": ", 1)[-1]
                rows.append((*where, *[None] * len(names), message.replace(",", ";")))
                continue
            status = ("ok",) if keep_failed else ()
            rows.append((*where, *[values[name] for name in names], *status))
    keys = [row[:4] for row in rows]
    if len(set(keys)) != len(keys):
        raise CollectError("two runs at the same corner and condition")
    return sorted(rows)


def write_csv(path, header, names, rows, keep_failed=False):
    status = ["status"] if keep_failed else []
    lines = [header, ",".join(["corner", "temp_c", "vdd_v", "sample", *names, *status])]
    for corner, temp, vdd, sample, *values in rows:
        text = ["" if value is None else f"{value:.6g}" for value in values[:len(names)]]
        lines.append(",".join([corner, f"{temp:g}", f"{vdd:g}", str(sample), *text, *values[len(names):]]))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders")
    parser.add_argument("--figures", required=True, help="names, with commas between them")
    parser.add_argument("--log", default="run.log", help="run.log, or post.log for a bench with a post script")
    parser.add_argument("--target", required=True, help="the make target, for the first line")
    parser.add_argument("--source", required=True, help="schematic or extracted")
    parser.add_argument("--keep-failed", action="store_true",
                        help="write failed runs with their error, then exit 1")
    args = parser.parse_args()
    names = args.figures.split(",")
    try:
        rows = collect(args.folders, args.bench, names, args.log, args.keep_failed)
    except CollectError as error:
        print(f"datasheet_csv: {error}", file=sys.stderr)
        return 1
    if args.source not in ("schematic", "extracted"):
        print(f"datasheet_csv: source {args.source} is neither schematic nor extracted", file=sys.stderr)
        return 1
    header = (f"# generated by make {args.target} (scripts/datasheet_csv.py) from the {args.bench} runs, "
              f"{args.source}; do not edit")
    write_csv(args.output, header, names, rows, args.keep_failed)
    failed = [row for row in rows if args.keep_failed and row[-1] != "ok"]
    for row in failed:
        print(f"datasheet_csv: {row[0]} {row[1]:g} C {row[2]:g} V: {row[-1]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
