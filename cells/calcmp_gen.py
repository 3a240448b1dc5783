"""Type out the calcmp schematic and symbol

Run from the project root as: python3 cells/calcmp_gen.py cells
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol_ordered
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
groups = [
 ('current comparator core', [
   ('MN1', N, 0.42, 2, 'x', 'in', 'vss', 'vss', 'weak lvt PMOS against a standard NMOS holds the trip point at 0.65 to 0.76 V, near the pin voltage'),
   ('MP1', PL, 0.42, 6, 'x', 'in', 'vdd', 'vdd', ''),
   ('MN2', NL, 0.42, 0.5, 'vdd', 'x', 'in', 'vss', 'follower with its bulk on vss, so no isolated p-well is needed'),
   ('MP2', PL, 0.42, 1.5, 'vss', 'x', 'in', 'in', 'follower in its own n-well tied to in, L=1.5 limits leakage at 125 C')]),
 ('threshold stage, a copy of the core inverter', [
   ('MN3', N, 0.42, 2, 'y', 'x', 'vss', 'vss', 'same as MN1, so the trip point tracks the core'),
   ('MP3', PL, 0.42, 6, 'y', 'x', 'vdd', 'vdd', 'same as MP1')]),
 ('output buffer', [
   ('MN4', N, 0.42, 0.15, 'z', 'y', 'vss', 'vss', 'minimum inverter'),
   ('MP4', P, 0.84, 0.15, 'z', 'y', 'vdd', 'vdd', ''),
   ('MN5', N, 0.42, 0.15, 'cmp', 'z', 'vss', 'vss', 'minimum inverter'),
   ('MP5', P, 0.84, 0.15, 'cmp', 'z', 'vdd', 'vdd', '')]),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('in', 'io'), ('cmp', 'out')]
schematic(sys.argv[1] + '/calcmp.sch', 'Calibration comparator', ports, groups, columns=4)
symbol_ordered(sys.argv[1] + '/calcmp.sym', [('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'), ('in', 'inout', 'left'), ('cmp', 'out', 'right')])
