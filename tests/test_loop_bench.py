# Loop bench: opening the sum node

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

SCHEMATIC = """\
* wta_core
.subckt wta_core vdd vss in1 in2 in3 in4 ibias idac hot1 hot2 hot3 hot4
X1 vdd vss in1 fb1 sum ibias hot1 wta_cell
X2 vdd vss in2 fb2 sum ibias hot2 wta_cell
X3 vdd vss in3 fb3 sum ibias hot3 wta_cell
X4 vdd vss in4 fb4 sum ibias hot4 wta_cell
Xmirror vdd vss sum fb1 fb2 fb3 fb4 idac pmirror
.ends
"""

EXTRACTED = """\
.subckt wta_core vdd vss in1 in2 in3 in4 ibias idac hot1 hot2 hot3 hot4
X20 xmirror_a0 pc sum vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X35 x4_src x4_out sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
X72 x1_src x1_out sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
X75 sum x3_out x3_src vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
X98 x2_src x2_out sum vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
X99 x2_fb x2_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
X64 xmirror_a5 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4
Cw8 fb1 sum 4.2e-16
.ends
"""


def opened(text):
    return loop.open_core(loop.subcircuit(text, "wta_core")).splitlines()


def test_schematic_cells_move_to_sumc():
    print("opening the schematic core")
    lines = opened(SCHEMATIC)
    assert lines[0].endswith("hot4 sum sumc")
    assert lines[0].split()[1] == "wta_core_open"
    cells = [line for line in lines if line.endswith("wta_cell")]
    assert all(" sumc " in line and " sum " not in line for line in cells)
    assert any(line.startswith("Xmirror vdd vss sum ") for line in lines)


def test_extracted_switches_move_to_sumc():
    print("opening the extracted core")
    lines = opened(EXTRACTED)
    switches = [line for line in lines if line.split()[0] in ("X35", "X72", "X75", "X98")]
    assert len(switches) == 4
    assert all("sumc" in line.split()[1:4] and "sum" not in line.split()[1:4] for line in switches)
    assert any(line.startswith("X20 xmirror_a0 pc sum ") for line in lines)
    assert any(line.startswith("X64 xmirror_a5 sum vdd ") for line in lines)
    assert any(line.startswith("Cw8 fb1 sum ") for line in lines)


def test_too_few_cells_fail():
    print("a core with three cells on sum must fail")
    text = SCHEMATIC.replace("X4 vdd vss in4 fb4 sum ibias hot4 wta_cell\n", "")
    with pytest.raises(loop.BenchError):
        opened(text)


def test_missing_core_fails():
    print("a netlist without wta_core must fail")
    with pytest.raises(loop.BenchError):
        loop.subcircuit(".subckt other a b\n.ends\n", "wta_core")
