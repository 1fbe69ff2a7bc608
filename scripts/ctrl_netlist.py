#!/usr/bin/env python3
"""Write the controller's transistor-level netlist from the flow's routed netlist.

The output is generated: sram_ctrl as a subcircuit of kit standard cells in
the RTL's port order, with the wire capacitance of every net from the flow's
SPEF lumped to ground, followed by the kit cells that it uses, read at build
time from a library in the form of the kit's SPICE library.
"""
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1'b0": "vss", "1'h0": "vss", "1'b1": "vdd", "1'h1": "vdd"}

# kit output pins that the flow may leave open (a tie cell's unused level, a clock load's output)
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "GCLK"}

PORT = re.compile(r"\b(input|output)\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


class NetlistError(ValueError):
    pass


def read_kit(path):
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        head = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if head:
            name = head.group(1)
            cells[name] = {"ports": head.group(2).split(), "lines": [line]}
            continue
        if name:
            cells[name]["lines"].append(line)
            if re.match(r"\.ends", line, re.IGNORECASE):
                name = None
    return cells


def rtl_ports(text, top):
    """Port bits of the RTL module in declaration order, each bus from bit 0 up, as (name, bit or None, direction)."""
    header = re.search(rf"\bmodule\s+{top}\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise NetlistError(f"no module {top} with an ANSI port list in the RTL")
    bits = []
    for direction, high, low, name in PORT.findall(re.sub(r"//[^\n]*", "", header.group(1))):
        if high:
            step = 1 if int(high) >= int(low) else -1
            bits += [(name, bit, direction) for bit in sorted(range(int(low), int(high) + step, step))]
        else:
            bits.append((name, None, direction))
    if not bits:
        raise NetlistError(f"module {top} has no ports in the RTL")
    return bits


def plain(name):
    """A Verilog or SPEF net name without escapes: \\rst_sync[0] and rst_sync\\[0\\] are rst_sync[0]."""
    name = name.strip()
    if name.startswith("\\"):
        return name[1:]
    return name.replace("\\", "")


def node(name):
    """The SPICE node of a net: d[3] is d3, other brackets and symbols become underscores."""
    bus = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bus:
        return f"{bus.group(1)}{bus.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_routed(text, top):
    module = re.search(rf"\bmodule\s+{top}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not module:
        raise NetlistError(f"no module {top} in the routed netlist")
    body = module.group(1)
    ports = set()
    for direction, high, low, name in re.findall(r"^\s*(input|output)\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*;", body,
                                                 re.MULTILINE):
        if high:
            ports |= {f"{name}[{bit}]" for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1)}
        else:
            ports.add(name)
    # an assign, or any other statement that is neither a declaration nor a kit cell, has no
    # SPICE view here and would leave its nets unconnected
    header = body.index(";") + 1 if body.lstrip().startswith("(") else 0
    for statement in re.split(r";", INSTANCE.sub("", body[header:])):
        words = statement.split()
        if words and words[0] not in ("input", "output", "wire"):
            raise NetlistError(f"the routed netlist holds a statement that is not a cell: {' '.join(words)[:60]}")

    instances = []
    for kind, name, pins in INSTANCE.findall(body):
        connections = {pin: plain(net) for pin, net in CONNECTION.findall(pins)}
        instances.append((kind, plain(name), connections))
    statements = len(re.findall(r"^\s*sky130_fd_sc_\w+\s", body, re.MULTILINE))
    if statements != len(instances):
        raise NetlistError(f"read {len(instances)} of the {statements} cell instances in the routed netlist")
    if not instances:
        raise NetlistError("no cell instances in the routed netlist")
    return ports, instances


def read_spef(text):
    """Total wire capacitance of each net in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|F)\s*$", text, re.MULTILINE)
    if not unit:
        raise NetlistError("the SPEF has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[unit.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text, re.MULTILINE))
    nets = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(nets) != len(re.findall(r"^\*D_NET\b", text, re.MULTILINE)):
        raise NetlistError("a *D_NET line of the SPEF could not be read")
    if not nets:
        raise NetlistError("the SPEF has no *D_NET")
    caps = {}
    for key, value in nets:
        name = plain(names.get(key, key))
        try:
            caps[name] = float(value) * scale
        except ValueError:
            raise NetlistError(f"net {name}: capacitance {value!r} is not a number") from None
    return caps


def write(rtl, routed, spef, kit, top, skip, suffix=""):
    bits = rtl_ports(rtl, top)
    port_nets = [name if bit is None else f"{name}[{bit}]" for name, bit, _ in bits]
    ports, instances = read_routed(routed, top)
    if set(port_nets) != ports:
        raise NetlistError(f"ports differ between the RTL and the routed netlist: "
                           f"{sorted(set(port_nets) ^ ports)}")
    caps = read_spef(spef)
    connected = {net for _, _, connections in instances for net in connections.values()}
    unconnected = [net for net in port_nets if net not in connected]
    if unconnected:
        raise NetlistError(f"ports that no cell of the routed netlist connects: {unconnected}")

    nets = set(ports)
    out = ["* generated by scripts/ctrl_netlist.py from the flow's routed netlist and SPEF; do not edit",
           f".subckt {top} {' '.join(node(net) for net in port_nets)} vdd vss"]
    used = []
    seen = set()
    for kind, name, connections in instances:
        if kind not in kit:
            raise NetlistError(f"cell {kind} is not in the kit library")
        instance = "x" + node(name)
        if instance in seen:
            raise NetlistError(f"two instances map to {instance}")
        seen.add(instance)
        nodes = []
        for pin in kit[kind]["ports"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                net = connections[pin]
                if net in CONSTANTS:
                    nodes.append(CONSTANTS[net])
                else:
                    nets.add(net)
                    nodes.append(node(net))
            elif pin in OUTPUT_PINS:
                nodes.append(f"open_{node(name)}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {name} ({kind}) is not connected")
        unknown = set(connections) - set(kit[kind]["ports"])
        if unknown:
            raise NetlistError(f"{name} ({kind}) connects pins that the kit cell lacks: {sorted(unknown)}")
        out.append(f"{instance} {' '.join(nodes)} {kind}{suffix}")
        if kind not in used:
            used.append(kind)

    stray = set(caps) - nets
    if stray:
        raise NetlistError(f"SPEF nets that the routed netlist does not have: {sorted(stray)}")
    nodes_of = {}
    for net in nets:
        if nodes_of.setdefault(node(net), net) != net:
            raise NetlistError(f"nets {nodes_of[node(net)]} and {net} both map to node {node(net)}")
    out.append("* wire capacitance from the SPEF")
    for index, net in enumerate(sorted(caps, key=node)):
        if caps[net] > 0:
            out.append(f"cw{index} {node(net)} vss {caps[net] * 1e15:.4g}f")
    out.append(f".ends {top}")

    for kind in sorted(used):
        if kind not in skip:
            lines = kit[kind]["lines"]
            out += ["", re.sub(rf"^(\.subckt\s+){kind}\b", rf"\g<1>{kind}{suffix}", lines[0], flags=re.IGNORECASE)]
            out += lines[1:]
    return "\n".join(out) + "\n", instances


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rtl", help="the controller's RTL, for its port order")
    parser.add_argument("routed", help="the flow's final Verilog netlist")
    parser.add_argument("spef", help="the flow's final SPEF")
    parser.add_argument("kit", help="the standard-cell SPICE library: the kit's, or one extracted from the kit's layouts")
    parser.add_argument("output")
    parser.add_argument("--top", default="sram_ctrl")
    parser.add_argument("--skip", nargs="*", default=[],
                        help="kit cells that the simulator supplies itself")
    parser.add_argument("--suffix", default="",
                        help="added to every cell's name, so that the library's cells never meet the simulator's own")
    args = parser.parse_args()

    try:
        text, instances = write(Path(args.rtl).read_text(), Path(args.routed).read_text(),
                                Path(args.spef).read_text(), read_kit(args.kit), args.top, set(args.skip),
                                args.suffix)
    except (OSError, NetlistError) as error:
        sys.exit(f"ctrl_netlist: {error}")
    Path(args.output).write_text(text)
    print(f"{args.output}: {len(instances)} cell instances", file=sys.stderr)


if __name__ == "__main__":
    main()
