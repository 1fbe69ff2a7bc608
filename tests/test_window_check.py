import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_window  # noqa: E402
import patterns as pat  # noqa: E402
import window_check  # noqa: E402

SCRIPT = ROOT / "scripts" / "window_check.py"
VDD = 1.35
STEP_NS = 0.01
RAMP_NS = 0.05
# CLK reaches the pin this long after each source edge
CLOCK_DELAY_NS = 0.4


def ramp(time, changes, first):
    """A wave that crosses half supply at each change time, with RAMP_NS edges."""
    wave = np.full_like(time, VDD * first)
    level = first
    for when, new in changes:
        if new == level:
            continue
        rising = np.clip((time - (when - RAMP_NS / 2)) / RAMP_NS, 0.0, 1.0)
        wave = wave + (new - level) * VDD * rising
        level = new
    return wave


def waves(corner="ss_cold", shift_ns=None, wrong_bits=0):
    """Pin waves that follow the plan exactly, 5 ps outside every window, with the reads' words on Q."""
    time_ns = np.arange(0.0, 160.0, STEP_NS)
    operations = gen_window.operations()
    edges = [pat.cycle_start_ns(index) + CLOCK_DELAY_NS for index in range(len(operations))]
    clock_changes = []
    for cycle in range(pat.RESET_CYCLES + len(operations) + 1):
        rise = pat.PERIOD_NS / 2 + cycle * pat.PERIOD_NS + CLOCK_DELAY_NS
        clock_changes += [(rise, 1), (rise + pat.PERIOD_NS / 2, 0)]
    result = {"time": time_ns * 1e-9, "v(clk)": ramp(time_ns, clock_changes, 0), "v(vdd)": np.full_like(time_ns, VDD)}

    windows, changes = gen_window.plan(corner)
    clock_delay = gen_window.delays_at(corner)["clk"][0]
    planned = [gen_window.clock_at_pin(index, clock_delay) for index in range(len(operations))]
    for name in gen_window.INPUTS:
        first, points = changes[name]
        moved = []
        for when, level, role in points:
            # the plan's CLK estimate is replaced by this wave's own CLK
            index = min(range(len(edges)), key=lambda op: abs(planned[op] - when))
            relative = when - planned[index]
            outside = {"open": -0.005, "close": 0.005, "between": 0.0}[role]
            if shift_ns and shift_ns[0] == (name, index, role):
                outside += shift_ns[1]
            moved.append((edges[index] + relative + outside, level))
        result[f"v({name})"] = ramp(time_ns, moved, first)

    words = {index: word for index, (kind, _, word) in enumerate(operations) if kind == "read"}
    for bit in range(pat.WORD_BITS):
        changes_q = []
        for index, word in words.items():
            level = (word >> bit) & 1
            if bit < wrong_bits and index == max(words):
                level = 1 - level
            changes_q.append((edges[index] + 3.0, level))
        result[f"v(q{bit})"] = ramp(time_ns, changes_q, 0)
    return result


def write(path, data):
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.6e")


def test_exact_plan_reads_right():
    reads, excess = window_check.check(waves(), "ss_cold")
    assert reads == [(gen_window.ROW, gen_window.WORD, gen_window.WORD),
                     (gen_window.OTHER_ROW, gen_window.OTHER_WORD, gen_window.OTHER_WORD)]
    assert window_check.bits_wrong(reads) == 0
    assert excess == pytest.approx(0.005, abs=0.002)


@pytest.mark.parametrize("count", [1, 2, 5])
def test_wrong_bits_are_counted(count):
    reads, _ = window_check.check(waves(wrong_bits=count), "ss_cold")
    assert window_check.bits_wrong(reads) == count


def test_edge_inside_a_window_fails():
    # WE of the write closes 30 ps early, inside its hold
    with pytest.raises(window_check.WindowError, match="we closes 35 ps inside"):
        window_check.check(waves(shift_ns=(("we", 0, "close"), -0.040)), "ss_cold")


def test_opening_late_fails():
    with pytest.raises(window_check.WindowError, match="d3 opens"):
        window_check.check(waves(shift_ns=(("d3", 0, "open"), 0.100)), "ss_cold")


def test_largest_excess_is_reported():
    _, excess = window_check.check(waves(shift_ns=(("a2", 2, "close"), 0.020)), "ss_cold")
    assert excess == pytest.approx(0.025, abs=0.002)
    _, excess = window_check.check(waves(shift_ns=(("cs", 1, "open"), -0.012)), "ss_cold")
    assert excess == pytest.approx(0.017, abs=0.002)


def test_other_corner_has_its_own_windows():
    reads, excess = window_check.check(waves("ff_hot"), "ff_hot")
    assert (window_check.bits_wrong(reads), round(excess, 3)) == (0, 0.005)


def run(args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", **(env or {})})


def test_script_prints_figures(tmp_path):
    path = tmp_path / "window.dat"
    write(path, waves(wrong_bits=3))
    result = run(["--corner", "ss_cold", str(path)])
    assert result.returncode == 0, result.stderr
    assert "bits_wrong = 3" in result.stdout
    # the last read, of row 10, has its three lowest bits flipped
    assert f"read of row 10: {gen_window.OTHER_WORD ^ 0x7:04X} against {gen_window.OTHER_WORD:04X}" in result.stdout
    assert "window_excess_ps = 5." in result.stdout


def test_script_fails_far_outside(tmp_path):
    path = tmp_path / "window.dat"
    write(path, waves(shift_ns=(("d0", 0, "close"), 0.080)))
    result = run(["--corner", "ss_cold", str(path)])
    assert result.returncode == 1
    assert "85 ps outside" in result.stderr
    assert "bits_wrong" not in result.stdout


def test_script_fails_at_another_corner(tmp_path):
    path = tmp_path / "window.dat"
    write(path, waves())
    result = run(["--corner", "ss_cold", str(path)], env={"SIGNOFF_CORNER": "ff_hot", "SIGNOFF_VDD": "1.98"})
    assert result.returncode == 1
    assert "ss_cold" in result.stderr and "ff_hot" in result.stderr
    result = run(["--corner", "ss_cold", str(path)], env={"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.62"})
    assert result.returncode == 1


def test_script_fails_without_data(tmp_path):
    result = run(["--corner", "ss_cold", str(tmp_path / "missing.dat")])
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_script_fails_without_a_pin(tmp_path):
    data = waves()
    del data["v(a1)"]
    path = tmp_path / "window.dat"
    write(path, data)
    result = run(["--corner", "ss_cold", str(path)])
    assert result.returncode == 1
    assert "no v(a1)" in result.stderr


def test_unknown_corner_is_refused(tmp_path):
    result = run(["--corner", "nokit_corner", str(tmp_path / "window.dat")])
    assert result.returncode != 0
