#!/usr/bin/env python3
"""firmax_cal logic bench"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
SOURCES = [ROOT / "rtl" / "firmax_cal.sv", ROOT / "benches" / "rtl" / "firmax_cal_tb.sv"]
IMAGE = BUILD / "firmax_cal_tb.vvp"

SUMMARY = re.compile(r"^summary: (\d+) checks, (\d+) failures, (\d+) unknown outputs$")


class BenchError(Exception):
    pass


def read_summary(lines):
    """Return (checks, failures, unknown_outputs) from the bench's output."""
    summaries = [SUMMARY.match(line.strip()) for line in lines if line.startswith("summary:")]
    if len(summaries) != 1 or summaries[0] is None:
        raise BenchError(f"expected one well-formed summary line, found {len(summaries)}")
    checks, failures, unknown_outputs = (int(value) for value in summaries[0].groups())
    if checks == 0:
        raise BenchError("the bench made no checks")
    reported = sum(1 for line in lines if line.startswith("FAIL"))
    if reported != failures:
        raise BenchError(f"summary counts {failures} failures but {reported} were reported")
    return checks, failures, unknown_outputs


def run(command):
    print("running:", " ".join(str(part) for part in command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print("  " + line.rstrip(), flush=True)
        lines.append(line.rstrip("\n"))
    if process.wait() != 0:
        raise BenchError(f"{command[0]} exited with {process.returncode}")
    return lines


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        # compile
        run(["iverilog", "-g2012", "-Wall", "-s", "firmax_cal_tb", "-o", IMAGE, *SOURCES])

        # simulate
        lines = run(["vvp", "-n", IMAGE])
        checks, failures, unknown_outputs = read_summary(lines)
    except (BenchError, OSError) as error:
        print(f"rtl bench failed: {error}", file=sys.stderr)
        return 1

    print(f"checks made: {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
