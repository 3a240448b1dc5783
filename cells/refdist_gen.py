"""Type out the refdist schematic and symbol

Run from the project root as: python3 cells/refdist_gen.py cells
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol_ordered
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'
unit_n = (6, 20)
unit_p = (10, 20)
def units(prefix, model, wl, d, g, s, b, note, count=4):
    return [(f'{prefix}{i}', model, wl[0], wl[1], d, g, s, b, note if i == 1 else 'matched unit') for i in range(1, count + 1)]
groups = [
 ('input diode, self-cascode', units('MNI', N, unit_n, 'nin', 'iref', 'vss', 'vss', '5 units, 600 um2 per side, 0.16% ratio sigma', 5) + [
   ('MNIC', NL, 200, 1.5, 'iref', 'iref', 'nin', 'vss', 'lvt cascode gated by the pin, needs no bias and holds the units near 0.3 V')]),
 ('icmp sink, calibration only', units('MNS', N, unit_n, 'ncmp', 'iref', 'vss', 'vss', 'same unit as the input', 5) + [
   ('MNSC', NL, 200, 1.5, 'nsink', 'iref', 'ncmp', 'vss', 'replica of the input cascode, so the units see its drain voltage'),
   ('MSSN', N, 2, 0.15, 'nsink', 'sel_ref', 'icmp', 'vss', 'series switch'),
   ('MSSP', PL, 4, 0.35, 'nsink', 'selb', 'icmp', 'vdd', 'lvt half for icmp near vdd - 0.5 V')]),
 ('copy into the PMOS diode', units('MNC', N, unit_n, 'ncopy', 'iref', 'vss', 'vss', 'same unit as the input', 5) + [
   ('MNCC', NL, 200, 1.5, 'ncasc', 'iref', 'ncopy', 'vss', 'replica of the input cascode'),
   ('MSC', N, 2, 0.15, 'ncasc', 'sel_ref', 'pg', 'vss', 'series switch, pg stays below 1.3 V')]),
 ('PMOS diode, low-voltage cascode', units('MPD', PL, unit_p, 'pdiode', 'pg', 'vdd', 'vdd', 'lvt for headroom at ss -40 C, 800 um2 per side') + [
   ('MPDC', PL, 40, 2, 'pg', 'pcg', 'pdiode', 'vdd', 'wide cascode, 0.1 V saturation')]),
 ('site-1 copy of 10 uA', units('MPO', PL, unit_p, 'pout', 'pg', 'vdd', 'vdd', 'same unit as the PMOS diode') + [
   ('MPOC', PL, 40, 2, 'ical1', 'pcg', 'pout', 'vdd', 'same as the diode cascode')]),
 ('site 2 to 4 copies of 1 uA', [
   ('MPS2', PL, 3.9, 20, 'ical2', 'pg', 'vdd', 'vdd', 'one tenth of the diode, plain copy'),
   ('MPS3', PL, 3.9, 20, 'ical3', 'pg', 'vdd', 'vdd', ''),
   ('MPS4', PL, 3.9, 20, 'ical4', 'pg', 'vdd', 'vdd', '')]),
 ('PMOS cascode bias from corebias', [
   ('MNP', N, 1, 20, 'npc', 'ncg', 'vss', 'vss', 'copy of the corebias ncg diode, 1 uA at 27 C'),
   ('MSP', N, 1, 0.15, 'npc', 'sel_ref', 'pcg', 'vss', 'series switch'),
   ('MPP', PL, 1.25, 16, 'pcg', 'pcg', 'vdd', 'vdd', 'long diode, 0.3 V across the PMOS units at ss -40 C and 0.13 V across their diode cascode at ff 125 C')]),
 ('reference detector, always on', [
   ('MNR', N, unit_n[0], unit_n[1], 'sense', 'iref', 'vss', 'vss', 'one input unit, 2 uA at the full reference'),
   ('MPR', PL, 2, 8, 'sense', 'ibias', 'vdd', 'vdd', 'ibias unit, so refok trips near half the reference'),
   ('MOP', P, 1, 1, 'refok', 'sense', 'vdd', 'vdd', 'long devices limit the crossover current while iref ramps'),
   ('MON', N, 0.5, 1, 'refok', 'sense', 'vss', 'vss', ''),
   ('MNH', N, unit_n[0] / 2, unit_n[1], 'hyst', 'iref', 'vss', 'vss', 'half an input unit joins the sense pull-down while refok is high, so refok falls at two thirds of its rising threshold'),
   ('MSH', N, 0.42, 1, 'sense', 'refok', 'hyst', 'vss', 'hysteresis switch')]),
 ('select inverter and pg pull-up', [
   ('MIP', P, 1, 0.15, 'selb', 'sel_ref', 'vdd', 'vdd', 'sel_ref inverter'),
   ('MIN', N, 0.5, 0.15, 'selb', 'sel_ref', 'vss', 'vss', ''),
   ('MSU', P, 0.5, 1, 'pg', 'sel_ref', 'vdd', 'vdd', 'long pull-up, low leakage at 125 C')]),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('iref', 'in'), ('sel_ref', 'in'), ('ical1', 'out'), ('ical2', 'out'),
         ('ical3', 'out'), ('ical4', 'out'), ('icmp', 'io'), ('ibias', 'in'), ('ncg', 'in'), ('refok', 'out')]
schematic(sys.argv[1] + '/refdist.sch', 'Reference distribution', ports, groups)
symbol_ordered(sys.argv[1] + '/refdist.sym', [
 ('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'), ('iref', 'in', 'left'), ('sel_ref', 'in', 'left'),
 ('ical1', 'out', 'right'), ('ical2', 'out', 'right'), ('ical3', 'out', 'right'), ('ical4', 'out', 'right'),
 ('icmp', 'inout', 'left'), ('ibias', 'in', 'left'), ('ncg', 'in', 'left'), ('refok', 'out', 'right')])
