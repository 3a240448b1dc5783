# Model records

This page is written by `make records` (benches/records.py) from its last run.

The trim DAC's full linearity and the calibration over many dies are too long for CI on transistors, so they run on the Verilog-A model of firmax_core (model/firmax.va). Both records use the same 1000 dies, drawn from the block parameters at the typical corner (tt, 1.8 V, 27 C) and their mismatch spreads. `make records` writes build/records/records.toml, which is signoff/firmax.toml with the records bench added, and runs

```
signoff sim build/records/records.toml records --corner tt --out build/records/sim
```

Every figure below comes from the run folder build/records/sim/spec/records/tt, made on commit a01a727, and the bench's log is build/records/sim/spec/records/tt/command.log. The whole run took 7.9 minutes.

## Drawn dies

The bench runs the blocks of the calibration path on transistors through the run's header and netlist with the model bench's own code (folder blocks/), and turns them into model parameters. A seeded mismatch run of the same blocks (seeds 1001 to 1030, folders mismatch_*/) gives one parameter vector for each sample. The dies are drawn from these vectors with seed 2026: each die is the samples' mean plus a normal combination of the samples' deviations from it, so the dies keep the samples' covariance. The DAC's steps share the re-mirror and move together on transistors, and they move together in the drawn dies as well. Note that a covariance taken from 30 samples is itself uncertain (a spread by about 13%), so the tails below are estimates. The blocks and the draws took 300 s.

## Trim DAC linearity

The code of every die is swept from 0 to 31 in one deck (folder linearity/), with site 1 on the 10 uA reference (sel_ref high, sel_cmp low) and iout held at 0.6 V through 1 kohm. Each die's LSB is (I31 - I0) / 31 from the pin currents at its own end points, and DNL and INL are taken against that line. The table gives the largest magnitude over the dies and the 99th percentile of each die's own largest magnitude. The sweep took 5 s.

| Figure | Worst of 1000 dies | 99th percentile |
|---|---|---|
| DNL (LSB) | 0.396 | 0.284 |
| INL (LSB) | 0.222 | 0.185 |

100.0% of the dies are monotonic, that is, the pin current rises at every code. The worst DNL and INL of each die, with their signs, are in build/records/sim/spec/records/tt/linearity.csv and plotted below.

![Worst DNL and INL of each drawn die](records_linearity.png)

## Calibration

Each die calibrates in a deck of its own (folder calibration/, die_NNNN.sp), with the calibration logic build/rtl/firmax_cal.vvp in d_cosim. The wrapper spice/firmax_logic_model.spice is for the model records only. It drives the model's logic inputs from dac_bridge with 10 ns edges, without the kit buffers of spice/firmax_logic.spice. Site 1 is on the reference with hold high, as in the cal bench, and the gain is the pin current over the current entering iref, both averaged from 28 to 32 us. The search's code is compared with the die's nearest code, the code whose pin current in the sweep above lies nearest the current entering iref. The 1000 searches took 169 s, two at a time.

| Figure | Value |
|---|---|
| Dies on their nearest code | 72.4% |
| Dies within 1 LSB of their nearest code | 100.0% |
| Dies within 1% of reading after calibration | 100.0% |
| Largest code error | 1 LSB |
| Gain error after calibration, mean and sigma | -0.051 and 0.229% of reading |
| Largest gain error | 0.715% of reading |
| Runs that failed | 0 |

The specification asks for the final code within 1 LSB of the exhaustive sweep and for a gain error of at most 1% of reading after calibration. Each die's result is in build/records/calibration.csv, with the columns die, code, nearest_code and gain_error_pct (signed, pin over reference less one). At each die's own code the search and the sweep differ by at most 0.00057% of reading, so both decks hold the same die.

## Failures

Every die calibrated to within 1 LSB of its nearest code and within 1% of reading, every run finished, and every die's trim DAC is monotonic.
