#!/usr/bin/env python3
"""Fit the real-number model's parameters from the block benches and compare access times."""
import argparse
import math
import re
import sys
from pathlib import Path

PARAMETERS = ["t_clk_rwl_ns", "c_rrbl_ff", "v_trip_replica_v", "i_replica_ua",
              "t_sae_ns", "t_latch_out_ns", "t_rdone_reset_ns", "t_clk_wwl_ns", "t_read_end_ns", "vdd_v"]

DECODER_FIGURES = ["t_clk_rwl_read1_ns", "t_clk_rwl_read2_ns", "t_clk_wwl_ns",
                   "t_read_end_read1_ns", "t_read_end_read2_ns"]
COLUMN_FIGURES = ["c_rrbl_ff"] + [f"{name}_read{read}_{unit}" for read in (1, 2) for name, unit in [
    ("v_trip", "v"), ("i_replica", "ua"), ("t_rrbl", "ns"), ("t_sae", "ns"),
    ("t_latch_out", "ns"), ("t_rdone_reset", "ns")]]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class FitError(Exception):
    pass


def read_figures(text, names):
    """The figures printed as "name = number" in a simulator log; every name must appear once, with a finite value."""
    for line in text.splitlines():
        if line.strip().lower().startswith("error"):
            raise FitError(f"the simulation reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise FitError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise FitError(f"{name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError("missing from the simulation output: " + ", ".join(missing))
    return found


def spice_number(text):
    match = SPICE_VALUE.match(text.strip())
    if not match:
        raise FitError(f"not a SPICE number: {text}")
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    for unit in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if suffix.startswith(unit):
            return float(mantissa) * SCALE[unit]
    if suffix == "":
        return float(mantissa)
    raise FitError(f"unknown scale in {text}")


def wire_capacitance_ff(netlist, subckt, net):
    """Sum of the capacitors inside one subcircuit that touch a net, in fF."""
    inside = False
    total = 0.0
    count = 0
    seen_subckt = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = seen_subckt = True
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if inside and keyword.startswith("c") and len(words) >= 4:
            if net.lower() in (words[1].lower(), words[2].lower()):
                total += spice_number(words[3])
                count += 1
    if not seen_subckt:
        raise FitError(f"no subcircuit {subckt} in the netlist")
    if count == 0:
        raise FitError(f"no capacitor on {net} in {subckt}")
    return total * 1e15


def fit(decoder, column, vdd):
    """Model parameters from the decoder and column bench figures.

    Delays take the slower of the two reads, so the model gives the slowest Q edge;
    the replica current and trip level are the mean of the two reads, which differ
    only by the data column beside them.
    """
    def slower(name):
        return max(column[f"{name}_read1_ns"], column[f"{name}_read2_ns"])

    params = {
        "t_clk_rwl_ns": max(decoder["t_clk_rwl_read1_ns"], decoder["t_clk_rwl_read2_ns"]),
        "c_rrbl_ff": column["c_rrbl_ff"],
        "v_trip_replica_v": (column["v_trip_read1_v"] + column["v_trip_read2_v"]) / 2,
        "i_replica_ua": (column["i_replica_read1_ua"] + column["i_replica_read2_ua"]) / 2,
        "t_sae_ns": slower("t_sae"),
        "t_latch_out_ns": slower("t_latch_out"),
        "t_rdone_reset_ns": slower("t_rdone_reset"),
        "t_clk_wwl_ns": decoder["t_clk_wwl_ns"],
        "t_read_end_ns": max(decoder["t_read_end_read1_ns"], decoder["t_read_end_read2_ns"]),
        "vdd_v": vdd,
    }
    for name, value in params.items():
        if not value > 0:
            raise FitError(f"{name} is not positive: {value}")
    if params["v_trip_replica_v"] >= vdd:
        raise FitError(f"replica trip level {params['v_trip_replica_v']} V is not below the supply {vdd} V")
    return params


def access_ns(params):
    """t_access = t_clk_rwl + C_rrbl (VDD - V_trip_replica) / I_replica + t_sae + t_latch_out; fF V / uA is ns."""
    rrbl_ns = params["c_rrbl_ff"] * (params["vdd_v"] - params["v_trip_replica_v"]) / params["i_replica_ua"]
    return params["t_clk_rwl_ns"] + rrbl_ns + params["t_sae_ns"] + params["t_latch_out_ns"]


def error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise FitError(f"access times must be positive: model {model_ns}, transistors {transistor_ns}")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def write_params(path, params, source):
    lines = [f"# generated by scripts/model_fit.py from {source}; do not edit"]
    lines += [f"{name} {params[name]:.6g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decoder_log")
    parser.add_argument("column_log")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--source", default="the model bench's block simulations")
    args = parser.parse_args()
    try:
        decoder = read_figures(Path(args.decoder_log).read_text(), DECODER_FIGURES)
        column = read_figures(Path(args.column_log).read_text(), COLUMN_FIGURES)
        params = fit(decoder, column, args.vdd)
    except (FitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_params(args.out, params, args.source)
    print(f"model access {access_ns(params):.4f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
