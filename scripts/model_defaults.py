#!/usr/bin/env python3
"""Verilog-A model defaults from a model bench run

The model bench prints the instance line of its nominal die. This script
takes that line from a run's log, writes it to model/firmax_tt.txt with the
run that made it, and sets every default of model/firmax.va to the same
value, rounded to six significant digits. Run it from the project root:

    python3 scripts/model_defaults.py LOG "RUN"

where RUN names the run, for example the commit and the command.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "firmax.va"
RECORD = ROOT / "model" / "firmax_tt.txt"

LINE = re.compile(r"^instance line: \S+ .*? firmax_va ((?:\w+=\S+ ?)+)$")
DECLARATION = re.compile(r"^(\s*\(\*type=\"instance\"\*\)\s*parameter\s+real\s+(\w+)\s*=\s*)([^\s;]+)(.*)$")
DIGITS = 6


class DefaultsError(Exception):
    pass


def instance_values(text):
    """Return the parameters of the one instance line in a model bench log."""
    found = [LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise DefaultsError(f"expected one instance line in the log, found {len(found)}")
    values = {}
    for pair in found[0].group(1).split():
        name, text_value = pair.split("=", 1)
        if name in values:
            raise DefaultsError(f"{name} appears twice in the instance line")
        try:
            values[name] = float(text_value)
        except ValueError as error:
            raise DefaultsError(f"garbled value {pair!r} in the instance line") from error
    return values


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def record_text(values, run):
    lines = [f"# Instance parameters of the nominal die at tt, from {run}.",
             "# Written by scripts/model_defaults.py, which also sets the defaults of",
             "# model/firmax.va to these values rounded to six digits."]
    lines += [f"{name} {value!r}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def read_record(text):
    """Return the name and value pairs of a record written by record_text."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise DefaultsError(f"record line {number} is not a name and a value: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise DefaultsError(f"record line {number} holds no number: {line!r}") from error
    if not values:
        raise DefaultsError("the record holds no parameters")
    return values


def set_defaults(source, values):
    """Return the model source with each named default replaced; every name must be declared once."""
    seen = set()
    lines = []
    for line in source.splitlines():
        match = DECLARATION.match(line)
        if match and match.group(2) in values:
            name = match.group(2)
            if name in seen:
                raise DefaultsError(f"{name} is declared twice in the model")
            seen.add(name)
            line = f"{match.group(1)}{rounded(values[name]):.{DIGITS}g}{match.group(4)}"
        lines.append(line)
    missing = sorted(set(values) - seen)
    if missing:
        raise DefaultsError(f"the model declares no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    log, run = Path(arguments[0]), arguments[1]
    try:
        values = instance_values(log.read_text())
        MODEL.write_text(set_defaults(MODEL.read_text(), values))
        RECORD.write_text(record_text(values, run))
    except (DefaultsError, OSError) as error:
        print(f"model_defaults: {error}", file=sys.stderr)
        return 1
    print(f"model_defaults: {len(values)} defaults set from {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
