"""Type out the pmirror schematic and symbol

Run from the project root as: python3 cells/pmirror_gen.py cells
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol_ordered
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
UNIT = (20, 4)
CASCODE = (20, 0.5)

# input, four fb outputs and the trim DAC output, in that order
outputs = ['sum', 'o1', 'o2', 'o3', 'o4', 'idac']
mirror = []
for index, out in enumerate(outputs):
    unit_note = {0: 'lvt for headroom at ss, -40 C, 80 um2 for 1% ratio sigma at gm/Id 6',
                 5: 'fifth copy, into the trim DAC'}.get(index, 'matched unit')
    mirror.append((f'M{2 * index + 1}', PL, *UNIT, f'a{index}', 'sum', 'vdd', 'vdd', unit_note))
    mirror.append((f'M{2 * index + 2}', PL, *CASCODE, out, 'pc', f'a{index}', 'vdd',
                   'short cascode, need not match' if index == 0 else ''))

groups = [
 ('units and low-voltage cascodes, gates on the input', mirror),
 ('cascode bias from a replica unit', [
   ('M13', PL, 4, 4, 'nr', 'sum', 'vdd', 'vdd', 'a fifth of a unit, so pc follows the knee as I moves'),
   ('M14', N, 2, 4, 'nr', 'nr', 'vss', 'vss', ''),
   ('M15', N, 2, 4, 'pc', 'nr', 'vss', 'vss', ''),
   ('M16', PL, 2, 4, 'pc', 'pc', 'vdd', 'vdd', 'leaves the units 0.27 to 0.52 V over the corners at 10 to 20 uA')]),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('sum', 'io'), ('o1', 'io'), ('o2', 'io'), ('o3', 'io'), ('o4', 'io'),
         ('idac', 'io')]
schematic(sys.argv[1] + '/pmirror.sch', 'Collecting mirror, low-voltage cascode', ports, groups, columns=4)
symbol_ordered(sys.argv[1] + '/pmirror.sym', [('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'),
    ('sum', 'inout', 'left'), ('o1', 'inout', 'right'), ('o2', 'inout', 'right'), ('o3', 'inout', 'right'),
    ('o4', 'inout', 'right'), ('idac', 'inout', 'right')])
