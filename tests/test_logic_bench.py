import re
import shutil
from pathlib import Path

import pytest

from medra import logic_bench
from medra.logic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent

PASS_AND_MISS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="first" classname="cases" time="1.0" sim_time_ns="10" ratio_time="10"/>
    <testcase name="second" classname="cases" time="1.0" sim_time_ns="10" ratio_time="10">
      <failure message="Test failed with RANDOM_SEED=1">AssertionError: band 7</failure>
    </testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text, name="results.xml"):
    path = tmp_path / name
    path.write_text(text)
    return path


# results of the cocotb bench

def test_pass_and_miss_in_the_bench_order(tmp_path):
    results = logic_bench.read_results(write(tmp_path, PASS_AND_MISS), ["second", "first"])
    assert [(name, passed) for name, passed, _ in results] == [("second", False), ("first", True)]
    assert "RANDOM_SEED" in results[0][2]


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.read_results(tmp_path / "results.xml", ["first"])


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite>", "not xml at all", PASS_AND_MISS[:200]])
def test_garbled_results_fail(tmp_path, text):
    with pytest.raises(BenchError):
        logic_bench.read_results(write(tmp_path, text), ["first", "second"])


def test_a_case_without_result_fails(tmp_path):
    with pytest.raises(BenchError, match="third"):
        logic_bench.read_results(write(tmp_path, PASS_AND_MISS), ["first", "second", "third"])


def test_a_case_the_bench_does_not_hold_fails(tmp_path):
    with pytest.raises(BenchError, match="second"):
        logic_bench.read_results(write(tmp_path, PASS_AND_MISS), ["first"])


def test_a_skipped_case_is_a_miss(tmp_path):
    text = PASS_AND_MISS.replace('ratio_time="10"/>', 'ratio_time="10"><skipped/></testcase>', 1)
    results = logic_bench.read_results(write(tmp_path, text), ["first", "second"])
    assert results[0] == ("first", False, "skipped")


def test_a_case_twice_fails(tmp_path):
    text = PASS_AND_MISS.replace("</testsuite>", '<testcase name="first" classname="cases"/></testsuite>')
    with pytest.raises(BenchError, match="twice"):
        logic_bench.read_results(write(tmp_path, text), ["first", "second"])


# the bench's own list of cases

def test_case_names_of_the_bench():
    names = logic_bench.case_names()
    assert names[0] == "start_up_lock"
    assert {"gain_out_of_range", "search_beyond_top_band", "single_slip", "slipping_loop"} <= set(names)
    assert len(names) == len(set(names)) >= 6


def test_a_bench_without_cases_fails(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.case_names(write(tmp_path, "import cocotb\n\nasync def helper(dut):\n    pass\n", "cases.py"))
    with pytest.raises(BenchError):
        logic_bench.case_names(tmp_path / "missing.py")


# reset test

@pytest.mark.parametrize("text, count", [("unknown_outputs = 0\n", 0), ("a line\nunknown_outputs = 3\n", 3)])
def test_unknown_outputs_read(text, count):
    assert logic_bench.unknown_outputs(text) == count


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n",
                                  "unknown_outputs: 0\n"])
def test_unknown_outputs_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.unknown_outputs(text)


def test_reset_test_of_the_logic(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


def test_reset_test_finds_an_output_left_unreset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    top = rtl / "medra_logic.sv"
    text = top.read_text()
    line = re.compile(r"^ +icp +<= '0;\n", re.MULTILINE)
    assert len(line.findall(text)) == 1
    top.write_text(line.sub("", text))
    assert logic_bench.reset_test(tmp_path, rtl) == 1


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) != 0
