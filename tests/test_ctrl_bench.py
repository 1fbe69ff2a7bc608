import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_bench  # noqa: E402

TESTS = ["first", "second"]


def results(failed=()):
    cases = []
    for name in TESTS:
        inner = '<failure message="checks failed"/>' if name in failed else ""
        cases.append(f'<testcase name="{name}" classname="test_sram16x16">{inner}</testcase>')
    return f'<testsuites><testsuite name="all">{"".join(cases)}</testsuite></testsuites>'


def records(*counts):
    return "\n".join(json.dumps({"test": name, "checks": checks, "failures": failures})
                     for name, (checks, failures) in zip(TESTS, counts)) + "\n"


def test_failures_are_summed_over_tests():
    text = records((100, 3), (50, 4))
    assert ctrl_bench.count_failures(results(failed=TESTS), text, TESTS) == 7


def test_clean_run_counts_zero():
    assert ctrl_bench.count_failures(results(), records((100, 0), (50, 0)), TESTS) == 0


def test_failed_test_without_failed_checks_is_an_error():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.count_failures(results(failed=["second"]), records((100, 0), (50, 0)), TESTS)


def test_passed_test_with_failed_checks_is_an_error():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.count_failures(results(), records((100, 2), (50, 0)), TESTS)


def test_test_that_stopped_before_its_record_is_an_error():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.count_failures(results(failed=["second"]), records((100, 0)), TESTS)


def test_missing_test_is_an_error():
    text = results().replace('<testcase name="second" classname="test_sram16x16"></testcase>', "")
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.count_failures(text, records((100, 0), (50, 0)), TESTS)


def test_test_without_checks_is_an_error():
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.count_failures(results(), records((100, 0), (0, 0)), TESTS)


@pytest.mark.parametrize("xml, text", [
    ("<testsuites><testsuite", records((1, 0), (1, 0))),
    (results(), '{"test": "first", "checks": 1\n'),
    (results(), '{"test": "first", "checks": "many", "failures": 0}\n'),
])
def test_garbled_input_is_an_error(xml, text):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.count_failures(xml, text, TESTS)


def test_reset_log_gives_unknown_count():
    assert ctrl_bench.parse_reset_log("reset_samples = 900\nunknown_outputs = 16\n") == 16


@pytest.mark.parametrize("text", [
    "",
    "reset_samples = 900\n",
    "reset_samples = 900\nunknown_outputs = x\n",
    "reset_samples = 0\nunknown_outputs = 0\n",
    "reset_samples = 900\nunknown_outputs = 1\nunknown_outputs = 0\n",
])
def test_reset_log_without_one_clear_count_is_an_error(text):
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse_reset_log(text)
