"""Tests of the logic bench's model reader and summary reader"""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rtl_bench)

KNOWN = {"base": 0.9201, "step0": 0.0051, "step1": 0.0099, "step2": 0.0202, "seg1": 0.0398,
         "seg2": 0.0403, "seg3": 0.0403, "slice": 0.0026, "cmpos": 2e-9, "cmpres": 3e-9, "ksink": 0.9996,
         "kref1": 1.002, "kout": 0.01, "vcmp": 0.62, "vout0": 0.6}


def run_bench(model, build, capsys):
    """Run the bench on one model file and return its exit code and output lines."""
    code = rtl_bench.main(["--model", str(model), "--build", str(build)])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def figure(lines, name):
    values = [int(line.split("=")[1]) for line in lines if line.startswith(f"{name} = ")]
    assert len(values) == 1
    return values[0]


# model reader
def test_known_file_gives_known_values():
    print("reading", CASES / "rtl_model_known.va")
    values = rtl_bench.read_model(CASES / "rtl_model_known.va")
    assert set(values) == set(rtl_bench.PARAMETERS)
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, rel=1e-12), name


def test_project_model_has_every_parameter():
    values = rtl_bench.read_model(ROOT / "model" / "firmax.va")
    assert set(values) == set(rtl_bench.PARAMETERS)


@pytest.mark.parametrize("text, value", [
    ("0.9225", 0.9225), ("2e-9", 2e-9), ("-4E-09", -4e-9), ("10", 10.0),
    ("3n", 3e-9), ("5.1m", 5.1e-3), ("2.5u", 2.5e-6), ("1k", 1e3), ("+0.6", 0.6),
])
def test_numbers(text, value):
    assert rtl_bench.parse_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.92.01", "abc", "1e-3n", "3x", "inf", "nan", ".5", "2*3", ""])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        rtl_bench.parse_number(text)


@pytest.mark.parametrize("case, message", [
    ("rtl_model_missing.va", "no parameter seg2"),
    ("rtl_model_garbled.va", "parameter base"),
    ("rtl_model_twice.va", "slice is declared twice"),
    ("rtl_model_absent.va", "cannot read the model"),
])
def test_bad_model_files_fail(case, message):
    print("reading", CASES / case)
    with pytest.raises(rtl_bench.BenchError, match=message):
        rtl_bench.read_model(CASES / case)


def test_echo_must_match_the_values_given():
    values = {"base": 0.9225, "cmpos": -4e-9}
    rtl_bench.check_echo(["model: base 0.92249999999999999", "model: cmpos -4.0000000000000001e-09"],
                         values)
    with pytest.raises(rtl_bench.BenchError, match="cmpos"):
        rtl_bench.check_echo(["model: base 0.9225", "model: cmpos 4e-09"], values)
    with pytest.raises(rtl_bench.BenchError, match="did not report"):
        rtl_bench.check_echo(["model: base 0.9225"], values)


# whole bench
def test_values_reach_the_bench(tmp_path, capsys):
    code, lines, _ = run_bench(CASES / "rtl_model_known.va", tmp_path, capsys)
    assert code == 0
    echoed = {match.group(1): float(match.group(2))
              for match in (re.match(r"^\s+model: (\w+) (\S+)$", line) for line in lines) if match}
    assert echoed == pytest.approx(KNOWN, rel=1e-12)
    assert figure(lines, "failures") == 0
    assert figure(lines, "unknown_outputs") == 0
    assert figure(lines, "searches") > 1000


def test_wrong_step_counts_failures(tmp_path, capsys):
    code, lines, _ = run_bench(CASES / "rtl_model_wrong_step.va", tmp_path, capsys)
    assert code == 0
    assert figure(lines, "failures") > 100
    assert any("search gave" in line for line in lines if line.strip().startswith("FAIL"))


@pytest.mark.parametrize("case", ["rtl_model_missing.va", "rtl_model_garbled.va", "rtl_model_absent.va"])
def test_bad_model_fails_the_bench(tmp_path, capsys, case):
    code, lines, error = run_bench(CASES / case, tmp_path, capsys)
    assert code == 1
    assert "rtl bench failed" in error
    assert not any(line.startswith("failures") for line in lines)


def test_testbench_stops_without_a_parameter(tmp_path):
    image = tmp_path / "firmax_cal_tb.vvp"
    rtl_bench.run(["iverilog", "-g2012", "-s", "firmax_cal_tb", "-o", image, *rtl_bench.SOURCES])
    values = dict(KNOWN)
    del values["cmpres"]
    with pytest.raises(rtl_bench.BenchError, match="vvp exited"):
        rtl_bench.run(["vvp", "-n", image, *rtl_bench.plusargs(values)])


# summary reader
def test_counts_read_from_summary():
    lines = ["check 1 ok", "FAIL code 12 expected 13", "FAIL done late",
             "summary: 5295 checks, 2 failures, 1 unknown outputs, 310 searches"]
    assert rtl_bench.read_summary(lines) == (5295, 2, 1, 310)


def test_clean_run():
    assert rtl_bench.read_summary(["summary: 40 checks, 0 failures, 0 unknown outputs, 3 searches"]) \
        == (40, 0, 0, 3)


def test_failure_count_must_match_reported_lines():
    lines = ["FAIL one", "summary: 10 checks, 2 failures, 0 unknown outputs, 1 searches"]
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_summary(lines)


@pytest.mark.parametrize("lines", [
    [],
    ["summary: ten checks, 0 failures, 0 unknown outputs, 4 searches"],
    ["summary: 10 checks, 0 failures"],
    ["summary: 10 checks, 0 failures, 0 unknown outputs"],
    ["summary: 10 checks, 0 failures, 0 unknown outputs, 4 searches",
     "summary: 10 checks, 0 failures, 0 unknown outputs, 4 searches"],
    ["summary: 0 checks, 0 failures, 0 unknown outputs, 4 searches"],
    ["summary: 10 checks, 0 failures, 0 unknown outputs, 0 searches"],
])
def test_missing_garbled_or_empty_summary_fails(lines):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_summary(lines)
