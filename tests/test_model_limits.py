import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_limits  # noqa: E402

KNOWN = ROOT / "tests" / "cases" / "model_limits_known"
FIT = "# fit\nt_clk_rwl_ns 1.0\nvdd_v {vdd}\n"


def test_table_supply_is_taken_as_it_stands():
    values, source = model_limits.limits("tt", 27, 1.98, [KNOWN])
    assert values["t_setup_a_ns"] == pytest.approx(0.20)
    assert values["t_clock_high_write_ns"] == pytest.approx(1.4)
    assert values["t_clock_low_ns"] == pytest.approx(0.6)
    assert "t_clock_high_read_ns" not in values
    assert "1.98 V" in source


def test_between_supplies_each_figure_takes_the_larger_neighbour():
    values, source = model_limits.limits("tt", 27, 1.8, [KNOWN])
    assert values["t_setup_a_ns"] == pytest.approx(0.30)
    assert values["t_hold_a_ns"] == pytest.approx(-0.02)
    assert values["t_hold_cs_ns"] == pytest.approx(-0.03)
    assert values["t_recovery_rst_n_ns"] == pytest.approx(-0.15)
    assert values["t_removal_rst_n_ns"] == pytest.approx(0.32)
    assert "the larger of 1.62 V and 1.98 V" in source


def test_worst_sample_is_taken():
    values, _ = model_limits.limits("tt", 27, 1.62, [KNOWN])
    assert values["t_clock_low_ns"] == pytest.approx(1.1)


def test_first_folder_holding_a_table_wins(tmp_path):
    (tmp_path / "clock_low.csv").write_text("corner,temp_c,vdd_v,sample,clock_low_min_ns\ntt,27,1.62,0,3.0\n"
                                            "tt,27,1.98,0,3.0\n")
    values, _ = model_limits.limits("tt", 27, 1.62, [tmp_path, KNOWN])
    assert values["t_clock_low_ns"] == pytest.approx(3.0)
    assert values["t_setup_a_ns"] == pytest.approx(0.30)


def test_limits_replace_old_ones_in_the_parameter_file():
    once = model_limits.with_limits(FIT.format(vdd=1.62), "tt", 27, [KNOWN])
    twice = model_limits.with_limits(once.replace("t_setup_a_ns 0.3", "t_setup_a_ns 9"), "tt", 27, [KNOWN])
    assert once == twice
    assert once.startswith(FIT.format(vdd=1.62))
    assert once.count("t_setup_a_ns") == 1


@pytest.mark.parametrize("corner, temp, vdd", [("ff_hot", 125, 1.62), ("tt", -40, 1.62), ("tt", 27, 1.3),
                                              ("tt", 27, 2.0), ("ss_cold", -40, 1.62)])
def test_point_outside_the_tables_fails(corner, temp, vdd):
    with pytest.raises(model_limits.LimitsError):
        model_limits.limits(corner, temp, vdd, [KNOWN])


def test_missing_column_fails(tmp_path):
    for name in ("timing.csv", "clock_high.csv"):
        shutil.copy(KNOWN / name, tmp_path)
    text = (tmp_path / "timing.csv").read_text().replace("hold_d_ns", "hold_dq_ns")
    (tmp_path / "timing.csv").write_text(text)
    with pytest.raises(model_limits.LimitsError, match="hold_d_ns"):
        model_limits.limits("tt", 27, 1.62, [tmp_path])


def test_missing_required_table_fails(tmp_path):
    shutil.copy(KNOWN / "timing.csv", tmp_path)
    with pytest.raises(model_limits.LimitsError, match="clock_high.csv"):
        model_limits.limits("tt", 27, 1.62, [tmp_path])


def test_unreadable_row_fails(tmp_path):
    for name in ("timing.csv", "clock_high.csv"):
        shutil.copy(KNOWN / name, tmp_path)
    (tmp_path / "clock_high.csv").write_text((KNOWN / "clock_high.csv").read_text().replace("5.4", "n/a"))
    with pytest.raises(model_limits.LimitsError):
        model_limits.limits("ss_cold", -40, 1.35, [tmp_path])


def test_parameter_file_without_supply_fails():
    with pytest.raises(model_limits.LimitsError):
        model_limits.with_limits("t_clk_rwl_ns 1.0\n", "tt", 27, [KNOWN])


@pytest.mark.parametrize("name, corner, temp", [("sram16x16_model_tt.params", "tt", 27),
                                                ("sram16x16_model_ss_cold_1v35.params", "ss_cold", -40),
                                                ("sram16x16_model_sf_cold_1v35.params", "sf_cold", -40)])
def test_committed_parameter_files_carry_the_tables_of_now(name, corner, temp):
    # make model-limits rewrites them when a table changes
    text = (ROOT / "scripts" / name).read_text()
    assert model_limits.with_limits(text, corner, temp) == text
