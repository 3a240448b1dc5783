#!/usr/bin/env python3
"""firmax loop bench"""

import re
import sys
from pathlib import Path

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "scripts"))

import post  # noqa: E402
import command_bench  # noqa: E402
from command_bench import BenchError, includes, run_ngspice  # noqa: E402

DECK = ROOT / "benches" / "loop.sp"
CURRENTS = ["1u", "5u", "10u", "20u"]
GATED = "5u,10u,20u"

def progress(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def subcircuit(text, name):
    """Return the lines of one .subckt block, its header first."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


def open_core(block):
    """Copy wta_core with the cells' side of the sum node renamed sumc.

    In the schematic the cells are wta_cell instances, and in the extraction
    they are the switch transistors, the only NMOS devices on sum. Both nets
    become ports, so that the deck can open the loop between them.
    """
    header, body = block[0], block[1:]
    if any(line.lstrip().startswith("+") for line in body):
        raise BenchError("wta_core has continuation lines, which this bench does not read")
    opened, lines = 0, []
    for line in body:
        fields = line.split()
        is_cell = len(fields) > 1 and fields[0][:1].upper() == "X" and fields[-1] == "wta_cell"
        is_switch = (len(fields) > 5 and fields[0][:1].upper() == "X"
                     and fields[5] == "sky130_fd_pr__nfet_01v8" and "sum" in (fields[1], fields[3]))
        if is_cell:
            fields = [field if field != "sum" else "sumc" for field in fields]
            opened += 1
        elif is_switch:
            fields[1:4] = ["sumc" if node == "sum" else node for node in fields[1:4]]
            opened += 1
        lines.append(" ".join(fields) if (is_cell or is_switch) else line)
    if opened < 4:
        raise BenchError(f"only {opened} connections of the cells to sum were found in wta_core")
    progress(f"opened {opened} connections of the cells to sum")
    header = re.sub(r"^(\s*\.subckt\s+)wta_core\b", r"\1wta_core_open", header, flags=re.IGNORECASE)
    return "\n".join([header + " sum sumc"] + lines) + "\n"


def main():
    try:
        header, netlist, work, vdd = command_bench.signoff_run(progress)

        # open the core's sum node
        text = netlist.read_text()
        (work / "core_open.spice").write_text(open_core(subcircuit(text, "wta_core")))

        # complete the deck with its includes
        title, body = DECK.read_text().split("\n", 1)
        deck = work / "loop.sp"
        deck.write_text("\n".join([title, includes(header, netlist, [], ROOT),
                                   ".include core_open.spice", body]))
        for current in CURRENTS:
            for name in (f"loop_{current}.txt", f"loop_op_{current}.txt"):
                (work / name).unlink(missing_ok=True)
        run_ngspice(deck, work / "loop.log", "loop_finished", progress)
    except (BenchError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    # margins and the rail check
    extra = [current for current in CURRENTS if current not in GATED.split(",")]
    return post.main(["loop", str(work), "--currents", GATED, "--extra", ",".join(extra)])


if __name__ == "__main__":
    sys.exit(main())
