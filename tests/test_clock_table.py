import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import clock_table  # noqa: E402
import patterns as pat  # noqa: E402
from test_march_check import ramp, with_sequence, write_file  # noqa: E402


def with_rdone(waves, rise_ns=1.9, fall_ns=3.4, late=None):
    """rdone pulses of every read; late maps a read index to another fall time in ns."""
    time = waves["time"]
    rdone = np.zeros_like(time)
    reads = 0
    for index, (kind, _, _) in enumerate(pat.march()):
        if kind != "read":
            continue
        start = pat.cycle_start_ns(index)
        fall = start + (late or {}).get(reads, fall_ns)
        rdone += ramp(time, start + rise_ns, True) * (time < fall * 1e-9) + ramp(time, fall, False) * (time >= fall * 1e-9)
        reads += 1
    waves["v(xsram.rdone)"] = rdone
    return waves


def test_times_have_their_known_values():
    sae, recovery = clock_table.read_times(with_rdone(with_sequence(pat.march())), pat.march())
    # 0.2 ns ramps cross half supply 0.1 ns after they start
    assert sae * 1e9 == pytest.approx(2.1, abs=0.02)
    assert recovery * 1e9 == pytest.approx(3.5, abs=0.02)


@pytest.mark.parametrize("reads", [(2, 20), (20, 2)])
def test_latest_read_is_kept(reads):
    worse, milder = reads
    waves = with_rdone(with_sequence(pat.march(), {(worse, "sae_up"): 4.0, (worse, "sae_down"): 4.5,
                                                                  (milder, "sae_up"): 3.0, (milder, "sae_down"): 3.5}),
                       late={worse: 12.0, milder: 8.0})
    sae, recovery = clock_table.read_times(waves, pat.march())
    assert sae * 1e9 == pytest.approx(4.1, abs=0.02)
    assert recovery * 1e9 == pytest.approx(12.1, abs=0.02)


def test_rdone_that_never_falls_fails():
    waves = with_rdone(with_sequence(pat.march()), late={5: 30.0})
    with pytest.raises(clock_table.ClockError):
        clock_table.read_times(waves, pat.march())


def test_collect_writes_each_run_and_fails_on_garbled_data(tmp_path):
    folder = tmp_path / "spec" / "march_typical" / "ss_cold_vdd_1.35"
    folder.mkdir(parents=True)
    write_file(folder / "march.dat", with_rdone(with_sequence(pat.march())))
    rows = clock_table.collect(tmp_path / "spec")
    assert [(corner, vdd) for corner, vdd, _, _ in rows] == [("ss_cold", 1.35)]
    (folder / "march.dat").write_text("time v(clk)\n0 0\n1e-9 oops\n")
    with pytest.raises(clock_table.ClockError):
        clock_table.collect(tmp_path / "spec")


def test_no_runs_fails(tmp_path):
    with pytest.raises(clock_table.ClockError):
        clock_table.collect(tmp_path)
