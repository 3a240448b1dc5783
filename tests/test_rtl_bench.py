"""Tests of the logic bench's summary reader"""
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "rtl_bench", Path(__file__).resolve().parent.parent / "benches" / "rtl.py")
rtl_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rtl_bench)


def test_counts_read_from_summary():
    lines = ["check 1 ok", "FAIL code 12 expected 13", "FAIL done late",
             "summary: 5295 checks, 2 failures, 1 unknown outputs"]
    assert rtl_bench.read_summary(lines) == (5295, 2, 1)


def test_clean_run():
    assert rtl_bench.read_summary(["summary: 40 checks, 0 failures, 0 unknown outputs"]) == (40, 0, 0)


def test_failure_count_must_match_reported_lines():
    lines = ["FAIL one", "summary: 10 checks, 2 failures, 0 unknown outputs"]
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_summary(lines)


@pytest.mark.parametrize("lines", [
    [],
    ["summary: ten checks, 0 failures, 0 unknown outputs"],
    ["summary: 10 checks, 0 failures"],
    ["summary: 10 checks, 0 failures, 0 unknown outputs",
     "summary: 10 checks, 0 failures, 0 unknown outputs"],
    ["summary: 0 checks, 0 failures, 0 unknown outputs"],
])
def test_missing_garbled_or_empty_summary_fails(lines):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_summary(lines)
