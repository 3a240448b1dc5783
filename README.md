# firmax

firmax is a four-site hottest-spot thermal monitor macro for SKY130 (sky130A). A PTAT current cell sits at each of four sites on the die, and a central current-mode winner-take-all core passes the largest of the four site currents to the pin `iout` as I_MAX. At enable the macro trims its own output gain against a 10 uA bench reference with a 5-bit successive-approximation search.

The core is the modular current-mode maximum operator of Serrano and Linares-Barranco ("A Modular Current-Mode High-Precision Winner-Take-All Circuit", sections I to III). It solves I = sum of I_i U(I_i - I) with one input cell per site and one collecting mirror, so only devices inside each local mirror must match. Each input cell has a four-transistor current comparator with a Miller capacitor, a two-output NMOS mirror and an NMOS switch. The comparator's Miller capacitor has a resistor in series, whose zero cancels the pole of the heavily loaded sum node. That keeps the loop stable with four equal inputs while the capacitor stays small enough for fast settling.

```
 at the sites                      central core (firmax_core)
 +------+ site1..4 +---------+ in +----------+  fb   +-----------+
 | ptat |--------->| sitesel |--->| wta_cell |<------|  pmirror  |
 |  x4  |  wire    |   x4    |    |    x4    |--sum->| LV cascode|
 +------+          +---------+    +----------+       +-----------+
                     ^ ical1..4    | hot1..4          | pg, pc
          iref  +---------+        v                  v
 bench ------->| refdist |--icmp sink--+        +---------+
 10 uA         +---------+  ibias      +------->| trimdac |----> iout
                                       | icmp   +---------+
                                  +--------+        ^ trim[4:0]
                                  | calcmp |        | sel_cmp
                                  +--------+        |
                                      | cmp   +------------+
             clk, rst_n, en, hold ----------->| firmax_cal |--> done
                                              +------------+--> sel_ref
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). The design review table is [doc/design_review.rst](doc/design_review.rst), and the failures met while building are in [doc/failures.md](doc/failures.md).

## Results

Every figure below comes from the schematic netlists (xschem leaf cells with junction areas and estimated wire loads, SPICE levels above them), simulated in ngspice 45 at the three corners of the specification. The core is drawn (see Drawn core below), but signoff/firmax.toml does not take its extraction yet, so no figure in this table comes from an extracted layout. The Verilog-A model is not built yet, so none comes from the model. The figures are those of `signoff run signoff/firmax.toml` (the run that CI makes), read from its report on the commit that added this table. The transition rows are over 30 seeded mismatch samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Transition error, abs(mean) + sigma (% of 20 uA) | 2.5 | 1.44 | 1.75 | 1.17 | schematic, xsel, 30 samples |
| Transition mean (% of 20 uA) | +-2.5 | 0.41 | 0.50 | 0.32 | schematic, xsel |
| Transition sigma (% of 20 uA) | 2.5 | 1.04 | 1.25 | 0.85 | schematic, xsel |
| Main function, I_MAX error with site 4 at 18 uA (% of reading) | 2 | 0.64 | 0.24 | 0.46 | schematic, func |
| Main function at ss_cold, iout at 0 V and 1.1 V (% of reading) | 2 | | 0.06, 1.36 | | schematic, func |
| Gain error after calibration (% of reading) | 1 | 0.07 | 0.22 | 0.33 | schematic, cal |
| Gain error after calibration, 10 mismatch samples, worst (%) | 1 | 0.44 | | | schematic, cal |
| Gain error untrimmed, code 16 (% of reading) | report | 1.06 | 0.26 | 2.08 | schematic, cal |
| Calibration cycles, en to done | 12 | 10 | 10 | 10 | schematic and RTL, cal |
| Search code against exhaustive sweep (LSB) | 1 | 0 | 0 | 1 | schematic, cal |
| Settling, 5 to 15 uA step, to 1% (us) | 1 | 0.47 | 0.52 | 0.42 | schematic, step |
| All sites 10 to 20 uA, overshoot (%) | 20 | 1.9 | 2.3 | 6.8 | schematic, allstep |
| All sites 10 to 20 uA, settling to 1% (us) | 1 | 0.04 | 0.05 | 0.10 | schematic, allstep |
| PTAT start-up after a 1 us ramp, slowest site to 95% (us) | 20 | 2.94 | 4.59 | 2.12 | schematic, startup |
| Settled site current (uA) | 6 to 15 | 9.47 | 6.61 | 14.03 | schematic, startup |
| Winner flags: four equal sites, hot site, other sites | 4, 1, 0 | 4, 1, 0 | 4, 1, 0 | 4, 1, 0 | schematic, flags |
| Supply power after calibration (uW) | 420 | 287 | | | schematic, cal |
| Logic bench failures and unknown outputs after reset | 0 | 0, 0 | | | RTL in Icarus, rtl |
| Flow: setup and hold slack (ns), route violations | 0 | 1597.6, 0.21, 0 | | | OpenROAD, flow |
| Verilog-A model against transistors (% of reading) | 1 | not built | | | |

The stretch rows are printed and gate nothing. The worst transition error is 1.75% at ss_cold, against the stretch goal of 1.5%. The model's yield estimate is not built yet.

## Drawn core

The WTA core (four `wta_cell` and `pmirror`) is drawn by one Magic script, `layout/wta_core.tcl`, from the kit's device generators. `make layout` runs it and writes `build/layout/wta_core.gds`. Every device size sits in one table at the top of the script, so a resized schematic needs one edit there, and LVS fails until the two agree.

![Layout of wta_core](doc/wta_core_layout.png)

Each input cell is a column of rows, with the Miller capacitor and its zero resistor at the bottom and the port spines at its left. In the matched row the input diode M1 and its copies M2 (copy A) and M3 (copy B) are each split in two halves and interdigitated about the centre (M3 M1 M2 M2 M1 M3), with a dummy at each end. The collecting mirror sits above a channel of horizontal lines that join it to the cells. Its units and cascodes are split the same way and placed about the centre with the input in the middle (sum, then outputs 1 to 4 outward), with dummies at both ends. The cascodes sit next to the channel, so that the fb lines stay short. Every row has its own tap ring, a substrate ring around NMOS rows and an n-well ring around PMOS rows. Nets leave each device upward or downward to horizontal metal2 tracks, and each net's tracks are joined by one vertical metal3 spine.

`signoff run signoff/wta_core.toml` checks the drawn core on its own: DRC in the kit's KLayout deck and in Magic's full rules, LVS against `build/netlist/wta_core.spice`, capacitance extraction, one bench on the extracted netlist at the five corners, and a planted layout fault (`tests/faults/mirror_cascode_gate.patch`, caught by LVS). The bench `benches/wta_core.sp` drives site 1 at 10 uA and the other sites at 1 uA, and compares an output copy (one mirror output with its cascode, into 0.6 V) with the current that enters site 1.

| Figure | Limit | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc |
|---|---|---|---|---|---|---|
| Output copy error (% of reading) | +-1 | -0.01 | -0.67 | 0.57 | -0.03 | -0.67 |

DRC finds no error, LVS matches, and the run ends in SIGNOFF PASS. The core covers 31,400 um2 and its wiring adds 1.06 pF in all. Each fb line carries 34 to 43 fF of wiring besides 36 fF that Magic extracts between the plates of its MIM capacitor, against the 20 fF that the schematic estimate assumed.

The extracted core was also run in the firmax_core benches, with `signoff sim` on a copy of signoff/firmax.toml that lists wta_core with its layout in place of wta_cell and pmirror. These runs are not part of any sign-off yet.

| Figure | Limit | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc |
|---|---|---|---|---|---|---|
| Transition error, abs(mean) + sigma, 30 samples (% of 20 uA) | 2.5 | 1.17 | 1.39 | 0.96 | 0.94 | 1.39 |
| Settling, 5 to 15 uA step, to 1% (us) | 1 | 0.49 | 0.55 | 0.43 | 0.46 | 0.42 |
| All sites 10 to 20 uA, overshoot (%) | 20 | 1.2 | 12.1 | 5.5 | 8.3 | 27.0 |
| All sites 10 to 20 uA, settling to 1% (us) | 1 | 0.04 | 0.06 | 0.10 | 0.10 | 0.07 |

The four-site overshoot misses at ss_cold_lowrc, as it does on the schematic (22.6%), and the fb wiring raises it at ss_cold from 2.3% to 12.1%. doc/failures.md gives the cause and what was tried.

## What is open

`signoff run` ends in SIGNOFF OPEN: everything that fails is on the list `signoff/pending`, which CI prints. That list holds the Verilog-A model and its rows, the extracted-core rows, the model fault and the crossing runs.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | Every analog bench, and the logic against the transistors |
| xschem | Netlists of the leaf cells |
| Icarus Verilog | The calibration logic in d_cosim and its self-checking bench |
| OpenROAD flow scripts, Yosys | The logic through the stock sky130hd flow |
| Python 3 with numpy, scipy and pytest | Measurement code and its tests (matplotlib for `make plots` only) |

The PDK is sky130A under `PDK_ROOT` (default `/opt/pdk`).

## Commands

`make` builds the netlists from the schematics and the Icarus image of the logic, then runs the main job: the whole circuit (func bench) at the typical corner, printing its figures.

`make test` runs the unit tests and then `signoff run` on every configuration in `signoff/`. It fails unless the last line of each run is `SIGNOFF PASS` or `SIGNOFF OPEN`. CI (`.ci/run`) installs the Python packages, checks that the tools are there and calls `make test`. On a clean clone with an empty HOME, the whole of `.ci/run` took 3 minutes and 37 seconds on 8 cores, nearly all of it in `signoff run`.

`make layout` draws the WTA core, and `make layout-plot` redraws its picture in doc/ with KLayout's Python module (`PYTHON_EXE`, default `/opt/eda/bin/python3`).

`make design` runs the design benches that no row uses (loop stability, the PTAT cell, refdist, sitesel and calcmp) at every corner, and `make plots` redraws the datasheet's curves.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols. `trimdac`, `refdist`, `sitesel` and `calcmp` are typed out by the `*_gen.py` scripts beside them; the others are written directly. |
| `layout/` | The Magic script that draws the WTA core |
| `spice/` | The hand-written levels `wta_core`, `firmax_core` and `firmax`, and the logic's bridge `firmax_logic` |
| `rtl/` | The calibration logic `firmax_cal`, its d_cosim wrapper and the flow settings |
| `benches/` | ngspice decks and command benches |
| `scripts/` | Measurement code, the datasheet plots and the layout picture |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | The configuration, the copy of the locked limits, and the pending list |
| `doc/` | Datasheet, design review, failures |
