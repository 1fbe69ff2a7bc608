#!/usr/bin/env python3
"""Minimum CLK high of a read, and minimum CLK low between two accesses, by narrowing a bracket on a block bench.

The bench holds the controller, the row decoder with the precharge driver, the replica column
with replica_sense, 16 write drivers and 16 read columns, rows 0 and 15 of the array, the other
cells of column 0, and the drawn wire of every line.

read-high: each test is a read of row 15 with a long CLK high, then a read of row 0 with CLK high
for the width under test, in cycles of the same length. It passes when every Q holds row 0's
word at the next CLK rising edge. The long read after a failed test is also judged, and every
wrong one is counted, because it shows what a cut read leaves for the next access.

low: each test is a chain of eight accesses with CLK low for the width under test after each of
the first seven (read-read, read-write, write-read, read-write, write-write, write-write,
write-read), every read and written word checked. A width also fails where wde falls more than
WDE_WINDOW before the word line of a write that a read follows, since the write-end bench holds
the cells only inside that window.
"""
import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from timing_search import CONTROLLER_PORTS, EDGE, SearchError, check_ports, controller_line, crossings, pwl, read_table

ROOT = Path(__file__).resolve().parents[1]
BITS = 16
ROWS = 16
WORD = {"P": [1 if bit % 2 == 0 else 0 for bit in range(BITS)], "N": [0 if bit % 2 == 0 else 1 for bit in range(BITS)]}

RESET_CYCLE = 10e-9
RESET_EDGES = 3
WIDTHS_A_RUN = {"read-high": 5, "low": 4}
RUNS = 3
RAIL_FRACTION = 0.2
WDE_WINDOW = 300e-12
# a long CLK high covers CLK to rdone falling and its recovery, or the write's minimum with margin
LONG_HIGH_MARGIN = 2.2e-9
WRITE_HIGH_FACTOR = 1.3
LONG_LOW = 3e-9
BRACKETS = {"read-high": (0.2e-9, 8e-9), "low": (0.2e-9, 3e-9)}
CUT_FRACTIONS = (0.35, 0.25, 0.15)

# the low chain: kind, row, word; the word of a read is what it must return
LOW_CHAIN = [("read", 15, "P"), ("read", 0, "N"), ("write", 0, "P"), ("read", 0, "P"),
             ("write", 15, "N"), ("write", 0, "N"), ("write", 15, "P"), ("read", 0, "N")]
# the stored words and Q before the first test
START = {"read-high": ({0: "P", 15: "N"}, "P"), "abort": ({0: "P", 15: "N"}, "P"), "low": ({0: "N", 15: "P"}, "N")}


def table_value(table, corner, vdd, column):
    """One figure of a datasheet table at a corner and supply, in seconds."""
    try:
        with open(table) as handle:
            rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        raise SearchError(f"{table}: {error.strerror}") from None
    found = [row for row in rows if row.get("corner") == corner and abs(float(row["vdd_v"]) - vdd) < 1e-6]
    if len(found) != 1:
        raise SearchError(f"{table}: {len(found)} rows for {corner} at {vdd:g} V, not one")
    try:
        return float(found[0][column]) * 1e-9
    except (KeyError, TypeError, ValueError):
        raise SearchError(f"{table}: no number under {column} for {corner} at {vdd:g} V") from None


def long_highs(corner, vdd, clock_times=ROOT / "doc" / "clock_times.csv", clock_high=ROOT / "doc" / "clock_high.csv"):
    """CLK high of a read and of a write long enough at this corner and supply, from the datasheet's clock tables."""
    read = table_value(clock_times, corner, vdd, "t_clk_rdone_fall_ns") + LONG_HIGH_MARGIN
    write_minimum = table_value(clock_high, corner, vdd, "clock_high_min_ns")
    return read, max(WRITE_HIGH_FACTOR * write_minimum, write_minimum + LONG_HIGH_MARGIN / 2)


def cut_widths(corner, vdd, table=ROOT / "doc" / "clock_times.csv"):
    """CLK high of the cut reads: fractions of the marches' CLK to sae, well below the shortest read."""
    sae = table_value(table, corner, vdd, "t_clk_sae_ns")
    return [fraction * sae for fraction in CUT_FRACTIONS]


def accesses(mode, widths, highs):
    """Every access after reset as (kind, row, word, CLK high, CLK low, test index or None)."""
    read_high, write_high = highs
    cycle = max(read_high, *widths) + LONG_LOW
    plan = []
    for index, width in enumerate(widths):
        if mode in ("read-high", "abort"):
            plan += [("read", 15, "N", read_high, LONG_LOW, None), ("read", 0, "P", width, cycle - width, index)]
        else:
            for step, (kind, row, word) in enumerate(LOW_CHAIN):
                low = width if step < len(LOW_CHAIN) - 1 else LONG_LOW
                plan.append((kind, row, word, read_high if kind == "read" else write_high, low, index))
    if mode == "abort":
        plan.append(("read", 15, "N", read_high, LONG_LOW, None))
    return plan


def schedule(plan):
    """CLK rising times of the reset edges and of every access, and the end of the run."""
    rises = [RESET_CYCLE * (edge + 0.5) for edge in range(RESET_EDGES - 1)]
    time = RESET_CYCLE * (RESET_EDGES - 0.5)
    for _, _, _, high, low, _ in plan:
        rises.append(time)
        time += high + low
    return rises, time


def stimulus(plan, rises, vdd):
    """PWL sources for CLK, RST_N, CS, WE, A and D; each access's inputs change halfway through the CLK high before it."""
    first = RESET_EDGES - 1
    clock = [(0.0, 0)]
    for rise in rises[:first]:
        clock += [(rise, 1), (rise + RESET_CYCLE / 2, 0)]
    for rise, (_, _, _, high, _, _) in zip(rises[first:], plan):
        clock += [(rise, 1), (rise + high, 0)]
    cs, we = [(0.0, 0)], [(0.0, 0)]
    address = {bit: [(0.0, 0)] for bit in range(4)}
    data = {bit: [(0.0, 0)] for bit in range(BITS)}
    for index, (kind, row, word, _, _, _) in enumerate(plan):
        edge = first + index
        change = rises[edge - 1] + (RESET_CYCLE / 2 if index == 0 else plan[index - 1][3]) / 2
        cs.append((change, 1))
        we.append((change, 1 if kind == "write" else 0))
        for bit in range(4):
            address[bit].append((change, (row >> bit) & 1))
        if kind == "write":
            for bit in range(BITS):
                data[bit].append((change, WORD[word][bit]))
    sources = [f"vclk in_clk 0 {pwl(clock, vdd)}",
               f"vrst_n in_rst_n 0 {pwl([(0.0, 0), (RESET_CYCLE / 4, 1)], vdd)}",
               f"vcs in_cs 0 {pwl(cs, vdd)}", f"vwe in_we 0 {pwl(we, vdd)}"]
    sources += [f"va{bit} in_a{bit} 0 {pwl(address[bit], vdd)}" for bit in range(4)]
    sources += [f"vd{bit} in_d{bit} 0 {pwl(data[bit], vdd)}" for bit in range(BITS)]
    return sources


def nodes():
    return (["v(clk)", "v(wde)", "v(wwl0)", "v(wwl15)", "v(rwl0)", "v(rwl15)", "v(rwlr)", "v(rd_en)", "v(pre_n)",
             "v(rdone)", "v(sae)", "v(rbl0)", "v(rbl1)", "v(rrbl)"] + [f"v(q{bit})" for bit in range(BITS)]
            + [f"v(xr{row}c{bit}.q)" for row in (0, 15) for bit in range(BITS)])


def deck(mode, widths, highs, header, netlist, vdd, data_file):
    plan = accesses(mode, widths, highs)
    rises, stop = schedule(plan)
    start_rows, start_q = START[mode]
    title = {"read-high": "minimum clock high of a read", "low": "minimum clock low", "abort": "reads after cut reads"}
    lines = [title[mode],
             f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'wires.sp'}",
             f".include {ROOT / 'spice' / 'array_loads.sp'}"]
    lines += ["", "* supplies", "vdd vdd 0 {vdd}", "vbench vbench 0 {vdd}", "",
              "* inputs from bench buffers, CLK from a buf_4"]
    lines += stimulus(plan, rises, vdd)
    lines.append("xbclk in_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4")
    for name in ["rst_n", "cs", "we", *[f"a{bit}" for bit in range(4)], *[f"d{bit}" for bit in range(BITS)]]:
        lines.append(f"xb{name} in_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")

    lines += ["", "* controller, decoder and precharge driver as in the macro",
              controller_line({**{port: port for port in CONTROLLER_PORTS}, "vss": "0"}),
              "xdec clk a0 a1 a2 a3 cs we rdone_bus rst_ok wr_en rd_en " + " ".join(f"wwl{row}" for row in range(ROWS))
              + " " + " ".join(f"rwl{row}" for row in range(ROWS)) + " rwlr vdd 0 row_decoder",
              "xpre rd_en rwlr pre_n vdd 0 precharge_driver",
              "xrs rrbl pre_n rd_en rdone rdone_bus sae saeb vdd 0 replica_sense"]
    for row in range(ROWS):
        lines += [f"xgw{row} wwl{row} 0 decoder_gap_wire", f"xgr{row} rwl{row} 0 decoder_gap_wire",
                  f"xww{row} wwl{row} 0 wwl_wire", f"xwr{row} rwl{row} 0 rwl_wire"]
    lines += ["xgrr rwlr 0 rwlr_run_wire", "xwrr rwlr 0 rwlr_wire", "xwrrbl rrbl 0 rrbl_wire"]
    lines += [f"xw{net} {net} 0 column_bus_wire" for net in ("pre_n", "sae", "saeb", "wde", "rd_en", "rdone_bus")]

    lines += ["", "* columns: write driver, rows 0 and 15, the dummy edge row, read column and output load"]
    for bit in range(BITS):
        lines += [f"xwd{bit} din{bit} wde wbl{bit} wblb{bit} vdd 0 write_driver", f"xwdin{bit} din{bit} 0 data_wire",
                  f"xwbl{bit} wbl{bit} 0 wbl_wire", f"xwblb{bit} wblb{bit} 0 wblb_wire",
                  f"xwrbl{bit} rbl{bit} 0 rbl_wire"]
        for row in (0, 15):
            lines.append(f"xr{row}c{bit} wbl{bit} wblb{bit} wwl{row} rwl{row} rbl{bit} vdd 0 bitcell")
            value = WORD[start_rows[row]][bit]
            lines.append(f".ic v(xr{row}c{bit}.q)={'{vdd}' if value else 0} v(xr{row}c{bit}.qb)={0 if value else '{vdd}'}")
        dummy_line = "rwlr" if bit >= 5 else "0"
        lines += [f"xdum{bit} wbl{bit} wblb{bit} 0 {dummy_line} rbl{bit} vdd 0 replica_load",
                  f"xrc{bit} rbl{bit} pre_n sae saeb q{bit} vdd 0 read_column",
                  f"xq{bit} q{bit} 0 0 vbench vbench q{bit}_next sky130_fd_sc_hd__inv_2", f"cq{bit} q{bit} 0 5f"]
        value = WORD[start_q][bit]
        lines.append(f".ic v(xrc{bit}.hold)={'{vdd}' if value else 0} v(xrc{bit}.holdb)={0 if value else '{vdd}'}")

    lines += ["", "* the other 14 cells of column 0, alternately 0 and 1"]
    for row in range(1, ROWS - 1):
        lines.append(f"xr{row}c0 wbl0 wblb0 wwl{row} rwl{row} rbl0 vdd 0 bitcell")
        lines.append(f".ic v(xr{row}c0.q)={'{vdd}' if row % 2 else 0} v(xr{row}c0.qb)={0 if row % 2 else '{vdd}'}")

    lines += ["", "* replica column: four discharging tiles on rwlr, loads on the data rows, and the dummy row's tile"]
    lines += [f"xrep{row} 0 0 0 rwlr rrbl vdd 0 replica_cell" for row in range(4)]
    lines += [f"xrep{row} 0 0 0 rwl{row} rrbl vdd 0 replica_load" for row in range(4, ROWS)]
    lines.append(f"xrep{ROWS} 0 0 0 rwlr rrbl vdd 0 replica_load")

    lines += ["", ".save " + " ".join(nodes()), ".control", f"tran 0.2n {stop:.6e}", "set wr_singlescale",
              "set wr_vecnames", f"wrdata {data_file} " + " ".join(nodes()), ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, rises, stop


def read_waves(path):
    names = ["time"] + nodes()
    return read_table(path, names, names)


def level(waves, node, when, vdd):
    """1 or 0 where the node is within RAIL_FRACTION of a rail at when, None between."""
    value = np.interp(when, waves["time"], waves[node])
    if value > (1 - RAIL_FRACTION) * vdd:
        return 1
    if value < RAIL_FRACTION * vdd:
        return 0
    return None


def word_at(waves, prefix, when, vdd):
    return [level(waves, f"v({prefix.format(bit=bit)})", when, vdd) for bit in range(BITS)]


def clock_at_pin(waves, rise, high, low, vdd):
    """CLK rising and falling at the pin for the access whose source rises at rise, or None when it does not."""
    edges = crossings(waves["time"], waves["v(clk)"], vdd / 2, rise - EDGE, rise + high + low / 2)
    if [direction for _, direction in edges] != [1, -1]:
        return None
    return edges[0][0], edges[1][0]


def wde_lead(waves, rise, next_rise, row, vdd):
    """WWL falling minus wde falling, for a write whose source edge is rise and whose next access starts at next_rise."""
    wwl = crossings(waves["time"], waves[f"v(wwl{row})"], vdd / 2, rise, next_rise + 5e-9)
    wde = crossings(waves["time"], waves["v(wde)"], vdd / 2, rise, next_rise + 5e-9)
    wwl_fall = [when for when, direction in wwl if direction < 0]
    wde_fall = [when for when, direction in wde if direction < 0]
    if not wwl_fall or not wde_fall:
        return None
    return wwl_fall[0] - wde_fall[0]


def judge(mode, waves, plan, rises, vdd, count):
    """Pass of every test and its width at the CLK pin, the wrong reads after a failed test, and each test's wde leads.

    Tests run from the widest down, so a failed test is followed only by narrower ones, which
    fail as well; the reference state stops at the first failed chain of the low search.
    """
    first = RESET_EDGES - 1
    passed = [True] * count
    reasons = [[] for _ in range(count)]
    widths = [None] * count
    leads = [[] for _ in range(count)]
    wrong_next_reads = 0
    start_rows, _ = START[mode]
    rows = {row: list(WORD[word]) for row, word in start_rows.items()}
    failed_before = False
    lost = False
    for index, (kind, row, word, high, low, test) in enumerate(plan):
        rise = rises[first + index]
        following = rise + high + low
        if lost and test is not None:
            passed[test] = False
            continue
        pins = clock_at_pin(waves, rise, high, low, vdd)
        if pins is None and test is None:
            raise SearchError(f"CLK does not rise and fall once at the pin after {rise * 1e9:.3f} ns")
        if pins is None:
            # a pulse that the clock buffer swallows is a failed test
            passed[test] = False
            reasons[test].append(f"CLK did not rise and fall at the pin after {rise * 1e9:.3f} ns")
            failed_before = True
            lost = mode == "low"
            continue
        if test is not None and widths[test] is None:
            if mode != "low":
                widths[test] = pins[1] - pins[0]
            else:
                after = crossings(waves["time"], waves["v(clk)"], vdd / 2, pins[1] + 1e-12, following + 2e-9)
                widths[test] = (after[0][0] - pins[1]) if after and after[0][1] > 0 else None

        if kind == "write":
            held = word_at(waves, f"xr{row}c{{bit}}.q", rise, vdd)
            if held != rows[row]:
                passed[test] = False
                reasons[test].append(f"row {row} did not hold its word at {rise * 1e9:.3f} ns")
            rows[row] = list(WORD[word])
            if index + 1 < len(plan) and plan[index + 1][0] == "read":
                lead = wde_lead(waves, rise, following, row, vdd)
                if lead is None:
                    passed[test] = False
                    reasons[test].append(f"WWL{row} or wde did not fall after the write at {rise * 1e9:.3f} ns")
                else:
                    leads[test].append(lead)
                    if lead > WDE_WINDOW:
                        passed[test] = False
                        reasons[test].append(f"wde fell {lead * 1e12:.0f} ps before WWL{row} after {rise * 1e9:.3f} ns")
        else:
            if WORD[word] != rows[row]:
                raise SearchError(f"the read at {rise * 1e9:.3f} ns expects a word that row {row} was not given")
            right = word_at(waves, "q{bit}", following - EDGE, vdd) == WORD[word]
            if mode != "low" and test is None:
                if not right and not failed_before:
                    raise SearchError(f"the long read at {rise * 1e9:.3f} ns returned a wrong word after a good read")
                if not right:
                    print(f"the long read at {rise * 1e9:.3f} ns after a failed test returned a wrong word",
                          file=sys.stderr)
                wrong_next_reads += not right
                continue
            if not right:
                passed[test] = False
                reasons[test].append(f"the read of row {row} at {rise * 1e9:.3f} ns returned a wrong word")
            if mode != "low":
                failed_before = not right

        last_of_chain = index + 1 == len(plan) or plan[index + 1][5] != test
        if mode == "low" and last_of_chain:
            end = following - EDGE
            for checked, value in rows.items():
                if word_at(waves, f"xr{checked}c{{bit}}.q", end, vdd) != value:
                    passed[test] = False
                    reasons[test].append(f"row {checked} did not hold its word at the end of the chain")
            lost = not passed[test]
    for test, found in enumerate(reasons):
        for reason in found[:3]:
            print(f"test {test}: {reason}", file=sys.stderr)
    return passed, widths, wrong_next_reads, leads


def narrow(bracket, widths, results):
    """New bracket from one run's widths and pass results; a pass below a fail is not monotonic."""
    failing, passing = bracket
    seen_pass = False
    for width, result in sorted(zip(widths, results)):
        if result:
            seen_pass = True
            passing = min(passing, width)
        elif seen_pass:
            raise SearchError(f"a test passes at a narrower width than {width * 1e9:.3f} ns, which fails")
        else:
            failing = max(failing, width)
    return failing, passing


def run(mode, widths, highs, folder, step, header, netlist, vdd):
    text, plan, rises, stop = deck(mode, widths, highs, header, netlist, vdd, f"{mode}_{step}.dat")
    path = folder / f"{mode}_{step}.sp"
    path.write_text(text)
    with open(folder / f"{mode}_{step}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SearchError(f"ngspice failed on {path.name}")
    waves = read_waves(folder / f"{mode}_{step}.dat")
    if waves["time"][-1] < stop - EDGE:
        raise SearchError(f"{path.name}: the transient stopped early")
    outcome = judge(mode, waves, plan, rises, vdd, len(widths))
    (folder / f"{mode}_{step}.dat").unlink()
    return outcome


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=sorted([*BRACKETS, "abort"]))
    mode = parser.parse_args().mode
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"clock_limits_search: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        check_ports(netlist)
        highs = long_highs(corner, vdd)
        if mode == "abort":
            widths = cut_widths(corner, vdd)
            passed, pins, wrong, _ = run(mode, widths, highs, folder, 0, header, netlist, vdd)
            for width, result, pin in zip(widths, passed, pins):
                print(f"cut read with {width * 1e9:.4f} ns of CLK high at the source, "
                      f"{'none' if pin is None else f'{pin * 1e9:.4f}'} ns at the pin: "
                      f"{'right' if result else 'lost'}", file=sys.stderr)
            print(f"cut_reads_lost = {passed.count(False)}")
            print(f"wrong_next_reads = {wrong}")
            return 0
        failing, passing = BRACKETS[mode]
        passing_pin = None
        passing_leads = []
        wrong_next_reads = 0
        for step in range(RUNS):
            # the ends are tried on the first run, so that the bracket is known to hold
            count = WIDTHS_A_RUN[mode] if step == 0 else WIDTHS_A_RUN[mode] + 2
            widths = sorted(np.linspace(failing, passing, count)[(0 if step == 0 else 1):(None if step == 0 else -1)],
                            reverse=True)
            passed, pins, wrong, leads = run(mode, widths, highs, folder, step, header, netlist, vdd)
            wrong_next_reads += wrong
            for width, result, pin in zip(widths, passed, pins):
                pin_text = "none" if pin is None else f"{pin * 1e9:.4f}"
                print(f"run {step}: {width * 1e9:.4f} ns at the source, {pin_text} ns at the pin, "
                      f"{'pass' if result else 'fail'}", file=sys.stderr)
            if step == 0 and (passed[-1] or not passed[0]):
                raise SearchError("the bracket's narrow end passes or its wide end fails")
            failing, passing = narrow((failing, passing), widths, passed)
            for width, result, pin, lead in zip(widths, passed, pins, leads):
                if result and width == passing:
                    if pin is None:
                        raise SearchError(f"no CLK width at the pin for the test of {width * 1e9:.3f} ns")
                    passing_pin, passing_leads = pin, lead
    except SearchError as error:
        print(f"clock_limits_search: {error}", file=sys.stderr)
        return 1
    if mode == "read-high":
        print(f"clock_high_read_min_ns = {passing_pin * 1e9:.4f}")
        print(f"clock_high_read_wrong_next_reads = {wrong_next_reads}")
    else:
        print(f"clock_low_min_ns = {passing_pin * 1e9:.4f}")
        print(f"clock_low_wde_lead_ps = {max(passing_leads) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
