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
