"""Type out the trim DAC schematic and symbol

Run from the project root as: python3 cells/trimdac_gen.py cells
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import schematic, symbol_ordered
N, P, NL, PL = 'nfet_01v8', 'pfet_01v8', 'nfet_01v8_lvt', 'pfet_01v8_lvt'

# Every PMOS branch is built from one unit, so that the diode, the base and the
# bits share one width and current density over the corners. The diode holds
# 25 units (W/L 20, four times the collecting mirror unit), so a unit is 4% of I.
# The units are standard Vt. With lvt units the diode's cascode had no room
# left at 125 C and 1.6 V, and their mismatch constant is nearly twice as large.
UNIT = (3.2, 4)
UNIT_MODEL = P
DIODE_UNITS = 25
BASE_UNITS = 23
# One cascode width per unit. The cascodes run in weak inversion, where a few
# per cent of density error moves their gate voltage by well under a millivolt.
CASCODE_W, CASCODE_L = 12.8, 2

# name, parallel columns, series units, weight. Bits and segments are columns
# of series units, because a stack gives a few per cent less than its share of
# a single unit and each carry must compare stacks with stacks. trim[4:3]
# selects three equal segments of 8 LSB (thermometer code), so each carry into
# a segment compares one segment with bits 2 to 0. The segments (3 x 3, 2.25
# times the units of 2 x 2) and bit 2 (2 x 4, four times 1 x 2) hold the
# carries' sigma near 0.08 LSB at ss_cold.
BRANCHES = [
    ('slice', 1, 16, 'half LSB, 0.25%, dumped while sel_cmp is high'),
    ('b0', 1, 8, 'bit 0, 0.5%'),
    ('b1', 1, 4, 'bit 1, 1%'),
    ('b2', 2, 4, 'bit 2, 2%'),
    ('s1', 3, 3, 'segment 1, 4%'),
    ('s2', 3, 3, 'segment 2, 4%'),
    ('s3', 3, 3, 'segment 3, 4%'),
]

# steering signal of each branch, with its complement
SELECTS = {'b0': 'trim0', 'b1': 'trim1', 'b2': 'trim2', 's1': 'seg1', 's2': 'seg2', 's3': 'seg3'}

count = [0]


def name():
    count[0] += 1
    return f'M{count[0]}'


def units(drain, units_in_parallel, note):
    """Units of one branch in parallel, gates on pgd."""
    return [(name(), UNIT_MODEL, *UNIT, drain, 'pgd', 'vdd', 'vdd', note if index == 0 else '')
            for index in range(units_in_parallel)]


def cascode(drain, source, units_served, note=''):
    return (name(), PL, round(CASCODE_W * units_served, 2), CASCODE_L, drain, 'pcd', source, 'vdd', note)


# input diode and its copy into the PMOS diode
re_mirror = [
    ('R1', 'res_high_po', 0.35, 8, 'idac', 'ngate', 'vss', '',
     'about 7.3 kohm: holds the input units at 0.13 to 0.28 V, so the copy cascode keeps 80 mV below pgd at ss_cold and 20 uA'),
    (name(), NL, 24, 4, 'nd', 'ngate', 'vss', 'vss', 'input units, lvt keeps idac near the fb lines'),
    (name(), NL, 96, 2, 'ngate', 'idac', 'nd', 'vss', 'cascode, wide and L=2 so its drain voltage barely moves it'),
    (name(), NL, 24, 4, 'nc', 'ngate', 'vss', 'vss', 'copy, the same pair'),
    (name(), NL, 96, 2, 'pgd', 'idac', 'nc', 'vss', ''),
]

# PMOS diode, gates on its cascode drain
diode = units('da', DIODE_UNITS, 'diode units, W/L 20 for a knee near 0.25 V')
diode.append(cascode('pgd', 'da', DIODE_UNITS))

# cascode bias from a replica unit
replica = [
    (name(), UNIT_MODEL, *UNIT, 'nr', 'pgd', 'vdd', 'vdd', 'replica unit, 4% of I, so pcd follows the knee as I moves'),
    (name(), NL, 4, 4, 'nr', 'nr', 'vss', 'vss', ''),
    (name(), NL, 4, 4, 'pcd', 'nr', 'vss', 'vss', ''),
    (name(), PL, 0.7, 4, 'pcd', 'pcd', 'vdd', 'vdd', 'leaves the units 0.2 to 0.41 V over the corners and currents'),
]

# base and binary branches
base = units('base_a', BASE_UNITS, 'base, 0.92 of the diode')
base.append(cascode('bus', 'base_a', BASE_UNITS))
bits = []
for branch, parallel, series, weight in BRANCHES:
    for column in range(parallel):
        source = 'vdd'
        for part in range(series):
            drain = f'{branch}_a' if part == series - 1 else f'{branch}_c{column}s{part}'
            note = weight if column == 0 and part == 0 else ''
            bits.append((name(), UNIT_MODEL, *UNIT, drain, 'pgd', source, 'vdd', note))
            source = drain
    bits.append(cascode(branch, f'{branch}_a', max(1, parallel // series)))

# segment decoder, kit cells
decoder = [
    ('x1', 'or2_1', {'A': 'trim3', 'B': 'trim4', 'X': 'seg1'}, 'thermometer code of trim[4:3]'),
    ('x2', 'nor2_1', {'A': 'trim3', 'B': 'trim4', 'Y': 'seg1_b'}, ''),
    ('x3', 'buf_1', {'A': 'trim4', 'X': 'seg2'}, ''),
    ('x4', 'inv_1', {'A': 'trim4', 'Y': 'seg2_b'}, ''),
    ('x5', 'and2_1', {'A': 'trim3', 'B': 'trim4', 'X': 'seg3'}, ''),
    ('x6', 'nand2_1', {'A': 'trim3', 'B': 'trim4', 'Y': 'seg3_b'}, ''),
]

# steering of the bits, the segments and the slice
steering = []
for index, (branch, select) in enumerate(SELECTS.items()):
    steering += [
        (name(), N, 0.42, 0.5, 'bus', select, branch, 'vss', 'L=0.5 keeps leakage low at 125 C' if index == 0 else ''),
        (name(), PL, 0.42, 0.35, 'bus', f'{select}_b', branch, 'vdd', ''),
        (name(), N, 0.42, 0.5, branch, f'{select}_b', 'vss', 'vss', 'dump'),
    ]
steering += [
    (name(), N, 0.42, 0.5, 'bus', 'sel_cmp_b', 'slice', 'vss', 'slice joins the bus in normal operation'),
    (name(), PL, 0.42, 0.35, 'bus', 'sel_cmp', 'slice', 'vdd', ''),
    (name(), N, 0.42, 0.5, 'slice', 'sel_cmp', 'vss', 'vss', 'dump'),
]

# Output steering. Both paths are sized alike so that the search sees the
# drop of the pin. At 1.6 V and -40 C the NMOS half is off with iout near
# 1.1 V, so the lvt half carries 20 uA alone.
output = [
    (name(), N, 4, 0.5, 'iout', 'sel_cmp_b', 'bus', 'vss', ''),
    (name(), PL, 8, 0.35, 'iout', 'sel_cmp', 'bus', 'vdd', 'wide lvt half, 20 uA with 1.1 V on iout'),
    (name(), N, 4, 0.5, 'icmp', 'sel_cmp', 'bus', 'vss', ''),
    (name(), PL, 8, 0.35, 'icmp', 'sel_cmp_b', 'bus', 'vdd', 'same as the iout path'),
]

# complements of the logic inputs
inverters = []
for signal in ['trim0', 'trim1', 'trim2', 'sel_cmp']:
    inverters += [
        (name(), P, 0.84, 0.15, f'{signal}_b', signal, 'vdd', 'vdd', ''),
        (name(), N, 0.42, 0.15, f'{signal}_b', signal, 'vss', 'vss', ''),
    ]

groups = [
    ('re-mirror: NMOS input with a self-biased low-voltage cascode, copied into pgd', re_mirror),
    ('PMOS diode, low-voltage cascode', diode),
    ('cascode bias pcd', replica),
    ('base branch', base),
    ('bits, segments and half-LSB slice, columns of series units', bits),
    ('segment decoder', decoder),
    ('steering, transmission gate to the bus, nfet dump', steering),
    ('output steering', output),
    ('complements of the logic inputs', inverters),
]
ports = [('vdd', 'io'), ('vss', 'io'), ('idac', 'io'), ('trim0', 'in'), ('trim1', 'in'), ('trim2', 'in'),
         ('trim3', 'in'), ('trim4', 'in'), ('sel_cmp', 'in'), ('iout', 'out'), ('icmp', 'out')]
schematic(sys.argv[1] + '/trimdac.sch', 'Trim DAC, output copy of I_MAX', ports, groups, columns=8)
symbol_ordered(sys.argv[1] + '/trimdac.sym', [('vdd', 'inout', 'top'), ('vss', 'inout', 'bottom'),
    ('idac', 'inout', 'left'), ('trim0', 'in', 'left'), ('trim1', 'in', 'left'), ('trim2', 'in', 'left'),
    ('trim3', 'in', 'left'), ('trim4', 'in', 'left'), ('sel_cmp', 'in', 'left'),
    ('iout', 'out', 'right'), ('icmp', 'out', 'right')])
print(f'trimdac: {count[0]} transistors')
