#!/usr/bin/env python3
"""Check an input-window run: that every input held its level over its whole window and changed just
outside it at the pin, and how many bits the two reads got wrong.

Reads the deck's wrdata file (window.dat) from $SIGNOFF_DIR, or the path given, and prints the
word of each read, bits_wrong and window_excess_ps, the furthest that any input's edge lay outside
its window.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_window  # noqa: E402
import march_check  # noqa: E402
import patterns as pat  # noqa: E402

# an edge may lie this far outside its window; further out, the run tests a wider window
EXCESS_NS = 0.040
# an edge this far inside its window is taken as inside, which voids the run
INSIDE_NS = 0.001


class WindowError(Exception):
    pass


def clock_edges(waves, count):
    edges = march_check.crossings(waves["time"], waves["v(clk)"], march_check.supply(waves) / 2, rising=True)
    if len(edges) < pat.RESET_CYCLES + count:
        raise WindowError(f"{len(edges)} CLK rising edges at the pin, {pat.RESET_CYCLES + count} needed")
    return edges[pat.RESET_CYCLES:pat.RESET_CYCLES + count] * 1e9


def edge_near(waves, name, level, when_ns, half):
    """The pin's crossing of half supply towards the level that lies nearest the time, in ns."""
    vector = f"v({name})"
    if vector not in waves:
        raise WindowError(f"no {vector} in the data")
    found = march_check.crossings(waves["time"], waves[vector], half, rising=bool(level)) * 1e9
    if not len(found):
        raise WindowError(f"{name} never crosses half supply towards {level}")
    return float(found[np.argmin(np.abs(found - when_ns))])


def windows_held(waves, windows, edges):
    """The furthest any window edge lay outside its window, in ns; an edge inside its window is an error."""
    half = march_check.supply(waves) / 2
    excess = []
    for name, index, level, start, end in windows:
        clock = edges[index]
        opened = edge_near(waves, name, level, clock + start, half) - clock
        closed = edge_near(waves, name, 1 - level, clock + end, half) - clock
        for what, outside in (("opens", start - opened), ("closes", closed - end)):
            if outside < -INSIDE_NS:
                raise WindowError(f"{name} {what} {-outside * 1e3:.0f} ps inside its window of op {index}")
            excess.append(outside)
    return max(excess)


def words_read(waves, operations, edges):
    """(row, expected, read) of every read, the word taken at the end of its cycle."""
    time = waves["time"]
    half = march_check.supply(waves) / 2
    found = []
    for index, (kind, row, word) in enumerate(operations):
        if kind != "read":
            continue
        end = (edges[index] + pat.PERIOD_NS * 0.98) * 1e-9
        read = sum(int(march_check.value_at(time, waves[f"v(q{bit})"], end) > half) << bit for bit in range(pat.WORD_BITS))
        found.append((row, word, read))
    return found


def bits_wrong(reads):
    return sum(bin(expected ^ read).count("1") for _, expected, read in reads)


def check(waves, corner):
    windows, _ = gen_window.plan(corner)
    operations = gen_window.operations()
    edges = clock_edges(waves, len(operations))
    return words_read(waves, operations, edges), windows_held(waves, windows, edges)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, choices=sorted(gen_window.CORNERS))
    parser.add_argument("--data", default="window.dat", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("path", nargs="?", help="wrdata file, in place of --data")
    args = parser.parse_args()

    spec = gen_window.CORNERS[args.corner]
    ran_at = os.environ.get("SIGNOFF_CORNER")
    ran_vdd = os.environ.get("SIGNOFF_VDD")
    if ran_at is not None and (ran_at != args.corner or ran_vdd is None or abs(float(ran_vdd) - spec["vdd"]) > 1e-6):
        print(f"window_check: the windows are those of {args.corner} at {spec['vdd']:g} V, "
              f"and the run was at {ran_at}, {ran_vdd} V", file=sys.stderr)
        return 1
    path = march_check.data_path(args.path, args.data, "window_check")
    if path is None:
        return 2
    try:
        waves = march_check.load(path)
        reads, excess = check(waves, args.corner)
    except (WindowError, march_check.MarchError, gen_window.WindowError) as error:
        print(f"window_check: {error}", file=sys.stderr)
        return 1
    if excess > EXCESS_NS:
        print(f"window_check: an input's edge lay {excess * 1e3:.0f} ps outside its window, "
              f"more than {EXCESS_NS * 1e3:.0f} ps", file=sys.stderr)
        return 1
    for row, expected, read in reads:
        print(f"read of row {row}: {read:04X} against {expected:04X}")
    print(f"bits_wrong = {bits_wrong(reads)}")
    print(f"window_excess_ps = {excess * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
