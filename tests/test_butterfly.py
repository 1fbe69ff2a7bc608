import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import butterfly  # noqa: E402

VDD = 1.8
STEP = 0.002


def inverter(sweep, trip, width=0.004):
    """An inverter that falls from VDD to 0 over width volts centred on its trip point."""
    return VDD * np.clip(0.5 - (sweep - trip) / width, 0.0, 1.0)


def curves(trip_q, trip_qb):
    sweep = np.arange(0.0, VDD + STEP / 2, STEP)
    return sweep, inverter(sweep, trip_q), inverter(sweep, trip_qb)


def write(path, sweep, out_q, out_qb):
    rows = ["v-sweep v(q) v(qb)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(sweep, out_q, out_qb)]
    path.write_text("\n".join(rows) + "\n")


def test_symmetric_cell_has_half_the_supply():
    assert butterfly.noise_margin(*curves(0.9, 0.9)) == pytest.approx(0.9, abs=0.01)


def test_margin_follows_the_trip_points():
    # lobes of min(0.6, 1.8 - 1.0) and min(1.8 - 0.6, 1.0)
    assert butterfly.noise_margin(*curves(0.6, 1.0)) == pytest.approx(0.6, abs=0.01)
    assert butterfly.noise_margin(*curves(0.45, 0.45)) == pytest.approx(0.45, abs=0.01)


@pytest.mark.parametrize("trips", [(0.7, 0.9), (0.9, 0.7)])
def test_smaller_lobe_is_picked_in_either_order(trips):
    small, large = butterfly.lobes(*curves(*trips))
    assert sorted([small, large]) == pytest.approx([0.7, 0.9], abs=0.01)
    assert butterfly.noise_margin(*curves(*trips)) == pytest.approx(0.7, abs=0.01)


def test_curve_that_does_not_invert_fails():
    sweep, out_q, out_qb = curves(0.9, 0.9)
    with pytest.raises(butterfly.BadCurve):
        butterfly.noise_margin(sweep, np.full_like(sweep, VDD), out_qb)


def test_file_round_trip_and_command(tmp_path):
    for name in butterfly.FIGURES.values():
        write(tmp_path / name, *curves(0.7, 0.9))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/butterfly.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == set(butterfly.FIGURES)
    assert float(figures["read_snm_mv"]) == pytest.approx(700, abs=10)


def test_missing_file_fails(tmp_path):
    write(tmp_path / "snm_hold.dat", *curves(0.9, 0.9))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/butterfly.py")], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "snm_read.dat"
    write(path, *curves(0.9, 0.9))
    text = path.read_text().splitlines()
    text[10] = "1.0e-02 nan? 3"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(butterfly.BadCurve):
        butterfly.read_curves(path)


def test_short_file_fails(tmp_path):
    path = tmp_path / "snm_read.dat"
    write(path, *(column[:5] for column in curves(0.9, 0.9)))
    with pytest.raises(butterfly.BadCurve):
        butterfly.read_curves(path)
