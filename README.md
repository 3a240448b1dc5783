# firmax

firmax is a four-site hottest-spot thermal monitor macro for SKY130 (sky130A). A PTAT current cell sits at each of four sites on the die, and a central current-mode winner-take-all core passes the largest of the four site currents to the pin `iout` as I_MAX. At enable the macro trims its own output gain against a 10 uA bench reference with a 5-bit successive-approximation search.

The core is the modular current-mode maximum operator of Serrano and Linares-Barranco ("A Modular Current-Mode High-Precision Winner-Take-All Circuit", sections I to III). It solves I = sum of I_i U(I_i - I) with one input cell per site and one collecting mirror, so only devices inside each local mirror must match. Each input cell has a four-transistor current comparator with a Miller capacitor, a two-output NMOS mirror and an NMOS switch. The comparator's Miller capacitor has a resistor in series, whose zero cancels the pole of the heavily loaded sum node. That keeps the loop stable with four equal inputs while the capacitor stays small enough for fast settling.

```
 at the sites                      central core (firmax_core)
 +------+ site1..4 +---------+ in +----------+  fb   +-----------+
 | ptat |--------->| sitesel |--->| wta_cell |<------|  pmirror  |
 |  x4  |  wire    |   x4    |    |    x4    |--sum->| LV cascode|
 +------+          +---------+    +----------+       +-----------+
                     ^ ical1..4    | hot1..4          | idac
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

The project's sign-off is the command `signoff` (`signoff run signoff/firmax.toml`), and only a run whose last line is `SIGNOFF PASS` is signed off. The datasheet, with the Verilog-A model's use, is [doc/datasheet.md](doc/datasheet.md). The design review table is [doc/design_review.rst](doc/design_review.rst), and the failures met while building are in [doc/failures.md](doc/failures.md).

## Results

The table below is printed by `scripts/results_table.py` from the report of `signoff run signoff/firmax.toml` in the run of `.ci/run` on a clean clone of commit 33d85fc, and gives the worst value of each row at each corner. Every analog figure comes from ngspice 45 with the WTA core simulated from the netlist that Magic extracts from its layout (capacitance only) and the other blocks from their schematics, with junction areas and estimated wire loads between the blocks; the View column says so. The report labels these runs "schematic" because most blocks are schematics, and the table reads each run's netlist to show that the core in it was the extraction. The transition rows are the mean and sigma over 30 seeded mismatch samples at each corner, and their last line is the error that the specification bounds. The logic rows come from the RTL in Icarus, around the calibration path of the Verilog-A model, and from the OpenROAD flow. The model rows compare the Verilog-A model, with its parameters from block runs at the same corner, against the transistors, and draw 1000 dies of the model.

| Row | Limit | Unit | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc | View |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 2 | % of reading | 0.4905 |  |  |  |  | extracted core, other blocks schematic |
| function | at most 2 | % of reading | 0.4905 | 0.4169 | 0.8514 | 1.163 | 0.4169 | extracted core, other blocks schematic |
| transition_mean | -2.5 to 2.5 | % of 20 uA | -0.1923 | -0.2297 | -0.1649 | -0.1753 | -0.2297 | extracted core, other blocks schematic |
| transition_sigma | at most 2.5 | % of 20 uA | 0.6989 | 0.864 | 0.5673 | 0.5665 | 0.864 | extracted core, other blocks schematic |
| gain_error | at most 1 | % of reading | 0.1241 | 0.107 | 0.1102 | 0.0764 | 0.107 | extracted core, other blocks schematic |
| gain_error_untrimmed (stretch) | reported | % of reading | 1.25 | 0.6671 | 1.636 | 1.258 | 0.6671 | extracted core, other blocks schematic |
| cal_cycles | at most 12 | cycles | 10 | 10 | 10 | 10 | 10 | extracted core, other blocks schematic |
| cal_code | at most 1 | LSB | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| power | at most 420 | uW | 306.4 |  |  |  |  | extracted core, other blocks schematic |
| settle_step | at most 1 | us | 0.6642 | 0.7351 | 0.5872 | 0.6179 | 0.5613 | extracted core, other blocks schematic |
| overshoot_common | at most 20 | % | 0.3339 | 1.453e-05 | 2.274 | 3.38 | 5.6 | extracted core, other blocks schematic |
| settle_common | at most 1 | us | 0.07291 | 0.06961 | 0.1132 | 0.1218 | 0.08633 | extracted core, other blocks schematic |
| loop_phase_margin | at least 45 | deg | 67.12 | 54.92 | 56.11 | 53.27 | 51.78 | extracted core, other blocks schematic |
| ptat_startup | at most 20 | us | 2.936 | 4.591 | 2.118 | 2.808 | 4.291 | extracted core, other blocks schematic |
| model_agreement | at most 1 | % of reading | 0.0007 | 0.001 | 0.0154 | 0.0145 | 0.001 | Verilog-A model against extracted core, other blocks schematic |
| model_yield (stretch) | at least 99 | % | 100 | 100 | 100 | 100 | 100 | Verilog-A model, parameters from extracted core, other blocks schematic |
| logic_bench | at most 0 | checks | 0 |  |  |  |  | configured |
| logic_reset | at most 0 | outputs | 0 |  |  |  |  | configured |
| flow_setup | at least 0 | ns | 1598 |  |  |  |  | configured |
| flow_hold | at least 0 | ns | 0.2086 |  |  |  |  | configured |
| flow_route | at most 0 | violations | 0 |  |  |  |  | configured |
| ptat_current_min | at least 6 | uA | 9.472 | 6.606 | 14.03 | 13.68 | 8.891 | extracted core, other blocks schematic |
| ptat_current_max | at most 15 | uA | 9.472 | 6.606 | 14.03 | 13.68 | 8.891 | extracted core, other blocks schematic |
| ptat_current_min_mismatch | at least 6 | uA |  | 6.116 |  |  |  | extracted core, other blocks schematic, worst sample |
| ptat_current_max_mismatch | at most 15 | uA |  |  | 14.78 |  |  | extracted core, other blocks schematic, worst sample |
| hot_flags_equal | at least 4 | flags | 4 | 4 | 4 | 4 | 4 | extracted core, other blocks schematic |
| hot_flags_winner | at least 1 | flags | 1 | 1 | 1 | 1 | 1 | extracted core, other blocks schematic |
| hot_flags_losers | at most 0 | flags | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| function_iout_range | at most 2 | % of reading |  | 0.8708 |  |  |  | extracted core, other blocks schematic |
| function_iout_range_fast | at most 2 | % of reading |  |  |  | 4.927 |  | extracted core, other blocks schematic |
| gain_error_mismatch | at most 1 | % of reading | 0.4202 |  |  |  |  | extracted core, other blocks schematic, worst sample |
| transition error, abs(mean) + sigma | at most 2.5 (stretch 1.5) | % of 20 uA | 0.8911 | 1.094 | 0.7322 | 0.7418 | 1.094 | goal of the run |

Every row holds at the five corners except function_iout_range_fast, which stands in `signoff/pending` with its figure and is recorded as out of reach after four attempts (see below). The Verilog-A model agrees with the transistors within 0.016% on I_MAX at 10 uA, and every one of its 1000 drawn dies has its transition within 10 uA +- 0.5 uA at every corner. The transition error is at most 1.09%, within the stretch goal of 1.5% at every corner. The transition, the site current over temperature, the step responses, the trim DAC's transfer, the model's calibration histogram and the layout are plotted in the datasheet. The all-four step on the schematic core, as the specification states it, is run by `make design`. In its run on commit 81808f3 (`signoff sim signoff/firmax.toml allstep --schematic --samples 0`) it overshoots by 0.58, 0.10, 2.80, 4.10 and 6.50% and settles to 1% in 0.07, 0.07, 0.12, 0.12 and 0.09 us (tt, ss_cold, ff_hot, ff_hot_lowvdd, ss_cold_lowrc), against 20% and 1 us.

## Drawn core

The WTA core (four `wta_cell` and `pmirror`) is drawn by one Magic script, `layout/wta_core.tcl`, from the kit's device generators. `make layout` runs it and writes `build/layout/wta_core.gds`. Every device size sits in one table at the top of the script, so a resized schematic needs one edit there, and LVS fails until the two agree.

![Layout of wta_core](doc/wta_core_layout.png)

Each input cell is a column of rows, with the Miller capacitor and its zero resistor at the bottom. Cells 1 and 2 are drawn mirrored, so that every cell turns its port spines towards the collecting mirror. In the matched row the input diode M1 and its copies M2 (copy A) and M3 (copy B) are each split in two halves and interdigitated about the centre (M3 M1 M2 M2 M1 M3), with a dummy at each end. The collecting mirror sits above a channel of horizontal lines that join it to the cells. Its units and cascodes are split the same way and placed about the centre with the input in the middle (sum, then outputs 1 to 4 outward), with dummies at both ends. Every row has its own tap ring, a substrate ring around NMOS rows and an n-well ring around PMOS rows. Nets leave each device upward or downward to horizontal metal2 tracks, and each net's tracks are joined by one vertical metal3 spine.

`signoff run signoff/wta_core.toml` checks the drawn core on its own and ends in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `build/netlist/wta_core.spice`, the capacitance extraction, one bench on the extracted netlist at the five corners (row copy_error), and a planted layout fault (`tests/faults/mirror_cascode_gate.patch`, the mirror's cascode gates wired to its gate line sum, caught by LVS). In its run on the commit that added this text the core covers 47,400 um2 (309 by 155 um) and its extracted wiring adds 1.21 pF in all. The row copy_error (an output copy of the extracted core against the current entering site 1, limit 1% of reading) reads:

| tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc |
|---|---|---|---|---|
| 0.07% | -0.36% | 0.40% | 0.02% | -0.36% |

In `signoff/firmax.toml` wta_core is listed with its layout, so every bench of the macro simulates its extraction. The loop bench opens the sum node inside whichever netlist of the core the run supplies.

## What is open

`signoff run signoff/firmax.toml` ends in SIGNOFF OPEN: everything that fails is on the list `signoff/pending`, which CI prints. Every part of the specification is built, and the list holds one row, missed after four recorded attempts and kept in the configuration as out of reach with those attempts:

- function_iout_range_fast: with site 4 at 20 uA, I_MAX into 1.1 V on `iout` is 4.9% low at ff_hot_lowvdd (fast, 1.6 V, 125 C), against 2%. The mirror and DAC units need about 0.55 V there, so the DAC's output cascode leaves saturation above about 0.9 V, and the drawn core's mirror output itself falls 1.7% from 10 to 20 uA at that corner. The attempts are in doc/failures.md (Trim DAC attempts on the fast, hot, low-supply output range).

The crossing runs outside CI are recorded in [doc/crossings.md](doc/crossings.md).

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds and reruns at every corner; it must turn a passing row into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| `miller_cap_oversized.patch` | the Miller capacitor drawn 30 x 30 um instead of 20 x 28 um, in schematic and layout | settle_step |
| `site_dump_gate.patch` | the site selector's site-to-dump NMOS gated by the inverted select, so the dump diode takes part of each site current in normal operation | model_agreement: the model, whose parameter runs leave the selectors out, keeps I_MAX at 10 uA while the transistors fall to 5.4 uA, and model.imax_error_pct moves from 0.0007% to about 86% at tt |
| `cmp_sense_inverted.patch` | the search logic reads cmp inverted | logic_bench |
| `mirror_cascode_gate.patch` (drawn core) | the mirror's cascode gates wired to its gate line sum in the layout | LVS of `signoff/wta_core.toml` |


## Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list. |
| ngspice 45 with XSPICE and d_cosim | Every analog bench, and the logic against the transistors |
| xschem | Netlists of the leaf cells |
| Icarus Verilog | The calibration logic in d_cosim and its self-checking bench |
| OpenVAF | Compiles the Verilog-A model to an OSDI file for ngspice |
| OpenROAD flow scripts, Yosys | The logic through the stock sky130hd flow |
| Magic, Netgen, KLayout | Drawing the WTA core with the kit's device generators; DRC, LVS and extraction run by `signoff`; the layout picture |
| Python 3 with numpy, scipy and pytest | Measurement code and its tests (matplotlib for `make plots` and `make records` only, and KLayout's Python module for `make layout-plot`) |

The PDK is sky130A under `PDK_ROOT` (default `/opt/pdk`).

## Commands

`make` builds the netlists from the schematics and the Icarus image of the logic, then runs the main job: the whole circuit (func bench) at the typical corner, printing its figures.

`make test` runs the unit tests and then `signoff run` on every configuration in `signoff/`. It fails unless the last line of each run is `SIGNOFF PASS` or `SIGNOFF OPEN`. CI (`.ci/run`) installs the Python packages, checks that the tools are there and calls `make test`. On a clean clone with an empty HOME, the whole of `.ci/run` took 11 minutes and 33 seconds on 8 cores (commit 33d85fc), nearly all of it in `signoff run`.

`make model` compiles the Verilog-A model to `build/model/firmax.osdi`. `make layout` draws the WTA core, and `make layout-plot` redraws its picture in doc/ with KLayout's Python module (`PYTHON_EXE`, default `/opt/eda/bin/python3`).

`make design` runs the design benches that no row uses (the PTAT cell, refdist, sitesel and calcmp) and the all-four step on the schematic core at every corner, and `make plots` remakes the model records and redraws the datasheet's curves from fresh runs (the transition, the site current over temperature, the step responses, the trim DAC's transfer and the calibration histogram). `make records` runs the records too long for CI on the Verilog-A model (the trim DAC's linearity and the calibration of 1000 drawn dies) and writes [doc/records.md](doc/records.md). `make crossings` runs each block's shortest bench at the crossings outside the five corners and writes doc/crossings.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols. `wta_cell`, `pmirror`, `trimdac`, `refdist`, `sitesel` and `calcmp` are typed out by the `*_gen.py` scripts beside them; `ptat` is written directly. |
| `layout/` | The Magic script that draws the WTA core |
| `model/` | The Verilog-A model of `firmax_core` |
| `spice/` | The hand-written levels `wta_core`, `firmax_core` and `firmax`, and the logic's bridge `firmax_logic` |
| `rtl/` | The calibration logic `firmax_cal`, its d_cosim wrapper and the flow settings |
| `benches/` | ngspice decks and command benches |
| `scripts/` | Measurement code, the command benches' shared helpers, the datasheet plots, the layout picture, the crossing runs and the results table |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | The configurations of the macro and of the drawn core, the copy of the locked limits, the pending list, and the crossings' configuration under `signoff/crossings/` |
| `doc/` | Datasheet, design review, failures, crossings, the model records, and the recorded attempts at the open row under `doc/attempts/` |
