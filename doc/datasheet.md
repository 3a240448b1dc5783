# firmax datasheet

firmax reports the hottest of four sites on a SKY130 die as a current. You place one PTAT cell at each site and the core near them. The core passes the largest site current to `iout`, so a single ADC channel or comparator on `iout` sees the hottest spot at all times, including short local hot spots that a multiplexed scan would miss.

The site current is about 9.5 uA at 27 C on a typical die and rises with temperature (6.6 uA at -40 C on a slow die with high passives, 14.0 to 14.1 uA at 125 C with low passives). After calibration the gain from the current of site 1 to `iout` is one, within the limits below, at the temperature and supply at which the search ran (Calibration). The gain from sites 2 to 4 differs from it by the mismatch of the core's cells (Operation).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| iref | current in | 10 uA from your reference, into an NMOS diode at about 0.7 V, settled before `en` rises and on until `done` rises |
| iout | current out | I_MAX, into a load between 0 and 1.1 V |
| clk | in | 500 kHz calibration clock |
| rst_n | in | asynchronous reset, active low, sets the trim code to 16 |
| en | in | a rising edge starts a calibration (synchronised inside); high for at least one clock period |
| hold | in | test input: the sites stay on the reference copies after the search |
| done | out | high once a search has finished |
| calfail | out | high when the last search failed, in which case the code from before that search is kept |
| hot[4:1] | out | winner flags, high while a cell's switch conducts |

## Operation

In normal operation each site current flows through its site selector into an input cell of the core. The input cell mirrors the current twice. One copy is compared with the common output of the collecting mirror, and the other is switched onto the mirror's input by the comparator. A cell whose current exceeds the common current switches its copy in, so the common current rises to the largest input and every other cell switches off. A fifth output of the collecting mirror carries a copy of the common current to the trim DAC. The DAC mirrors it again into standard-Vt units of four times the mirror unit's W/L, whose low overdrive leaves room for the unit, its cascode and the steering switch below 1.1 V on `iout` at 1.6 V, and its scaled output leaves at `iout`. Bits 0 to 2 of the trim code switch binary branches, and trim[4:3] switches three equal segments of 8 LSB in thermometer code through kit logic cells inside the DAC, so the DAC is monotonic by construction. The comparators and the calibration comparator are self-biased. A self-biased cell (corebias) feeds the flag detectors' loads, the reference detector and the reference distribution's cascode line, so the core runs without the reference.

The search trims the path through site 1 alone. Each cell's copy mirrors and its output of the collecting mirror carry their own mismatch, so on a real die the gain from sites 2 to 4 differs from that of site 1 by an amount of the order of the core gain spread in the model parameter table below, and on some mismatch samples the I_MAX error from those sites fails the 2% limit of the I_MAX error rows, which are for the nominal die.

## Winner flags

The flag `hot` of a cell is high while its switch conducts. What is guaranteed is the flag of a clear winner: when one site rises above the others (by 2 uA in the flags bench), its flag is high and the other three are low. The flags bench reads them 40 us after the change at every corner, and in its records they have switched within about 0.3 us.

At a tie the flags depend on history. A losing comparator sees no input difference at a tie, so it keeps its state, and only the flag of the cell that won last is high at first. The other flags rise as the sharing between the cells drifts. On the nominal die the flags bench reaches two such ties, the end of a calibration and a winner falling back from 12 to 10 uA, and all four flags are high within 37 to 153 us of either tie over the five corners (153 us at ss_cold), and at every corner 500 us after the tie. On a real die the mismatch of the cells (the transition error below) decides which of several sites within about 0.2 uA of each other read high. Use `iout` for the temperature and the flags only as an indication of where the hot spot is.

## Calibration

Assert `rst_n` low for at least one clock after power-up, then give `en` a rising edge with the clock running. `en` must have been low at an earlier clock edge and must then stay high for at least one clock period plus the synchroniser's setup time (0.34 ns at ss, -40 C, 1.6 V), so that a rising clock edge samples it high. A shorter pulse between two edges is ignored. The clock must run from the rising edge of `en` until `done` rises. The search takes 11 clock cycles:

| Clock edge after en rises | Action |
|---|---|
| 1, 2 | en passes the two-stage synchroniser |
| 3 | the sites take the reference copies (site 1 10 uA, sites 2 to 4 1 uA), the output goes to the calibration comparator, code 10000, refok is checked high and the lost-reference flag is armed |
| 4 | the core settles, refok is checked high again |
| 5 to 9 | the comparator decides bits 4 down to 0 |
| 10 | the lost-reference flag is disarmed and enters its synchroniser |
| 11 | the output returns to `iout`, the sites return to their PTAT cells unless `hold` is high, and `done` rises, or the code from before the search is restored and `calfail` rises |

The code is kept until the next search, and at a fixed code the gain of the path moves with temperature and supply, so the gain figures after calibration hold at the temperature and supply at which the search ran: a typical die calibrated at one end of the temperature range and used at the other fails the 1% gain figure. Give `en` another rising edge after the die's temperature or supply has moved, to trim again; `iout` carries no current while that search runs.

### The reference and a failed search

The reference must be settled before `en` rises and must stay on until `done` rises. The search is ratiometric, so a reference that is wrong, or that still rises slowly through the detector's threshold during the search, cannot be told from a good one, and its accuracy and settling are yours to provide. The iref pin is a diode whenever vdd is up, whatever the state of the core, so a reference that arrives after the supply, or that is switched off after the calibration, never charges the pin above vdd. The core takes its bias from its own cell (corebias), not from iref, so I_MAX and the flags do not depend on the reference once the search is over.

A detector in the reference distribution compares a copy of the iref current with a current from the core's bias, and its output refok is high while the reference is present. Its threshold follows the bias current and has hysteresis, so it neither chatters near threshold nor drops when the selects switch:

| Threshold | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc |
|---|---|---|---|---|---|
| refok rises at | 4.73 uA | 3.42 uA | 6.71 uA | 6.85 uA | 4.54 uA |
| refok falls at | 3.08 uA | 2.09 uA | 4.62 uA | 4.52 uA | 2.92 uA |

These come from a slow ramp of the reference up and down in the refdist bench (`signoff sim signoff/firmax.toml refdist --corner CORNER` on commit 16eaeb2). A reference of 10 uA is at least 1.46 times the rising threshold at every corner.

A search fails when refok reads low at edge 3 or 4, when refok falls at any time from edge 3 to edge 10, or when the code ends at 0 or 31. A fall of refok between two clock edges sets a flag at once, without the clock, so it is never missed. The logic then restores the code that it had before the search and raises `calfail`, and `done` rises as usual at edge 11. `calfail` falls at the end of the next search that succeeds. After a failed search the output keeps its previous gain, which is the untrimmed gain of code 16 if no search has succeeded since reset. Give `en` another rising edge once the reference is present. Note that refok falls about 0.2 to 0.4 us after the reference, so a dropout shorter than about 0.2 us does not pull refok low, while the calibration comparator's reading can stay wrong for 1.5 to 3 us after it (probe runs of the whole circuit at tt and ss_cold, outside the sign-off). Such a dropout can move the code with `calfail` low, which is why the reference must stay on until `done`.

### During the search

From clock edge 3 to edge 11 (16 us at 500 kHz) the trim DAC's output goes to the calibration comparator, so `iout` carries no current, and the sites carry the reference copies (site 1 10 uA, sites 2 to 4 1 uA), so `hot1` is high and the other flags are low. `done` is low and `calfail` keeps its value from the last search. At edge 11 the output returns to `iout` and the sites to their PTAT cells unless `hold` is high.

The trim DAC gives (0.9233 + 0.00505 code) of the core current in normal operation at tt, from the DAC's base and mean step in the model's parameter run at tt (model/firmax_tt.txt, the model bench on commit a01a727), which sets the model's defaults. Its span is 0.923 to 1.080 of the core current there. While the search runs, a quarter-percent slice is dumped, so the search ends on the code nearest the reference. With `hold` high the sites stay on the reference copies after the search, so you can measure the trimmed gain at `iout` against the current you put into `iref`.

## Simulating firmax with its Verilog-A model

`model/firmax.va` describes `firmax_core`, the analog part of firmax, as its equations: each site current through its selector, the maximum operator I = sum of I_i U(I_i - I) with a smooth step as wide as the core comparator's resolution, each cell's gain to the collecting mirror and its change with the cell's current, each comparator's offset, the trim DAC (base plus the steps of bits 0 to 2 that are set and the segments that trim[4:3] turns on, less the half-LSB slice while `sel_cmp` is high, and its change with the pin voltage and with its own input current), the calibration comparator's offset, the reference copies, the reference detector's rising threshold and the supply current. Its ports are those of `firmax_core`, and the logic's signals are voltages. It is continuous in time and has no dynamics: I_MAX, `cmp` and the flags follow their inputs at once.

Compile it with OpenVAF (`make model` writes `build/model/firmax.osdi`, or `openvaf model/firmax.va -o firmax.osdi`), load the OSDI file before the circuit is read, and place one instance:

```
.control
pre_osdi firmax.osdi
.endc
.model firmax_va firmax_core
Nfirmax vdd vss site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4
+ sel_ref sel_cmp cmp refok hot1 hot2 hot3 hot4 firmax_va
```

Without parameters on the instance line the model is the typical corner's nominal die: its defaults are the instance line of a model bench run at tt, kept with that run's name in `model/firmax_tt.txt` and set by `scripts/model_defaults.py`, and a unit test holds them equal. For another corner, copy the parameters from the instance line that the model bench prints at that corner (`signoff sim signoff/firmax.toml model --corner CORNER`, in its run folder's `command.log`). The search logic is `rtl/firmax_cal.sv`; `spice/firmax_logic.spice` runs it in ngspice through d_cosim and kit buffers, as the function and model benches do. The PTAT cells are not in the model: feed the site pins with currents, or place `ptat` from `cells/`.

The model bench takes every parameter from runs of the blocks at the run's corner, each under its own conditions and with the drawn core's extraction:

| Block run | Conditions | Parameters |
|---|---|---|
| Core with its bias and the trim DAC as load | site 4 at 5, 8, 12 and 17 uA, the others at half of it; site 2 swept past site 1 at 10 uA | gain and its slope, site input, transition offset, supply |
| Trim DAC | every code on a 10 uA input into 0.6 V; code 16 steered to `icmp`, into 0.4 and 0.8 V, and on 5 and 17 uA | base, steps of bits 0 to 2, the three segments, slice, output slope, slope with the input current |
| Calibration comparator | balanced 10 uA source and sink, swept apart | offset, input voltage, supply |
| Reference distribution | 9 and 10 uA with `sel_ref` high, 10 uA with it low, and a bisection of operating points of `iref` for `refok` | copies, sink, pin, refok threshold, idle supply |
| Bias cell | alone | supply |

It calibrates the model and the transistors with the same logic and site currents and compares I_MAX with site 4 at 10 uA. It then compares both, at the transistors' code, where no block run looked: site 4 at 6, 15 and 20 uA with the others at 2, 3 and 4 uA, `iout` at 0 and 1.1 V with site 4 at 10 uA, and every code with site 4 at 17 uA into 1.1 V, where no block run sweeps the codes. It also runs the core deck over 30 seeded mismatch samples, draws 1000 dies of the model from the spread of each of the core's parameters, and counts the dies whose transition point lies within 10 uA +- 0.5 uA. The dies' transitions are drawn about the mean of the 30 samples with their sigma. Beside that yield it prints a lower bound at 95% confidence on mean and sigma together (Mood's joint region): sigma at its chi-square bound and the mean moved away from 10 uA by its normal bound at that sigma, each at a confidence of sqrt(0.95), and the share of that normal within the window. Both are normal tails, not counts of transistor runs.

The unfitted points check the model's structure away from its fitted points: the straight-line gain and DAC slopes, the DAC's step and segment sums at another current and pin voltage, and the pin slope. They cannot see a slip inside a block that the block runs measure, because the model is refitted from the slipped circuit and follows it. Such a slip is caught by that block's own row: a trim DAC unit drawn short, for example, by the DNL rows of the trimdac bench, and a cell's copy ratio by the transition and copy rows.

The model does not hold:
- settling, overshoot and the loop's stability, which the transistor benches give;
- the loss of output current near 1.1 V on `iout` at the fast, hot, low-supply corner, beyond its linear term about 0.6 V;
- the curvature of the gain over the site current, beyond the straight lines fitted from 5 to 17 uA;
- the history of the flags at a tie: the model raises every tied flag at once;
- noise, and the site selectors' own errors (it steers the site currents without loss);
- the hysteresis of the reference detector: its refok has one threshold, the rising one of the block run.

## Characteristics

Unless a line says otherwise, the figures below are from `signoff run signoff/firmax.toml` as CI runs it (`.ci/run` on a clean clone of commit 8e777c0, which ended in SIGNOFF PASS), in ngspice 45. The View column says what each figure was simulated on. "Extracted core" means the WTA core from the netlist that Magic extracts from its layout (capacitance only), with the other blocks from their schematics with junction areas and estimated wire loads between the blocks. "Model" means the Verilog-A model with its parameters from block runs of that view at the same corner. "Schematic" means the trim DAC alone from its schematic. The transition rows are over 30 seeded mismatch samples at each corner, a row that names samples or drawn dies is over them, and every other row, the I_MAX error rows among them, is on the nominal die.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.6 V | -40 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |
| ff_hot_lowvdd | fast | 1.6 V | 125 C | low |
| ss_cold_lowrc | slow | 1.6 V | -40 C | low |

| Parameter | Condition | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc | Limit | View |
|---|---|---|---|---|---|---|---|---|
| Transition error, abs(mean) + sigma | site 2 swept past site 1 at 10 uA, 30 samples | 0.75% | 0.92% | 0.62% | 0.62% | 0.92% | 2.5% of 20 uA | extracted core |
| I_MAX error after calibration | nominal die, sites 1 to 3 on PTAT cells, site 4 at 18 uA, iout at 0.6 V | 0.51% | 0.28% | 0.92% | 0.94% | 0.26% | 2% | extracted core |
| I_MAX error, iout at 0 V and 1.1 V | nominal die, site 4 at 18 and 20 uA, worst case | | 0.40% | | 1.16% | | 2% | extracted core |
| Gain error after calibration | site 1 on the reference | 0.21% | 0.10% | 0.13% | 0.06% | 0.11% | 1% | extracted core |
| Gain error after calibration, 10 mismatch samples | worst sample | 0.24% | | | | | 1% | extracted core |
| Gain error before calibration | code 16 | 0.67% | 0.39% | 1.64% | 0.93% | 0.39% | reported | extracted core |
| Calibration, en to done | 500 kHz clock | 11 cycles | 11 | 11 | 11 | 11 | 12 cycles | extracted core |
| Search code against an exhaustive sweep | | 0 LSB | 0 | 0 | 0 | 0 | 1 LSB | extracted core |
| Trim DAC, worst DNL | 32 codes at 10 uA into 0.6 V | 0.08 LSB | 0.04 LSB | 0.12 LSB | 0.12 LSB | 0.04 LSB | 0.5 LSB | schematic |
| Trim DAC, worst DNL over 30 mismatch samples | worst sample | | 0.21 LSB | | | | 0.5 LSB | schematic |
| I_MAX error after a late reference | reference 10 us after a 1 us supply ramp, source clamped at vdd, then calibration | 0.51% | 0.28% | 1.42% | 0.94% | 0.73% | 2% | extracted core |
| I_MAX error with the reference gated off | after that calibration | 0.51% | 0.28% | 1.42% | 0.94% | 0.73% | 2% | extracted core |
| iref pin below vdd | least margin, supply ramp to reference off | 0.90 V | 0.70 V | 1.08 V | 0.72 V | 0.70 V | above 0 V | extracted core |
| Reference absent at en, or arriving in mid-search | calfail, code change, I_MAX shift | 1, 0 LSB, 0% | same | same | same | same | 1, 0 LSB, 0.1% | extracted core |
| Reference off for 1 us in mid-search | across the last decision edge, or between two decision edges: calfail, code change | 1, 0 LSB | same | same | same | same | 1, 0 LSB | extracted core |
| I_MAX error after such a failed search | code 16 kept, untrimmed | 0.03% | 0.75% | 0.55% | 0.03% | 0.73% | reported | extracted core |
| Settling to 1%, rising step | site 1 5 to 15 uA, site 2 at 10 uA, sites 3 and 4 at 1 uA, code 16 | 0.78 us | 0.87 us | 0.69 us | 0.72 us | 0.69 us | 1 us | extracted core |
| Settling to 1%, falling step | site 1 back from 15 to 5 uA, site 2 at 10 uA, sites 3 and 4 at 1 uA, code 16 | 0.82 us | 0.92 us | 0.71 us | 0.74 us | 0.73 us | 1 us | extracted core |
| Delay to 50%, rising step | the rising step above, sites 3 and 4 at 1 uA, code 16 | 461 ns | 574 ns | 352 ns | 377 ns | 465 ns | 250 ns aim | extracted core |
| Delay to 50%, falling step | the falling step above, sites 3 and 4 at 1 uA, code 16 | 82 ns | 74 ns | 96 ns | 97 ns | 73 ns | reported | extracted core |
| Undershoot of the falling step | the falling step above, sites 3 and 4 at 1 uA, code 16: lowest I_MAX, below the held 10 uA | 5.28 uA | 5.13 uA | 5.82 uA | 5.57 uA | 5.08 uA | reported | extracted core |
| Overshoot | all sites 10 to 20 uA | 0.0% | 0.0% | 0.0% | 0.0% | 0.0% | 20% | extracted core |
| Settling to 1% | all sites 10 to 20 uA | 0.21 us | 0.21 us | 0.23 us | 0.23 us | 0.20 us | 1 us | extracted core |
| Loop phase margin | four equal inputs, least of 5, 10 and 20 uA | 63.1 deg | 68.6 deg | 53.0 deg | 50.7 deg | 49.3 deg | 45 deg | extracted core |
| Loop gain margin | four equal inputs, least of 5, 10 and 20 uA | 13.7 dB | 13.4 dB | 15.6 dB | 16.5 dB | 18.0 dB | 10 dB | extracted core |
| PTAT start-up to 95% | 1 us supply ramp, slowest site | 2.9 us | 4.6 us | 2.1 us | 2.8 us | 4.3 us | 20 us | extracted core |
| Core bias start-up to 95% | 1 us supply ramp | 2.9 us | 3.8 us | 2.3 us | 2.9 us | 3.6 us | 20 us | extracted core |
| Site current | nominal die | 9.47 uA | 6.61 uA | 14.03 uA | 13.68 uA | 8.89 uA | 6 to 15 uA | extracted core |
| Site current over mismatch | 30 samples, four sites each | | 6.21 uA least | 14.61 uA most | | | 6 to 15 uA | extracted core |
| Time for all tied flags to rise | nominal die | 102 us | 153 us | 37 us | 54 us | 128 us | 500 us | extracted core |
| Supply power after calibration | sites on their PTAT cells | 375 uW | | | | | 420 uW at tt | extracted core |
| Model against transistors | I_MAX after calibration, site 4 at 10 uA | 0.052% | 0.038% | 0.075% | 0.055% | 0.037% | 1% | model against extracted core |
| Model against transistors, site 4 at 6, 15 and 20 uA | at the calibrated code | 0.18, 0.14, 0.52% | 0.11, 0.06, 0.26% | 0.16, 0.20, 0.74% | 0.13, 0.15, 0.52% | 0.11, 0.07, 0.28% | 1% | model against extracted core |
| Model against transistors, iout at 0 and 1.1 V | site 4 at 10 uA | 0.05, 0.05% | 0.05, 0.04% | 0.07, 0.08% | 0.06, 0.07% | 0.05, 0.04% | 1% | model against extracted core |
| Model against transistors, every code | site 4 at 17 uA into 1.1 V, largest | 0.57% | 0.37% | 0.68% | 0.56% | 0.38% | 1% | model against extracted core |
| Code found by the model and by the transistors | same calibration | 15, 15 | 17, 17 | 13, 13 | 14, 14 | 17, 17 | | model against extracted core |
| Model yield of the transition row | 1000 drawn dies within 10 uA +- 0.5 uA | 100% | 100% | 100% | 100% | 100% | 99% (stretch) | model |
| Lower bound of that yield | 95% confidence on mean and sigma together | 99.6% | 98.0% | 100.0% | 100.0% | 98.0% | reported | model |

The model's yield is a normal tail: each die's transition is drawn from a normal spread with the mean and sigma of 30 mismatch samples of the core at that corner, not counted from transistor runs. Its lower bound takes the uncertainty of both the mean and the sigma of those 30 samples into account, and at ss_cold it reads 98.0%, below the 99% that the stretch row asks of the yield itself. The largest difference between the model and the transistors is at 20 uA (0.74% at ff_hot), because the model's gain is a straight line fitted from 5 to 17 uA and the transistors' gain curves above it, and over the code sweep at 17 uA into 1.1 V (0.68% at ff_hot), where the DAC's deeper stacks give up a little of their share as the pin voltage rises.

The delay to 50% of the rising step exceeds the 250 ns of Table III in "A Modular Current-Mode High-Precision Winner-Take-All Circuit" at every corner, which this design takes as an aim. Most of it is the losing comparator of the stepped cell slewing out of its clamp before its switch turns on, and 66 to 98 ns of it is the trim DAC's re-mirror charging its gate line.

The loop margin at 1 uA is reported and not held to 45 degrees.

### Model parameters

The model bench's block runs in the same run give these parameters (printed by `scripts/model_table.py` from the run's logs). The spreads are over the bench's 30 seeded mismatch samples of the core.

| Parameter | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc |
|---|---|---|---|---|---|
| Core gain, sum over winning input | 1.0032 | 0.9977 | 1.0072 | 1.0029 | 0.9980 |
| Core gain spread, one sigma (%) | 0.97 | 1.19 | 0.79 | 0.78 | 1.19 |
| Transition offset (nA) | -2.9 | -2.9 | -6.8 | -6.8 | -2.9 |
| Transition spread, one sigma (nA) | 114.7 | 142.7 | 92.6 | 92.9 | 142.7 |
| DAC base (of the sum current) | 0.9233 | 0.9215 | 0.9260 | 0.9238 | 0.9209 |
| DAC LSB, bit 0 (%) | 0.518 | 0.497 | 0.537 | 0.536 | 0.497 |
| DAC segment 2 over 8 bit-0 steps | 0.971 | 0.984 | 0.962 | 0.961 | 0.984 |
| Half-LSB slice (%) | 0.264 | 0.251 | 0.276 | 0.275 | 0.251 |
| Site 1 reference copy | 1.0002 | 0.9991 | 1.0013 | 1.0006 | 0.9994 |
| icmp sink copy | 0.9999 | 0.9998 | 1.0000 | 0.9999 | 0.9998 |
| Calibration comparator offset (nA) | 0.01 | 0.00 | -1.52 | 1.11 | 0.00 |
| Calibration comparator input (V) | 0.724 | 0.677 | 0.751 | 0.658 | 0.677 |
| Cell input voltage at 10 uA (V) | 0.727 | 0.766 | 0.682 | 0.682 | 0.766 |

### Records on the model

`make records` runs two records too long for CI on the model at the typical corner, with 1000 dies drawn from the 30 sampled parameter vectors of the block runs (each die the samples' mean plus a normal combination of their deviations, so the dies keep the samples' covariance, and the DAC's steps, which share the re-mirror, move together as on transistors). Its last run is in [records.md](records.md), which names its run folder and commit (a01a727, the present circuits).

| Record | Figure | Value |
|---|---|---|
| Trim DAC linearity | DNL, worst of 1000 dies / 99th percentile | 0.40 / 0.28 LSB |
| | INL, worst / 99th percentile | 0.22 / 0.19 LSB |
| | dies monotonic | 100% |
| Calibration with the logic in d_cosim | dies on their nearest code / within 1 LSB | 72.4% / 100% |
| | gain error after calibration, mean and sigma | -0.05% and 0.23% of reading |
| | largest gain error | 0.72% of reading (limit 1%) |

Every drawn die's trim DAC is monotonic and every die ends within 1 LSB of its nearest code. An earlier record drew each DAC step on its own and counted 2 dies of 1000 that fell at the carry into bit 4; that draw ignored the steps' correlation, and the segmented DAC has no such carry (doc/failures.md, Trim DAC carry in the model records).

## Crossings

Each block's shortest bench was also run at eight crossings of the specification's ranges that the five corners leave out (slow and cold at 1.98 V, fast and hot with high passives at both supplies, sf and fs at 1.6 V at both temperature ends, and ss at 1.6 V and 125 C), in the run of `make crossings` on commit a01a727 with the present circuits. Every row that the sign-off holds at every corner was met there. The power row, which the specification holds at the typical corner only, reads 583 uW at fast, hot, 1.98 V with high passives. The results are in [crossings.md](crossings.md).

The output range is tightest at 1.6 V and 125 C. With site 4 at 20 uA into 1.1 V, the func bench reads 1.28% on an fs die, 1.15% on an ss die and 1.04% on an sf die there, within the 1.5% that the design allows at these crossings, and the trim DAC's re-mirror changes by -0.59, -0.54 and -0.54% from 10 to 20 uA (within 1%). The gain margin of the loop is least at ss, 1.98 V, -40 C (11.1 dB at 20 uA, with 76 degrees of phase margin).

## Curves

Every curve is drawn by `make plots` from fresh runs, and each picture carries the command and the run folders that made it: `signoff sim signoff/firmax.toml step allstep cal xcurve ptat_temp --samples 0 -j 2 --out build/sim_plots` for the transistor curves (extracted core, other blocks schematic, no mismatch), and `make records` for the model's calibration histogram. The figures quoted here are from the run of `make plots` on commit a01a727, whose circuits are those of the CI run above.

![I_MAX against the swept input near the transition](transition.png)

Site 1 is held at 10 uA and site 2 swept from 9 to 11 uA in 10 nA steps, with code 16 (bench xcurve). At every corner I_MAX stays at the held current until site 2 passes it, then follows site 2, and hot2 rises at 9.994 uA (within the 10 nA step). The offset between the curves is the untrimmed gain at code 16.

![Site current against temperature](site_current.png)

Each PTAT cell's current into its selector and cell input from -40 to 125 C (bench ptat_temp), at the process, supply and passives of each corner. It lies between 6.6 uA (slow, -40 C) and 14.1 uA. The highest nominal current is on a slow die with low passives at 125 C (14.08 uA, the ss_cold_lowrc curve at its hot end), which is not a sign-off corner; the fast, hot corner reads 14.03 uA, and its 30 mismatch samples reach 14.61 uA against 15 uA in the CI run.

![I_MAX after a step of one site and of all four sites](steps.png)

Site 1 steps from 5 to 15 uA at 1 us with site 2 held at 10 uA, sites 3 and 4 at 1 uA and code 16, and back to 5 uA at 4 us. The rising step settles to 1% in 0.69 to 0.87 us. The pause near 13 uA is the new winner's comparator slewing across its Miller capacitor. On the falling step I_MAX follows the falling site below the held 10 uA, to 5.1 to 5.8 uA, until the held cell's comparator switches it in, and settles in 0.71 to 0.92 us. When another site lies just below the held one, the falling step settles more slowly, beyond 1 us. All four sites stepped together settle in about 0.2 us. `make design` runs the same four-site step on the schematic core as well.

![Trim DAC transfer](trim.png)

The trim DAC's transfer is the exhaustive sweep of the cal bench, site 1 on the reference. It is monotonic at every corner, with no step at the carries into the segments (codes 8, 16 and 24), and its span covers the untrimmed gain error at each corner.

![Calibration of 1000 drawn dies on the model](calibration.png)

The calibration record of `make records`: 1000 dies of the Verilog-A model, drawn at the typical corner from the sampled parameter vectors, each calibrated by the logic in d_cosim. Every die ends within 1 LSB of its nearest code and within 0.72% of reading.

![Worst DNL and INL of each drawn die](records_linearity.png)

The trim DAC's linearity over the same 1000 dies, from the same record.

## Layout

![Layout of the WTA core](wta_core_layout.png)

The WTA core (four input cells and the collecting mirror) is drawn by `layout/wta_core.tcl` with the kit's device generators. Within each input cell the input diode and its two copies are split in halves and interdigitated in one common-centroid row with dummies at both ends. The mirror's input, its four outputs and the trim DAC's output idac, with their cascodes, sit in one common-centroid row with the input in the middle and dummies at both ends, and the replica unit that biases the cascode gates lies in two short rows below. Each Miller capacitor and zero resistor lies under its cell, and every matched row has its own tap ring. `signoff run signoff/wta_core.toml` holds the drawn core to zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and one row of its own.

## Notes and limits

- The transition point is found by bisection of operating points, so no hysteresis figure is given.
- The calibration comparator rests between 0.53 and 0.76 V during the search, near the 0.6 V at which `iout` is loaded, so the trim DAC sees nearly the pin's drain voltage while it is trimmed.
- The loop bench opens the core's own netlist (here its extraction) between the cells and the collecting mirror, with a 1 TH inductor and a 1 F capacitor, so the operating point is that of the closed loop.
- Power is held at the typical corner only. The supply current rises at the fast, hot corner.
