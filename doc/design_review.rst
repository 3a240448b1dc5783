Design review
=============

The design was reviewed on paper before design work began, and again later from a
second reading of its plan and the specification. Each row below is a failing case
that was shown by calculation from the kit parameters, the fix that was taken, and the test or
run that covers it now. A run named here is a bench of ``signoff/firmax.toml``.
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
       on the sum-node pole, so a small capacitor serves both.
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
     - xsel and step will run on the netlist extracted from the complete wta_core.
     - not built yet: the core is not drawn (pending rows wta_core and
       extracted_core_rows).
