#!/usr/bin/env python3
"""Check the march: every read's word and edges, and the access time from CLK to the slowest Q edge.

Reads the deck's wrdata file (march.dat) from $SIGNOFF_DIR, or the path given,
and prints bits_ok, t_access_ns and the per-stage edge times.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import patterns as pat  # noqa: E402

STAGES = {"rwlr": "v(xsram.rwlr)", "rdone": "v(xsram.rdone)", "sae": "v(xsram.sae)"}


class MarchError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MarchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MarchError(f"{path}: empty")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MarchError(f"{path}: unreadable line ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MarchError(f"{path}: {len(names)} names but data of shape {data.shape}")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    above = signal >= level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[steps]) / (signal[steps + 1] - signal[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def check(waves, operations):
    """Score every read: a bit counts when its level at the cycle's end is right and, where it had to change, it crossed."""
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    half = vdd / 2
    edges = crossings(time, waves["v(clk)"], half, rising=True)
    needed = pat.RESET_CYCLES + len(operations)
    if len(edges) < needed:
        raise MarchError(f"{len(edges)} CLK rising edges, {needed} needed")

    bits_ok = 0
    reads = 0
    access = []
    stages = {name: [] for name in STAGES}
    previous = None
    for index, (kind, row, word) in enumerate(operations):
        if kind != "read":
            continue
        reads += 1
        start = edges[pat.RESET_CYCLES + index]
        end = start + pat.PERIOD_NS * 1e-9 * 0.98
        for name, vector in STAGES.items():
            if vector in waves:
                found = [t for t in crossings(time, waves[vector], half, rising=True) if start <= t < end]
                if found:
                    stages[name].append(found[0] - start)
        for bit in range(pat.WORD_BITS):
            signal = waves[f"v(q{bit})"]
            expected = (word >> bit) & 1
            level = value_at(time, signal, end) > half
            if level != bool(expected):
                continue
            if previous is not None and ((previous >> bit) & 1) != expected:
                found = [t for t in crossings(time, signal, half, rising=bool(expected)) if start <= t < end]
                if not found:
                    continue
                access.append(found[-1] - start)
            bits_ok += 1
        previous = word
    return {"reads": reads, "bits_ok": bits_ok, "access": access, "stages": stages}


def report(result):
    lines = [f"bits_ok = {result['bits_ok']}"]
    if result["access"]:
        lines.append(f"t_access_ns = {max(result['access']) * 1e9:.4f}")
    for name, times in result["stages"].items():
        if times:
            lines.append(f"t_clk_{name}_ns = {max(times) * 1e9:.4f}")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rows", type=int, default=pat.ROWS, help="rows that the march covers")
    parser.add_argument("--data", default="march.dat", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("path", nargs="?", help="wrdata file, in place of --data")
    args = parser.parse_args()
    if args.path:
        path = Path(args.path)
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("march_check: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = Path(folder) / args.data
    try:
        result = check(load(path), pat.march(args.rows))
    except MarchError as error:
        print(f"march_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
