import os
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROUTED = ROOT / "build/ctrl/flow/results/sky130hd/sram_ctrl/base/6_final.v"
SIMULATED = ROOT / "build/ctrl/sram_ctrl.sp"


@pytest.fixture(scope="module")
def kit():
    return ctrl_netlist.read_kit(KIT)


def tiny(kit, rtl=None, routed=None, spef=None):
    rtl = rtl if rtl is not None else (CASES / "ctrl_tiny.sv").read_text()
    routed = routed if routed is not None else (CASES / "ctrl_tiny_routed.v").read_text()
    spef = spef if spef is not None else (CASES / "ctrl_tiny_spef.txt").read_text()
    text, _ = ctrl_netlist.write(rtl, routed, spef, kit, "tiny", set())
    return text


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    stop = next(index for index, line in enumerate(lines) if line.startswith(f".ends {name}"))
    return lines[start], lines[start + 1:stop]


def test_ports_follow_the_rtl_not_the_routed_netlist(kit):
    head, _ = subcircuit(tiny(kit), "tiny")
    assert head.split()[2:] == ["clk", "d0", "d1", "ready", "q0", "q1", "vdd", "vss"]


def test_every_instance_is_kept_with_kit_pin_order(kit):
    _, body = subcircuit(tiny(kit), "tiny")
    instances = [line for line in body if line.startswith("x")]
    assert len(instances) == 6
    assert "xq_0___DFF_P_ clknet_0_clk d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1" in instances
    assert "x_3_ net1 state0 vss vss vdd vdd ready sky130_fd_sc_hd__and2_1" in instances


def test_open_outputs_get_their_own_nodes(kit):
    _, body = subcircuit(tiny(kit), "tiny")
    assert "xtie vss vss vdd vdd net1 open_tie_lo sky130_fd_sc_hd__conb_1" in body


def test_wire_capacitance_is_lumped_in_femtofarads(kit):
    _, body = subcircuit(tiny(kit), "tiny")
    caps = {line.split()[1]: line.split()[3] for line in body if line.startswith("cw")}
    assert caps == {"clk": "1.25f", "clknet_0_clk": "4f", "d0": "0.5f", "q0": "0.2f", "state0": "0.3f"}


def test_kit_cells_follow_the_subcircuit(kit):
    text = tiny(kit)
    assert ".subckt sky130_fd_sc_hd__dfxtp_1 " in text
    assert text.index(".ends tiny") < text.index(".subckt sky130_fd_sc_hd__dfxtp_1 ")


def test_port_missing_from_the_routed_netlist_fails(kit):
    rtl = (CASES / "ctrl_tiny.sv").read_text().replace("output logic       ready,", "output logic       ready,\n"
                                                       "    output logic       done,")
    with pytest.raises(ctrl_netlist.NetlistError, match="done"):
        tiny(kit, rtl=rtl)


def test_unconnected_input_fails(kit):
    routed = (CASES / "ctrl_tiny_routed.v").read_text().replace(".B(\\state[0] ),", "")
    with pytest.raises(ctrl_netlist.NetlistError, match="input B"):
        tiny(kit, routed=routed)


def test_assign_fails(kit):
    routed = (CASES / "ctrl_tiny_routed.v").read_text().replace("endmodule", " assign q[1] = q[0];\nendmodule")
    with pytest.raises(ctrl_netlist.NetlistError, match="assign q"):
        tiny(kit, routed=routed)


def test_port_that_no_cell_connects_fails(kit):
    routed = (CASES / "ctrl_tiny_routed.v").read_text().replace(".X(ready));", ".X(net2));")
    with pytest.raises(ctrl_netlist.NetlistError, match="ready"):
        tiny(kit, routed=routed)


def test_spef_net_unknown_to_the_netlist_fails(kit):
    spef = (CASES / "ctrl_tiny_spef.txt").read_text().replace("*6 ready", "*6 readyx")
    with pytest.raises(ctrl_netlist.NetlistError, match="readyx"):
        tiny(kit, spef=spef)


def test_spef_without_its_unit_fails(kit):
    spef = (CASES / "ctrl_tiny_spef.txt").read_text().replace("*C_UNIT 1 PF\n", "")
    with pytest.raises(ctrl_netlist.NetlistError, match="C_UNIT"):
        tiny(kit, spef=spef)


def test_garbled_capacitance_fails(kit):
    spef = (CASES / "ctrl_tiny_spef.txt").read_text().replace("*D_NET *2 0.004", "*D_NET *2 0.0o4")
    with pytest.raises(ctrl_netlist.NetlistError, match="clknet_0_clk"):
        tiny(kit, spef=spef)


def test_truncated_instance_fails(kit):
    routed = (CASES / "ctrl_tiny_routed.v").read_text().replace("    .Y(\\state[0] ));", "    .Y(\\state[0] )")
    with pytest.raises(ctrl_netlist.NetlistError):
        tiny(kit, routed=routed)


def test_simulated_controller_is_the_routed_one():
    """The controller that every bench simulates holds each instance of the routed netlist, in the RTL's port order."""
    assert ROUTED.is_file(), f"no routed netlist at {ROUTED}; run make ctrl"
    assert SIMULATED.is_file(), f"no controller netlist at {SIMULATED}; run make ctrl"
    routed = Counter(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s", ROUTED.read_text(), re.MULTILINE))
    text = SIMULATED.read_text()
    head, body = subcircuit(text, "sram_ctrl")
    simulated = Counter(line.split()[-1] for line in body if line.startswith("x"))
    assert all(cell.endswith("_layout") for cell in simulated), "a cell of the controller is not from its layout"
    assert Counter({cell.removesuffix("_layout"): count for cell, count in simulated.items()}) == routed
    cells = ctrl_netlist.read_kit(SIMULATED)
    for cell in simulated:
        devices = [line for line in cells[cell]["lines"] if line.startswith("X")]
        assert devices, f"{cell} holds no device"
        assert all(" ad=" in line and " pd=" in line for line in devices if "__res" not in line)
    rtl = ctrl_netlist.rtl_ports((ROOT / "rtl/sram_ctrl.sv").read_text(), "sram_ctrl")
    expected = ["clk", "rst_n", "cs", "we", *[f"d{bit}" for bit in range(16)], "rst_ok", "wr_en", "wde",
                *[f"din{bit}" for bit in range(16)], "vdd", "vss"]
    assert [name if bit is None else f"{name}{bit}" for name, bit, _ in rtl] + ["vdd", "vss"] == expected
    assert head.split()[2:] == expected


def test_macro_instance_matches_the_port_order():
    top = (ROOT / "spice/sram16x16.sp").read_text()
    line = next(line for line in top.splitlines() if line.endswith(" sram_ctrl"))
    assert line.split()[1:-1] == ["CLK", "RST_N", "CS", "WE", *[f"D{bit}" for bit in range(16)], "rst_ok", "wr_en",
                                  "wde", *[f"din{bit}" for bit in range(16)], "VDD", "VSS"]


def test_suffix_renames_instances_and_their_subcircuits(kit):
    rtl = (CASES / "ctrl_tiny.sv").read_text()
    routed = (CASES / "ctrl_tiny_routed.v").read_text()
    spef = (CASES / "ctrl_tiny_spef.txt").read_text()
    text, _ = ctrl_netlist.write(rtl, routed, spef, kit, "tiny", set(), "_layout")
    _, body = subcircuit(text, "tiny")
    assert "xq_0___DFF_P_ clknet_0_clk d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1_layout" in body
    assert ".subckt sky130_fd_sc_hd__dfxtp_1_layout CLK D VGND VNB VPB VPWR Q" in text
    assert ".subckt sky130_fd_sc_hd__dfxtp_1 " not in text
