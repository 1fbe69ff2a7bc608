#!/usr/bin/env python3
"""Check the march: every read's word and edges, and the access time from CLK to the slowest Q edge.

Reads the deck's wrdata file (march.dat) from $SIGNOFF_DIR, or the path given,
and prints bits_ok, t_access_ns, the per-stage edge times and the read timing margins.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import patterns as pat  # noqa: E402

STAGES = {"rwlr": "v(xsram.rwlr)", "rdone": "v(xsram.rdone)", "sae": "v(xsram.sae)"}
PRE_N = "v(xsram.pre_n)"
RD_EN = "v(xsram.rd_en)"
VALID = "v(xsram.xdec.valid)"

# precharge counts as off at 90 % of the supply on pre_n, and as restarting when pre_n leaves it
PRE_OFF = 0.9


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


def supply(waves):
    return float(np.median(waves["v(vdd)"]))


def read_cycles(waves, operations):
    """(index, row, word, start, end) of every read: its cycle from CLK rising to just before the next."""
    edges = crossings(waves["time"], waves["v(clk)"], supply(waves) / 2, rising=True)
    needed = pat.RESET_CYCLES + len(operations)
    if len(edges) < needed:
        raise MarchError(f"{len(edges)} CLK rising edges, {needed} needed")
    for index, (kind, row, word) in enumerate(operations):
        if kind == "read":
            start = edges[pat.RESET_CYCLES + index]
            yield index, row, word, start, start + pat.PERIOD_NS * 1e-9 * 0.98


def check(waves, operations):
    """Score every read: a bit counts when its level at the cycle's end is right and, where it had to change, it crossed."""
    time = waves["time"]
    half = supply(waves) / 2

    bits_ok = 0
    reads = 0
    access = []
    stages = {name: [] for name in STAGES}
    previous = None
    for _, row, word, start, end in read_cycles(waves, operations):
        reads += 1
        for name, vector in STAGES.items():
            if vector in waves:
                found = first(time, waves[vector], half, True, start, end)
                if found is not None:
                    stages[name].append(found - start)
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


def first(time, signal, level, rising, after, before):
    found = [t for t in crossings(time, signal, level, rising) if after <= t < before]
    return found[0] if found else None


def timing(waves, operations):
    """Worst margin over every read, in seconds, of the read sequence's edges.

    pre_lead: addressed RWL rising (50 %) after precharge is off (pre_n at 90 %)
    enable_lead: dummy-row valid rising after rd_en rising
    rwl_lead: RWLR rising after the addressed RWL rising
    pre_restart: precharge restarting (pre_n leaving 90 %) after sae falling
    clk_fall_slack: CLK falling after sae rising
    """
    rows = sorted({row for kind, row, word in operations if kind == "read"})
    needed = [PRE_N, RD_EN, VALID, STAGES["rwlr"], STAGES["sae"]] + [f"v(xsram.rwl{row})" for row in rows]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise MarchError(f"no {', '.join(missing)} in the data")

    time = waves["time"]
    vdd = supply(waves)
    half = vdd / 2
    off = PRE_OFF * vdd
    margins = {name: [] for name in ("pre_lead", "enable_lead", "rwl_lead", "pre_restart", "clk_fall_slack")}
    for index, row, _, start, end in read_cycles(waves, operations):
        rwl = first(time, waves[f"v(xsram.rwl{row})"], half, True, start, end)
        pre_off = first(time, waves[PRE_N], off, True, start, end)
        rd_en = first(time, waves[RD_EN], half, True, start, end)
        valid = first(time, waves[VALID], half, True, start, end)
        rwlr = first(time, waves[STAGES["rwlr"]], half, True, start, end)
        sae_rise = first(time, waves[STAGES["sae"]], half, True, start, end)
        clk_fall = first(time, waves["v(clk)"], half, False, start, end)
        edges_found = {"RWL": rwl, "pre_n rise": pre_off, "rd_en": rd_en, "valid": valid,
                       "RWLR": rwlr, "sae rise": sae_rise, "CLK fall": clk_fall}
        lost = [name for name, when in edges_found.items() if when is None]
        if lost:
            raise MarchError(f"read {index} of row {row}: no {', '.join(lost)} edge in its cycle")
        sae_fall = first(time, waves[STAGES["sae"]], half, False, sae_rise, end)
        pre_on = first(time, waves[PRE_N], off, False, pre_off, end)
        if sae_fall is None or pre_on is None:
            raise MarchError(f"read {index} of row {row}: sae or pre_n does not fall back in its cycle")
        margins["pre_lead"].append(rwl - pre_off)
        margins["enable_lead"].append(valid - rd_en)
        margins["rwl_lead"].append(rwlr - rwl)
        margins["pre_restart"].append(pre_on - sae_fall)
        margins["clk_fall_slack"].append(clk_fall - sae_rise)
    return {name: min(values) for name, values in margins.items() if values}


def report(result):
    lines = [f"bits_ok = {result['bits_ok']}"]
    if result["access"]:
        lines.append(f"t_access_ns = {max(result['access']) * 1e9:.4f}")
    for name, times in result["stages"].items():
        if times:
            lines.append(f"t_clk_{name}_ns = {max(times) * 1e9:.4f}")
    return lines


def data_path(given, data, script):
    """The wrdata file given, or the bench's own in $SIGNOFF_DIR; None, with a message, when neither is known."""
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
        return None
    return Path(folder) / data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rows", type=int, default=pat.ROWS, help="rows that the march covers")
    parser.add_argument("--data", default="march.dat", help="wrdata file in $SIGNOFF_DIR")
    parser.add_argument("path", nargs="?", help="wrdata file, in place of --data")
    parser.add_argument("--strict", action="store_true", help="exit 1 unless every bit reads back")
    args = parser.parse_args()
    path = data_path(args.path, args.data, "march_check")
    if path is None:
        return 2
    operations = pat.march(args.rows)
    try:
        waves = load(path)
        result = check(waves, operations)
        margins = timing(waves, operations)
    except MarchError as error:
        print(f"march_check: {error}", file=sys.stderr)
        return 1
    lines = report(result) + [f"{name}_ps = {value * 1e12:.1f}" for name, value in margins.items()]
    print("\n".join(lines))
    if args.strict and result["bits_ok"] != result["reads"] * pat.WORD_BITS:
        print(f"march_check: {result['bits_ok']} bits read back correctly", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
