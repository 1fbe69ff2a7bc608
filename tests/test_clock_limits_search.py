import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import clock_limits_search as cl  # noqa: E402
import ctrl_netlist  # noqa: E402
from timing_search import SearchError  # noqa: E402

VDD = 1.62
NS = 1e-9
HIGHS = (6 * NS, 3 * NS)


def synthetic_waves(mode, widths, shortest, wde_lead=-1 * NS, leak_row=None, stuck_after_cut=False):
    """Waves of an ideal macro for a plan: an access whose width is below shortest does nothing.

    A write stores its word 1 ns after CLK rises at the pin, a read sets Q 1 ns after it, WWL
    falls 0.5 ns after CLK falls, and wde falls wde_lead after WWL. leak_row takes the next
    write's word when that write follows it with a short CLK low. With stuck_after_cut, the
    read after a failed read returns 0 on the bits that the failed read discharged.
    """
    _, plan, rises, stop = cl.deck(mode, widths, HIGHS, "header", "netlist", VDD, "waves.dat")
    time = np.arange(0, stop + 1 * NS, 0.01 * NS)
    waves = {node: np.zeros_like(time) for node in cl.nodes()}
    first = cl.RESET_EDGES - 1
    clock = np.zeros_like(time)
    for rise in rises[:first]:
        clock[(time >= rise) & (time < rise + cl.RESET_CYCLE / 2)] = VDD
    start_rows, start_q = cl.START[mode]
    rows = {row: list(cl.WORD[word]) for row, word in start_rows.items()}
    q = list(cl.WORD[start_q])
    state = {f"xr{row}c{bit}.q": [(0.0, rows[row][bit])] for row in rows for bit in range(cl.BITS)}
    outputs = {f"q{bit}": [(0.0, q[bit])] for bit in range(cl.BITS)}
    wwl = {0: [(0.0, 0)], 15: [(0.0, 0)]}
    wde = [(0.0, 0)]
    failed = False
    for index, (kind, row, word, high, low, test) in enumerate(plan):
        rise = rises[first + index]
        clock[(time >= rise) & (time < rise + high)] = VDD
        width = high if mode != "low" else low
        works = test is None or width >= shortest
        if kind == "write":
            wwl[row] += [(rise + 0.5 * NS, 1), (rise + high + 0.5 * NS, 0)]
            wde.append((rise + 0.2 * NS, 1))
            if index + 1 == len(plan) or plan[index + 1][0] != "write":
                wde.append((rise + high + 0.5 * NS - wde_lead, 0))
            for bit in range(cl.BITS):
                state[f"xr{row}c{bit}.q"].append((rise + 1 * NS, cl.WORD[word][bit]))
            if row == leak_row and index + 1 < len(plan) and plan[index + 1][0] == "write" and low < 1 * NS:
                for bit in range(cl.BITS):
                    state[f"xr{row}c{bit}.q"].append((rise + high + low + 1 * NS, cl.WORD[plan[index + 1][2]][bit]))
        else:
            if stuck_after_cut and failed:
                # the bits that the cut read discharged read 0
                for bit in range(cl.BITS):
                    outputs[f"q{bit}"].append((rise + 1 * NS, cl.WORD[word][bit] & cl.WORD["P"][bit]))
            elif works:
                for bit in range(cl.BITS):
                    outputs[f"q{bit}"].append((rise + 1 * NS, cl.WORD[word][bit]))
            failed = not works
    waves["time"] = time
    waves["v(clk)"] = clock
    for node, steps in {**state, **outputs}.items():
        waves[f"v({node})"] = VDD * step_wave(time, steps)
    for row, steps in wwl.items():
        waves[f"v(wwl{row})"] = VDD * step_wave(time, steps)
    waves["v(wde)"] = VDD * step_wave(time, wde)
    return waves, plan, rises


def step_wave(time, steps):
    wave = np.zeros_like(time)
    for when, value in sorted(steps):
        wave[time >= when] = value
    return wave


def test_bracket_closes_on_narrowest_pass_and_widest_fail():
    widths = [4.0 * NS, 3.0 * NS, 2.0 * NS, 1.0 * NS]
    assert cl.narrow((0.2 * NS, 6 * NS), widths, [True, True, False, False]) == (2.0 * NS, 3.0 * NS)


def test_pass_below_a_fail_is_refused():
    with pytest.raises(SearchError):
        cl.narrow((0.2 * NS, 6 * NS), [3.0 * NS, 2.0 * NS, 1.0 * NS], [False, True, False])


def test_low_chain_leaves_the_rows_and_q_as_it_found_them():
    rows = {row: word for row, word in cl.START["low"][0].items()}
    q = cl.START["low"][1]
    for kind, row, word in cl.LOW_CHAIN:
        if kind == "write":
            assert rows[row] != word
            rows[row] = word
        else:
            assert rows[row] == word and q != word
            q = word
    assert (rows, q) == cl.START["low"]


def test_low_chain_holds_every_pair_of_accesses():
    kinds = [kind for kind, _, _ in cl.LOW_CHAIN]
    pairs = {(first, second) for first, second in zip(kinds, kinds[1:])}
    assert pairs == {("read", "read"), ("read", "write"), ("write", "read"), ("write", "write")}


def test_read_high_passes_from_the_shortest_width_up():
    widths = [3 * NS, 2 * NS, 1 * NS]
    waves, plan, rises = synthetic_waves("read-high", widths, shortest=1.5 * NS)
    passed, pins, wrong, _ = cl.judge("read-high", waves, plan, rises, VDD, len(widths))
    assert passed == [True, True, False]
    assert pins[1] == pytest.approx(2 * NS, abs=0.02 * NS)
    assert wrong == 0


def test_wrong_read_after_a_cut_read_is_counted():
    widths = [3 * NS, 1 * NS, 0.5 * NS]
    waves, plan, rises = synthetic_waves("abort", widths, shortest=1.5 * NS, stuck_after_cut=True)
    passed, _, wrong, _ = cl.judge("abort", waves, plan, rises, VDD, len(widths))
    assert passed == [True, False, False]
    assert wrong == 2


def test_wrong_long_read_after_a_good_read_fails():
    widths = [3 * NS]
    waves, plan, rises = synthetic_waves("read-high", widths, shortest=1 * NS)
    waves["v(q0)"][:] = 0.5 * VDD
    with pytest.raises(SearchError):
        cl.judge("read-high", waves, plan, rises, VDD, len(widths))


def test_low_passes_from_the_shortest_width_up():
    widths = [3 * NS, 2 * NS, 1 * NS]
    waves, plan, rises = synthetic_waves("low", widths, shortest=1.5 * NS)
    passed, pins, _, leads = cl.judge("low", waves, plan, rises, VDD, len(widths))
    assert passed == [True, True, False]
    assert pins[0] == pytest.approx(3 * NS, abs=0.02 * NS)
    assert max(leads[0]) == pytest.approx(-1 * NS, abs=0.02 * NS)


def test_wde_falling_before_the_window_fails():
    widths = [3 * NS]
    waves, plan, rises = synthetic_waves("low", widths, shortest=0.1 * NS, wde_lead=cl.WDE_WINDOW + 0.1 * NS)
    assert cl.judge("low", waves, plan, rises, VDD, 1)[0] == [False]


def test_row_that_takes_the_next_writes_word_fails():
    widths = [0.5 * NS]
    waves, plan, rises = synthetic_waves("low", widths, shortest=0.1 * NS, leak_row=0)
    assert cl.judge("low", waves, plan, rises, VDD, 1)[0] == [False]


def test_swallowed_clock_pulse_fails_the_test():
    widths = [3 * NS, 1 * NS]
    waves, plan, rises = synthetic_waves("read-high", widths, shortest=0.5 * NS)
    test_rise = rises[cl.RESET_EDGES - 1 + 3]
    waves["v(clk)"][(waves["time"] >= test_rise - 0.1 * NS) & (waves["time"] < test_rise + 2 * NS)] = 0
    passed, _, _, _ = cl.judge("read-high", waves, plan, rises, VDD, len(widths))
    assert passed == [True, False]


def test_clock_tables_without_the_point_fail(tmp_path):
    times = tmp_path / "clock_times.csv"
    times.write_text("corner,vdd_v,t_clk_sae_ns,t_clk_rdone_fall_ns\ntt,1.35,4.5,8.4\n")
    writes = tmp_path / "clock_high.csv"
    writes.write_text("# generated\ncorner,temp_c,vdd_v,sample,clock_high_min_ns\ntt,27,1.35,0,3.6\n")
    read, write = cl.long_highs("tt", 1.35, times, writes)
    assert read == pytest.approx(8.4 * NS + cl.LONG_HIGH_MARGIN)
    assert write == pytest.approx(max(cl.WRITE_HIGH_FACTOR * 3.6 * NS, 3.6 * NS + cl.LONG_HIGH_MARGIN / 2))
    assert cl.cut_widths("tt", 1.35, times) == pytest.approx([fraction * 4.5 * NS for fraction in cl.CUT_FRACTIONS])
    with pytest.raises(SearchError):
        cl.long_highs("tt", 1.62, times, writes)
    times.write_text("corner,vdd_v,t_clk_sae_ns\ntt,1.35,4.5\n")
    with pytest.raises(SearchError):
        cl.long_highs("tt", 1.35, times, writes)
    with pytest.raises(SearchError):
        cl.long_highs("tt", 1.35, tmp_path / "none.csv", writes)


def test_garbled_waves_fail(tmp_path):
    with pytest.raises(SearchError):
        cl.read_waves(tmp_path / "none.dat")
    path = tmp_path / "low.dat"
    path.write_text("time v(clk)\n0 0\n")
    with pytest.raises(SearchError):
        cl.read_waves(path)


def test_inputs_change_halfway_through_the_clock_high_before_their_edge():
    _, plan, rises, _ = cl.deck("low", [1 * NS], HIGHS, "header", "netlist", VDD, "waves.dat")
    first = cl.RESET_EDGES - 1
    for index in range(1, len(plan)):
        change = rises[first + index - 1] + plan[index - 1][3] / 2
        assert rises[first + index] - change >= 1 * NS + min(HIGHS) / 2 - 1e-15


def test_deck_connects_every_controller_port_by_name():
    text, _, _, _ = cl.deck("low", [1 * NS], HIGHS, "header.spice", "cells.spice", VDD, "waves.dat")
    lines = [line.split() for line in text.splitlines() if line.split()[-1:] == ["sram_ctrl"]]
    assert len(lines) == 1
    bits = ctrl_netlist.rtl_ports((ROOT / "rtl" / "sram_ctrl.sv").read_text(), "sram_ctrl")
    ports = [name if bit is None else f"{name}{bit}" for name, bit, _ in bits] + ["vdd", "vss"]
    expected = {port: port for port in ports}
    expected["vss"] = "0"
    assert dict(zip(ports, lines[0][1:-1], strict=True)) == expected
