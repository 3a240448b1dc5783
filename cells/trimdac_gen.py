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
UNIT = (3.2, 4)
DIODE_UNITS = 25
BASE_UNITS = 23
# One cascode width per unit. The cascodes run in weak inversion, where a few
# per cent of density error moves their gate voltage by well under a millivolt.
CASCODE_W, CASCODE_L = 12.8, 2

# name, parallel columns, series units, weight. The two upper bits are columns
# of two units in series like bit 2, because a stack gives a few per cent less
# than its share of a single unit, and the steps at codes 8 and 16 would then
# be about 0.2% of reading too large.
BRANCHES = [
    ('slice', 1, 16, 'half LSB, 0.25%, dumped while sel_cmp is high'),
    ('b0', 1, 8, 'bit 0, 0.5%'),
    ('b1', 1, 4, 'bit 1, 1%'),
    ('b2', 1, 2, 'bit 2, 2%'),
    ('b3', 2, 2, 'bit 3, 4%'),
    ('b4', 4, 2, 'bit 4, 8%'),
]

count = [0]


def name():
    count[0] += 1
    return f'M{count[0]}'


def units(drain, units_in_parallel, note):
    """Units of one branch in parallel, gates on pgd."""
    return [(name(), PL, *UNIT, drain, 'pgd', 'vdd', 'vdd', note if index == 0 else '')
            for index in range(units_in_parallel)]


def cascode(drain, source, units_served, note=''):
    return (name(), PL, round(CASCODE_W * units_served, 2), CASCODE_L, drain, 'pcd', source, 'vdd', note)


# input diode and its copy into the PMOS diode
re_mirror = [
    ('R1', 'res_high_po', 0.35, 12, 'idac', 'ngate', 'vss', '',
     'about 11 kohm: the drop sets the units 0.2 to 0.35 V and needs no bias'),
    (name(), NL, 24, 4, 'nd', 'ngate', 'vss', 'vss', 'input units, lvt keeps idac near the fb lines'),
    (name(), NL, 96, 2, 'ngate', 'idac', 'nd', 'vss', 'cascode, wide and L=2 so its drain voltage barely moves it'),
    (name(), NL, 24, 4, 'nc', 'ngate', 'vss', 'vss', 'copy, the same pair'),
    (name(), NL, 96, 2, 'pgd', 'idac', 'nc', 'vss', ''),
]

# PMOS diode, gates on its cascode drain
diode = units('da', DIODE_UNITS, 'diode units, lvt W/L 20 for a knee near 0.25 V')
diode.append(cascode('pgd', 'da', DIODE_UNITS))

# cascode bias from a replica unit
replica = [
    (name(), PL, *UNIT, 'nr', 'pgd', 'vdd', 'vdd', 'replica unit, 4% of I, so pcd follows the knee as I moves'),
    (name(), NL, 4, 4, 'nr', 'nr', 'vss', 'vss', ''),
    (name(), NL, 4, 4, 'pcd', 'nr', 'vss', 'vss', ''),
    (name(), PL, 0.7, 4, 'pcd', 'pcd', 'vdd', 'vdd', 'leaves the units 0.2 to 0.37 V over the corners and currents'),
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
            bits.append((name(), PL, *UNIT, drain, 'pgd', source, 'vdd', note))
            source = drain
    bits.append(cascode(branch, f'{branch}_a', max(1, parallel // series)))

# steering of the trim bits and of the slice
steering = []
for index in range(5):
    bit = f'b{index}'
    steering += [
        (name(), N, 0.42, 0.5, 'bus', f'trim{index}', bit, 'vss', 'L=0.5 keeps leakage low at 125 C' if index == 0 else ''),
        (name(), PL, 0.42, 0.35, 'bus', f'trim{index}_b', bit, 'vdd', ''),
        (name(), N, 0.42, 0.5, bit, f'trim{index}_b', 'vss', 'vss', 'dump'),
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
for signal in [f'trim{index}' for index in range(5)] + ['sel_cmp']:
    inverters += [
        (name(), P, 0.84, 0.15, f'{signal}_b', signal, 'vdd', 'vdd', ''),
        (name(), N, 0.42, 0.15, f'{signal}_b', signal, 'vss', 'vss', ''),
    ]

groups = [
    ('re-mirror: NMOS input with a self-biased low-voltage cascode, copied into pgd', re_mirror),
    ('PMOS diode, low-voltage cascode', diode),
    ('cascode bias pcd', replica),
    ('base branch', base),
    ('bits and half-LSB slice, units in parallel or in series', bits),
    ('bit and slice steering, transmission gate to the bus, nfet dump', steering),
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
