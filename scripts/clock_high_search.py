#!/usr/bin/env python3
"""Minimum CLK high time of a write, by narrowing a bracket of pulse widths on a block-level bench.

The bench holds the controller, the row decoder, row 0 of 16 cells with its drawn word-line
wire, 16 write drivers on their drawn bitline wire, and the other 15 cells of column 0. CS
and WE stay high, so every cycle writes row 0. Each test is a pair of cycles: a restore
write with a long CLK high phase writes the checkerboard, then the test write with CLK high
for the width under test writes its inverse. A width passes when every cell of the row has
flipped (its q and qb crossed) before CLK falls at the CLK pin, and still holds the inverse
3 ns later (q and qb within 20 % of the rails). The write word line is the CLK-high phase of
a write, and a word line that outlasts CLK high only narrows as CLK high shrinks, so no
write is counted on it.
Every run tries WIDTHS_A_RUN widths spread inside the bracket, and the bracket closes on the
narrowest width that passes and the widest that fails.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from timing_search import (CONTROLLER_PORTS, EDGE, SearchError, check_ports, controller_line, crossings,
                           pwl, read_table)

CYCLE = 15e-9
RESTORE_HIGH = 9e-9
FIRST_WRITE = 3
WIDTHS_A_RUN = 5
RUNS = 3
BRACKET = (0.6e-9, 8e-9)
CHECK_AFTER_FALL = 3e-9
RAIL_FRACTION = 0.2
BITS = 16


def schedule(widths):
    """CLK rising times and high times, and the test edges; reset takes the first two edges."""
    rises, highs, tests = [], [], []
    for edge in range(1, FIRST_WRITE):
        rises.append(edge * CYCLE)
        highs.append(CYCLE / 2)
    time = FIRST_WRITE * CYCLE
    for width in widths:
        rises += [time, time + CYCLE]
        highs += [RESTORE_HIGH, width]
        tests.append(len(rises) - 1)
        time += 2 * CYCLE
    return rises, highs, tests, time


def deck(widths, header, netlist, vdd, data_file):
    rises, highs, tests, stop = schedule(widths)
    clock = [(0.0, 0)]
    for rise, high in zip(rises, highs):
        clock += [(rise, 1), (rise + high, 0)]
    # restore cycles write the checkerboard (even bits 0), test cycles its inverse
    even = [(0.0, 0)]
    for index, rise in enumerate(rises):
        even.append((rise - CYCLE / 5, 1 if index in tests else 0))
    odd = [(time, 1 - value) for time, value in even]
    lines = [
        "minimum clock high time of a write",
        f".include {header}",
        f".include {netlist}",
        ".include spice/wires.sp",
        ".include spice/array_loads.sp",
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* inputs from bench buffers, CLK from a buf_4",
        f"vclk in_clk 0 {pwl(clock, vdd)}",
        "xbclk in_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4",
        f"vrst_n in_rst_n 0 {pwl([(0.0, 0), (CYCLE / 2, 1)], vdd)}",
        "xbrst_n in_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
        f"veven in_even 0 {pwl(even, vdd)}",
        "xbeven in_even 0 0 vbench vbench d_even sky130_fd_sc_hd__buf_2",
        f"vodd in_odd 0 {pwl(odd, vdd)}",
        "xbodd in_odd 0 0 vbench vbench d_odd sky130_fd_sc_hd__buf_2",
        "vlow_in low_in 0 0",
        "vhigh_in high_in 0 {vdd}",
        "xblow low_in 0 0 vbench vbench low sky130_fd_sc_hd__buf_2",
        "xbhigh high_in 0 0 vbench vbench high sky130_fd_sc_hd__buf_2",
        "xbidle low_in 0 0 vbench vbench wwl_idle sky130_fd_sc_hd__buf_2",
        "",
        "* controller and decoder, address 0, CS and WE high",
        controller_line({**{port: port for port in CONTROLLER_PORTS}, "cs": "high", "we": "high", "vss": "0",
                         **{f"d{bit}": "d_even" if bit % 2 == 0 else "d_odd" for bit in range(BITS)}}),
        "xdec clk low low low low high high low rst_ok wr_en rd_en " + " ".join(f"wwl{row}" for row in range(16)) + " "
        + " ".join(f"rwl{row}" for row in range(16)) + " rwlr vdd 0 row_decoder",
        "xpre rd_en rwlr pre_n vdd 0 precharge_driver",
        "xwire_gap wwl0 0 decoder_gap_wire",
        "xwire_wwl wwl0 0 wwl_wire",
        "xwire_wde wde 0 column_bus_wire",
        "",
        "* row 0 and its write drivers",
    ]
    for bit in range(BITS):
        lines += [
            f"xwd{bit} din{bit} wde wbl{bit} wblb{bit} vdd 0 write_driver",
            f"xwire_din{bit} din{bit} 0 data_wire",
            f"xwire_wbl{bit} wbl{bit} 0 wbl_wire",
            f"xwire_wblb{bit} wblb{bit} 0 wblb_wire",
            f"xc{bit} wbl{bit} wblb{bit} wwl0 low high vdd 0 bitcell",
            f".ic v(xc{bit}.q)={0 if bit % 2 == 0 else '{vdd}'} v(xc{bit}.qb)={'{vdd}' if bit % 2 == 0 else 0}",
        ]
    lines.append("")
    lines.append("* the other 15 cells of column 0")
    for row in range(1, 16):
        lines += [
            f"xu{row} wbl0 wblb0 wwl_idle low high vdd 0 bitcell",
            f".ic v(xu{row}.q)={0 if row % 2 == 0 else '{vdd}'} v(xu{row}.qb)={'{vdd}' if row % 2 == 0 else 0}",
        ]
    nodes = ["v(clk)", "v(wwl0)"] + [f"v(xc{bit}.q)" for bit in range(BITS)] + [f"v(xc{bit}.qb)" for bit in range(BITS)]
    lines += [
        "",
        ".save " + " ".join(nodes),
        ".control",
        f"tran 0.2n {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(nodes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", tests, stop


def read_waves(path):
    names = ["time", "v(clk)", "v(wwl0)"] + [f"v(xc{bit}.q)" for bit in range(BITS)] + [f"v(xc{bit}.qb)" for bit in range(BITS)]
    return read_table(path, names, names)


def judge(waves, rise, vdd):
    """Pass or fail of one test write, and its CLK high time at the pin."""
    time = waves["time"]
    edges = crossings(time, waves["v(clk)"], vdd / 2, rise - CYCLE / 4, rise + CYCLE / 2 + CYCLE / 4)
    if [direction for _, direction in edges] != [1, -1]:
        raise SearchError(f"CLK near {rise:.4g} s does not rise and fall once")
    width = edges[1][0] - edges[0][0]
    fall = edges[1][0]
    check = fall + CHECK_AFTER_FALL
    passed = True
    for bit in range(BITS):
        q, qb = waves[f"v(xc{bit}.q)"], waves[f"v(xc{bit}.qb)"]
        # test writes the inverse checkerboard: even bits 1
        high, low = (q, qb) if bit % 2 == 0 else (qb, q)
        flipped = np.interp(fall, time, high) > np.interp(fall, time, low)
        held = np.interp(check, time, high) > (1 - RAIL_FRACTION) * vdd and np.interp(check, time, low) < RAIL_FRACTION * vdd
        passed &= bool(flipped and held)
    return passed, width


def narrow(bracket, widths, results):
    """New bracket from one run's widths and pass results; a pass below a fail is not monotonic."""
    failing, passing = bracket
    ordered = sorted(zip(widths, results))
    seen_pass = False
    for width, passed in ordered:
        if passed:
            seen_pass = True
            passing = min(passing, width)
        elif seen_pass:
            raise SearchError(f"a write passes at a narrower CLK high than {width * 1e9:.3f} ns, which fails")
        else:
            failing = max(failing, width)
    return failing, passing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"clock_high_search: {error.args[0]} is not set", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        check_ports(netlist)
        failing, passing = BRACKET
        passing_pin = None
        for step in range(RUNS):
            # the ends are tried on the first run, so that the bracket is known to hold
            if step == 0:
                widths = list(np.linspace(failing, passing, WIDTHS_A_RUN))
            else:
                widths = list(np.linspace(failing, passing, WIDTHS_A_RUN + 2)[1:-1])
            text, tests, stop = deck(widths, header, netlist, vdd, f"clock_high_{step}.dat")
            path = folder / f"clock_high_{step}.sp"
            for name in ("wires.sp", "array_loads.sp"):
                text = text.replace(f".include spice/{name}", f".include {root / 'spice' / name}")
            path.write_text(text)
            with open(folder / f"clock_high_{step}.log", "w") as log:
                result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise SearchError(f"ngspice failed on {path.name}")
            waves = read_waves(folder / f"clock_high_{step}.dat")
            if waves["time"][-1] < stop - EDGE:
                raise SearchError(f"{path.name}: the transient stopped early")
            rises, _, _, _ = schedule(widths)
            outcomes = [judge(waves, rises[test], vdd) for test in tests]
            if step == 0 and (outcomes[0][0] or not outcomes[-1][0]):
                raise SearchError("the bracket's narrow end passes or its wide end fails")
            failing, passing = narrow((failing, passing), widths, [passed for passed, _ in outcomes])
            for (passed, width), target in zip(outcomes, widths):
                if passed and target == passing:
                    passing_pin = width
            (folder / f"clock_high_{step}.dat").unlink()
    except SearchError as error:
        print(f"clock_high_search: {error}", file=sys.stderr)
        return 1
    print(f"clock_high_min_ns = {passing_pin * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
