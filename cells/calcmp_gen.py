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
   ('MP2', PL, 1, 0.7, 'vss', 'x', 'in', 'in', 'follower in its own n-well tied to in, wide and short so that it sinks 1 uA near 0.6 V at -40 C')]),
 ('threshold stage, the core inverter skewed high', [
   ('MN3', N, 0.42, 4, 'y', 'x', 'vss', 'vss', 'twice the core NMOS length, which puts the trip point about halfway up the swing of x'),
   ('MP3', PL, 0.42, 2, 'y', 'x', 'vdd', 'vdd', 'a third of the core PMOS length')]),
 ('output buffer', [
   ('MN4', N, 0.42, 0.15, 'z', 'y', 'vss', 'vss', 'minimum inverter'),
   ('MP4', P, 0.84, 0.15, 'z', 'y', 'vdd', 'vdd', ''),
   ('MN5', N, 0.42, 0.15, 'cmp', 'z', 'vss', 'vss', 'minimum inverter'),
   ('MP5', P, 0.84, 0.15, 'cmp', 'z', 'vdd', 'vdd', '')]),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('in', 'io'), ('cmp', 'out')]
schematic(sys.argv[1] + '/calcmp.sch', 'Calibration comparator', ports, groups, columns=4)
symbol_ordered(sys.argv[1] + '/calcmp.sym', [('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'), ('in', 'inout', 'left'), ('cmp', 'out', 'right')])
