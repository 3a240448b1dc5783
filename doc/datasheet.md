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

The winning cell's flag `hot` is high. With several sites at nearly the same current, more than one flag can be high, and after a change a flag can take tens of microseconds to settle (see the notes below). Use `iout` for the temperature and the flags only as an indication of where the hot spot is.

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

## Characteristics

All figures are from the schematic netlists in ngspice 45, from the run `signoff run signoff/firmax.toml`. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 125 C, low resistors and capacitors).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Transition error, abs(mean) + sigma | site 2 swept past site 1 at 10 uA, 30 mismatch samples | 1.44% | 1.75% | 1.17% | 2.5% of 20 uA |
| I_MAX error after calibration | sites 1 to 3 on PTAT cells, site 4 at 18 uA | 0.64% | 0.24% | 0.46% | 2% |
| I_MAX error, iout at 0 V and 1.1 V | as above | | 0.06%, 1.36% | | 2% |
| Gain error after calibration | site 1 on the reference | 0.07% | 0.22% | 0.33% | 1% |
| Gain error before calibration | code 16 | 1.06% | 0.26% | 2.08% | reported |
| Settling to 1% | one site 5 to 15 uA, another at 10 uA | 0.47 us | 0.52 us | 0.42 us | 1 us |
| Overshoot | all sites 10 to 20 uA | 1.9% | 2.3% | 6.8% | 20% |
| PTAT start-up to 95% | 1 us supply ramp | 2.9 us | 4.6 us | 2.1 us | 20 us |
| Site current | | 9.47 uA | 6.61 uA | 14.03 uA | 6 to 15 uA |
| Supply power after calibration | sites on their PTAT cells | 287 uW | | | 420 uW at tt |

The transition and settling rows of the specification are to be met on the extracted core. The core is not drawn yet, so the figures above still carry estimated wire loads in place of extracted ones.

## Curves

![I_MAX after a step of one site and of all four sites](steps.png)

The step responses above are from `make plots` (benches step and allstep at every corner, schematic, no mismatch). The step of one site from 5 to 15 uA settles in about 0.5 us. The pause near 13 uA is the new winner's comparator slewing across its Miller capacitor. All four sites stepped together settle in under 0.1 us.

![Trim DAC transfer](trim.png)

The trim DAC's transfer is from the same run (the exhaustive sweep of the cal bench, site 1 on the reference). It is monotonic at every corner. Its step is 0.54% of reading at tt, 0.50% at ss_cold and 0.57% at ff_hot, and the span covers the untrimmed gain error at each corner.

## Notes and limits

- With four equal site currents the sharing between cells drifts slowly. In runs of the cal bench's search deck lengthened to 120 us and 250 us outside CI, the flags of the equal sites came back high 16 us after the sites returned from the reference copies at ff_hot, 74 us at tt and 172 us at ss_cold, while I_MAX moved by only 0.02%. The flags bench shows all four flags high in the settled state at every corner.
- The output holds I_MAX within 1.4% up to 1.1 V on `iout` at 1.6 V and -40 C (func with the load at 1.1 V). Above about 1.2 V the output stack leaves saturation.
- The calibration comparator holds its input near its trip point, which is 1.32 V at ff_hot. The trim DAC then sees another drain voltage than at the pin, which costs about 0.5% of gain there, and the search ends one code above the exhaustive sweep. The gain after calibration is still 0.33% at ff_hot.
- The transition point is found by bisection of operating points, so no hysteresis figure is given.
- The loop bench (`make design`) breaks the loop at the sum node, with four equal inputs. Its phase margin is 46, 52 and 39 degrees at 1 uA (tt, ss_cold, ff_hot), 69, 69 and 61 degrees at 10 uA, and 67 degrees at 20 uA at tt and ff_hot. At 20 uA at ss_cold the broken loop's gain stays below one at every frequency, so no margin is read there. The closed-loop steps at 20 uA (allstep) show at most 6.8% overshoot.
