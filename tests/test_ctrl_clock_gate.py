import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def test_behavioural_clock_gate_matches_the_kit_cell(tmp_path):
    # the synthesis view is the same RTL with SYNTHESIS defined, renamed so that both can be simulated
    rtl = (ROOT / "rtl" / "sram_ctrl.sv").read_text()
    assert "sky130_fd_sc_hd__dlclkp_4" in rtl
    kit = tmp_path / "sram_ctrl_kit.sv"
    kit.write_text("`define SYNTHESIS\n" + re.sub(r"^module sram_ctrl\b", "module sram_ctrl_kit", rtl, flags=re.M)
                   + "`undef SYNTHESIS\n")
    image = tmp_path / "equivalence.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(image),
                    str(VERILOG / "primitives.v"), str(VERILOG / "sky130_fd_sc_hd.v"), str(ROOT / "rtl" / "sram_ctrl.sv"),
                    str(kit), str(ROOT / "benches" / "ctrl" / "ctrl_equivalence_tb.sv")],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    figures = dict(re.findall(r"^(\w+) = (\d+)$", log, re.M))
    assert int(figures["samples"]) > 10000
    assert int(figures["write_samples"]) > 100
    assert int(figures["mismatches"]) == 0
