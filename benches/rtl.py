#!/usr/bin/env python3
"""firmax_cal logic bench"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
MODEL = ROOT / "model" / "firmax.va"
SOURCES = [ROOT / "rtl" / "firmax_cal.sv", ROOT / "benches" / "rtl" / "firmax_cal_tb.sv"]

# Parameters of the model's calibration path that the testbench takes
PARAMETERS = ("base", "step0", "step1", "step2", "seg1", "seg2", "seg3", "slice",
              "cmpos", "cmpres", "ksink", "kref1", "kout", "vcmp", "vout0")

SUMMARY = re.compile(r"^summary: (\d+) checks, (\d+) failures, (\d+) unknown outputs, (\d+) searches$")
ECHO = re.compile(r"^model: (\w+) (\S+)$")

DECLARATION = re.compile(r"\bparameter\s+real\s+(\w+)\b(.*)$")
ASSIGNMENT = re.compile(r"^\s*=\s*([^\s;]+)\s*(?:(?:from|exclude)\b[^;]*)?;\s*$")
NUMBER = re.compile(r"^([+-]?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?)([TGMKkmunpfa]?)$")
SCALE = {"": 1.0, "T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    pass


def parse_number(text):
    """Return the value of a Verilog-A real literal, with an optional scale factor."""
    match = NUMBER.match(text)
    if match is None or ("e" in match.group(1).lower() and match.group(2)):
        raise ValueError(f"not a real number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_model(path, names=PARAMETERS):
    """Return the default values of the named real parameters of a Verilog-A file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the model: {error}") from error

    # drop comments, keeping the line numbers
    text = re.sub(r"/\*.*?\*/", lambda block: "\n" * block.group().count("\n"), text, flags=re.DOTALL)

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        declaration = DECLARATION.search(line.split("//", 1)[0])
        if declaration is None or declaration.group(1) not in names:
            continue
        name = declaration.group(1)
        if name in values:
            raise BenchError(f"{path}:{number}: parameter {name} is declared twice")
        assignment = ASSIGNMENT.match(declaration.group(2))
        if assignment is None:
            raise BenchError(f"{path}:{number}: cannot read the default of {name}")
        try:
            values[name] = parse_number(assignment.group(1))
        except ValueError as error:
            raise BenchError(f"{path}:{number}: parameter {name}: {error}") from error

    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} has no parameter {', '.join(missing)}")
    return values


def plusargs(values):
    return [f"+{name}={value!r}" for name, value in values.items()]


def check_echo(lines, values):
    """Check that the testbench received every value that it was given."""
    received = {}
    for line in lines:
        match = ECHO.match(line.strip())
        if match:
            received[match.group(1)] = float(match.group(2))
    for name, value in values.items():
        if name not in received:
            raise BenchError(f"the testbench did not report model parameter {name}")
        if not math.isclose(received[name], value, rel_tol=1e-12, abs_tol=1e-30):
            raise BenchError(f"the testbench read {name} = {received[name]!r}, given {value!r}")


def read_summary(lines):
    """Return (checks, failures, unknown_outputs, searches) from the bench's output."""
    summaries = [SUMMARY.match(line.strip()) for line in lines if line.startswith("summary:")]
    if len(summaries) != 1 or summaries[0] is None:
        raise BenchError(f"expected one well-formed summary line, found {len(summaries)}")
    checks, failures, unknown_outputs, searches = (int(value) for value in summaries[0].groups())
    if checks == 0:
        raise BenchError("the bench made no checks")
    if searches == 0:
        raise BenchError("the bench ran no search")
    reported = sum(1 for line in lines if line.startswith("FAIL"))
    if reported != failures:
        raise BenchError(f"summary counts {failures} failures but {reported} were reported")
    return checks, failures, unknown_outputs, searches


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="firmax_cal in Icarus around a model of the analog")
    parser.add_argument("--model", type=Path, default=MODEL,
                        help="Verilog-A file whose parameter defaults describe the analog")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for the compiled testbench")
    options = parser.parse_args(argv)
    image = options.build / "firmax_cal_tb.vvp"

    try:
        # read the calibration path
        values = read_model(options.model)
        print(f"model of the analog from {options.model}:", flush=True)
        for name, value in values.items():
            print(f"  {name}: {value!r}", flush=True)

        # compile
        options.build.mkdir(parents=True, exist_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-s", "firmax_cal_tb", "-o", image, *SOURCES])

        # simulate
        lines = run(["vvp", "-n", image, *plusargs(values)])
        check_echo(lines, values)
        checks, failures, unknown_outputs, searches = read_summary(lines)
    except (BenchError, OSError) as error:
        print(f"rtl bench failed: {error}", file=sys.stderr)
        return 1

    print(f"checks made: {checks}")
    print(f"searches = {searches}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
