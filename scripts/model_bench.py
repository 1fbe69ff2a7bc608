#!/usr/bin/env python3
"""Block benches, parameter fit, the model in Icarus and a two-read macro run at one corner."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import model_limits  # noqa: E402
import patterns  # noqa: E402
from gen_benches import pwl  # noqa: E402

ROOT = Path.cwd()
READ_ROWS = (0, 1)
WORD_BITS = 16

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# clock: two short pulses release the reset synchroniser, then reads at 14 ns and 30 ns
# The synchroniser's second edge is 10 ns before the first read, as in the decoder deck. The
# first two edges take no command, so the access limits do not bear on their short pulses. Each
# read has 8 ns of CLK high and a 16 ns cycle, above the datasheet's CLK to sae (6.89 ns) and
# minimum cycle after a read (14.40 ns) at ss, -40 C, 1.35 V, the slowest point, and CS and A
# change at CLK falling.
CLOCK_EDGES_NS = [(1, 1), (2.5, 0), (4, 1), (5.5, 0), (14, 1), (22, 0), (30, 1), (38, 0)]
READ_EDGES_NS = (14, 30)
ADDRESS_CHANGE_NS = (5.5, 22)
# Q is read 8.5 ns after CLK rising, beyond the slowest access of the corners that CI runs
LEVEL_AFTER_NS = 8.5
END_NS = 39


class BenchError(Exception):
    pass


def includes(environment):
    return [f".include {environment['SIGNOFF_HEADER']}", f".include {environment['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'wires.sp'}", f".include {ROOT / 'spice' / 'array_loads.sp'}"]


def block_deck(path, environment):
    lines = (ROOT / path).read_text().splitlines()
    return "\n".join(lines[:1] + includes(environment) + lines[1:]) + "\n"


def macro_deck(environment):
    """Two reads after reset with the extracted array; both flip all 16 outputs."""
    harness = []
    for line in (ROOT / "benches" / "harness.sp").read_text().splitlines():
        if line.lower().startswith(".include"):
            target = line.split()[1]
            # the extracted array comes with the netlist
            if target.endswith("sram_array.sp"):
                continue
            line = f".include {ROOT / target}"
        harness.append(line)
    deck = ["sram16x16 model reference: two reads after reset"] + includes(environment)[:2] + harness

    rows = [patterns.checkerboard(row) for row in READ_ROWS]
    clock = [(0.0, 0)] + [(float(time), level) for time, level in CLOCK_EDGES_NS]
    deck.append(pwl("clk", "in_clk", clock, END_NS))
    deck.append(pwl("rst_n", "in_rst_n", [(0.0, 0), (0.5, 1)], END_NS))
    deck.append(pwl("cs", "in_cs", [(0.0, 0), (float(ADDRESS_CHANGE_NS[0]), 1)], END_NS))
    deck.append("vwe in_we 0 0")
    for bit in range(4):
        changes = [(0.0, 0)] + [(float(time), (row >> bit) & 1) for time, row in zip(ADDRESS_CHANGE_NS, READ_ROWS)]
        deck.append(pwl(f"a{bit}", f"in_a{bit}", changes, END_NS))
    for bit in range(WORD_BITS):
        deck.append(f"vd{bit} in_d{bit} 0 0")

    deck += patterns.held_ic("xsram.xarr.xr{row}c{col}_{side}")
    # the latches start at the inverse of the first word read, so each read flips every output
    start = patterns.inverse(rows[0])
    for bit in range(WORD_BITS):
        high = (start >> bit) & 1
        deck.append(f".ic v(xsram.xrc{bit}.hold)={'{vdd}' if high else '0'} "
                    f"v(xsram.xrc{bit}.holdb)={'0' if high else '{vdd}'}")

    outputs = [f"v(q{bit})" for bit in range(WORD_BITS)]
    deck.append(".save v(vdd) v(clk) " + " ".join(outputs))
    # the march's own settings, so that its access time and this one compare
    deck.append(".option trtol=1 bypass=1")
    deck.append(f".tran 0.5n {END_NS}n")
    control = ["run", "let supply = v(vdd)[0]", "let half = supply/2", "let failed = 0"]
    for read, (clock_ns, word) in enumerate(zip(READ_EDGES_NS, rows), 1):
        window = f"from={clock_ns - 1}n to={clock_ns + LEVEL_AFTER_NS}n"
        control += [f"let clk{read} = -1", f"meas tran clk{read} when v(clk)=half rise=1 {window}",
                    f"let slowest{read} = -1"]
        for bit in range(WORD_BITS):
            edge = f"q{read}_{bit}"
            level = f"level{read}_{bit}"
            control += [f"let {edge} = -1", f"meas tran {edge} when v(q{bit})=half cross=1 {window}",
                        f"let {level} = -100", f"meas tran {level} find v(q{bit}) at={clock_ns + LEVEL_AFTER_NS}n",
                        f"if {edge} lt 0 or {level} lt -50",
                        f"  echo \"error: read {read}, Q{bit} does not change\"",
                        "  let failed = 1",
                        "else",
                        f"  if {edge} gt slowest{read}",
                        f"    let slowest{read} = {edge}",
                        "  end"]
            if (word >> bit) & 1:
                control += [f"  if {level} lt 0.8*supply"]
            else:
                control += [f"  if {level} gt 0.2*supply"]
            control += [f"    echo \"error: read {read}, Q{bit} reads back wrong\"", "    let failed = 1", "  end",
                        "end"]
        control += [f"if clk{read} lt 0", f"  echo \"error: no CLK edge for read {read}\"", "  let failed = 1", "end"]
    control += ["if failed eq 0"]
    for read in (1, 2):
        control += [f"  let t_access_read{read} = (slowest{read} - clk{read})*1e9",
                    f"  echo \"t_access_read{read}_ns = $&t_access_read{read}\""]
    control += ["end"]
    deck += [".control"] + control + [".endc", ".end"]
    return "\n".join(deck) + "\n"


def model_testbench():
    """The same two reads in Icarus, the words and Q preset as the macro's cells and latches are."""
    rows = [patterns.checkerboard(row) for row in READ_ROWS]
    start = patterns.inverse(rows[0])
    lines = ["`timescale 1ns/1ps", "module model_read;",
             "    logic CLK = 0, CS = 0, WE = 0, RST_N = 0;",
             "    logic [3:0] A = 0;", "    logic [15:0] D = 0;", "    wire [15:0] Q;",
             "    realtime clock_edge, last_change;", "    int changes;",
             "    sram16x16_model dut (.*);", "",
             "    always @(Q) begin", "        last_change = $realtime;", "        changes++;", "    end", "",
             "    initial begin"]
    lines += [f"        dut.word[{row}] = 16'h{word:04x};" for row, word in zip(READ_ROWS, rows)]
    lines += [f"        dut.Q = 16'h{start:04x};", "        #1 RST_N = 1;"]
    now = 1.0
    events = sorted([(time, f"CLK = {level};") for time, level in CLOCK_EDGES_NS]
                    + [(ADDRESS_CHANGE_NS[0], "CS = 1;")]
                    + [(time, f"A = {row};") for time, row in zip(ADDRESS_CHANGE_NS, READ_ROWS)],
                    key=lambda event: event[0])
    read = 0
    for time, action in events:
        if time > now:
            lines.append(f"        #{time - now:g};")
            now = time
        lines.append(f"        {action}")
        if action == "CLK = 1;" and time in READ_EDGES_NS:
            read += 1
            lines += ["        clock_edge = $realtime;", "        changes = 0;"]
            lines += [f"        fork begin", f"            #{LEVEL_AFTER_NS:g};",
                      f"            if (changes == 0 || Q !== 16'h{rows[read - 1]:04x})",
                      f"                $display(\"error: read {read} gave %h\", Q);",
                      f"            else",
                      f"                $display(\"t_access_read{read}_ns = %.4f\", last_change - clock_edge);",
                      f"        end join_none"]
    lines += [f"        #{END_NS - now:g};", "        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def run(command, log, folder):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log}")
    return text


def ngspice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    return run(["ngspice", "-b", deck.name], folder / f"{name}.log", folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true",
                        help="the model's own access time alone, without the macro run and the agreement")
    args = parser.parse_args()
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    corner = environment.get("SIGNOFF_CORNER", "")
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    try:
        # block benches and fit
        decoder = model_fit.read_figures(ngspice(block_deck("benches/model_decoder.sp", environment), "decoder", folder),
                                         model_fit.DECODER_FIGURES)
        column = model_fit.read_figures(ngspice(block_deck("benches/model_column.sp", environment), "column", folder),
                                        model_fit.COLUMN_FIGURES)
        params = model_fit.fit(decoder, column, vdd)
        params_file = folder / "model.params"
        model_fit.write_params(params_file, params, f"the model bench's block simulations at corner {corner} "
                               f"({environment['SIGNOFF_PROCESS']}, {environment['SIGNOFF_TEMP']} C, {vdd:g} V)")
        params_file.write_text(model_limits.with_limits(params_file.read_text(), corner,
                                                        float(environment["SIGNOFF_TEMP"])))

        # the model in Icarus
        (folder / "model_read.sv").write_text(model_testbench())
        run(["iverilog", "-g2012", "-o", "model_read.vvp", "model_read.sv", str(ROOT / "rtl" / "sram16x16_model.sv"),
             str(ROOT / "rtl" / "sram_ctrl.sv")], folder / "iverilog.log", folder)
        model_log = run(["vvp", "-n", "model_read.vvp", f"+model_params={params_file.name}"], folder / "vvp.log", folder)
        broken = [line for line in model_log.splitlines() if line.startswith("sram16x16_model:") and "violated" in line]
        if broken:
            raise BenchError(f"the model's stimulus breaks a datasheet limit: {broken[0]}")
        model_reads = model_fit.read_figures(model_log, ["t_access_read1_ns", "t_access_read2_ns"])
        model_access = max(model_reads.values())

        for name in model_fit.PARAMETERS:
            print(f"model {name} {params[name]:.6g}")
        print(f"model access from the equation {model_fit.access_ns(params):.4f} ns")
        if args.model_only:
            print(f"access_ns = {model_access:.4f}")
            return 0

        # the macro
        macro_reads = model_fit.read_figures(ngspice(macro_deck(environment), "macro", folder),
                                             ["t_access_read1_ns", "t_access_read2_ns"])
        transistor_access = max(macro_reads.values())
        error = model_fit.error_pct(model_access, transistor_access)
    except (BenchError, model_fit.FitError, model_limits.LimitsError, OSError, KeyError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"access_error_pct = {error:.4f}")
    print(f"access_ns = {model_access:.4f}")
    print(f"transistor_access_ns = {transistor_access:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
