#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_limits  # noqa: E402
BENCH_DIR = ROOT / "benches" / "ctrl"
CONTROLLER = ROOT / "rtl" / "sram_ctrl.sv"
MODEL = ROOT / "rtl" / "sram16x16_model.sv"
TESTS = ["random_access", "same_address", "write_then_read", "idle_cycles", "reset_release"]
# one broken limit a case, on the tt parameters with the small tables of tests/cases for the
# datasheet's tables that are not made yet
CHECK_TESTS = ["clock_high_read", "clock_high_write", "clock_low", "cycle_after_read",
               "setup_a", "hold_a", "setup_cs", "hold_cs", "setup_we", "hold_we", "setup_d", "hold_d",
               "recovery_rst_n", "removal_rst_n"]
CHECK_TABLES = [ROOT / "doc", ROOT / "tests" / "cases" / "model_limits"]
# the slow corners at 1.35 V, where the limits are longest
SLOW_POINTS = ["scripts/sram16x16_model_ss_cold_1v35.params", "scripts/sram16x16_model_sf_cold_1v35.params"]
SEED = 1


class BenchError(Exception):
    pass


def parse_reset_log(text):
    samples = re.findall(r"^reset_samples = (\d+)$", text, re.MULTILINE)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(samples) != 1 or len(unknown) != 1:
        raise BenchError("reset test printed no single unknown_outputs and reset_samples")
    if int(samples[0]) == 0:
        raise BenchError("reset test sampled no output")
    return int(unknown[0])


def count_failures(results_xml, records_text, tests=TESTS):
    try:
        root = ElementTree.fromstring(results_xml)
    except ElementTree.ParseError as error:
        raise BenchError(f"results.xml unreadable: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = failed

    records = {}
    for line in records_text.splitlines():
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            records[record["test"]] = (int(record["checks"]), int(record["failures"]))
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"garbled record: {line!r}") from None

    failures = 0
    for test in tests:
        if test not in outcome:
            raise BenchError(f"test {test} did not run")
        if test not in records:
            raise BenchError(f"test {test} stopped before its checks were counted")
        checks, failed_checks = records[test]
        if checks == 0:
            raise BenchError(f"test {test} made no check")
        if outcome[test] != (failed_checks > 0):
            raise BenchError(f"test {test} failed for a reason other than its checks")
        failures += failed_checks
    return failures


def run(command, log, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write(Path(log).read_text()[-3000:])
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def reset_test(work):
    folder = work / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(CONTROLLER), str(BENCH_DIR / "ctrl_reset_tb.sv")],
        folder / "compile.log", folder)
    run(["vvp", "-n", str(image)], folder / "reset.log", folder)
    return parse_reset_log((folder / "reset.log").read_text())


def model_test(work, params, name, module, tests):
    from cocotb_tools.runner import get_runner

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(BENCH_DIR) not in sys.path:
        sys.path.insert(0, str(BENCH_DIR))

    folder = work / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    records = folder / "records.jsonl"
    records.touch()

    runner = get_runner("icarus")
    try:
        runner.build(sources=[CONTROLLER, MODEL], hdl_toplevel="sram16x16_model", build_dir=folder,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        results = runner.test(test_module=module, hdl_toplevel="sram16x16_model", testcase=tests,
                              build_dir=folder, test_dir=folder, seed=SEED,
                              plusargs=[f"+model_params={params}"], log_file=folder / "sim.log",
                              extra_env={"CTRL_BENCH_RECORDS": str(records)})
    except (subprocess.CalledProcessError, SystemExit, RuntimeError) as error:
        raise BenchError(f"cocotb build or simulation failed: {error}") from None
    results = Path(results)
    if not results.exists():
        raise BenchError(f"cocotb wrote no results.xml for {name}")
    return count_failures(results.read_text(), records.read_text(), tests)


def check_params(work, params):
    """The tt parameters with the check tables of tests/cases standing in for missing datasheet tables."""
    path = work / "checks.params"
    try:
        path.write_text(model_limits.with_limits(params.read_text(), "tt", 27.0, CHECK_TABLES))
    except model_limits.LimitsError as error:
        raise BenchError(f"check parameters: {error}") from None
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", required=True, help="model parameter file, relative to the project root")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", "build/ctrl_bench")).resolve() / "ctrl_bench"
    params = (ROOT / arguments.params).resolve()
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        try:
            import cocotb_tools.runner  # noqa: F401
        except ImportError:
            raise BenchError("cocotb is not installed") from None
        if not params.is_file():
            raise BenchError(f"no model parameter file {params}")

        for point in SLOW_POINTS:
            if not (ROOT / point).is_file():
                raise BenchError(f"no model parameter file {point}")

        unknown = reset_test(work)
        failures = model_test(work, params, "cocotb", "test_sram16x16", TESTS)
        failures += model_test(work, check_params(work, params), "checks", "test_model_checks", CHECK_TESTS)
        for point in SLOW_POINTS:
            failures += model_test(work, ROOT / point, Path(point).stem, "test_model_checks", ["slowest_point"])
    except BenchError as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
