"""Type out the sitesel schematic and symbol

Run from the project root as: python3 cells/sitesel_gen.py cells
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol_ordered
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
WN, LN, WP, LP = 16, 0.15, 32, 0.35
groups = [
 ('site to cell input, on while sel_ref is low', [
   ('MSN1', NL, WN, LN, 'site', 'selb', 'in', 'vss', 'lvt pair, about 15 mV at 20 uA at ss -40 C'),
   ('MSP1', PL, WP, LP, 'site', 'sel_ref', 'in', 'vdd', '')]),
 ('site to dump, on while sel_ref is high', [
   ('MSN2', NL, WN, LN, 'site', 'sel_ref', 'dump', 'vss', 'same pair'),
   ('MSP2', PL, WP, LP, 'site', 'selb', 'dump', 'vdd', '')]),
 ('reference to dump, on while sel_ref is low', [
   ('MSN3', NL, WN, LN, 'ical', 'selb', 'dump', 'vss', 'same pair'),
   ('MSP3', PL, WP, LP, 'ical', 'sel_ref', 'dump', 'vdd', '')]),
 ('reference to cell input, on while sel_ref is high', [
   ('MSN4', NL, WN, LN, 'ical', 'sel_ref', 'in', 'vss', 'same pair'),
   ('MSP4', PL, WP, LP, 'ical', 'selb', 'in', 'vdd', '')]),
 ('dump diode and select inverter', [
   ('MDUMP', N, 6, 3, 'dump', 'dump', 'vss', 'vss', 'same as the wta_cell input diode'),
   ('MIP', P, 1, 0.15, 'selb', 'sel_ref', 'vdd', 'vdd', 'sel_ref inverter'),
   ('MIN', N, 0.5, 0.15, 'selb', 'sel_ref', 'vss', 'vss', '')]),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('site', 'io'), ('ical', 'io'), ('in', 'io'), ('sel_ref', 'in')]
schematic(sys.argv[1] + '/sitesel.sch', 'Site and reference select', ports, groups, columns=4)
symbol_ordered(sys.argv[1] + '/sitesel.sym', [('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'), ('site', 'inout', 'left'),
   ('ical', 'inout', 'left'), ('in', 'inout', 'right'), ('sel_ref', 'in', 'left')])
