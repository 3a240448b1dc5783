#!/usr/bin/env python3
"""Type out the trim DAC schematic and symbol

Writes cells/trimdac.sch and cells/trimdac.sym. Run from the project root.
"""
from typeout import Schematic, symbol

PORTS = [("vdd", "inout"), ("vss", "inout"), ("pg", "in"), ("pc", "in"),
         ("trim0", "in"), ("trim1", "in"), ("trim2", "in"), ("trim3", "in"), ("trim4", "in"),
         ("sel_cmp", "in"), ("iout", "out"), ("icmp", "out")]

# Copy of I_MAX on pg and pc, drawn like a collecting mirror output
COPY_W, COPY_L, COPY_CASCODE_L = 20, 4, 0.5
BIAS_COPY_W = 5

# NMOS mirror with a low-voltage cascode
SINK_W, SINK_L, SINK_CASCODE_L = 20, 4, 1
SINK_BIAS_W = 5
SINK_DIODE_W, SINK_DIODE_L = 1, 4

# Output units (W=2 L=1, 2% of I). The reference holds 50 of them and every
# branch is built from the same unit, so the weights hold over current and corner.
UNIT_W, UNIT_L = 0.5, 4
REFERENCE_UNITS, BASE_UNITS = 50, 46
CASCODE_L = 4
BIAS_TOP_W = 4
BIAS_CASCODE_W = 25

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

    def units(x, y, number, drain, note=""):
        for column in range(number):
            mos("pfet_01v8_lvt", x + 60 * column, y, UNIT_W, UNIT_L, drain, "pgate", "vdd", "vdd",
                note if column == 0 else "")

    # copy of I_MAX and of a quarter for the sink cascode bias
    sch.text("copy on pg and pc", 0, -20, 0.3)
    mos("pfet_01v8_lvt", 0, 60, COPY_W, COPY_L, "copy_a", "pg", "vdd", "vdd")
    mos("pfet_01v8_lvt", 0, 180, COPY_W, COPY_CASCODE_L, "copy", "pc", "copy_a", "vdd")
    mos("pfet_01v8_lvt", 200, 60, BIAS_COPY_W, COPY_L, "nbias_a", "pg", "vdd", "vdd")
    mos("pfet_01v8_lvt", 200, 180, BIAS_COPY_W, COPY_CASCODE_L, "nbias", "pc", "nbias_a", "vdd")

    # NMOS mirror
    # The pg units need about 0.55 V at ff, 1.6 V, 125 C, which leaves a
    # cascode on pc no room below 1.1 V on iout. The copy therefore lands on
    # this NMOS diode, and low-overdrive units on pgate drive the pins.
    sch.text("NMOS mirror, 1:1 into the output reference", 0, 300, 0.3)
    mos("nfet_01v8", 0, 380, SINK_W, SINK_CASCODE_L, "copy", "nbias", "sink_a", "vss")
    mos("nfet_01v8", 0, 500, SINK_W, SINK_L, "sink_a", "copy", "vss", "vss")
    mos("nfet_01v8", 200, 380, SINK_W, SINK_CASCODE_L, "pgate", "nbias", "sink_b", "vss")
    mos("nfet_01v8", 200, 500, SINK_W, SINK_L, "sink_b", "copy", "vss", "vss")
    mos("nfet_01v8", 400, 380, SINK_BIAS_W, SINK_CASCODE_L, "pcas", "nbias", "sink_c", "vss")
    mos("nfet_01v8", 400, 500, SINK_BIAS_W, SINK_L, "sink_c", "copy", "vss", "vss")
    mos("nfet_01v8", 600, 380, SINK_DIODE_W, SINK_DIODE_L, "nbias", "nbias", "vss", "vss",
        "sink cascode bias")

    # output reference and cascode bias
    sch.text("output reference, 50 units", 0, 620, 0.3)
    units(0, 700, REFERENCE_UNITS, "reference_a")
    mos("pfet_01v8_lvt", 0, 820, 2 * REFERENCE_UNITS, CASCODE_L, "pgate", "pcas", "reference_a", "vdd")
    mos("pfet_01v8_lvt", 3200, 700, BIAS_TOP_W, UNIT_L, "pcas_a", "pcas", "vdd", "vdd",
        "output cascode bias, top device in triode")
    mos("pfet_01v8_lvt", 3200, 820, BIAS_CASCODE_W, CASCODE_L, "pcas", "pcas", "pcas_a", "vdd")

    # base branch
    sch.text("base branch, 46 units", 0, 940, 0.3)
    units(0, 1020, BASE_UNITS, "base_a")
    mos("pfet_01v8_lvt", 0, 1140, 2 * BASE_UNITS, CASCODE_L, "bus", "pcas", "base_a", "vdd")

    # trim branches
    sch.text("trim branches", 0, 1260, 0.3)
    for index, (name, parallel, series, reason) in enumerate(BRANCHES):
        x = 400 * index
        for column in range(parallel):
            source = "vdd"
            for part in range(series):
                drain = f"{name}_a" if part == series - 1 else f"{name}_c{column}s{part}"
                y = 2300 - 120 * (series - 1 - part)
                note = reason if column == 0 and part == series - 1 else ""
                mos("pfet_01v8_lvt", x + 60 * column, y, UNIT_W, UNIT_L, drain, "pgate", source, "vdd", note)
                source = drain
        width = max(0.42, round(2 * parallel / series, 2))
        mos("pfet_01v8_lvt", x, 2420, width, CASCODE_L, name, "pcas", f"{name}_a", "vdd")

    # steering of the trim bits
    sch.text("steering: transmission gate to the bus, nfet dump to vss", 0, 2540, 0.3)
    for index in range(5):
        bit, x = f"b{index}", 400 + 400 * index
        mos("nfet_01v8", x, 2620, 0.42, 0.5, "bus", f"trim{index}", bit, "vss",
            "L=0.5 keeps leakage low at 125 C" if index == 0 else "")
        mos("pfet_01v8_lvt", x, 2740, 0.42, 0.35, "bus", f"trim{index}_b", bit, "vdd")
        mos("nfet_01v8", x, 2860, 0.42, 0.5, bit, f"trim{index}_b", "vss", "vss")

    # half LSB slice
    mos("nfet_01v8", 0, 2620, 0.42, 0.5, "bus", "sel_cmp_b", "slice", "vss",
        "slice joins the bus in normal operation")
    mos("pfet_01v8_lvt", 0, 2740, 0.42, 0.35, "bus", "sel_cmp", "slice", "vdd")
    mos("nfet_01v8", 0, 2860, 0.42, 0.5, "slice", "sel_cmp", "vss", "vss")

    # output steering
    # Both paths are sized alike so that the search sees the pin's drop. At
    # 1.6 V and -40 C the NMOS half is off with iout near 1.1 V, so the lvt half
    # carries 20 uA alone and is made wide.
    sch.text("output steering, sized for 20 uA with 1.1 V on iout", 0, 2980, 0.3)
    mos("nfet_01v8", 0, 3060, STEER_NW, 0.5, "iout", "sel_cmp_b", "bus", "vss")
    mos("pfet_01v8_lvt", 0, 3180, STEER_PW, 0.35, "iout", "sel_cmp", "bus", "vdd")
    mos("nfet_01v8", 200, 3060, STEER_NW, 0.5, "icmp", "sel_cmp", "bus", "vss")
    mos("pfet_01v8_lvt", 200, 3180, STEER_PW, 0.35, "icmp", "sel_cmp_b", "bus", "vdd")

    # complements of the logic inputs
    sch.text("complements of the logic inputs", 600, 2980, 0.3)
    for index, signal in enumerate([f"trim{i}" for i in range(5)] + ["sel_cmp"]):
        x = 600 + 200 * index
        mos("pfet_01v8", x, 3060, 0.84, 0.15, f"{signal}_b", signal, "vdd", "vdd")
        mos("nfet_01v8", x, 3180, 0.42, 0.15, f"{signal}_b", signal, "vss", "vss")

    sch.ports(PORTS, x=-400, y=0)
    sch.write("cells/trimdac.sch")
    symbol("cells/trimdac.sym", PORTS)
    print(f"trimdac: {count} devices written to cells/trimdac.sch")


if __name__ == "__main__":
    main()
