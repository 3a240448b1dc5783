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
 10 uA         +---------+             +------->| trimdac |----> iout
                 ^ ncg  | refok        | icmp   +---------+
          +----------+  |         +--------+        ^ trim[4:0]
          | corebias |  |         | calcmp |        | sel_cmp
          +----------+  |         +--------+        |
            | ibias to  |             | cmp   +------------+
            | the cells +---------------------->| firmax_cal |--> done, calfail
             clk, rst_n, en, hold ----------->|            |--> sel_ref
                                              +------------+
```

The project's sign-off is the command `signoff` (`signoff run signoff/firmax.toml`), and only a run whose last line is `SIGNOFF PASS` is signed off. The datasheet, with the Verilog-A model's use, is [doc/datasheet.md](doc/datasheet.md). The design review table is [doc/design_review.rst](doc/design_review.rst), and the failures met while building are in [doc/failures.md](doc/failures.md).

## Results

The table below is printed by `scripts/results_table.py` from the report of `signoff run signoff/firmax.toml` in the run of `.ci/run` on a clean clone of commit 8e777c0, which ended in SIGNOFF PASS for both configurations, and gives the worst value of each row at each corner. Every analog figure comes from ngspice 45 with the WTA core simulated from the netlist that Magic extracts from its layout (capacitance only) and the other blocks from their schematics, with junction areas and estimated wire loads between the blocks; the View column says so. The report labels these runs "schematic" because most blocks are schematics, and the table reads each run's netlist to show that the core in it was the extraction. The transition rows are the mean and sigma over 30 seeded mismatch samples at each corner, and their last line is the error that the specification bounds. The trim DAC rows run the DAC alone from its schematic, fed from a source of 1 Gohm and 0.5 pF and driven through kit buffers. The logic rows come from the RTL in Icarus, around the calibration path of the Verilog-A model, and from the OpenROAD flow. The model rows compare the Verilog-A model, with its parameters from block runs at the same corner, against the transistors, and draw 1000 dies of the model.

| Row | Limit | Unit | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc | View |
|---|---|---|---|---|---|---|---|---|
| function_tt | at most 2 | % of reading | 0.5121 |  |  |  |  | extracted core, other blocks schematic |
| function | at most 2 | % of reading | 0.5121 | 0.2805 | 0.9153 | 0.9407 | 0.2565 | extracted core, other blocks schematic |
| transition_mean | -2.5 to 2.5 | % of 20 uA | -0.1782 | -0.2153 | -0.1594 | -0.1538 | -0.2153 | extracted core, other blocks schematic |
| transition_sigma | at most 2.5 | % of 20 uA | 0.5728 | 0.7038 | 0.4656 | 0.4638 | 0.7038 | extracted core, other blocks schematic |
| gain_error | at most 1 | % of reading | 0.2081 | 0.1015 | 0.125 | 0.0628 | 0.1077 | extracted core, other blocks schematic |
| gain_error_untrimmed (stretch) | reported | % of reading | 0.6717 | 0.394 | 1.64 | 0.9333 | 0.3878 | extracted core, other blocks schematic |
| cal_cycles | at most 12 | cycles | 11 | 11 | 11 | 11 | 11 | extracted core, other blocks schematic |
| cal_code | at most 1 | LSB | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| power | at most 420 | uW | 375.2 |  |  |  |  | extracted core, other blocks schematic |
| settle_step | at most 1 | us | 0.779 | 0.8691 | 0.6897 | 0.7165 | 0.6903 | extracted core, other blocks schematic |
| overshoot_common | at most 20 | % | 0.0003933 | 0.0002889 | 0.0004463 | 0.0004437 | 0.0002879 | extracted core, other blocks schematic |
| settle_common | at most 1 | us | 0.2129 | 0.2129 | 0.228 | 0.2315 | 0.1986 | extracted core, other blocks schematic |
| loop_phase_margin | at least 45 | deg | 63.12 | 68.58 | 53.03 | 50.7 | 49.31 | extracted core, other blocks schematic |
| ptat_startup | at most 20 | us | 2.938 | 4.593 | 2.119 | 2.806 | 4.292 | extracted core, other blocks schematic |
| model_agreement | at most 1 | % of reading | 0.0515 | 0.0376 | 0.0746 | 0.0553 | 0.0371 | Verilog-A model against extracted core, other blocks schematic |
| model_yield (stretch) | at least 99 | % | 100 | 100 | 100 | 100 | 100 | Verilog-A model, parameters from extracted core, other blocks schematic |
| logic_bench | at most 0 | checks | 0 |  |  |  |  | configured |
| logic_reset | at most 0 | outputs | 0 |  |  |  |  | configured |
| flow_setup | at least 0 | ns | 600 |  |  |  |  | configured |
| flow_hold | at least 0 | ns | 0.2066 |  |  |  |  | configured |
| flow_route | at most 0 | violations | 0 |  |  |  |  | configured |
| ptat_current_min | at least 6 | uA | 9.472 | 6.605 | 14.03 | 13.68 | 8.89 | extracted core, other blocks schematic |
| ptat_current_max | at most 15 | uA | 9.472 | 6.605 | 14.03 | 13.68 | 8.89 | extracted core, other blocks schematic |
| ptat_current_min_mismatch | at least 6 | uA |  | 6.207 |  |  |  | extracted core, other blocks schematic, worst sample |
| ptat_current_max_mismatch | at most 15 | uA |  |  | 14.61 |  |  | extracted core, other blocks schematic, worst sample |
| bias_startup | at most 20 | us | 2.933 | 3.828 | 2.279 | 2.945 | 3.634 | extracted core, other blocks schematic |
| hot_flags_equal | at least 4 | flags | 4 | 4 | 4 | 4 | 4 | extracted core, other blocks schematic |
| hot_flags_winner | at least 1 | flags | 1 | 1 | 1 | 1 | 1 | extracted core, other blocks schematic |
| hot_flags_losers | at most 0 | flags | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| function_iout_range | at most 2 | % of reading |  | 0.4044 |  |  |  | extracted core, other blocks schematic |
| function_iout_range_fast | at most 2 | % of reading |  |  |  | 1.163 |  | extracted core, other blocks schematic |
| settle_step_falling | at most 1 | us | 0.8181 | 0.9227 | 0.7148 | 0.7412 | 0.7325 | extracted core, other blocks schematic |
| loop_gain_margin | at least 10 | dB | 13.65 | 13.35 | 15.63 | 16.53 | 18 | extracted core, other blocks schematic |
| gain_error_mismatch | at most 1 | % of reading | 0.2393 |  |  |  |  | extracted core, other blocks schematic, worst sample |
| late_reference | at most 2 | % of reading | 0.5136 | 0.2825 | 1.421 | 0.9433 | 0.7304 | extracted core, other blocks schematic |
| late_reference_pin | at least 0 | V | 0.8995 | 0.6954 | 1.084 | 0.7235 | 0.6956 | extracted core, other blocks schematic |
| late_reference_calfail | at most 0 | level | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| gated_reference | at most 2 | % of reading | 0.5136 | 0.2824 | 1.421 | 0.9433 | 0.7304 | extracted core, other blocks schematic |
| reference_absent_calfail | at least 1 | level | 1 | 1 | 1 | 1 | 1 | extracted core, other blocks schematic |
| reference_absent_code | at most 0 | LSB | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| reference_absent_imax | at most 0.1 | % of reading | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| reference_dropout_calfail | at least 1 | level | 1 | 1 | 1 | 1 | 1 | extracted core, other blocks schematic |
| reference_dropout_code | at most 0 | LSB | 0 | 0 | 0 | 0 | 0 | extracted core, other blocks schematic |
| trimdac_dnl | at most 0.5 | LSB | 0.08465 | 0.04356 | 0.1154 | 0.1167 | 0.04363 | schematic |
| trimdac_dnl_mismatch | at most 0.5 | LSB |  | 0.214 |  |  |  | schematic, worst sample |
| model_agreement_unfitted | at most 1 | % of reading | 0.5708 | 0.3684 | 0.7368 | 0.5649 | 0.3786 | Verilog-A model against extracted core, other blocks schematic |
| transition error, abs(mean) + sigma | at most 2.5 (stretch 1.5) | % of 20 uA | 0.751 | 0.9191 | 0.6249 | 0.6176 | 0.9191 | goal of the run |

Every row holds at the five corners, and `signoff/pending` is empty. The output range at the fast, hot, low-supply corner (function_iout_range_fast) is met with 1.16% at 20 uA into 1.1 V. The rows late_reference, late_reference_pin, late_reference_calfail and gated_reference run the macro with the reference arriving 10 us after a 1 us supply ramp from a source clamped at vdd, then a calibration, then the reference switched off. The reference_absent rows run a search with the reference absent at `en`, arriving in mid-search (18 us) or after the search (40 us). The reference_dropout rows switch the reference off for 1 us in mid-search, once across the last decision edge (from 22.5 us) and once between the decision edges of bits 3 and 2 (from 17.3 us), and each search ends with `calfail` high and the code from before it kept. bias_startup holds the start-up of the core's own bias cell, and settle_step_falling the settling after the hottest site falls from 15 to 5 uA. loop_gain_margin holds the least gain margin of the loop with four equal sites at 5, 10 and 20 uA. trimdac_dnl holds the trim DAC's worst DNL over its 32 codes, nominally and over 30 mismatch samples at ss_cold.

The model rows check two things. model_agreement compares I_MAX of the model and of the transistors after the same calibration with site 4 at 10 uA. model_agreement_unfitted compares them at points that no block run of the model's parameters uses (site 4 at 6, 15 and 20 uA, `iout` at 0 and 1.1 V, and all 32 codes with site 4 at 17 uA into 1.1 V). It sees the model's structure away from its fitted points (the straight-line slopes, the sums of the DAC's steps and segments, the pin slope). It cannot see a slip inside a block that the block runs measure, because the model is refitted from the slipped circuit and follows it, so such a slip is caught by that block's own row (a trim DAC unit drawn short, for example, by trimdac_dnl). model_yield draws each die's transition from a normal spread with the mean and sigma of 30 mismatch samples of the core, so it is a normal tail. The bench prints beside it a lower bound at 95% confidence on the mean and sigma together (Mood's joint region), which reads 98.0% at ss_cold and ss_cold_lowrc and 99.6% to 100% elsewhere. The transition error is at most 0.92%, within the stretch goal of 1.5% at every corner. The delay to 50% of the rising step (351 to 574 ns) is above the 250 ns that the design aims for; the datasheet gives it with the falling step's undershoot. The transition, the site current over temperature, the step responses, the trim DAC's transfer, the model's calibration histogram and the layout are plotted in the datasheet. The all-four step on the schematic core, as the specification states it, is run by `make design`.

## Drawn core

The WTA core (four `wta_cell` and `pmirror`) is drawn by one Magic script, `layout/wta_core.tcl`, from the kit's device generators. `make layout` runs it and writes `build/layout/wta_core.gds`. Every device size sits in one table at the top of the script, so a resized schematic needs one edit there, and LVS fails until the two agree.

![Layout of wta_core](doc/wta_core_layout.png)

Each input cell is a column of rows, with the Miller capacitor and its zero resistor at the bottom. Cells 1 and 2 are drawn mirrored, so that every cell turns its port spines towards the collecting mirror. In the matched row the input diode M1 and its copies M2 (copy A) and M3 (copy B) are each split in two halves and interdigitated about the centre (M3 M1 M2 M2 M1 M3), with a dummy at each end. The collecting mirror sits above a channel of horizontal lines that join it to the cells. Its units and cascodes are split the same way and placed about the centre with the input in the middle (sum, then outputs 1 to 4 and the trim DAC's output idac outward), with dummies at both ends. The replica unit that biases the cascode gate line pc, with its NMOS pair and the pc diode, sits in two short rows below. Every row has its own tap ring, a substrate ring around NMOS rows and an n-well ring around PMOS rows. Nets leave each device upward or downward to horizontal metal2 tracks, and each net's tracks are joined by one vertical metal3 spine.

`signoff run signoff/wta_core.toml` checks the drawn core on its own and ends in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against `build/netlist/wta_core.spice`, the capacitance extraction, one bench on the extracted netlist at the five corners (row copy_error), and a planted layout fault (`tests/faults/mirror_cascode_gate.patch`, the mirror's cascode gates wired to its gate line sum, caught by LVS). In the clean-clone CI run of commit 8e777c0 the core covers 48,053 um2 (figure wta_core.area_um2). The row copy_error (an output copy of the extracted core against the current entering site 1, limit 1% of reading) reads:

| tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc |
|---|---|---|---|---|
| 0.28% | -0.18% | 0.62% | 0.21% | -0.18% |

In `signoff/firmax.toml` wta_core is listed with its layout, so every bench of the macro simulates its extraction. The loop bench opens the sum node inside whichever netlist of the core the run supplies.

## What is open

`signoff run signoff/firmax.toml` and `signoff run signoff/wta_core.toml` end in SIGNOFF PASS, and `signoff/pending` is empty. The four earlier attempts at the output range, made before the trim DAC had its own re-mirror, are kept in `doc/attempts/` as a record. Power-down and the drawing of the blocks other than the WTA core are not part of the specification and are not built yet.

The delay to 50% of the rising step stays above the 250 ns aim (351 to 574 ns). A loser clamp biased from a replica of the switch reached 241 to 329 ns without moving the transition, but it still missed the aim and held every loser's inverter at its trip point, so it was not kept (doc/failures.md). A dropout of the reference shorter than about 0.2 us does not pull refok low and can move the code with `calfail` low, so the datasheet asks for the reference to stay on from `en` until `done`.

The crossing runs outside CI are recorded in [doc/crossings.md](doc/crossings.md) (`make crossings` on commit a01a727). Every row that the sign-off holds at every corner was met there, and at 1.6 V and 125 C on fs, ss and sf dies the output range at 20 uA into 1.1 V reads 1.28, 1.15 and 1.04%, within the 1.5% that the design allows there.

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds and reruns at every corner; it must turn a passing row into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| `miller_cap_oversized.patch` | the Miller capacitor drawn 30 x 30 um instead of 22 x 28 um, in schematic and layout | settle_step |
| `site_dump_gate.patch` | the site selector's site-to-dump NMOS gated by the inverted select, so the dump diode takes part of each site current in normal operation | model_agreement: the model, whose parameter runs leave the selectors out, keeps I_MAX at 10 uA while the transistors fall to about 5.4 uA |
| `segment_unit_short.patch` | the nine units of the trim DAC's segment 2 typed with L=3.6 instead of 4 | trimdac_dnl (0.74 to 0.85 LSB against 0.5 LSB at the five corners) |
| `cmp_sense_inverted.patch` | the search logic reads cmp inverted | logic_bench |
| `restart_ignored.patch` | a rising edge of en in mid-search is ignored | logic_bench |
| `hold_unsynchronised.patch` | hold taken straight from its pin into sel_ref at the end of the search | logic_bench |
| `hold_one_stage.patch` | hold through one synchroniser stage instead of two | logic_bench |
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

`make test` runs the unit tests and then `signoff run` on every configuration in `signoff/`. It fails unless the last line of each run is `SIGNOFF PASS` or `SIGNOFF OPEN`. CI (`.ci/run`) installs the Python packages, checks that the tools are there and calls `make test`. On a clean clone at `/work/CI Run/Firmax Clone` (a path with capitals and a space) with an empty HOME, the whole of `.ci/run` took 30 minutes and 3 seconds on 8 cores (commit 8e777c0), at the 30 minutes that CI aims at, nearly all of it in `signoff run` (17 minutes for the rows and 12 for the planted faults, most of that the model bench rerun at each corner for `site_dump_gate.patch`); the lock check reads N/A there, because that clone has no shared lock beside it.

The command benches (cal, loop, model and records) copy the logic's Icarus image and the model's OSDI file into each run folder, name them relatively, and quote every include path, because ngspice lowercases an absolute d_cosim path and takes no quoted pre_osdi path. `tests/test_cosim_paths.py` fails on a generated deck that names an absolute image. The cal, model and func benches were run at tt from a clone at `/work/Path Check/Firmax Clone` (commit cc31a43, `signoff sim signoff/firmax.toml cal model func --corner tt -j 3 --out build/sim_paths`), and every row that they feed was met there.

`make model` compiles the Verilog-A model to `build/model/firmax.osdi`. `make layout` draws the WTA core, and `make layout-plot` redraws its picture in doc/ with KLayout's Python module (`PYTHON_EXE`, default `/opt/eda/bin/python3`).

`make design` runs the design benches that no row uses (the PTAT cell, refdist, corebias, sitesel, calcmp and the trim DAC) and the all-four step on the schematic core at every corner, and `make plots` remakes the model records and redraws the datasheet's curves from fresh runs (the transition, the site current over temperature, the step responses, the trim DAC's transfer and the calibration histogram). `make records` runs the records too long for CI on the Verilog-A model (the trim DAC's linearity and the calibration of 1000 drawn dies) and writes [doc/records.md](doc/records.md). `make crossings` runs each block's shortest bench at the crossings outside the five corners and writes doc/crossings.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells and symbols. `wta_cell`, `pmirror`, `trimdac`, `refdist`, `corebias`, `sitesel` and `calcmp` are typed out by the `*_gen.py` scripts beside them; `ptat` is written directly. |
| `layout/` | The Magic script that draws the WTA core |
| `model/` | The Verilog-A model of `firmax_core`, and the tt instance line that sets its defaults (`firmax_tt.txt`, written by `scripts/model_defaults.py`) |
| `spice/` | The hand-written levels `wta_core`, `firmax_core` and `firmax`, and the logic's bridge `firmax_logic` |
| `rtl/` | The calibration logic `firmax_cal`, its d_cosim wrapper and the flow settings |
| `benches/` | ngspice decks and command benches |
| `scripts/` | Measurement code, the command benches' shared helpers, the datasheet plots, the layout picture, the crossing runs and the results table |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | The configurations of the macro and of the drawn core, the copy of the locked limits, the pending list, and the crossings' configuration under `signoff/crossings/` |
| `doc/` | Datasheet, design review, failures, crossings, the model records, and the earlier attempts at the output range under `doc/attempts/` |
