Design review
=============

The design was reviewed on paper before design work began, again later from a
second reading of its plan and the specification, and a third time by simulating
the first cut at the crossings of the specification's ranges. Each row of the first
two reviews is a failing case that was shown by calculation from the kit parameters,
and each row of the third one a case shown by one bench at one corner, with the fix
that was taken and the test or run that covers it now. A run named here is a bench of ``signoff/firmax.toml``.
Where the covering part is not built yet, the row says so and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A winner that regulates through its switch rests its comparator output near
       one gate drive, below vdd/2, so a flag taken from that output gives no
       crossing in about half of the Monte Carlo draws, and four mid-rail outputs
       draw up to 80 uA in plain buffers.
     - serious
     - ``hot`` comes from a detector NMOS of the switch's type and length with a
       0.2 uA load from ``ibias`` and a long-channel inverter. Four ratios are
       counted in the transition budget.
     - xsel at every corner over 30 samples; cal prints ``hot_flags_ok`` with the
       sites on the references; the flags bench (four equal sites give four
       high flags, one hot site gives one) at every corner; the power row.
   * - R2
     - The bench reference's 10 Mohm shunt loses 70 nA at about 0.7 V.
     - serious
     - Bench sources are 1 Gohm and 0.5 pF, and every figure that compares I_MAX
       with an input uses the current that enters that pin.
     - func, cal and xsel measure the pin currents through 0 V sense sources;
       tests of ``scripts/calibration.py`` use a known shunt loss.
   * - R3
     - The search rounds down, so quantisation alone takes up to 0.5%.
     - serious
     - A half-LSB slice of the base branch is dumped while ``sel_cmp`` is high.
     - cal (code_error_lsb, gain_error) at every corner; the rtl bench sweeps the
       gain in 0.1 LSB steps.
   * - R4
     - Plain site-1 and icmp copies lose up to 1.5% to drain voltage at ff_hot.
     - moderate
     - Both copies in refdist are cascoded.
     - func and cal at every corner; the refdist design bench prints the copy
       error at 0.5, 0.9 and 1.3 V.
   * - R5
     - With standard devices Vtn + abs(Vtp) reaches 1.77 V at ss, -40 C, above the
       1.6 V supply.
     - serious
     - The comparator inverter uses nfet_01v8_lvt and pfet_01v8_lvt (1.18 V there).
     - allstep at ss_cold; loop at 1, 10 and 20 uA at every corner.
   * - R6
     - The Miller capacitor that makes four equal inputs stable would slew too
       slowly for the 5 to 15 uA step.
     - serious
     - A 50 kohm res_high_po in series with a 0.8 pF Miller capacitor puts a zero
       on the sum-node pole, so a small capacitor serves both. The network is now
       32 kohm with 1.12 pF (C2).
     - step, allstep and loop at every corner.
   * - R7
     - A standard PMOS collecting mirror leaves the sum node near 0.25 V at ss,
       -40 C.
     - moderate
     - pmirror, trimdac and the output steering use pfet_01v8_lvt.
     - every row at ss_cold; func at ss_cold with iout at 0 V and 1.1 V.
   * - R8
     - A beta multiplier in strong inversion gives 19.4 uA at ff_hot.
     - moderate
     - The PTAT cell runs at an inversion coefficient of about 0.05.
     - ptat and startup at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - PTAT cells that never start pass every row, because t95 was taken against
       the end of the transient and site 4 wins the function bench anyway.
     - serious
     - startup takes t95 against the running current of a separate operating
       point, and its settled site currents are held to 6 to 15 uA.
     - startup (rows ptat_startup, ptat_current_min, ptat_current_max) at every
       corner.
   * - S2
     - Mismatch of the icmp sink goes straight into the gain, and the gain row had
       no mismatch samples.
     - serious
     - The sink and the site-1 copy are drawn as separate units of 600 and 800 um2
       a side. The gain row is also run over seeded mismatch.
     - cal over 10 samples at tt (row gain_error_mismatch).
   * - S3
     - iout is promised up to 1.1 V but every bench loads it at 0.6 V.
     - moderate
     - The output stack was checked at 20 uA from 0 to 1.3 V. It holds I_MAX within
       1.4% at 1.1 V at ss_cold.
     - func at ss_cold with the load at 0 V and 1.1 V (row function_iout_range).
   * - S4
     - The two extracted-core rows would be judged on separately extracted leaf
       cells without the core's own wiring.
     - moderate
     - wta_core is drawn as one cell and listed with its layout in
       ``signoff/firmax.toml``, so every bench runs the netlist extracted from the
       complete core.
     - xsel over 30 samples and step, at every corner, on the extraction;
       ``signoff/wta_core.toml`` for DRC, LVS and the extraction.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, 1.6 V, 125 C the calibration comparator held icmp at 1.07 V while
       the pin sits at 0.6 V. The trim DAC's output cascode was in triode there,
       the search ended 2 LSB from the exhaustive sweep and the gain error after
       calibration was 1.44%.
     - serious
     - calcmp's inverter and threshold stage were resized (standard NMOS W=0.42
       L=2 against a weak lvt PMOS W=0.42 L=6), so icmp rests at 0.53 to 0.76 V
       during the trials at the five corners. The DAC cascodes are L=1 at four
       times the branch width. The search now ends on the sweep's code at every
       corner (0.08% at ff_hot_lowvdd in the last sign-off run). Resizing pmirror's pc bias diode for
       0.3 V of unit headroom was tried at three widths and made the output copy
       worse, because the lvt units have a soft knee, so the diode is unchanged.
     - cal (cal_code, gain_error) at the five corners, ff_hot_lowvdd among them;
       gain_error_mismatch over 10 samples at tt.
   * - C2
     - With slow transistors and low passives (ss, 1.6 V, -40 C) the four-site
       step overshot by 22.6%, because the res_high_po zero and the MIM capacitor
       move with the passive corner while the sum-node pole moves with the lvt
       transistors.
     - serious
     - The Miller network was sized at all five corners against both passive
       corners: 1.12 pF (cap_mim_m3_1, 20 by 28 um) with 32 kohm, and a faster
       comparator inverter (L=0.75). The input mirror grew to W=12 L=6 for
       matching at the same time.
     - allstep (overshoot_common, settle_common) and loop (loop_phase_margin) at
       the five corners, on the extracted core.
   * - C3
     - The loop bench fed the replica's DC current through an ideal source. At
       20 uA at ss_cold that had no physical solution and the bench reported
       180 degrees.
     - serious
     - The loop is opened at the real sum node by a 1 TH inductor and a 1 F
       capacitor, swept from 1 Hz at four equal inputs of 1, 5, 10 and 20 uA. The
       bench fails where the loop gain never exceeds one or a node of the
       operating point lies outside the rails. It opens the core's own netlist,
       so it runs on the extraction like every other bench.
     - loop (loop_phase_margin, at least 45 degrees from 5 to 20 uA) at the five
       corners; tests of the margin, the rail check and the opening of the core.
   * - C4
     - The step bench reported 0 us of settling when the stepped site never won.
     - serious
     - The step and allstep measurements fail unless I_MAX lies within 10% of
       the step of its nominal value before the step and at the end of the record.
     - settle_step and settle_common; unit tests in which a flat record fails.
   * - C5
     - Four flags high with equal sites held only from a fresh operating point.
     - moderate
     - The flags are read from one transient that reaches the tie as the macro
       does, from the end of a calibration and from site 4 falling back from
       12 uA, 500 us after each tie. The datasheet states that only the winner's
       flag is high at first and how long the others take.
     - flags (hot_flags_equal, hot_flags_winner, hot_flags_losers) at the five
       corners, with the time that the tied flags take printed as tie_flags_us.
   * - C6
     - At ss_cold with one site at 20 uA the output lost 1.43% between 0.6 and
       1.1 V on iout, and 5% at 1.2 V, because the steering switches dropped 90
       to 190 mV.
     - moderate
     - The output steering switches are NMOS W=4 L=0.5 and lvt PMOS W=8 L=0.35.
       The trim DAC then got its own re-mirror from a fifth mirror output, with
       units of four times the mirror unit's W/L and cascode biases from replica
       units. On the extracted core func reads at most 0.45% at ss_cold and
       1.24% at 1.6 V and 125 C on a fast die, with 20 uA into 1.1 V.
     - func at ss_cold and at ff_hot_lowvdd with iout at 0 V and 1.1 V, at 18
       and 20 uA (function_iout_range, function_iout_range_fast).
   * - C7
     - calcmp's NMOS follower had its bulk on its input, which needs an isolated
       p-well that the schematic did not show.
     - moderate
     - The NMOS follower is an nfet_01v8_lvt with its bulk on vss, so no
       isolated p-well is needed. The PMOS follower keeps its own n-well on its
       source.
     - cal at the five corners; the calcmp design bench.

Review of the drawn core, the model and the plan for bias and output
--------------------------------------------------------------------

The landing with the drawn core and the Verilog-A model was simulated by three
more reviewers (cases D1 to D8, each shown by one bench or one small deck at one
corner), and the plan's sections on bias, the reference and the output stack
were read by one more (cases E2 to E5, by reading and arithmetic). Case E1
belongs to power-down, which is not built yet; the specification has no row on
it, so it is not in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A reference arriving 9 us after a 1 us supply ramp, from a source whose
       compliance is the supply, left refdist's bias loop in its zero-current
       state at ss_cold: iref sat at 2.28 V, I_MAX was 0.13 uA, and at tt a
       calibration after it left I_MAX 79% low.
     - serious
     - Every bias of the core comes from corebias, a weak-inversion beta
       multiplier with its own start-up (pair of 1 and 8 units of nfet W=54
       L=1.5 on 8 res_high_po segments, about 1 uA at tt). The iref input is a
       self-cascode whose cascode gate sits on the pin, so it conducts whenever
       vdd is up, and iref feeds only the reference copies, the icmp sink and
       the refok detector.
     - refseq (late_reference, late_reference_pin, late_reference_calfail,
       gated_reference) and startup (bias_startup) at the five corners; the
       corebias design bench with 1 us and 10 ms supply ramps.
   * - D2
     - With the reference absent at en, the search ended at code 0 with done
       high, and I_MAX read 7.8% low once the reference was present.
     - serious
     - firmax_cal fails a search that ends at code 0 or 31 or takes any
       decision with refok low, restores the code from before the search and
       raises calfail, which falls at the end of the next search that succeeds.
     - refabsent (reference_absent_calfail, reference_absent_code,
       reference_absent_imax) with the reference arriving at 18 us and 40 us, at
       the five corners; the rtl bench (logic_bench) with refok falling and
       rising at each decision edge; logic_reset in Icarus; the flow.
   * - D3
     - model_agreement could not see a slip in a block, because the parameters
       were measured at the point that was compared. A trim DAC base unit
       narrowed from W=18.4 to 16.4 um agreed within 0.0005%.
     - serious
     - Each block is characterised under its own conditions: the core over a
       current sweep of 5 to 17 uA, the trim DAC over its 32 codes from its own
       input, calcmp, refdist with a bisection of refok, and corebias. The model
       is compared with the whole circuit at points that no block run uses.
     - model (model_agreement at 10 uA; model_agreement_unfitted on the largest
       of site 4 at 6, 15 and 20 uA, iout at 0 and 1.1 V and the 32-code sweep)
       at the five corners.
   * - D4
     - cal, model and records failed in a checkout whose path holds a capital
       letter, because ngspice lowercases an absolute d_cosim image path.
     - serious
     - The benches copy the logic's image into each run folder and name it
       relatively, and ngspice runs in that folder.
     - tests of the generated decks that fail on an absolute image path; a run
       of the cal and model benches from a checkout whose path has capitals and
       a space.
   * - D5
     - function_iout_range_fast was recorded as out of reach before the units'
       overdrive was lowered. At ff, 1.6 V, 125 C the lvt units at pg = 0.90 V
       left the DAC's output cascode in triode (4.93% low with 20 uA into
       1.1 V), and the core itself lost 1.9% from 10 to 20 uA.
     - serious
     - The trim DAC has its own re-mirror: a fifth output of pmirror into an
       NMOS diode (lvt W=24 L=4 under a cascode, biased by an 11 kohm drop),
       copied into a PMOS diode of 25 lvt units W=3.2 L=4, four times the
       mirror unit's W/L, which the DAC's units copy at the same density with a
       cascode bias from a replica unit. The core's loss came from the NMOS
       feedback follower of the winning cell, which its comparator output
       (1.28 V at 125 C and 20 uA) turned on into fb. The switch and its
       detector are now lvt W=2 L=2 and the follower W=0.42 L=1, which leaves
       5.5 nA there. The Miller zero resistor went from L=35 to L=32 for the
       loop margin at ss_cold. The row is met, and the four earlier attempts
       stay in doc/attempts as a record.
     - func (function_iout_range_fast at ff_hot_lowvdd, function_iout_range at
       ss_cold) with loop, step, allstep and xsel at the five corners; the trim
       DAC design bench.
   * - D6
     - The model yield of 100% drew each die's transition from eight block
       samples, whose sigma was 0.89 times the transistors' 30-sample sigma.
     - moderate
     - The model bench draws the transition from 30 seeded mismatch samples of
       the core deck at each corner and prints a one-sided 95% confidence bound
       (upper-95% sigma by chi-square) beside the yield. The datasheet says the
       figure is a normal tail.
     - model (model_yield, with yield_bound_pct printed) at the five corners.
   * - D7
     - With the hottest site falling from 15 to 5 uA and another at 10 uA,
       I_MAX followed the falling site down to 4.5 to 4.9 uA for about 0.3 us,
       and no row covered a falling step.
     - moderate
     - The step bench runs the falling step too and prints its settling, its
       undershoot and the delay to 50% of each step. The datasheet gives them.
     - step (settle_step_falling, 1% within 1 us) at the five corners.
   * - D8
     - The delay of I_MAX to 50% of a 5 to 15 uA step was 274 to 455 ns, most of
       it the losing comparator slewing out of its clamp.
     - minor
     - Not mended. The 5 to 15 uA step reaches 50% in 338 to 493 ns on the
       present core. A clamp that holds a losing comparator's output just below
       the switch threshold (lvt NMOS W=3 L=0.5 from fb to the output) gave 177
       to 237 ns, but it works in weak inversion, so a loser within about 1 uA
       of the winner already passes current, and the transition mean moved to
       -4.8% of 20 uA at ff_hot against 2.5%. It was not kept (failures: Delay
       to 50% of the rising step). The figure stays printed as an aim.
     - step (delay_rise_ns printed) at the five corners.
   * - E2
     - With corebias holding the cascode of the iref input, a reference left on
       while corebias is off would charge the pin above vdd.
     - serious
     - The iref input needs no bias: its cascode gate is the pin itself.
     - refseq (late_reference_pin, the pin's margin below vdd from the end of
       the supply ramp until the reference is gated off) at the five corners.
   * - E3
     - pmirror's units at four times W/L in the same area would raise the
       transition sigma at ss_cold from about 155 to 251 nA.
     - serious
     - pmirror keeps its units. The trim DAC has its own re-mirror of
       low-overdrive units, whose gain error the calibration removes.
     - xsel (the transition rows and goal) and func at the five corners.
   * - E4
     - A reference arriving in mid-search left bits 4 to 1 decided on zero
       current, so the code ended at 30 (8% high) with calfail low.
     - serious
     - refdist gives refok from an always-on detector (one input unit against
       one ibias unit), high above about half of the reference. The logic
       synchronises it and fails a search with any decision taken while it is
       low.
     - refabsent with the reference arriving at 18 us (mid-search); the rtl
       bench at each decision edge.
   * - E5
     - pmirror's cascode bias taken from corebias would follow the site current
       only loosely and take compliance from the output at ff_hot.
     - serious
     - pc comes from a replica of a mirror unit (lvt W=4 L=4, a fifth of a
       unit, gate on the sum node) through an NMOS pair into the pc diode, so
       its current is a fixed fraction of I at every corner.
     - func (function_iout_range, function_iout_range_fast) at ss_cold and
       ff_hot_lowvdd.
