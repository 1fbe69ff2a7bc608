#!/usr/bin/env python3
"""Setup, hold, recovery and removal of the macro's inputs, by bisection on a block-level bench.

The bench holds the controller (sram_ctrl, at transistor level from the kit's cell
netlists) and, from the row decoder, one address flip-flop and the read-enable
flip-flop with their clock buffer, all on one CLK pin, each input fed from a kit
buffer (rdone through the replica's bus buffer) and each output loaded with its next
stage. Every search has its own slot of three clock cycles: an init edge that writes
a known din0, a prep edge that sets the state, and the test edge, around which the
input under test moves by an offset. All searches run in one transient, and each
bisection step reruns it with every search's offset moved to the middle of its own
bracket.

Pass criteria, each judged from CLK rising at the CLK pin (50 %) to the end of the
CLK high phase less 0.5 ns:
- setup and recovery: with the input edge at the offset before CLK, every watched
  output that must change crosses 50 % towards its new value no later than 10 %
  past its own delay at the safe end of the search, and never crosses back; every
  other watched output never crosses 50 %.
- hold: the input holds its new value from a half cycle before CLK and returns to its
  old value at the offset after CLK; the same test on the outputs.
- removal: RST_N is released at the offset after CLK, and the first synchroniser
  flip-flop must not take the release on this edge (its output never crosses 50 %).
- recovery of rdone: rdone of the previous read falls at the offset before CLK, with
  a read on the edge, and rd_en must rise as in setup.
Setup and recovery are the smallest lead that passes, hold and removal the smallest
lag that passes; a negative figure means the input may move on the other side of CLK.
"""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

WIRES = Path(__file__).resolve().parents[1] / "spice" / "wires.sp"

PERIOD = 10e-9
EDGE = 100e-12
FIRST_SLOT = 3
SLOT_CYCLES = 3
CHECK_BEFORE_FALL = 0.5e-9
SLACK = 1.10
STEPS = 9
SETUP_RANGE = (-4.5e-9, 2.5e-9)
HOLD_RANGE = (-4.5e-9, 2.5e-9)

PINS = ["cs", "we", "d0", "a0", "rst_n", "rdone"]
OUTPUTS = {
    "rd_en": "v(rd_en)",
    "wr_en": "v(wr_en)",
    "wde": "v(wde)",
    "din0": "v(din0)",
    "address_q": "v(address_q)",
    "address_qn": "v(address_qn)",
    "sync": "v(xctrl.{sync})",
}

# the controller's ports in the RTL's order, which every positional sram_ctrl instance follows
CONTROLLER_PORTS = ["clk", "rst_n", "cs", "we", *[f"d{bit}" for bit in range(16)], "rst_ok", "wr_en", "wde",
                    *[f"din{bit}" for bit in range(16)], "vdd", "vss"]

# kit cells by role, any drive strength, from the kit's netlists or from their layouts
RESET_FLOP = re.compile(r"sky130_fd_sc_hd__dfrtp_\d+(_layout)?$")
TIE = re.compile(r"sky130_fd_sc_hd__conb_\d+(_layout)?$")
PASS_THROUGH = re.compile(r"sky130_fd_sc_hd__(buf|bufbuf|clkbuf|clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\d+s)_\d+(_layout)?$")
OUTPUT_PINS = {"x", "y", "q", "q_n", "hi", "lo", "gclk"}


class SearchError(Exception):
    pass


@dataclass
class Search:
    """One input edge around the test edge, with the outputs that it must move or leave alone."""

    name: str
    figure: str
    pin: str
    mode: str  # setup, hold or removal
    prep: dict
    test: dict
    watch: dict
    din0: int = 0
    low: float = 0.0
    high: float = 0.0
    passed: float = math.nan
    passed_pin: float = math.nan
    nominal: dict = field(default_factory=dict)

    def __post_init__(self):
        self.low, self.high = SETUP_RANGE if self.mode == "setup" else HOLD_RANGE

    @property
    def late_passes(self):
        return self.mode != "setup"


def command_searches():
    """Every controller and address input edge, in setup and in hold."""
    arcs = [
        ("cs", "cs_read_rise", dict(cs=0, we=0, d0=0), dict(cs=1, we=0, d0=0), 0,
         dict(rd_en=1, wde=0, wr_en=0)),
        ("cs", "cs_write_rise", dict(cs=0, we=1, d0=1), dict(cs=1, we=1, d0=1), 0,
         dict(wde=1, wr_en=1, din0=1, rd_en=0)),
        ("cs", "cs_read_fall", dict(cs=1, we=0, d0=0), dict(cs=0, we=0, d0=0), 0,
         dict(rd_en=0, wde=0, wr_en=0)),
        ("cs", "cs_write_fall", dict(cs=1, we=1, d0=1), dict(cs=0, we=1, d0=0), 0,
         dict(wde=0, wr_en=0, din0=1, rd_en=0)),
        ("we", "we_rise", dict(cs=1, we=0, d0=1), dict(cs=1, we=1, d0=1), 0,
         dict(wde=1, wr_en=1, din0=1, rd_en=0)),
        ("we", "we_fall", dict(cs=1, we=1, d0=0), dict(cs=1, we=0, d0=1), 0,
         dict(rd_en=1, wde=0, wr_en=0, din0=0)),
        ("d", "d_rise", dict(cs=1, we=1, d0=0), dict(cs=1, we=1, d0=1), 0, dict(din0=1)),
        ("d", "d_fall", dict(cs=1, we=1, d0=1), dict(cs=1, we=1, d0=0), 1, dict(din0=0)),
        ("a", "a_rise", dict(a0=0), dict(a0=1), 0, dict(address_q=1, address_qn=0)),
        ("a", "a_fall", dict(a0=1), dict(a0=0), 0, dict(address_q=0, address_qn=1)),
    ]
    searches = []
    for mode in ("setup", "hold"):
        for group, name, prep, test, din0, watch in arcs:
            pin = "d0" if group == "d" else "a0" if group == "a" else group
            searches.append(Search(f"{mode}_{name}", f"{mode}_{group}_ns", pin, mode,
                                   prep, test, dict(watch), din0))
    searches.append(Search("recovery_rst_n", "recovery_rst_n_ns", "rst_n", "setup",
                           dict(rst_n=0), dict(rst_n=1), dict(sync=1)))
    searches.append(Search("removal_rst_n", "removal_rst_n_ns", "rst_n", "removal",
                           dict(rst_n=0), dict(rst_n=1), dict(sync=0)))
    # the replica's rdone of the previous read must have fallen before a read's edge
    searches.append(Search("recovery_rdone", "recovery_rdone_ns", "rdone", "setup",
                           dict(rdone=1), dict(rdone=0, cs=1, we=0), dict(rd_en=1, wde=0, wr_en=0)))
    return searches


def edge_time(slot, cycle):
    """Source time of CLK rising for a slot's init (0), prep (1) or test (2) edge."""
    return (FIRST_SLOT + slot * SLOT_CYCLES + cycle) * PERIOD


def stimulus(searches, offsets):
    """Piecewise-linear levels (0 or 1) of each input pin over the whole run."""
    levels = {pin: [(0.0, 0)] for pin in PINS}
    idle = dict(cs=0, we=0, d0=0, a0=0, rst_n=1, rdone=0)
    levels["rst_n"] = [(0.0, 0), (PERIOD / 2, 1)]
    for slot, search in enumerate(searches):
        init = dict(idle, cs=1, we=1, d0=search.din0)
        prep = dict(idle, **search.prep)
        test = dict(prep, **search.test)
        for cycle, values in ((0, init), (1, prep), (2, test)):
            change = edge_time(slot, cycle) - PERIOD / 2
            for pin in PINS:
                moved = pin == search.pin and cycle == 2
                if moved and search.mode != "hold":
                    continue
                levels[pin].append((change, values[pin]))
        test_edge = edge_time(slot, 2)
        offset = offsets[slot]
        if search.mode == "hold":
            levels[search.pin].append((test_edge + offset, prep[search.pin]))
        else:
            levels[search.pin].append((test_edge + offset, test[search.pin]))
    return levels


def pwl(points, vdd):
    """PWL text with EDGE-long ramps centred on each change; a change that moves nothing is left out."""
    words = ["0", f"{points[0][1] * vdd:g}"]
    level = points[0][1]
    for time, value in sorted(points[1:], key=lambda point: point[0]):
        if value == level:
            continue
        words += [f"{time - EDGE / 2:.6e}", f"{level * vdd:g}", f"{time + EDGE / 2:.6e}", f"{value * vdd:g}"]
        level = value
    return f"pwl({' '.join(words)})"


def clock(count, vdd):
    points = [(0.0, 0)]
    for edge in range(1, count + 1):
        points += [(edge * PERIOD, 1), (edge * PERIOD + PERIOD / 2, 0)]
    return pwl(points, vdd)


def deck(searches, offsets, header, netlist, vdd, data_file, sync):
    levels = stimulus(searches, offsets)
    nodes = " ".join(probes(sync).values())
    edges = FIRST_SLOT + len(searches) * SLOT_CYCLES
    stop = edge_time(len(searches) - 1, 2) + PERIOD / 2
    lines = [
        "controller, address and read-enable flip-flop timing",
        f".include {header}",
        f".include {netlist}",
        f".include {WIRES}",
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* inputs from bench buffers, CLK from a buf_4",
        f"vclk in_clk 0 {clock(edges, vdd)}",
        "xbclk in_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4",
    ]
    for pin in PINS:
        lines.append(f"v{pin} in_{pin} 0 {pwl(levels[pin], vdd)}")
        lines.append(f"xb{pin} in_{pin} 0 0 vbench vbench {pin} sky130_fd_sc_hd__buf_2")
    lines += [
        "vlow_in low_in 0 0",
        "vhigh_in high_in 0 {vdd}",
        "xblow low_in 0 0 vbench vbench low sky130_fd_sc_hd__buf_2",
        "xbhigh high_in 0 0 vbench vbench high sky130_fd_sc_hd__buf_2",
        "",
        "* controller",
        controller_line({**{port: port for port in CONTROLLER_PORTS}, "vss": "0",
                         **{f"d{bit}": "low" for bit in range(1, 16)}}),
        "",
        "* controller loads: 16 write drivers, the enable gates and the precharge driver",
    ]
    lines += [f"xwd{bit} din{bit} wde wbl{bit} wblb{bit} vdd 0 write_driver" for bit in range(16)]
    lines += [
        "xren high rd_en ren_n vdd 0 nand2 wn=3.0 wp=3.0",
        "xwen high wr_en high wen_n vdd 0 nand3 wn=4.5 wp=3.0",
        "xwire_ren_n ren_n 0 row_span_wire",
        "xwire_wen_n wen_n 0 row_span_wire",
        "xpre rd_en low pre_n vdd 0 precharge_driver",
        "",
        "* address flip-flop with the decoder's clock buffer and lines and its two predecoder loads a side",
        "xck1 clk ck_n vdd 0 inv wn=1.5 wp=3.0",
        "xck2 ck_n ck vdd 0 inv wn=1.5 wp=3.0",
        "xwire_ck ck 0 row_span_wire",
        "xwire_ck_n ck_n 0 row_span_wire",
        "xaddr a0 address_q address_qn ck ck_n vdd 0 address_flop",
        "xlq1 address_q high lq1 vdd 0 nand2 wn=0.84 wp=1.0",
        "xlq2 high address_q lq2 vdd 0 nand2 wn=0.84 wp=1.0",
        "xlqn1 address_qn high lqn1 vdd 0 nand2 wn=0.84 wp=1.0",
        "xlqn2 high address_qn lqn2 vdd 0 nand2 wn=0.84 wp=1.0",
        "",
        "* the decoder's read-enable flip-flop and its clear, with rdone through the replica's bus buffer,",
        "* and rd_en on its column bus",
        "xrbuf rdone rdone_bus vdd 0 rdone_buffer",
        "xwire_rdone_bus rdone_bus 0 column_bus_wire",
        "* valid stays high (pd_n low), so the cut of a short read never fires here",
        "xrd cs we rdone_bus rst_ok low rd_en ck ck_n vdd 0 read_enable",
        "xwire_rd_en rd_en 0 column_bus_wire",
        "",
        ".save v(clk) " + " ".join(f"v({pin})" for pin in PINS) + " " + nodes,
        ".control",
        f"tran 0.2n {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} v(clk) " + " ".join(f"v({pin})" for pin in PINS) + " " + nodes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


def subcircuits(netlist):
    """Port names and instance lines of every subcircuit in a SPICE file, in lower case."""
    path = Path(netlist)
    if not path.is_file():
        raise SearchError(f"{path}: no such file")
    lines = []
    for line in path.read_text().lower().splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells, name = {}, None
    for line in lines:
        # parameters (w=1, wn=0.42) are neither ports nor nodes
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        if words[0] == ".subckt":
            name = words[1]
            # a cell may come twice (the controller's own kit cells and the bench's), alike
            if name in cells and cells[name][0] != words[2:]:
                raise SearchError(f"{netlist}: {name} is defined twice with different pins")
            cells[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            cells[name][1].append(words)
    return cells


def controller_instances(netlist):
    """Ports of sram_ctrl and its instances, each pin named as in the instance's own subcircuit."""
    cells = subcircuits(netlist)
    if "sram_ctrl" not in cells:
        raise SearchError(f"{netlist}: no subcircuit sram_ctrl")
    ports, lines = cells["sram_ctrl"]
    instances = []
    for words in lines:
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell not in cells:
            raise SearchError(f"{netlist}: {name} in sram_ctrl is a {cell}, which the file does not define")
        pins = cells[cell][0]
        if len(pins) != len(nodes):
            raise SearchError(f"{netlist}: {name} has {len(nodes)} nodes, and {cell} has {len(pins)} pins")
        instances.append(Instance(name, cell, dict(zip(pins, nodes))))
    return ports, instances


def check_ports(netlist):
    """Fail unless sram_ctrl's ports are in the RTL's order, which the decks' instances follow."""
    ports, _ = controller_instances(netlist)
    if ports != CONTROLLER_PORTS:
        raise SearchError(f"{netlist}: sram_ctrl's ports are {' '.join(ports)}, not the RTL's order")


def controller_line(nets):
    """The sram_ctrl instance, with nets given by port name."""
    if set(nets) != set(CONTROLLER_PORTS):
        raise SearchError(f"controller nets given for {sorted(set(nets) ^ set(CONTROLLER_PORTS))}, "
                          "which are not exactly its ports")
    return "xctrl " + " ".join(nets[port] for port in CONTROLLER_PORTS) + " sram_ctrl"


def from_port(net, port, drivers):
    """True when net is port, or is driven from it through non-inverting buffers and delay cells."""
    seen = set()
    while net != port:
        driver = drivers.get(net, [])
        if len(driver) != 1 or net in seen:
            return False
        seen.add(net)
        if not PASS_THROUGH.match(driver[0].cell) or "a" not in driver[0].pins:
            return False
        net = driver[0].pins["a"]
    return True


def sync_net(netlist):
    """Output of the reset synchroniser's first flip-flop: a dfrtp with D held high and RESET_B from rst_n."""
    ports, instances = controller_instances(netlist)
    if "rst_n" not in ports:
        raise SearchError(f"{netlist}: sram_ctrl has no port rst_n")
    drivers = {}
    for instance in instances:
        for pin, net in instance.pins.items():
            if pin in OUTPUT_PINS:
                drivers.setdefault(net, []).append(instance)
    ties = {instance.pins["hi"] for instance in instances if TIE.match(instance.cell) and "hi" in instance.pins}
    found = [instance for instance in instances
             if RESET_FLOP.match(instance.cell)
             and instance.pins.get("d") in ties | {instance.pins.get("vpwr")}
             and from_port(instance.pins.get("reset_b"), "rst_n", drivers)]
    if len(found) != 1:
        names = ", ".join(instance.name for instance in found) or "none"
        raise SearchError(f"{netlist}: {len(found)} dfrtp flip-flops in sram_ctrl have D held high "
                          f"and RESET_B from rst_n ({names}); exactly one is needed")
    return found[0].pins["q"]


def probes(sync):
    return {name: node.format(sync=sync) for name, node in OUTPUTS.items()}


def read_table(path, header, names):
    """Columns of a wrdata file whose header must be exactly header, under the given names."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise SearchError(f"{path}: header is not {' '.join(header)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SearchError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 100:
        raise SearchError(f"{path}: expected {len(names)} columns and at least 100 rows")
    return {name: table[:, index] for index, name in enumerate(names)}


def read_waves(path, sync):
    expected = ["time", "v(clk)", *[f"v({pin})" for pin in PINS], *probes(sync).values()]
    return read_table(path, expected, ["time", "clk", *PINS, *OUTPUTS])


def crossings(time, wave, level, start, stop):
    """Times and directions (+1 rising, -1 falling) where wave crosses level between start and stop."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise SearchError(f"no points between {start:.4g} and {stop:.4g}")
    t, v = time[inside], wave[inside] - level
    found = []
    for index in range(len(t) - 1):
        if v[index] < 0 <= v[index + 1] or v[index] >= 0 > v[index + 1]:
            fraction = v[index] / (v[index] - v[index + 1])
            found.append((t[index] + fraction * (t[index + 1] - t[index]), 1 if v[index + 1] >= 0 else -1))
    return found


def judge(waves, search, slot, vdd, nominal=None):
    """Pass or fail of one search's test edge, the output delays and the input's offset at the pins."""
    time = waves["time"]
    half = vdd / 2
    source_edge = edge_time(slot, 2)
    clock_edges = crossings(time, waves["clk"], half, source_edge - PERIOD / 4, source_edge + PERIOD / 4)
    rising = [when for when, direction in clock_edges if direction > 0]
    if len(rising) != 1:
        raise SearchError(f"{search.name}: {len(rising)} CLK rising edges near the test edge")
    clk = rising[0]
    check = clk + PERIOD / 2 - CHECK_BEFORE_FALL

    # in hold, the input takes its new value half a cycle before CLK and then returns
    moves = crossings(time, waves[search.pin], half, source_edge - PERIOD / 2 - 1e-9, check)
    expected = 2 if search.mode == "hold" else 1
    if len(moves) != expected:
        raise SearchError(f"{search.name}: {search.pin} crosses 50 % {len(moves)} times around the test edge")
    offset = moves[-1][0] - clk

    delays, passed = {}, True
    for output, expected in search.watch.items():
        wave = waves[output]
        start = np.interp(clk, time, wave) >= half
        found = crossings(time, wave, half, clk, check)
        if start == bool(expected):
            passed &= not found
            continue
        if len(found) != 1:
            passed = False
            continue
        delays[output] = found[0][0] - clk
        if nominal is not None and delays[output] > SLACK * nominal[output]:
            passed = False
    return passed, delays, offset


def run(searches, offsets, folder, step):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = f"timing_{step}.dat"
    path = folder / f"timing_{step}.sp"
    check_ports(netlist)
    sync = sync_net(netlist)
    path.write_text(deck(searches, offsets, header, netlist, vdd, data, sync))
    with open(folder / f"timing_{step}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"timing_{step}.log").read_text(errors="replace")
    if result.returncode != 0 or "error" in text.lower().replace("reltol", ""):
        raise SearchError(f"ngspice failed on {path.name}; see timing_{step}.log")
    waves = read_waves(folder / data, sync)
    stop = edge_time(len(searches) - 1, 2) + PERIOD / 2
    if waves["time"][-1] < stop - EDGE:
        raise SearchError(f"{path.name}: the transient stopped at {waves['time'][-1]:.4g} s")
    (folder / data).unlink()
    return waves, vdd


def search_all(folder):
    searches = command_searches()

    def safe(search):
        return search.high if search.late_passes else search.low

    def unsafe(search):
        return search.low if search.late_passes else search.high

    # safe ends set each output's own nominal delay
    waves, vdd = run(searches, [safe(search) for search in searches], folder, "safe")
    for slot, search in enumerate(searches):
        passed, delays, offset = judge(waves, search, slot, vdd)
        if not passed:
            raise SearchError(f"{search.name}: fails at the safe end of its search")
        search.nominal = delays
        search.passed, search.passed_pin = safe(search), offset

    waves, vdd = run(searches, [unsafe(search) for search in searches], folder, "unsafe")
    for slot, search in enumerate(searches):
        passed, _, _ = judge(waves, search, slot, vdd, search.nominal)
        if passed:
            raise SearchError(f"{search.name}: passes at the unsafe end of its search")
    brackets = [[unsafe(search), safe(search)] for search in searches]

    for step in range(STEPS):
        middles = [(failing + passing) / 2 for failing, passing in brackets]
        waves, vdd = run(searches, middles, folder, step)
        for slot, search in enumerate(searches):
            passed, _, offset = judge(waves, search, slot, vdd, search.nominal)
            if passed:
                brackets[slot][1] = middles[slot]
                search.passed, search.passed_pin = middles[slot], offset
            else:
                brackets[slot][0] = middles[slot]
    return searches


def figures(searches):
    """Worst passing offset of each figure, at the pins, in ns; setup and recovery are leads."""
    worst = {}
    for search in searches:
        value = -search.passed_pin if search.mode == "setup" else search.passed_pin
        worst[search.figure] = max(worst.get(search.figure, -math.inf), value * 1e9)
    return worst


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            print(f"timing_search: {name} is not set", file=sys.stderr)
            return 1
    try:
        searches = search_all(folder)
    except SearchError as error:
        print(f"timing_search: {error}", file=sys.stderr)
        return 1
    with open(folder / "searches.csv", "w") as table:
        table.write("search,offset_at_source_ns,offset_at_pins_ns\n")
        for search in searches:
            table.write(f"{search.name},{search.passed * 1e9:.4f},{search.passed_pin * 1e9:.4f}\n")
    for name, value in figures(searches).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
