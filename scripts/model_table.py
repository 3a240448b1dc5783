#!/usr/bin/env python3
"""Model parameters at the five corners

Usage: python3 scripts/model_table.py RUN_FOLDER

Reads the model bench's log at each corner under RUN_FOLDER/spec/model/ (a
folder that `signoff run` or `signoff sim` wrote) and prints, as a Markdown
table, the main parameters that the block runs gave and their spread over the
bench's mismatch samples. The datasheet carries its output.
"""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_lowvdd", "ss_cold_lowrc"]
LINE = re.compile(r"^model: (block parameter|mismatch spread of) (\w+) = (\S+)")

# (label, parameter, "block" or "spread", scale, digits)
ROWS = [
    ("Core gain, sum over winning input", "gain", "block", 1, 4),
    ("Core gain spread, one sigma (%)", "gain", "spread", 100, 2),
    ("Transition offset (nA)", "transition", "block", 1e9, 1),
    ("Transition spread, one sigma (nA)", "transition", "spread", 1e9, 1),
    ("DAC base (of the sum current)", "base", "block", 1, 4),
    ("DAC LSB, bit 0 (%)", "step0", "block", 100, 3),
    ("DAC segment 2 over 8 bit-0 steps", None, "ratio", 1, 3),
    ("Half-LSB slice (%)", "slice", "block", 100, 3),
    ("Site 1 reference copy", "kref1", "block", 1, 4),
    ("icmp sink copy", "ksink", "block", 1, 4),
    ("Calibration comparator offset (nA)", "cmpos", "block", 1e9, 2),
    ("Calibration comparator input (V)", "vcmp", "block", 1, 3),
    ("Cell input voltage at 10 uA (V)", "vsite", "block", 1, 3),
]


class TableError(Exception):
    pass


def read_log(path):
    """Return the block parameters and spreads printed in one model bench log."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    block, spread = {}, {}
    for line in lines:
        match = LINE.match(line)
        if match:
            target = block if match.group(1) == "block parameter" else spread
            try:
                target[match.group(2)] = float(match.group(3))
            except ValueError as error:
                raise TableError(f"{path}: garbled line {line!r}") from error
    if not block or not spread:
        raise TableError(f"{path} holds no block parameters or spreads")
    return block, spread


def cell(block, spread, parameter, kind, scale, digits):
    if kind == "ratio":
        return f"{block['seg2'] / (8 * block['step0']):.{digits}f}"
    source = block if kind == "block" else spread
    if parameter not in source:
        raise TableError(f"the log has no {kind} value of {parameter}")
    return f"{source[parameter] * scale:.{digits}f}"


def table(folder):
    logs = {}
    for corner in CORNERS:
        logs[corner] = read_log(folder / "spec" / "model" / corner / "command.log")
    lines = ["| Parameter | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for label, parameter, kind, scale, digits in ROWS:
        cells = [cell(*logs[corner], parameter, kind, scale, digits) for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(Path(sys.argv[1])))
    except TableError as error:
        print(f"model_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
