import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import access_table  # noqa: E402


def run_folder(spec, corner, vdd, text):
    folder = spec / "march_typical" / f"{corner}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_table_holds_each_run(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "ss_cold", "1.62", "bits_ok = 512\nt_access_ns = 3.8475\npre_lead_ps = -15.8\n")
    run_folder(spec, "ff_hot", "1.35", "bits_ok = 511\nt_access_ns = 3.58\n")
    out = tmp_path / "access.csv"
    run = subprocess.run([sys.executable, str(ROOT / "scripts/access_table.py"), str(spec), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated")
    assert lines[2:] == ["ff_hot,1.35,511,3.5800", "ss_cold,1.62,512,3.8475"]


def test_run_without_access_time_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "tt", "1.8", "bits_ok = 512\n")
    with pytest.raises(access_table.TableError):
        access_table.collect(spec)


def test_garbled_log_fails(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "tt", "1.8", "bits_ok = 512\nt_access_ns = 2.3\nmarch_check: no v(clk)\n")
    with pytest.raises(access_table.TableError):
        access_table.collect(spec)


def test_no_runs_fails(tmp_path):
    with pytest.raises(access_table.TableError):
        access_table.collect(tmp_path)
