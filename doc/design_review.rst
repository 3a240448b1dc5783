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
       23 kohm with 1.23 pF (C2, F6).
     - step, allstep and loop at every corner.
   * - R7
     - A standard PMOS collecting mirror leaves the sum node near 0.25 V at ss,
       -40 C.
     - moderate
     - pmirror and the output steering use pfet_01v8_lvt. The trim DAC's
       units, which copy their own re-mirror and not the collecting mirror,
       are pfet_01v8 since F5.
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

Review of the bias, the reference detector, the re-mirrored output and the guarded search
-----------------------------------------------------------------------------------------

The landing with corebias, refok and calfail and the re-mirrored trim DAC was
simulated by three more reviewers (cases F1 to F13, each shown by one bench or a
small deck at one corner, or by the logic bench in Icarus), and the plan's
sections on the guarded search and the trim DAC were read by one more (cases G2
and G4, by reading and arithmetic). Case H1 was shown by runs of the whole
macro outside the sign-off, and its fix is in the datasheet alone. Case F3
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
   * - F1
     - The reference off for 1 us across the bit-1 decision edge left calfail
       low with the code 2 LSB off (I_MAX 1.53% low at tt). Each decision read
       refok from two edges earlier through the synchroniser, so the bit-1 and
       bit-0 decisions were never covered.
     - serious
     - A lost-reference flag is armed from the start edge (edge 3) to the
       collecting edge (edge 10) and set without a clock whenever refok is low
       while armed. It passes a two-stage synchroniser (edge 10, then the
       falling edge after it), and edge 11 ends the search, restoring the code
       and raising calfail if the flag is set. The window reaches edge 10, one
       edge past the last decision, because refok falls 0.2 to 0.4 us after
       the reference while calcmp's output goes wrong within about 60 ns.
       done rises at edge 11 (11 cycles).
     - rtl (logic_bench: the reference dropped across each decision edge,
       between edges and for 1 to 3 us at 400 seeded phases, calfail with the
       code restored or a code within 1 LSB of the nearest); refdrop
       (reference_dropout_calfail, reference_dropout_code with the reference
       off from 22.5 to 23.5 us, across the last decision edge) at the five
       corners. The earlier logic fails both rows at tt (code 14, calfail
       low).
   * - F2
     - refok was sampled at clock edges only, so a 1 us dropout that ended
       before the next edge passed unseen and the site-1 copy, still
       recovering, moved the code by 1 LSB with calfail low. A reference
       rising over 30 us ended 3 LSB high.
     - serious
     - The flag of F1 is set at any time in its window. refok must read high
       through its synchroniser at the two edges before the first decision
       (edges 3 and 4), with no wait, so a search without a reference still
       ends on time (case G4). The datasheet states that iref must be settled
       before en rises and must stay on until done. A dropout shorter than
       refok's own fall delay (about 0.2 us at tt and ss_cold) does not pull
       refok low, and the datasheet says so.
     - rtl (logic_bench, dropouts between edges); refdrop with the reference
       off from 17.3 to 18.3 us, between the decision edges at 17 and 19 us,
       at the five corners. The earlier logic ends that search on code 15 with
       calfail low at tt.
   * - F3
     - A clock stopped in mid-search leaves the sites on their reference
       copies and iout at zero until the clock runs again or rst_n falls.
     - serious
     - Not mended yet. Power-down, with pd as the way out of a search without
       a clock, is the next piece of work. The datasheet states that clk must
       run from en until done.
     - None yet.
   * - F4
     - Bit 4's units drawn 10% wide gave a DNL of +1.20 LSB at the 15-to-16
       carry, and every row still passed.
     - serious
     - The trimdac bench sweeps all 32 codes at DC and prints monotonicity and
       the worst DNL, and a row holds the worst DNL. The model's unfitted
       points moved off every block run's operating point: every code with
       site 4 at 17 uA into 1.1 V, where no block run sweeps the codes.
     - trimdac (trimdac_dnl at the five corners, trimdac_dnl_mismatch over 30
       samples at ss_cold); the planted fault
       ``tests/faults/segment_unit_short.patch`` (segment 2's units drawn with
       L=3.6 in place of 4, 0.74 to 0.85 LSB at the five corners, caught by
       trimdac_dnl). A segment drawn 10% wide reads only 0.34 to 0.39 LSB,
       because the kit's model gives this standard-Vt unit 2 to 8% more
       current for 10% more width, so the planted slip is the shorter length.
   * - F5
     - At 125 C and 1.6 V the re-mirror's lvt diode side had no room: its own
       cascode sat in triode, the re-mirror's gain moved 1.19% from 10 to
       20 uA at fs_hot, and the output range at 20 uA into 1.1 V read 1.997%.
     - serious
     - Every PMOS unit of the trim DAC (the re-mirror's diode, the replica,
       the base, the bits and the segments) is pfet_01v8 W=3.2 L=4, whose
       higher threshold gives the diode's cascode 0.59 to 1.0 V over the
       corners. The NMOS input's bias resistor went from 11 to 7.3 kohm, so
       the NMOS copy's cascode keeps 83 mV below pgd at ss_cold and 20 uA.
     - The crossings at fs, ss and sf at 1.6 V and 125 C (fs_hot, ss_hot,
       sf_hot) in ``make crossings`` on commit a01a727: output range at 20 uA
       into 1.1 V 1.28, 1.15 and 1.04% (within 1.5%), re-mirror change from
       10 to 20 uA -0.59, -0.54 and -0.54% (within 1%), recorded in
       doc/crossings.md; function_iout_range_fast at ff_hot_lowvdd. The
       smaller switch of F6 first raised the output range at ss_hot to 1.51%,
       which the follower M7 at L=4 mended (doc/failures.md).
   * - F6
     - With four equal sites at 20 uA the loop's gain margin was 6.8 dB at
       ss_cold and 5.0 dB at ss, 1.98 V, -40 C, and halving C1 oscillated. No
       row looked at gain margin.
     - moderate
     - R1 and C1 were re-centred on the extraction at both ss_cold supplies:
       R1 23 kohm (was 32) and C1 1.23 pF (was 1.12). The switch and its
       detector are lvt W=0.5 L=0.5 (W/L 1 as before, with a quarter of the
       gate), which lightens the comparator output, and the comparator's
       inverter is W=1.25 L=0.75 (was 1), whose higher gm keeps the zero in
       place over the corners, and the follower M7 is L=4 (was 1), so that a
       winner's higher gate drive at 125 C does not turn it on into fb. The
       inverter costs about 25 uW at tt. The
       loop bench prints the gain margin beside the phase margin: the least
       1/abs(T) where the phase crosses -180 degrees above crossover. Every
       trial is in doc/failures.md.
     - loop (loop_gain_margin, at least 10 dB, and loop_phase_margin) at the
       five corners; the crossing ss_cold_highvdd (ss, 1.98 V, -40 C) reads
       11.1 dB and 76 degrees in ``make crossings`` on commit a01a727, where
       the other crossings read 12.4 dB or more; settle_step,
       overshoot_common, settle_common and the transition rows at the five
       corners.
   * - F7
     - The printed 95% bound on the model yield took the nominal die's
       transition as an exactly known mean, while the mean comes from the 30
       samples.
     - moderate
     - The model bench draws its dies about the 30 samples' mean transition
       and prints a bound on mean and sigma together: Mood's joint region, a
       chi-square bound on sigma and a normal bound on the mean at the raised
       sigma, each at sqrt(0.95), with the mean at the edge farther from
       10 uA. The datasheet says which bound it is.
     - model (model_yield, yield_bound_pct printed) at the five corners; unit
       tests of the bound with known answers.
   * - F8
     - The records drew each DAC step on its own, while on transistors the
       steps are correlated through the shared re-mirror, which inflated the
       carry's spread and made 2 non-monotonic dies of 1000.
     - moderate
     - The records draw each die from the 30 sampled parameter vectors (the
       samples' mean plus a normal combination of their deviations), which
       keeps the samples' covariance. The segmented DAC (case G2) is
       monotonic by construction.
     - records (``make records``, doc/records.md); trimdac_dnl and
       trimdac_dnl_mismatch; a unit test that the drawn dies keep the
       samples' correlation.
   * - F9
     - The Verilog-A defaults and the datasheet's transfer described the trim
       DAC before its re-mirror, and the logic bench modelled the analog with
       those stale defaults.
     - moderate
     - ``scripts/model_defaults.py`` sets the defaults from the instance line
       of a model bench run at tt and keeps that line in
       ``model/firmax_tt.txt`` with the run that printed it. The model's DAC
       has three segments in place of bits 3 and 4. The datasheet's transfer
       comes from the same run.
     - ``tests/test_model_defaults.py`` (the defaults against the kept line);
       rtl (logic_bench) on the new defaults.
   * - F10
     - refok's threshold follows corebias from 3.3 to 7.05 uA, and at
       ff_hot_lowvdd refok dropped for 0.3 us after sel_ref fell with the
       full reference present, and chattered near threshold when sel_ref
       rose.
     - moderate
     - Half an input unit joins the detector's pull-down while refok is high,
       so refok falls at about two thirds of its rising threshold. The
       datasheet gives the window.
     - refdist (refok_rise_ua and refok_fall_ua from a slow ramp: rising 3.42
       to 6.85 uA, falling 2.09 to 4.62 uA, and refok_dip over the select
       edges) at the five corners; refdrop with no dropout, in which refok
       stays above 99.9% of vdd from 5 to 40 us at the five corners (a run of that deck with the dropout moved past its end and the window of refok_least widened to 5 to 40 us, outside the sign-off).
   * - F11
     - en high for 0.8 us between two clock edges is ignored.
     - minor
     - The datasheet gives en's least high time: one clock period plus the
       synchroniser's setup time, and en low at an earlier edge.
     - rtl (logic_bench: pulses of 2 us + 1 ns at 10 phases start a search,
       pulses of 0.8 us between edges start none).
   * - F12
     - The delay to 50% of the rising step was 338 to 493 ns, about 300 ns of
       it the 5 uA excess recharging C1 across the loser's and the winner's
       comparator states and 65 to 103 ns the re-mirror's output path.
     - minor
     - Not mended, an aim that gates nothing. With the network of F6 the delay
       is 351 to 574 ns. A loser clamp (lvt W=0.5 L=1 from fb to the
       comparator output) biased from a replica of the switch 40 times wider,
       fed by 0.2 uA of ibias, gave 241 to 329 ns and moved the transition
       mean by at most 0.065% of 20 uA with the margins unchanged, but it
       still misses 250 ns at four corners, and it holds each loser's
       inverter at its trip point, which draws about 16 uA more at tt with
       three losers. With a replica 10 times wider the delay was 290 to
       309 ns and the mean moved 0.12%. The remaining 66 to 98 ns is the
       re-mirror charging 112 units of gate on pgd, which sits near 0.3 V at
       ss_cold and 20 uA and leaves no room for a follower that would drive
       the gate line from the diode. Neither change
       was kept (doc/failures.md).
     - step (delay_rise_ns printed) at the five corners.
   * - F13
     - The plan said that corebias biases the comparators and calcmp and
       cascodes the icmp sink, while in the circuit the comparators and calcmp
       are self-biased, corebias feeds the hot detectors, refok and refdist's
       pcg line, and the sink's cascode gate sits on the iref pin.
     - minor
     - The plan states what is built, and so do the datasheet and README.
     - None needed.
   * - G2
     - Bit 4 drawn as segments switched together changes nothing: the 15-to-16
       carry keeps its 0.24 LSB sigma at ss_cold, and a 0.5 LSB DNL row over
       30 samples would fail for most seeds. Three decoded segments of the
       old units still fail about 15%.
     - serious
     - trim[4:3] drives three equal 8-LSB segments in thermometer code through
       kit cells inside the DAC (or2, nor2, buf, inv, and2, nand2 of
       sky130_fd_sc_hd), so the logic's 5-bit code stays. Each segment is
       three columns of three units (2.25 times the old bit 3) and bit 2 two
       columns of four (four times its old area). The gate line pgd carries
       112 units in place of 91.
     - trimdac_dnl_mismatch over 30 samples at ss_cold: carries 7-8, 15-16
       and 23-24 with sigmas of 0.086, 0.067 and 0.076 LSB, worst DNL
       0.21 LSB, every sample monotonic; trimdac_dnl at the five corners
       (0.04 to 0.12 LSB).
   * - G4
     - A first decision that waits for refok to be high for two cycles would
       never come without a reference, so done and calfail would stay low and
       iout at zero.
     - moderate
     - The check at edges 3 and 4 is fixed in time: refok low there fails the
       search at its end, which comes at edge 11 as always.
     - refabsent (reference_absent_calfail, reference_absent_code,
       reference_absent_imax with the reference arriving at 18 and 40 us) at
       the five corners; rtl (logic_bench).
   * - H1
     - Sites 2 to 4 exceed 2% I_MAX error on mismatch samples; a code kept
       across temperature exceeds 1% gain error; a site just below the held
       one slows falling-step settling past 1 us.
     - moderate
     - Datasheet states them.
     - None needed.
