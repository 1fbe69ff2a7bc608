import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
import model_limits  # noqa: E402

PARAMS = {"t_clk_rwl_ns": 1.5, "c_rrbl_ff": 200.0, "v_trip_replica_v": 0.6, "i_replica_ua": 150.0,
          "t_sae_ns": 0.3, "t_latch_out_ns": 0.35, "t_rdone_reset_ns": 0.8, "t_clk_wwl_ns": 2.1,
          "t_read_end_ns": 0.5, "vdd_v": 1.8}


def decoder_figures(read1=1.1, read2=1.3, end1=0.4, end2=0.5):
    return {"t_clk_rwl_read1_ns": read1, "t_clk_rwl_read2_ns": read2, "t_clk_wwl_ns": 2.1,
            "t_read_end_read1_ns": end1, "t_read_end_read2_ns": end2}


def column_figures(**changes):
    figures = {"c_rrbl_ff": 200.0}
    for read in (1, 2):
        figures.update({f"v_trip_read{read}_v": 0.6, f"i_replica_read{read}_ua": 150.0,
                        f"t_rrbl_read{read}_ns": 1.6, f"t_sae_read{read}_ns": 0.3,
                        f"t_latch_out_read{read}_ns": 0.35, f"t_rdone_reset_read{read}_ns": 0.8})
    figures.update(changes)
    return figures


def log(figures):
    return "Circuit: model block\nDoing analysis at TEMP = 27\n" + "".join(
        f"{name} = {value}\n" for name, value in figures.items()) + "Note: Simulation executed\n"


# access equation

def test_access_known_answer():
    # 200 fF over 1.2 V at 150 uA is 1.6 ns
    assert model_fit.access_ns(PARAMS) == pytest.approx(1.5 + 1.6 + 0.3 + 0.35, abs=1e-9)


def test_access_follows_current_and_swing():
    assert model_fit.access_ns(dict(PARAMS, i_replica_ua=75.0)) == pytest.approx(3.75 + 1.6, abs=1e-9)
    assert model_fit.access_ns(dict(PARAMS, v_trip_replica_v=1.2)) == pytest.approx(3.75 - 0.8, abs=1e-9)


def test_error_is_a_magnitude_in_percent():
    assert model_fit.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model_fit.error_pct(3.0, 2.5) == pytest.approx(20.0)
    assert model_fit.error_pct(2.5, 2.5) == 0.0


def test_error_needs_positive_times():
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(2.0, 0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(-1.0, 2.0)


# fit

def test_fit_takes_the_slower_read_in_either_order():
    for read1, read2 in [(1.1, 1.3), (1.3, 1.1)]:
        params = model_fit.fit(decoder_figures(read1, read2),
                               column_figures(t_latch_out_read1_ns=read1 / 2, t_latch_out_read2_ns=read2 / 2,
                                              t_sae_read1_ns=read2 / 4, t_sae_read2_ns=read1 / 4), 1.8)
        assert params["t_clk_rwl_ns"] == pytest.approx(1.3)
        assert params["t_latch_out_ns"] == pytest.approx(0.65)
        assert params["t_sae_ns"] == pytest.approx(0.325)


def test_fit_takes_the_later_read_end_in_either_order():
    for end1, end2 in [(0.4, 0.9), (0.9, 0.4)]:
        params = model_fit.fit(decoder_figures(end1=end1, end2=end2), column_figures(), 1.8)
        assert params["t_read_end_ns"] == pytest.approx(0.9)
        assert params["t_clk_wwl_ns"] == pytest.approx(2.1)


def test_fit_averages_replica_current_and_trip():
    params = model_fit.fit(decoder_figures(), column_figures(i_replica_read1_ua=100.0, i_replica_read2_ua=200.0,
                                                             v_trip_read1_v=0.5, v_trip_read2_v=0.7), 1.8)
    assert params["i_replica_ua"] == pytest.approx(150.0)
    assert params["v_trip_replica_v"] == pytest.approx(0.6)
    assert params["c_rrbl_ff"] == pytest.approx(200.0)
    assert params["vdd_v"] == 1.8
    assert model_fit.access_ns(params) == pytest.approx(1.3 + 1.6 + 0.3 + 0.35, abs=1e-9)


def test_fit_refuses_a_trip_above_the_supply():
    with pytest.raises(model_fit.FitError):
        model_fit.fit(decoder_figures(), column_figures(v_trip_read1_v=1.9, v_trip_read2_v=1.9), 1.8)


def test_fit_refuses_a_negative_delay():
    with pytest.raises(model_fit.FitError):
        model_fit.fit(decoder_figures(-1.0, -0.5), column_figures(), 1.8)


# simulator output

def test_read_figures():
    figures = model_fit.read_figures(log(column_figures()), model_fit.COLUMN_FIGURES)
    assert figures == column_figures()


def test_read_figures_missing_name():
    figures = column_figures()
    del figures["c_rrbl_ff"]
    with pytest.raises(model_fit.FitError, match="c_rrbl_ff"):
        model_fit.read_figures(log(figures), model_fit.COLUMN_FIGURES)


def test_read_figures_empty_output():
    with pytest.raises(model_fit.FitError):
        model_fit.read_figures("", model_fit.DECODER_FIGURES)


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", "0.5ns", ""])
def test_read_figures_garbled_value(value):
    text = log(decoder_figures()).replace("t_clk_rwl_read2_ns = 1.3", f"t_clk_rwl_read2_ns = {value}")
    with pytest.raises(model_fit.FitError):
        model_fit.read_figures(text, model_fit.DECODER_FIGURES)


def test_read_figures_printed_twice():
    with pytest.raises(model_fit.FitError, match="twice"):
        model_fit.read_figures(log(decoder_figures()) + "t_clk_rwl_read1_ns = 1.2\n", model_fit.DECODER_FIGURES)


def test_read_figures_simulator_error():
    text = log(decoder_figures()) + "Error: measure  rwl1  : out of interval\n"
    with pytest.raises(model_fit.FitError, match="out of interval"):
        model_fit.read_figures(text, model_fit.DECODER_FIGURES)


# extracted wire capacitance

NETLIST = """* extraction
.subckt other rrbl vss
C1 rrbl vss 1p
.ends
.subckt sram_array rrbl rbl0 vss
Cw1 rrbl vss 2f
Cw2 net_4 rrbl 3.5e-15
cw3 RRBL rbl0 0.5fF
Cw4 rbl0 vss 7f
X1 rrbl vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sram_array
"""


def test_wire_capacitance_sums_the_net_in_its_subcircuit():
    assert model_fit.wire_capacitance_ff(NETLIST, "sram_array", "rrbl") == pytest.approx(6.0)
    assert model_fit.wire_capacitance_ff(NETLIST, "sram_array", "rbl0") == pytest.approx(7.5)


def test_wire_capacitance_missing_subcircuit_or_net():
    with pytest.raises(model_fit.FitError):
        model_fit.wire_capacitance_ff(NETLIST, "sram_macro", "rrbl")
    with pytest.raises(model_fit.FitError):
        model_fit.wire_capacitance_ff(NETLIST, "sram_array", "rwlr")


def test_wire_capacitance_garbled_value():
    with pytest.raises(model_fit.FitError):
        model_fit.wire_capacitance_ff(NETLIST.replace("2f", "2x.f"), "sram_array", "rrbl")


# parameter file

def test_parameter_file_lists_every_parameter(tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_params(path, PARAMS, "a test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by scripts/model_fit.py")
    assert {line.split()[0]: float(line.split()[1]) for line in lines[1:]} == PARAMS


def test_command_fails_on_a_missing_log(tmp_path):
    decoder = tmp_path / "decoder.log"
    decoder.write_text(log(decoder_figures()))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_fit.py"), str(decoder),
                             str(tmp_path / "column.log"), "--vdd", "1.8", "--out", str(tmp_path / "out.params")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.params").exists()


def test_command_writes_the_fit(tmp_path):
    (tmp_path / "decoder.log").write_text(log(decoder_figures()))
    (tmp_path / "column.log").write_text(log(column_figures()))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_fit.py"), str(tmp_path / "decoder.log"),
                             str(tmp_path / "column.log"), "--vdd", "1.8", "--out", str(tmp_path / "out.params")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "3.5500 ns" in result.stdout


# the model in Icarus reads the file that the fit writes

def run_model(tmp_path, params_text, limits=True):
    if limits:
        params_text = model_limits.with_limits(params_text, "tt", 27)
    (tmp_path / "model.params").write_text(params_text)
    (tmp_path / "model_read.sv").write_text(model_bench.model_testbench())
    subprocess.run(["iverilog", "-g2012", "-o", "model_read.vvp", "model_read.sv",
                    str(ROOT / "rtl" / "sram16x16_model.sv"), str(ROOT / "rtl" / "sram_ctrl.sv")],
                   cwd=tmp_path, check=True)
    return subprocess.run(["vvp", "-n", "model_read.vvp", "+model_params=model.params"], cwd=tmp_path,
                          capture_output=True, text=True)


def test_model_reads_at_the_equation(tmp_path):
    model_fit.write_params(tmp_path / "fit.params", PARAMS, "a test")
    result = run_model(tmp_path, (tmp_path / "fit.params").read_text())
    assert result.returncode == 0, result.stdout
    reads = model_fit.read_figures(result.stdout, ["t_access_read1_ns", "t_access_read2_ns"])
    assert reads["t_access_read1_ns"] == pytest.approx(3.75, abs=0.002)
    assert reads["t_access_read2_ns"] == pytest.approx(3.75, abs=0.002)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("c_rrbl_ff 200", "c_rrbl_ff 200 fF"),
    lambda text: text.replace("c_rrbl_ff 200", "c_rrbl_ff two_hundred"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("i_replica_ua")),
    lambda text: text + "c_rwl_ff 40\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("t_hold_d_ns")),
    lambda text: re.sub(r"t_clock_high_write_ns \S+", "t_clock_high_write_ns 0", text),
    lambda text: text + "t_clock_low_ns -1\n",
])
def test_model_stops_on_a_bad_parameter_file(tmp_path, change):
    model_fit.write_params(tmp_path / "fit.params", PARAMS, "a test")
    text = model_limits.with_limits((tmp_path / "fit.params").read_text(), "tt", 27)
    result = run_model(tmp_path, change(text), limits=False)
    assert result.returncode != 0
    assert "t_access_read" not in result.stdout


def test_model_stops_without_a_parameter_file(tmp_path):
    (tmp_path / "model_read.sv").write_text(model_bench.model_testbench())
    subprocess.run(["iverilog", "-g2012", "-o", "model_read.vvp", "model_read.sv",
                    str(ROOT / "rtl" / "sram16x16_model.sv"), str(ROOT / "rtl" / "sram_ctrl.sv")],
                   cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "model_read.vvp", "+model_params=absent.params"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("name", ["sram16x16_model_ss_cold_1v35.params", "sram16x16_model_sf_cold_1v35.params",
                                  "sram16x16_model_tt.params"])
def test_model_bench_stimulus_meets_the_limits(tmp_path, name):
    # the slow corners at 1.35 V hold the longest limits of the datasheet
    result = run_model(tmp_path, (ROOT / "scripts" / name).read_text(), limits=False)
    assert result.returncode == 0, result.stdout
    assert "violated" not in result.stdout
    model_fit.read_figures(result.stdout, ["t_access_read1_ns", "t_access_read2_ns"])
