import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import march_check  # noqa: E402
import patterns as pat  # noqa: E402

VDD = 1.8
STEP = 0.02e-9


def synthetic(operations, delay_ns=1.5, slow=None, stuck_after=None):
    """Ideal CLK and Q waves: each read drives Q to its word delay_ns after the edge.

    slow maps (read index, bit) to a longer delay; stuck_after freezes Q from that read on.
    """
    cycles = pat.RESET_CYCLES + len(operations) + 1
    time = np.arange(0, cycles * pat.PERIOD_NS * 1e-9, STEP)
    period = pat.PERIOD_NS * 1e-9
    phase = np.mod(time - period / 2, period)
    clk = np.where((time >= period / 2) & (phase < period / 2), VDD, 0.0)
    waves = {"time": time, "v(clk)": clk, "v(vdd)": np.full_like(time, VDD)}
    q = np.zeros((pat.WORD_BITS, time.size))
    reads = 0
    for index, (kind, row, word) in enumerate(operations):
        if kind != "read":
            continue
        if stuck_after is not None and reads >= stuck_after:
            break
        start = pat.cycle_start_ns(index) * 1e-9
        for bit in range(pat.WORD_BITS):
            delay = (slow or {}).get((reads, bit), delay_ns) * 1e-9
            q[bit, time >= start + delay] = VDD * ((word >> bit) & 1)
        reads += 1
    for bit in range(pat.WORD_BITS):
        waves[f"v(q{bit})"] = q[bit]
    return waves


def write_file(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.6e")


def test_clean_march_scores_every_bit_and_its_access_time():
    result = march_check.check(synthetic(pat.march(), delay_ns=1.5), pat.march())
    assert result["reads"] == 32
    assert result["bits_ok"] == 512
    assert max(result["access"]) * 1e9 == pytest.approx(1.5, abs=0.03)


def test_access_time_scales_with_the_delay():
    result = march_check.check(synthetic(pat.march(), delay_ns=3.0), pat.march())
    assert max(result["access"]) * 1e9 == pytest.approx(3.0, abs=0.03)


@pytest.mark.parametrize("read", [1, 30])
def test_slowest_edge_is_picked_wherever_it_falls(read):
    slow = {(read, 7): 4.2, (31 - read, 2): 2.5}
    result = march_check.check(synthetic(pat.march(), slow=slow), pat.march())
    assert max(result["access"]) * 1e9 == pytest.approx(4.2, abs=0.03)


def test_stuck_latch_fails_every_later_read():
    result = march_check.check(synthetic(pat.march(), stuck_after=1), pat.march())
    assert result["bits_ok"] == 16


def test_aliased_row_reads_back_wrong():
    operations = pat.march()
    aliased = []
    for kind, row, word in operations:
        aliased.append((kind, row & 0b0111 | (row & 0b0100) << 1, word))
    memory = {}
    observed = []
    for kind, row, word in aliased:
        if kind == "write":
            memory[row] = word
        else:
            observed.append(("read", row, memory[row]))
    waves_ops = []
    reads = iter(observed)
    for kind, row, word in operations:
        waves_ops.append(next(reads) if kind == "read" else (kind, row, word))
    result = march_check.check(synthetic(waves_ops), operations)
    assert result["bits_ok"] < 512


def test_late_edge_past_the_cycle_is_a_wrong_bit():
    slow = {(5, 0): 25.0}
    result = march_check.check(synthetic(pat.march(), slow=slow), pat.march())
    assert result["bits_ok"] == 511


def test_clock_edges_are_the_rising_ones():
    waves = synthetic(pat.march(), delay_ns=1.5)
    inverted = dict(waves)
    inverted["v(clk)"] = VDD - waves["v(clk)"]
    result = march_check.check(inverted, pat.march())
    assert result["bits_ok"] < 512 or max(result["access"]) * 1e9 > 5


def test_file_round_trip_and_command(tmp_path):
    path = tmp_path / "march.dat"
    write_file(path, with_sequence(pat.march()))
    run = subprocess.run([sys.executable, str(ROOT / "scripts/march_check.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "bits_ok = 512" in run.stdout
    assert "t_access_ns = 1.5" in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/march_check.py"), str(tmp_path / "none.dat")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "bits_ok" not in run.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "march.dat"
    path.write_text("time v(clk)\n0 0\n1e-9 garbage\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts/march_check.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "bits_ok" not in run.stdout


def test_too_few_clock_edges_fails():
    waves = synthetic(pat.march())
    short = {name: values[: values.size // 2] for name, values in waves.items()}
    with pytest.raises(march_check.MarchError):
        march_check.check(short, pat.march())


# read sequence edges after CLK rising, ns: rd_en, valid, pre_n ramp, RWL, RWLR, sae, pre_n back
SEQUENCE = {"rd_en": 0.8, "valid": 0.9, "pre_up": 1.0, "rwl": 1.5, "rwlr": 1.6,
            "sae_up": 2.0, "sae_down": 2.5, "pre_down": 3.0}


def ramp(time, start_ns, rising, width_ns=0.2):
    fraction = np.clip((time - start_ns * 1e-9) / (width_ns * 1e-9), 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


def with_sequence(operations, late=None):
    """Synthetic march with the read sequence's nodes; late maps (read index, edge) to another time in ns."""
    waves = synthetic(operations)
    time = waves["time"]
    nodes = {name: np.zeros_like(time) for name in
             ("v(xsram.pre_n)", "v(xsram.rd_en)", "v(xsram.xdec.valid)", "v(xsram.rwlr)", "v(xsram.sae)")}
    nodes.update({f"v(xsram.rwl{row})": np.zeros_like(time) for row in range(pat.ROWS)})
    reads = 0
    for index, (kind, row, word) in enumerate(operations):
        if kind != "read":
            continue
        start = pat.cycle_start_ns(index)
        at = {edge: start + (late or {}).get((reads, edge), delay) for edge, delay in SEQUENCE.items()}
        pulse = lambda up, down: ramp(time, up, True) * (time < down * 1e-9) + ramp(time, down, False) * (time >= down * 1e-9)
        nodes["v(xsram.rd_en)"] += pulse(at["rd_en"], at["sae_down"] - 0.2)
        nodes["v(xsram.xdec.valid)"] += pulse(at["valid"], start + 9.0)
        nodes["v(xsram.pre_n)"] += pulse(at["pre_up"], at["pre_down"])
        nodes[f"v(xsram.rwl{row})"] += pulse(at["rwl"], at["sae_down"])
        nodes["v(xsram.rwlr)"] += pulse(at["rwlr"], at["sae_down"] + 0.1)
        nodes["v(xsram.sae)"] += pulse(at["sae_up"], at["sae_down"])
        reads += 1
    waves.update(nodes)
    return waves


def test_read_timing_margins_have_their_known_values():
    margins = march_check.timing(with_sequence(pat.march()), pat.march())
    # 0.2 ns ramps: RWL is at half supply at 1.6 ns, pre_n reaches 90 % at 1.18 ns and leaves it at 3.02 ns
    assert margins["pre_lead"] * 1e9 == pytest.approx(1.6 - 1.18, abs=0.005)
    assert margins["enable_lead"] * 1e9 == pytest.approx(0.1, abs=0.005)
    assert margins["rwl_lead"] * 1e9 == pytest.approx(0.1, abs=0.005)
    assert margins["pre_restart"] * 1e9 == pytest.approx(3.02 - 2.6, abs=0.005)
    assert margins["clk_fall_slack"] * 1e9 == pytest.approx(10.0 - 2.1, abs=0.02)


@pytest.mark.parametrize("reads", [(1, 30), (30, 1)])
def test_read_timing_keeps_the_worst_read(reads):
    worse, milder = reads
    late = {(worse, "pre_up"): 1.4, (milder, "pre_up"): 1.2,
            (worse, "rwlr"): 1.45, (milder, "rwlr"): 1.55}
    margins = march_check.timing(with_sequence(pat.march(), late), pat.march())
    assert margins["pre_lead"] * 1e9 == pytest.approx(1.6 - 1.58, abs=0.005)
    assert margins["rwl_lead"] * 1e9 == pytest.approx(-0.05, abs=0.005)


def test_sae_late_past_clk_falling_gives_a_negative_slack():
    late = {(3, "sae_up"): 10.5, (3, "sae_down"): 11.0, (3, "pre_down"): 11.5}
    margins = march_check.timing(with_sequence(pat.march(), late), pat.march())
    assert margins["clk_fall_slack"] * 1e9 == pytest.approx(10.0 - 10.6, abs=0.02)


def test_read_timing_fails_on_a_missing_node():
    waves = with_sequence(pat.march())
    del waves["v(xsram.pre_n)"]
    with pytest.raises(march_check.MarchError):
        march_check.timing(waves, pat.march())


def test_read_timing_fails_on_a_missing_edge():
    waves = with_sequence(pat.march())
    waves["v(xsram.rwl3)"] = np.zeros_like(waves["time"])
    with pytest.raises(march_check.MarchError):
        march_check.timing(waves, pat.march())


def test_strict_command_fails_on_a_wrong_bit(tmp_path):
    path = tmp_path / "march.dat"
    write_file(path, with_sequence(pat.march()))
    run = subprocess.run([sys.executable, str(ROOT / "scripts/march_check.py"), "--strict", str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "pre_lead_ps = 420.0" in run.stdout

    waves = with_sequence(pat.march())
    waves["v(q4)"] = np.zeros_like(waves["time"])
    write_file(path, waves)
    run = subprocess.run([sys.executable, str(ROOT / "scripts/march_check.py"), "--strict", str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 1
