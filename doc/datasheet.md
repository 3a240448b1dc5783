# firmax datasheet

firmax reports the hottest of four sites on a SKY130 die as a current. You place one PTAT cell at each site and the core near them. The core passes the largest site current to `iout`, so a single ADC channel or comparator on `iout` sees the hottest spot at all times, including short local hot spots that a multiplexed scan would miss.

The site current is about 9.5 uA at 27 C on a typical die and rises with temperature (6.6 uA at -40 C on a slow die, 14.0 uA at 125 C on a fast one). After calibration the gain from the hottest site current to `iout` is one, within the limits below.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.98 V |
| iref | current in | 10 uA from your reference, into an NMOS diode at about 0.7 V |
| iout | current out | I_MAX, into a load between 0 and 1.1 V |
| clk | in | 500 kHz calibration clock |
| rst_n | in | asynchronous reset, active low, sets the trim code to 16 |
| en | in | a rising edge starts a calibration (synchronised inside) |
| hold | in | test input: the sites stay on the reference copies after the search |
| done | out | high once a search has finished |
| hot[4:1] | out | winner flags, high while a cell's switch conducts |

## Operation

In normal operation each site current flows through its site selector into an input cell of the core. The input cell mirrors the current twice. One copy is compared with the common output of the collecting mirror, and the other is switched onto the mirror's input by the comparator. A cell whose current exceeds the common current switches its copy in, so the common current rises to the largest input and every other cell switches off. A copy of the common current, scaled by the trim DAC, leaves at `iout`.

## Winner flags

The flag `hot` of a cell is high while its switch conducts. What is guaranteed is the flag of a clear winner: when one site rises above the others (by 2 uA in the flags bench), its flag is high and the other three are low. The flags bench reads them 40 us after the change at every corner, and in its records they have switched within about 0.3 us.

At a tie the flags depend on history. A losing comparator sees no input difference at a tie, so it keeps its state, and only the flag of the cell that won last is high at first. The other flags rise as the sharing between the cells drifts. On the nominal die the flags bench reaches two such ties, the end of a calibration and a winner falling back from 12 to 10 uA, and all four flags are high within 52 to 203 us (203 us at ss_cold), and at every corner 500 us after the tie. On a real die the mismatch of the cells (the transition error below) decides which of several sites within about 0.2 uA of each other read high. Use `iout` for the temperature and the flags only as an indication of where the hot spot is.

## Calibration

Assert `rst_n` low for at least one clock after power-up, then give `en` a rising edge with the clock running. The search takes 10 clock cycles:

| Clock edge after en rises | Action |
|---|---|
| 1, 2 | en passes the two-stage synchroniser |
| 3 | the sites take the reference copies (site 1 10 uA, sites 2 to 4 1 uA), the output goes to the calibration comparator, code 10000 |
| 4 | the core settles |
| 5 to 9 | the comparator decides bits 4 down to 0 |
| 10 | the output returns to `iout`, the sites return to their PTAT cells unless `hold` is high, and `done` rises |

The trim DAC gives (0.9225 + 0.005 code) of the core current in normal operation. While the search runs, a quarter-percent slice is dumped, so the search ends on the code nearest the reference. With `hold` high the sites stay on the reference copies after the search, so you can measure the trimmed gain at `iout` against the current you put into `iref`.

## Simulating firmax with its Verilog-A model

`model/firmax.va` describes `firmax_core`, the analog part of firmax, as its equations: each site current through its selector, the maximum operator I = sum of I_i U(I_i - I) with a smooth step as wide as the core comparator's resolution, each cell's gain to the collecting mirror, each comparator's offset, the trim DAC (base plus the step of each set bit, less the half-LSB slice while `sel_cmp` is high, and its change with the pin voltage), the calibration comparator's offset, the reference copies and the supply current. Its ports are those of `firmax_core`, and the logic's signals are voltages. It is continuous in time and has no dynamics: I_MAX, `cmp` and the flags follow their inputs at once.

Compile it with OpenVAF (`make model` writes `build/model/firmax.osdi`, or `openvaf model/firmax.va -o firmax.osdi`), load the OSDI file before the circuit is read, and place one instance:

```
.control
pre_osdi firmax.osdi
.endc
.model firmax_va firmax_core
Nfirmax vdd vss site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4
+ sel_ref sel_cmp cmp hot1 hot2 hot3 hot4 firmax_va
```

Without parameters on the instance line the model is the typical corner's. For another corner, copy the parameters from the instance line that the model bench prints at that corner (`signoff sim signoff/firmax.toml model --corner CORNER`, in its run folder's `command.log`). The search logic is `rtl/firmax_cal.sv`; `spice/firmax_logic.spice` runs it in ngspice through d_cosim and kit buffers, as the function and model benches do. The PTAT cells are not in the model: feed the site pins with currents, or place `ptat` from `cells/`.

The model bench takes every parameter from runs of the blocks at the run's corner (the core with the trim DAC, the calibration comparator and the reference distribution, with the drawn core's extraction), calibrates the model and the transistors with the same logic and site currents, and compares I_MAX with site 4 at 10 uA. It also runs the same blocks over eight seeded mismatch samples, draws 1000 dies of the model from the spread of each parameter, and counts the dies whose transition point lies within 10 uA +- 0.5 uA.

The model does not hold:
- settling, overshoot and the loop's stability, which the transistor benches give;
- the loss of output current near 1.1 V on `iout` at the fast, hot, low-supply corner, beyond its linear term about 0.6 V;
- the history of the flags at a tie: the model raises every tied flag at once;
- noise, and the site selectors' own errors (it steers the site currents without loss).

## Characteristics

The figures below are from `signoff run signoff/firmax.toml` on the commit that added them, in ngspice 45. The WTA core is simulated from the netlist that Magic extracts from its layout (capacitance only), and the other blocks from their schematics with junction areas and estimated wire loads between the blocks. The transition rows are over 30 seeded mismatch samples at each corner.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.6 V | -40 C | high |
| ff_hot | fast | 1.98 V | 125 C | low |
| ff_hot_lowvdd | fast | 1.6 V | 125 C | low |
| ss_cold_lowrc | slow | 1.6 V | -40 C | low |

| Parameter | Condition | tt | ss_cold | ff_hot | ff_hot_lowvdd | ss_cold_lowrc | Limit |
|---|---|---|---|---|---|---|---|
| Transition error, abs(mean) + sigma | site 2 swept past site 1 at 10 uA, 30 samples | 0.89% | 1.09% | 0.73% | 0.74% | 1.09% | 2.5% of 20 uA |
| I_MAX error after calibration | sites 1 to 3 on PTAT cells, site 4 at 18 uA, iout at 0.6 V | 0.49% | 0.42% | 0.85% | 1.16% | 0.42% | 2% |
| I_MAX error, iout at 0 V and 1.1 V | site 4 at 18 and 20 uA, worst case | | 0.87% | | 4.93% | | 2% |
| Gain error after calibration | site 1 on the reference | 0.12% | 0.11% | 0.11% | 0.08% | 0.11% | 1% |
| Gain error after calibration, 10 mismatch samples | worst sample | 0.42% | | | | | 1% |
| Gain error before calibration | code 16 | 1.25% | 0.67% | 1.64% | 1.26% | 0.67% | reported |
| Calibration, en to done | 500 kHz clock | 10 cycles | 10 | 10 | 10 | 10 | 12 cycles |
| Search code against an exhaustive sweep | | 0 LSB | 0 | 0 | 0 | 0 | 1 LSB |
| Settling to 1% | one site 5 to 15 uA, another at 10 uA | 0.66 us | 0.74 us | 0.59 us | 0.62 us | 0.56 us | 1 us |
| Overshoot | all sites 10 to 20 uA | 0.3% | 0.0% | 2.3% | 3.4% | 5.6% | 20% |
| Settling to 1% | all sites 10 to 20 uA | 0.07 us | 0.07 us | 0.11 us | 0.12 us | 0.09 us | 1 us |
| Loop phase margin | four equal inputs, least of 5, 10 and 20 uA | 67.1 deg | 54.9 deg | 56.1 deg | 53.3 deg | 51.8 deg | 45 deg |
| Loop phase margin at 1 uA | four equal inputs | 50.1 deg | 56.9 deg | 51.3 deg | 60.8 deg | 44.3 deg | reported |
| PTAT start-up to 95% | 1 us supply ramp, slowest site | 2.9 us | 4.6 us | 2.1 us | 2.8 us | 4.3 us | 20 us |
| Site current | nominal die | 9.47 uA | 6.61 uA | 14.03 uA | 13.68 uA | 8.89 uA | 6 to 15 uA |
| Site current over mismatch | 30 samples, four sites each | | 6.12 uA least | 14.78 uA most | | | 6 to 15 uA |
| Time for all tied flags to rise | nominal die | 129 us | 203 us | 53 us | 51 us | 161 us | 500 us |
| Supply power after calibration | sites on their PTAT cells | 306 uW | | | | | 420 uW at tt |

The output range at the fast, hot, low-supply corner is not met: with site 4 at 20 uA, I_MAX into 1.1 V on `iout` is 4.9% low at ff_hot_lowvdd. At 125 C on a fast die the mirror and DAC units need about 0.55 V of drain voltage, so the DAC's output cascode leaves saturation above about 0.9 V on `iout`. Keep `iout` at or below 0.9 V where the die can be fast, hot and at 1.6 V at once, or see the open items of the README.

The loop margin at 1 uA is reported and not held to 45 degrees, and the lowest, 44.3 degrees at ss_cold_lowrc, lies just under it.

## Crossings

Each block's shortest bench was also run at seven crossings of the specification's ranges that the five corners leave out (slow and cold at 1.98 V, fast and hot with high passives at both supplies, and sf and fs at 1.6 V at both temperature ends). No row and no block figure was missed there, except the power row, which the specification holds at the typical corner only (479 uW at fast, hot, 1.98 V with high passives). The results are in [crossings.md](crossings.md).

## Curves

![I_MAX after a step of one site and of all four sites](steps.png)

The step responses above are from `make plots` (benches step and allstep at the five corners, extracted core, no mismatch). The step of one site from 5 to 15 uA settles in 0.56 to 0.74 us. The pause near 13 uA is the new winner's comparator slewing across its Miller capacitor. All four sites stepped together settle in about 0.1 us. `make design` runs the same four-site step on the schematic core as well.

![Trim DAC transfer](trim.png)

The trim DAC's transfer is from the same run (the exhaustive sweep of the cal bench, site 1 on the reference). It is monotonic at every corner, and its span covers the untrimmed gain error at each corner.

## Layout

![Layout of the WTA core](wta_core_layout.png)

The WTA core (four input cells and the collecting mirror) is drawn by `layout/wta_core.tcl` with the kit's device generators. Within each input cell the input diode and its two copies are split in halves and interdigitated in one common-centroid row with dummies at both ends. The mirror's input and its four outputs, with their cascodes, sit in one common-centroid row with the input in the middle and dummies at both ends. Each Miller capacitor and zero resistor lies under its cell, and every matched row has its own tap ring. `signoff run signoff/wta_core.toml` holds the drawn core to zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and one row of its own.

## Notes and limits

- The transition point is found by bisection of operating points, so no hysteresis figure is given.
- The calibration comparator rests between 0.53 and 0.76 V during the search, near the 0.6 V at which `iout` is loaded, so the trim DAC sees nearly the pin's drain voltage while it is trimmed.
- The loop bench opens the core's own netlist (here its extraction) between the cells and the collecting mirror, with a 1 TH inductor and a 1 F capacitor, so the operating point is that of the closed loop.
- Power is held at the typical corner only. The supply current rises at the fast, hot corner.
