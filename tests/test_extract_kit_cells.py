import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_netlist  # noqa: E402
import extract_kit_cells  # noqa: E402

HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
CASES = ROOT / "tests" / "cases"

DFF = """.subckt sky130_fd_sc_hd__dfxtp_1 VGND VPWR VPB VNB CLK D Q
X0 a_1 CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
C0 a_1 VGND 0.5f
.ends
"""


@pytest.fixture(scope="module")
def kit():
    return ctrl_netlist.read_kit(HD / "spice/sky130_fd_sc_hd.spice")


def test_cells_of_the_routed_netlist_are_listed_once():
    routed = (CASES / "ctrl_tiny_routed.v").read_text()
    assert extract_kit_cells.cells_of(routed) == ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__clkbuf_2",
                                                  "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfxtp_1",
                                                  "sky130_fd_sc_hd__inv_1"]


def test_routed_netlist_without_cells_fails():
    with pytest.raises(ctrl_netlist.NetlistError, match="no kit cell"):
        extract_kit_cells.cells_of("module tiny (input clk);\nendmodule\n")


def test_ports_take_the_kit_order(kit):
    lines = extract_kit_cells.read_extracted(DFF, "sky130_fd_sc_hd__dfxtp_1", kit["sky130_fd_sc_hd__dfxtp_1"]["ports"])
    assert lines[0] == ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q"
    assert lines[-1] == ".ends"
    assert len(lines) == 4


def test_other_pins_than_the_kit_fail(kit):
    text = DFF.replace(" Q\n", " QN\n", 1)
    with pytest.raises(ctrl_netlist.NetlistError, match="pins"):
        extract_kit_cells.read_extracted(text, "sky130_fd_sc_hd__dfxtp_1", kit["sky130_fd_sc_hd__dfxtp_1"]["ports"])


def test_transistor_without_junctions_fails(kit):
    text = DFF.replace("ad=0.1 pd=1.0 as=0.1 ps=1.0 ", "")
    with pytest.raises(ctrl_netlist.NetlistError, match="junction"):
        extract_kit_cells.read_extracted(text, "sky130_fd_sc_hd__dfxtp_1", kit["sky130_fd_sc_hd__dfxtp_1"]["ports"])


def test_unread_line_fails(kit):
    text = DFF.replace("C0 a_1", "R0 a_1")
    with pytest.raises(ctrl_netlist.NetlistError, match="neither"):
        extract_kit_cells.read_extracted(text, "sky130_fd_sc_hd__dfxtp_1", kit["sky130_fd_sc_hd__dfxtp_1"]["ports"])


def test_missing_subcircuit_fails(kit):
    with pytest.raises(ctrl_netlist.NetlistError, match="no subcircuit"):
        extract_kit_cells.read_extracted("* empty\n", "sky130_fd_sc_hd__dfxtp_1",
                                         kit["sky130_fd_sc_hd__dfxtp_1"]["ports"])


def test_missing_netlist_fails(kit, tmp_path):
    with pytest.raises(ctrl_netlist.NetlistError, match="wrote no netlist"):
        extract_kit_cells.write(["sky130_fd_sc_hd__dfxtp_1"], kit, tmp_path)


def test_cell_without_layout_fails(tmp_path):
    with pytest.raises(ctrl_netlist.NetlistError, match="no layout"):
        extract_kit_cells.extract(["sky130_fd_sc_hd__nokit_1"], HD / "mag", RCFILE, tmp_path)


def test_inverter_from_its_layout_keeps_the_kit_devices(kit, tmp_path):
    extract_kit_cells.extract(["sky130_fd_sc_hd__inv_1"], HD / "mag", RCFILE, tmp_path)
    text = extract_kit_cells.write(["sky130_fd_sc_hd__inv_1"], kit, tmp_path)
    extracted = [line for line in text.splitlines() if line.startswith("X")]
    bare = [line for line in kit["sky130_fd_sc_hd__inv_1"]["lines"] if re.match(r"X", line)]
    assert len(extracted) == len(bare) == 2
    assert sorted(re.search(r"sky130_fd_pr__\w+", line).group(0) for line in extracted) == \
        sorted(re.search(r"sky130_fd_pr__\w+", line).group(0) for line in bare)
    assert all(" ad=" in line and " ps=" in line for line in extracted)
    caps = [float(line.split()[3].rstrip("f")) for line in text.splitlines() if re.match(r"C\d+ ", line)]
    # an inverter's own wiring is a few femtofarads, not tens
    assert caps and 0.1 < sum(caps) < 10
