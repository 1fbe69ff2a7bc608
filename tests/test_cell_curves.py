import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_curves  # noqa: E402
from cell_curves import CurveError  # noqa: E402

HEADER = " time v(wbl) v(wblb) v(xcell.q) v(xcell.qb)"


def sweep_file(path, rows=200, header=HEADER):
    time = np.linspace(0, 95e-9, rows)
    wbl = np.interp(time, [6e-9, 46e-9], [1.35, 0.0])
    lines = [header] + [f" {t:.6e} {v:.6e} 1.35 {1.35 * (v > 0.5):.6e} {1.35 * (v <= 0.5):.6e}"
                        for t, v in zip(time, wbl)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_read_in_column_order(tmp_path):
    table = cell_curves.read_sweep(sweep_file(tmp_path / "wm_sweep.dat"))
    assert table.shape == (200, 5)
    assert table[0, 1] == pytest.approx(1.35) and table[-1, 1] == pytest.approx(0.0)


@pytest.mark.parametrize("header", [" time v(wblb) v(wbl) v(xcell.q) v(xcell.qb)", " v(wbl) v(wblb) v(xcell.q) v(xcell.qb)"])
def test_wrong_header_fails(tmp_path, header):
    with pytest.raises(CurveError):
        cell_curves.read_sweep(sweep_file(tmp_path / "wm_sweep.dat", header=header))


def test_short_or_missing_sweep_fails(tmp_path):
    with pytest.raises(CurveError):
        cell_curves.read_sweep(sweep_file(tmp_path / "wm_sweep.dat", rows=20))
    with pytest.raises(CurveError):
        cell_curves.read_sweep(tmp_path / "none.dat")


def test_garbled_sweep_fails(tmp_path):
    path = sweep_file(tmp_path / "wm_sweep.dat")
    path.write_text(path.read_text().replace("1.35", "1.3.5", 1))
    with pytest.raises(CurveError):
        cell_curves.read_sweep(path)


def test_two_runs_of_a_bench_fail(tmp_path):
    for name in ("tt_vdd_1.35", "tt_vdd_1.8"):
        (tmp_path / "wm" / name).mkdir(parents=True)
    with pytest.raises(CurveError):
        cell_curves.only_run(tmp_path, "wm")


def test_missing_butterfly_fails_the_command(tmp_path):
    (tmp_path / "snm" / "tt_vdd_1.35").mkdir(parents=True)
    sweep_file((tmp_path / "wm" / "tt_vdd_1.35").mkdir(parents=True) or tmp_path / "wm" / "tt_vdd_1.35" / "wm_sweep.dat")
    run = subprocess.run([sys.executable, str(ROOT / "scripts/cell_curves.py"), str(tmp_path),
                          str(tmp_path / "b.csv"), str(tmp_path / "w.csv"), "--target", "cell-curves"],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert not (tmp_path / "b.csv").exists()
