#!/usr/bin/env python3
"""Type out the trim DAC schematic and symbol

Writes cells/trimdac.sch and cells/trimdac.sym. Every branch is a pfet_01v8_lvt
copy of the collecting mirror unit (W=20 L=4) on the gate lines pg and pc, so
the branch weights follow W/L. Run from the project root.
"""
from typeout import Schematic, symbol

PORTS = [("vdd", "inout"), ("vss", "inout"), ("pg", "in"), ("pc", "in"),
         ("trim0", "in"), ("trim1", "in"), ("trim2", "in"), ("trim3", "in"), ("trim4", "in"),
         ("sel_cmp", "in"), ("iout", "out"), ("icmp", "out")]

# Bits are built from one unit (W=1 L=10, about 2% of I) in parallel or in
# series, so their ratios track over corners. At W=1 the unit also tracks the
# wide mirror unit far better than a minimum-width one, and it adds only
# 210 um2 of gate to the heavily loaded pg line.
UNIT_W, UNIT_L = 1, 10
# Cascodes at L=1 and four times the branch width run near the mirror cascode's
# gate drive with less drain-induced shift, so the branch current moves less with iout.
CASCODE_L, CASCODE_SCALE = 1, 4

# Output steering widths, NMOS and lvt PMOS halves
STEER_NW, STEER_PW = 4, 8

# name, parallel units, series units, reason
BRANCHES = [
    ("slice", 1, 8, "half LSB, 0.25%, dumped while sel_cmp is high"),
    ("b0", 1, 4, "bit 0, 0.5%"),
    ("b1", 1, 2, "bit 1, 1%"),
    ("b2", 1, 1, "bit 2, 2%"),
    ("b3", 2, 1, "bit 3, 4%"),
    ("b4", 4, 1, "bit 4, 8%"),
]


def main():
    sch = Schematic("Trim DAC, output copy of I_MAX", "cells/trimdac_gen.py")
    count = 0

    def mos(model, x, y, w, l, d, g, s, b, note=""):
        nonlocal count
        count += 1
        sch.mos(f"M{count}", model, x, y, w, l, d, g, s, b, note)

    # branches and their cascodes
    sch.text("branches: mirror copy and cascode on pg and pc", 0, -20, 0.3)
    mos("pfet_01v8_lvt", 0, 60, 18.4, 4, "base_a", "pg", "vdd", "vdd",
        "base, 0.92 of the W=20 L=4 unit by width")
    mos("pfet_01v8_lvt", 0, 180, 18.4 * CASCODE_SCALE, CASCODE_L, "bus", "pc", "base_a", "vdd",
        "cascode, near the mirror cascode's gate drive")
    for index, (name, parallel, series, reason) in enumerate(BRANCHES):
        x = 200 + 200 * index
        for column in range(parallel):
            source = "vdd"
            for part in range(series):
                drain = f"{name}_a" if part == series - 1 else f"{name}_c{column}s{part}"
                y = 60 - 120 * (series - 1 - part)
                note = reason if column == 0 and part == series - 1 else ""
                mos("pfet_01v8_lvt", x + 60 * column, y, UNIT_W, UNIT_L, drain, "pg", source, "vdd", note)
                source = drain
        mos("pfet_01v8_lvt", x, 180, round(UNIT_W * parallel * CASCODE_SCALE, 2), CASCODE_L, name, "pc", f"{name}_a", "vdd")

    # steering of the trim bits
    sch.text("steering: transmission gate to the bus, nfet dump to vss", 0, 300, 0.3)
    for index in range(5):
        bit, x = f"b{index}", 400 + 200 * index
        mos("nfet_01v8", x, 380, 0.42, 0.5, "bus", f"trim{index}", bit, "vss",
            "L=0.5 keeps leakage low at 125 C" if index == 0 else "")
        mos("pfet_01v8_lvt", x, 500, 0.42, 0.35, "bus", f"trim{index}_b", bit, "vdd")
        mos("nfet_01v8", x, 620, 0.42, 0.5, bit, f"trim{index}_b", "vss", "vss")

    # half LSB slice
    mos("nfet_01v8", 200, 380, 0.42, 0.5, "bus", "sel_cmp_b", "slice", "vss",
        "slice joins the bus in normal operation")
    mos("pfet_01v8_lvt", 200, 500, 0.42, 0.35, "bus", "sel_cmp", "slice", "vdd")
    mos("nfet_01v8", 200, 620, 0.42, 0.5, "slice", "sel_cmp", "vss", "vss")

    # output steering
    # Both paths are sized alike so that the search sees the pin's drop. At
    # 1.6 V and -40 C the NMOS half is off with iout near 1.1 V, so the lvt half
    # carries 20 uA alone and is made wide to keep the bus below the cascode's edge.
    sch.text("output steering, sized for 20 uA with 1.1 V on iout", 0, 720, 0.3)
    mos("nfet_01v8", 0, 800, STEER_NW, 0.5, "iout", "sel_cmp_b", "bus", "vss")
    mos("pfet_01v8_lvt", 0, 920, STEER_PW, 0.35, "iout", "sel_cmp", "bus", "vdd")
    mos("nfet_01v8", 200, 800, STEER_NW, 0.5, "icmp", "sel_cmp", "bus", "vss")
    mos("pfet_01v8_lvt", 200, 920, STEER_PW, 0.35, "icmp", "sel_cmp_b", "bus", "vdd")

    # complements of the logic inputs
    sch.text("complements of the logic inputs", 600, 720, 0.3)
    for index, signal in enumerate([f"trim{i}" for i in range(5)] + ["sel_cmp"]):
        x = 600 + 200 * index
        mos("pfet_01v8", x, 800, 0.84, 0.15, f"{signal}_b", signal, "vdd", "vdd")
        mos("nfet_01v8", x, 920, 0.42, 0.15, f"{signal}_b", signal, "vss", "vss")

    sch.ports(PORTS, x=-400, y=0)
    sch.write("cells/trimdac.sch")
    symbol("cells/trimdac.sym", PORTS)
    print(f"trimdac: {count} devices written to cells/trimdac.sch")


if __name__ == "__main__":
    main()
