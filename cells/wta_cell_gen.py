"""Type out the wta_cell schematic and symbol

Run from the project root as: python3 cells/wta_cell_gen.py cells
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol_ordered
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
groups = [
 ('input mirror', [
   ('M1', N, 12, 6, 'in', 'in', 'vss', 'vss', 'diode, 72 um2 for about 0.6% ratio sigma'),
   ('M2', N, 12, 6, 'fb', 'in', 'vss', 'vss', 'copy A to fb, unit of the diode'),
   ('M3', N, 13.2, 6, 'src', 'in', 'vss', 'vss', 'copy B, 10% wider so the winner regulates through its switch'),
   ('M4', NL, 0.5, 0.5, 'sum', 'out', 'src', 'vss', 'switch, W/L=1 keeps g_on low, and the small gate keeps the load on out and the loop gain above crossover low; lvt keeps its gate drive inside the dead zone at 20 uA and 125 C')]),
 ('current comparator', [
   ('M5', PL, 1.25, 0.75, 'out', 'fb', 'vdd', 'vdd', 'lvt inverter, Vtn + |Vtp| = 1.18 V at ss, -40 C; W=1.25 L=0.75 gives the gm that keeps the zero below crossover at 5 uA cold, within the power row'),
   ('M6', NL, 1.25, 0.75, 'out', 'fb', 'vss', 'vss', ''),
   ('M7', N, 0.42, 4, 'vdd', 'out', 'fb', 'vss', 'weak follower, L=4: a regulating winner drives out to about a threshold above fb at 125 C and 1.6 V, and the follower current would add to copy A'),
   ('M8', P, 2, 0.5, 'vss', 'out', 'fb', 'vdd', 'standard Vt so a losing output clamps near vss and its switch stays off')]),
 ('Miller network, sized over both passive corners', [
   ('C1', 'cap_mim_m3_1', 22, 28, 'fb', 'zero', '', '', '1.23 pF'),
   ('R1', 'res_high_po', 0.35, 23, 'zero', 'out', 'vss', '', '23 kohm zero, set on the extracted core for 10 dB of gain margin at 20 uA at ss, -40 C on either supply, and 45 deg at 5 uA at ss_cold_lowrc')]),
 ('switch detector and flag', [
   ('M9', NL, 0.5, 0.5, 'det', 'out', 'vss', 'vss', 'detector, the switch type and size'),
   ('M10', PL, 0.42, 8, 'det', 'ibias', 'vdd', 'vdd', 'load, 0.2 uA from the ibias line'),
   ('M11', P, 0.42, 4, 'hot', 'det', 'vdd', 'vdd', 'long-channel flag inverter'),
   ('M12', N, 0.42, 4, 'hot', 'det', 'vss', 'vss', '')]),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('in', 'in'), ('fb', 'io'), ('sum', 'io'), ('ibias', 'in'), ('hot', 'out')]
schematic(sys.argv[1] + '/wta_cell.sch', 'WTA input cell', ports, groups, columns=4)
symbol_ordered(sys.argv[1] + '/wta_cell.sym', [
    ('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'), ('in', 'in', 'left'), ('fb', 'inout', 'right'),
    ('sum', 'inout', 'right'), ('ibias', 'in', 'left'), ('hot', 'out', 'right')])
