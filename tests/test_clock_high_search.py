import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import clock_high_search as ch  # noqa: E402
import ctrl_netlist  # noqa: E402
from timing_search import SearchError  # noqa: E402

VDD = 1.35
NS = 1e-9


def test_bracket_closes_on_narrowest_pass_and_widest_fail():
    widths = [1.0 * NS, 2.0 * NS, 3.0 * NS, 4.0 * NS]
    assert ch.narrow((0.2 * NS, 6 * NS), widths, [False, False, True, True]) == (2.0 * NS, 3.0 * NS)
    assert ch.narrow((0.2 * NS, 6 * NS), widths[::-1], [True, True, False, False]) == (2.0 * NS, 3.0 * NS)


def test_pass_below_a_fail_is_refused():
    with pytest.raises(SearchError):
        ch.narrow((0.2 * NS, 6 * NS), [1.0 * NS, 2.0 * NS, 3.0 * NS], [False, True, False])


def write_waves(rise, width, flipped_bits, flip_after=0.5 * NS):
    """CLK high for width from rise; the listed bits take the inverse checkerboard (even bits 1) flip_after rise."""
    time = np.arange(rise - 5 * NS, rise + 14 * NS, 0.01 * NS)
    clk = VDD * ((time >= rise) & (time < rise + width))
    waves = {"time": time, "v(clk)": clk, "v(wwl0)": clk}
    for bit in range(ch.BITS):
        new = 1 if bit % 2 == 0 else 0
        value = np.where(time >= rise + flip_after, new, 1 - new) if bit in flipped_bits else np.full_like(time, 1 - new)
        waves[f"v(xc{bit}.q)"] = VDD * value
        waves[f"v(xc{bit}.qb)"] = VDD * (1 - value)
    return waves


def test_write_passes_only_when_every_bit_flipped():
    rise = 60 * NS
    passed, width = ch.judge(write_waves(rise, 1.5 * NS, set(range(16))), rise, VDD)
    assert passed
    assert width == pytest.approx(1.5 * NS, abs=0.02 * NS)
    assert not ch.judge(write_waves(rise, 1.5 * NS, set(range(15))), rise, VDD)[0]
    assert not ch.judge(write_waves(rise, 1.5 * NS, set()), rise, VDD)[0]


def test_flip_after_clk_falls_fails():
    rise = 60 * NS
    assert not ch.judge(write_waves(rise, 1.5 * NS, set(range(16)), flip_after=2.0 * NS), rise, VDD)[0]
    assert ch.judge(write_waves(rise, 1.5 * NS, set(range(16)), flip_after=1.4 * NS), rise, VDD)[0]


def test_clock_without_its_fall_fails():
    rise = 60 * NS
    waves = write_waves(rise, 1.5 * NS, set(range(16)))
    waves["v(clk)"] = VDD * (waves["time"] >= rise)
    with pytest.raises(SearchError):
        ch.judge(waves, rise, VDD)


def test_schedule_pairs_a_long_restore_with_each_test():
    rises, highs, tests, stop = ch.schedule([1 * NS, 2 * NS])
    assert [highs[test] for test in tests] == [1 * NS, 2 * NS]
    assert all(highs[test - 1] == ch.RESTORE_HIGH for test in tests)
    assert stop == rises[-1] + ch.CYCLE


def test_garbled_waves_fail(tmp_path):
    with pytest.raises(SearchError):
        ch.read_waves(tmp_path / "none.dat")
    path = tmp_path / "clock_high.dat"
    path.write_text("time v(clk)\n0 0\n")
    with pytest.raises(SearchError):
        ch.read_waves(path)


def test_deck_connects_every_controller_port_by_name():
    text, _, _ = ch.deck([1 * NS, 2 * NS], "header.spice", "cells.spice", VDD, "clock_high.dat")
    lines = [line.split() for line in text.splitlines() if line.split()[-1:] == ["sram_ctrl"]]
    assert len(lines) == 1
    bits = ctrl_netlist.rtl_ports((ROOT / "rtl" / "sram_ctrl.sv").read_text(), "sram_ctrl")
    ports = [name if bit is None else f"{name}{bit}" for name, bit, _ in bits] + ["vdd", "vss"]
    expected = {port: port for port in ports}
    expected.update({f"d{bit}": "d_even" if bit % 2 == 0 else "d_odd" for bit in range(16)},
                    cs="high", we="high", vss="0")
    assert dict(zip(ports, lines[0][1:-1], strict=True)) == expected
