import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_netlist  # noqa: E402
import timing_search as ts  # noqa: E402
from timing_search import SearchError  # noqa: E402

VDD = 1.8
NS = 1e-9


def ramp(time, at, rising=True, width=0.1 * NS):
    up = np.clip((time - at) / width + 0.5, 0.0, 1.0)
    return VDD * (up if rising else 1 - up)


def waves_for(search_index, pin_at, outputs, clk_at=None):
    """Flat waves with CLK rising at the slot's test edge plus 0.2 ns, and the given edges."""
    searches = ts.command_searches()
    search = searches[search_index]
    edge = ts.edge_time(search_index, 2)
    time = np.arange(edge - 10 * NS, edge + 6 * NS, 0.01 * NS)
    clk_at = edge + 0.2 * NS if clk_at is None else clk_at
    waves = {"time": time, "clk": ramp(time, clk_at) * (time < edge + 5 * NS)}
    for pin in ts.PINS:
        waves[pin] = np.zeros_like(time)
    rising = search.test[search.pin] == 1
    if search.mode == "hold":
        pulse = ramp(time, edge - 5 * NS) - ramp(time, pin_at)
        waves[search.pin] = pulse if rising else VDD - pulse
    else:
        waves[search.pin] = ramp(time, pin_at, rising)
    for output in ts.OUTPUTS:
        expected = search.watch.get(output, 0)
        waves[output] = np.full_like(time, VDD * (1 - expected) if output in outputs else VDD * expected)
    for output, at in outputs.items():
        waves[output] = ramp(time, at, search.watch[output] == 1)
    return search, waves, clk_at


def test_crossings_give_time_and_direction():
    time = np.linspace(0, 10 * NS, 1001)
    wave = ramp(time, 3 * NS) - ramp(time, 7 * NS) + VDD * 0
    found = ts.crossings(time, wave, VDD / 2, 0, 10 * NS)
    assert [direction for _, direction in found] == [1, -1]
    assert found[0][0] == pytest.approx(3 * NS, abs=1e-12)
    assert found[1][0] == pytest.approx(7 * NS, abs=1e-12)


def test_setup_passes_within_the_slack_and_fails_past_it():
    index = 0  # setup of CS rising for a read: rd_en must rise
    edge = ts.edge_time(index, 2)
    search, waves, clk = waves_for(index, edge - 1 * NS, {"rd_en": edge + 0.7 * NS})
    passed, delays, offset = ts.judge(waves, search, index, VDD)
    assert passed
    assert delays["rd_en"] == pytest.approx(0.5 * NS, abs=2e-12)
    assert offset == pytest.approx(-1.2 * NS, abs=2e-12)
    nominal = {"rd_en": 0.5 * NS}
    search, waves, _ = waves_for(index, edge - 0.1 * NS, {"rd_en": edge + 0.74 * NS})
    assert ts.judge(waves, search, index, VDD, nominal)[0]
    search, waves, _ = waves_for(index, edge - 0.1 * NS, {"rd_en": edge + 0.8 * NS})
    assert not ts.judge(waves, search, index, VDD, nominal)[0]


def test_output_moving_the_wrong_way_fails():
    index = 0
    edge = ts.edge_time(index, 2)
    search, waves, _ = waves_for(index, edge - 1 * NS, {"rd_en": edge + 0.7 * NS})
    waves["wde"] = ramp(waves["time"], edge + 0.7 * NS)
    assert not ts.judge(waves, search, index, VDD)[0]


def test_output_that_never_moves_fails():
    index = 0
    edge = ts.edge_time(index, 2)
    search, waves, _ = waves_for(index, edge - 1 * NS, {})
    waves["rd_en"] = np.zeros_like(waves["time"])
    assert not ts.judge(waves, search, index, VDD)[0]


def test_output_that_moves_back_fails():
    index = 0
    edge = ts.edge_time(index, 2)
    search, waves, _ = waves_for(index, edge - 1 * NS, {"rd_en": edge + 0.7 * NS})
    waves["rd_en"] = ramp(waves["time"], edge + 0.7 * NS) - ramp(waves["time"], edge + 2 * NS) + 0
    assert not ts.judge(waves, search, index, VDD)[0]


def test_hold_offset_is_the_return_after_clk():
    searches = ts.command_searches()
    index = next(slot for slot, search in enumerate(searches) if search.name == "hold_d_rise")
    edge = ts.edge_time(index, 2)
    search, waves, _ = waves_for(index, edge + 0.5 * NS, {"din0": edge + 0.9 * NS})
    passed, _, offset = ts.judge(waves, search, index, VDD)
    assert passed
    assert offset == pytest.approx(0.3 * NS, abs=2e-12)


def test_input_that_moves_twice_fails():
    index = 0
    edge = ts.edge_time(index, 2)
    search, waves, _ = waves_for(index, edge - 1 * NS, {"rd_en": edge + 0.7 * NS})
    waves["cs"] = ramp(waves["time"], edge - 1 * NS) - ramp(waves["time"], edge - 0.5 * NS) + ramp(
        waves["time"], edge - 0.3 * NS)
    with pytest.raises(SearchError):
        ts.judge(waves, search, index, VDD)


def test_figures_take_the_worst_arc_in_either_order():
    searches = [search for search in ts.command_searches() if search.figure in ("setup_cs_ns", "hold_cs_ns")]
    setups = [search for search in searches if search.mode == "setup"]
    holds = [search for search in searches if search.mode == "hold"]
    for search, offset in zip(setups, (-0.30, -0.45, -0.10, -0.20)):
        search.passed_pin = offset * NS
    for search, offset in zip(holds, (0.05, -0.10, 0.12, 0.0)):
        search.passed_pin = offset * NS
    assert ts.figures(searches)["setup_cs_ns"] == pytest.approx(0.45)
    assert ts.figures(searches)["hold_cs_ns"] == pytest.approx(0.12)
    assert ts.figures(searches[::-1])["setup_cs_ns"] == pytest.approx(0.45)
    assert ts.figures(searches[::-1])["hold_cs_ns"] == pytest.approx(0.12)


def test_removal_passes_late_and_recovery_early():
    searches = {search.name: search for search in ts.command_searches()}
    assert searches["removal_rst_n"].late_passes and not searches["recovery_rst_n"].late_passes
    searches["removal_rst_n"].passed_pin = 0.2 * NS
    searches["recovery_rst_n"].passed_pin = -0.3 * NS
    worst = ts.figures([searches["removal_rst_n"], searches["recovery_rst_n"]])
    assert worst == {"removal_rst_n_ns": pytest.approx(0.2), "recovery_rst_n_ns": pytest.approx(0.3)}


@pytest.mark.parametrize("end", [0, 1])
def test_stimulus_times_rise_at_both_ends_of_every_search(end):
    searches = ts.command_searches()
    offsets = [(search.low, search.high)[end] for search in searches]
    text = ts.deck(searches, offsets, "header.spice", "cells.spice", VDD, "timing.dat", "n65")
    for line in text.splitlines():
        if " pwl(" in line:
            words = line.split("pwl(")[1].rstrip(")").split()
            times = [float(word) for word in words[0::2]]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), line


def test_every_slot_moves_its_pin_exactly_once_around_the_test_edge():
    searches = ts.command_searches()
    offsets = [-1 * NS] * len(searches)
    levels = ts.stimulus(searches, offsets)
    for slot, search in enumerate(searches):
        edge = ts.edge_time(slot, 2)
        near = [value for time, value in levels[search.pin] if edge - 3 * NS < time < edge + 3 * NS]
        assert len(near) == 1
        expected = search.prep[search.pin] if search.mode == "hold" else search.test[search.pin]
        assert near[0] == expected


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "timing.dat"
    with pytest.raises(SearchError):
        ts.read_waves(path, "n65")
    names = ["time", "v(clk)", *[f"v({pin})" for pin in ts.PINS], *ts.probes("n65").values()]
    rows = [" ".join(["0"] * len(names))] * 200
    path.write_text(" ".join(names[::-1]) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(SearchError):
        ts.read_waves(path, "n65")
    path.write_text(" ".join(names) + "\n" + "\n".join(rows[:-1] + ["0 1"]) + "\n")
    with pytest.raises(SearchError):
        ts.read_waves(path, "n65")
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    assert not math.isnan(ts.read_waves(path, "n65")["time"][0])
    with pytest.raises(SearchError):
        ts.read_waves(path, "n67")


CASE = ROOT / "tests" / "cases" / "routed_ctrl.sp"


def rtl_order():
    bits = ctrl_netlist.rtl_ports((ROOT / "rtl" / "sram_ctrl.sv").read_text(), "sram_ctrl")
    return [name if bit is None else f"{name}{bit}" for name, bit, _ in bits] + ["vdd", "vss"]


def variant(tmp_path, *changes):
    text = CASE.read_text()
    for old, new in zip(changes[0::2], changes[1::2]):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_sync_flop_found_by_what_it_connects_to():
    assert ts.sync_net(CASE) == "first_stage"


def test_sync_flop_found_only_with_the_files_pin_order(tmp_path):
    path = variant(tmp_path, "dfrtp_1 CLK D RESET_B", "dfrtp_1 CLK RESET_B D")
    with pytest.raises(SearchError, match="0 dfrtp"):
        ts.sync_net(path)


def test_no_sync_flop_fails(tmp_path):
    path = variant(tmp_path, "XAlpha clk_tree tie_high", "XAlpha clk_tree tie_low")
    with pytest.raises(SearchError, match="0 dfrtp"):
        ts.sync_net(path)


def test_two_sync_flops_fail(tmp_path):
    path = variant(tmp_path, "tie_high rst_ok vss", "tie_high rst_n_late vss")
    with pytest.raises(SearchError, match="2 dfrtp.*xalpha, xgamma"):
        ts.sync_net(path)


def test_inverter_on_the_reset_path_excludes_a_flop(tmp_path):
    path = variant(tmp_path, "XAlpha clk_tree tie_high", "XAlpha clk_tree tie_low",
                   "rst_n_low sky130_fd_sc_hd__inv_1", "rst_n_low sky130_fd_sc_hd__buf_2")
    assert ts.sync_net(path) == "spare_one"


@pytest.mark.parametrize("old, new", [
    (".subckt sky130_fd_sc_hd__dlygate4sd3_1 A VGND VNB VPB VPWR X", ".subckt unused A VGND VNB VPB VPWR X"),
    ("rst_n_late sky130_fd_sc_hd__dlygate4sd3_1", "sky130_fd_sc_hd__dlygate4sd3_1"),
    (".subckt sram_ctrl", ".subckt sram_control"),
    (".ends sky130_fd_sc_hd__inv_1",
     ".ends sky130_fd_sc_hd__inv_1\n.subckt sky130_fd_sc_hd__inv_1 Y A VGND VNB VPB VPWR\n.ends"),
])
def test_garbled_controller_fails(tmp_path, old, new):
    with pytest.raises(SearchError):
        ts.sync_net(variant(tmp_path, old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SearchError):
        ts.sync_net(tmp_path / "none.spice")


def test_controller_ports_are_the_rtls():
    assert ts.CONTROLLER_PORTS == rtl_order()


def test_netlist_ports_out_of_the_rtls_order_fail(tmp_path):
    path = tmp_path / "cells.spice"
    ports = rtl_order()
    path.write_text(f".subckt sram_ctrl {' '.join(ports)}\n.ends sram_ctrl\n")
    ts.check_ports(path)
    # the flow's own order, one-bit ports before the buses
    flow_order = ports[:4] + ports[20:23] + ports[4:20] + ports[23:]
    path.write_text(f".subckt sram_ctrl {' '.join(flow_order)}\n.ends sram_ctrl\n")
    with pytest.raises(SearchError):
        ts.check_ports(path)


def test_deck_connects_every_controller_port_by_name():
    searches = ts.command_searches()
    text = ts.deck(searches, [search.low for search in searches], "header.spice", "cells.spice", VDD,
                   "timing.dat", "first_stage")
    lines = [line.split() for line in text.splitlines() if line.split()[-1:] == ["sram_ctrl"]]
    assert len(lines) == 1
    nets = dict(zip(rtl_order(), lines[0][1:-1], strict=True))
    expected = {port: port for port in rtl_order()}
    expected.update({f"d{bit}": "low" for bit in range(1, 16)}, vss="0")
    assert nets == expected


def test_controller_line_needs_every_port_once():
    nets = {port: port for port in ts.CONTROLLER_PORTS}
    assert ts.controller_line(nets).split()[1:-1] == ts.CONTROLLER_PORTS
    with pytest.raises(SearchError):
        ts.controller_line({**nets, "d16": "low"})
    del nets["wde"]
    with pytest.raises(SearchError):
        ts.controller_line(nets)
