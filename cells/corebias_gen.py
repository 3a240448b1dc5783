"""Type out the corebias schematic and symbol

Run from the project root as: python3 cells/corebias_gen.py cells
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol_ordered
N, P, PL, R = 'nfet_01v8', 'pfet_01v8', 'pfet_01v8_lvt', 'res_high_po'

# pair of the beta multiplier
pair = [('M1', N, 54, 1.5, 'ngate', 'ngate', 'vss', 'vss', 'W/L 36 keeps the inversion coefficient near 0.06 at 1 uA')]
pair += [(f'M2{letter}', N, 54, 1.5, 'ibias', 'ngate', 'degen', 'vss', 'eight units of M1, K = 8' if letter == 'A' else 'matched unit')
         for letter in 'ABCDEFGH']

# degeneration resistor in series segments
nodes = ['degen'] + [f'res{i}' for i in range(1, 8)] + ['vss']
resistor = [(f'R{i + 1}', R, 0.69, 17.6, nodes[i], nodes[i + 1], 'vss', '',
             '8 x 17.6 um at W 0.69, 1 uA = n VT ln 8 / R at 27 C' if i == 0 else '') for i in range(8)]

groups = [
 ('PMOS mirror, the ibias line', [
   ('MP1', PL, 2, 8, 'ngate', 'ibias', 'vdd', 'vdd', 'ibias unit, 1 uA at 27 C'),
   ('MP2', PL, 2, 8, 'ibias', 'ibias', 'vdd', 'vdd', 'ibias diode, the unit that every consumer copies')]),
 ('beta multiplier pair, weak inversion', pair),
 ('degeneration', resistor),
 ('ncg line', [
   ('MP3', PL, 2, 8, 'ncg', 'ibias', 'vdd', 'vdd', 'ibias unit feeding the ncg diode'),
   ('MNG', N, 1, 20, 'ncg', 'ncg', 'vss', 'vss', 'long narrow diode, ncg about 0.45 V above an NMOS threshold')]),
 ('start-up', [
   ('MPU1', P, 0.42, 15, 'stack1', 'vss', 'vdd', 'vdd', 'four long devices in series keep the wake pull-up near 0.1 uA'),
   ('MPU2', P, 0.42, 15, 'stack2', 'vss', 'stack1', 'vdd', ''),
   ('MPU3', P, 0.42, 15, 'stack3', 'vss', 'stack2', 'vdd', ''),
   ('MPU4', P, 0.42, 15, 'wake', 'vss', 'stack3', 'vdd', ''),
   ('MX', N, 27, 1.5, 'wake', 'ngate', 'vss', 'vss', 'half of M1 pulls wake low once the core runs'),
   ('MS', N, 0.42, 0.75, 'vdd', 'wake', 'ngate', 'vss', 'minimum device kicks ngate from vdd while wake is high')]),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('ibias', 'out'), ('ncg', 'out')]
schematic(sys.argv[1] + '/corebias.sch', 'Core bias', ports, groups)
symbol_ordered(sys.argv[1] + '/corebias.sym', [
 ('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'), ('ibias', 'out', 'right'), ('ncg', 'out', 'right')])
