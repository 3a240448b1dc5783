# Design failures

Each failure met while building firmax, with its cause and the fix.

## Collecting loop oscillated with four equal inputs
All four sites stepped from 10 to 20 uA made I_MAX ring at about 7 MHz between 7 and 44 uA, with Miller capacitors of 0.2 to 1.8 pF and switches of L=2 or 8. The sum node carries six large lvt gates (a few pF), so its pole sits near the loop's crossover, and with four equal inputs the loop gain is four times that of one winner. A larger Miller capacitor alone would have cost the 5 to 15 uA step its settling time. The fix is a 50 kohm res_high_po in series with each 0.8 pF Miller capacitor, a zero that cancels the sum-node pole. The allstep transient then shows no overshoot at tt, ss_cold and ff_hot.

## Winner passed too little current with equal copies
With copy B the same size as copy A, a winning site at 15 uA gave an I_MAX of 14.5 uA, because the switch could not pull copy B out of triode with the gate drive left at ss_cold. Copy B is now 10% wider, so the winner always regulates through its switch, and the switch is W=2 L=2.

## pfet_01v8_lvt has no model past L=20 um
The half-LSB branch of the trim DAC at L=30 um stopped ngspice with "could not find a valid modelname". Long branches are now series stacks of one narrow unit.

## DAC bits did not track over corners
Branches sized by W/L alone (W=0.42 at lengths from 4 to 34 um) gave a step of 1.33% between codes 15 and 16 at ss_cold and 0.12% at ff_hot, because narrow devices of different lengths move apart with process and temperature. Every bit was then built from one unit (W=0.42 L=4.9) in parallel or in series. The bits tracked each other, but the minimum-width unit still moved against the wide base and mirror units, so the LSB was 0.36% of reading at ss_cold and 0.55% at ff_hot, and the search ended one code off the exhaustive sweep at both corners. A base made of the same narrow units was worse, because its ratio to the mirror moved from -18% to +11% over the corners. A bit unit of W=2 L=20 tracked well but put 840 um2 of gate on the pg line, which raised the overshoot of the four-site step from 4.4% to 14.6% at ff_hot. The bit unit is now W=1 L=10, which gives an LSB of 0.50% to 0.57% of reading and adds 210 um2 of gate.

## Calibration comparator input sits far from the pin voltage
At ff_hot the calibration comparator holds icmp at 1.32 V while the pin sits at 0.6 V, and the DAC gives 0.47% less current into icmp than into the pin. With the first DAC the calibration then set the gain 0.68% off there. Longer DAC cascodes (L=1) halved that loss but raised the I_MAX error at 18 uA from 0.54% to 1.06% at tt and cut the headroom at 1.1 V, so the cascodes stay at L=0.5. With the W=1 L=10 bit unit the gain after calibration at ff_hot is 0.33%. Moving the comparator's trip point towards the pin voltage is left for the corner work.

## PTAT mirror on lvt devices lost its cascode at ff_hot
With an lvt mirror the cascode went into triode at ff_hot, where the lvt threshold is about 0.19 V. The mirror is a standard pfet_01v8 with lvt cascodes.

## PTAT start-up pull-up
A single pull-up at L=20 stopped BSIM with a non-positive Pclm at ss, -40 C. It is four L=15 devices in series. A weak pull-down let the start-up node drift with vdd and the current jump above 1.8 V at ss, so the pull-down is half of M1.

## Logic unknown at time zero in d_cosim
With rst_n high from t = 0 the logic outputs stayed unknown, the buffers sat mid-rail and a false done appeared, because d_cosim sets its inputs to 0 before Icarus starts and no falling edge of rst_n is seen. Every deck that runs the logic pulses rst_n low for its first 3 us.

## Reference cascode switched by its gate
Turning the icmp sink on by switching its cascode gate shared charge with 1.4 pF of cascode gates. The bias line fell from 1.0 to 0.45 V, iref rose to 1.8 V and settling took 3.3 us. The cascode gates of refdist stay biased and series switches sit in the drains, so the sink settles in 0.8 us and the site-1 copy in 1.5 us.

## Leakage and bias in refdist
The pg pull-up (W=1 L=0.15) leaked 14 nA at ff_hot, 0.14% of the site-1 copy, so it is W=0.5 L=1. The first PMOS cascode bias diode (L=4) put the PMOS units in triode and the 1 uA copies came out 14% high. An L=16 diode leaves 0.44 to 0.62 V across the units.

## Calibration comparator dead zone
With an lvt core and followers on their normal bulks the dead zone did not fit the supply. At ss the internal node sat at 0.1 V and the 10 nA delays were 1.2 to 2.7 us. At ff the NMOS follower's Vgs matched the core PMOS threshold and delays were 1.0 to 1.7 us. The core NMOS is standard Vt, both followers have their bulks on the input (the NMOS one needs an isolated p-well when calcmp is drawn), and the threshold stage copies the core inverter. An lvt PMOS follower at L=0.5 leaked 180 nA at ff_hot, so it is L=2. Later fixes changed these sizes: the NMOS follower's bulk is now on vss ("NMOS follower needed an isolated p-well"), and the PMOS follower and the threshold stage were resized for the sf and fs crossings ("Calibration comparator at the sf and fs crossings").

## Site selector drop
Transmission gates of 4 and 8 um dropped 62 mV at 20 uA at ss_cold. They are 16 and 32 um wide and drop 16 mV.

## Ringing in the calibration transients
With the trapezoidal rule the output load rang from step to step after each select change (6 uA at ss_cold). The calibration and start-up decks integrate with gear.

## Exhaustive sweep on a different netlist
A sweep built from firmax_core and the PTAT cells in another order than the macro drew its mismatch in another device order and gave 1.4% more current at the search code in one sample. The sweep now runs the same macro as the search with the logic replaced by buffers, and the bench fails if the two disagree by more than 0.1% at the search code.

## Supply read too early
Averaged 5 to 9 us after sel_ref fell, the supply read 1.7% low at tt, because the sites take more than 10 us to settle back. The supply window is now 55 to 60 us.

## Transition sweep under the sign-off's simulator mode
signoff runs ngspice in its HSPICE-compatible mode, where every point of a DC sweep restarts with gmin stepping. A sweep of 160 points took about 110 s a sample, and with the first sweep window the fine sweep could miss the transition. The xsel bench now bisects operating points (14 of them), about 3 s a sample.

## Start-up bench stalled at ff_hot
With the 10 uA reference at full current from t = 0 the iref node ran far above the rail through the 1 Gohm source while the input cascode was unpowered, and the transient stopped with a time step too small near 0.2 V of supply. The bench reference then ramped with the supply, as a bench reference powered from the same rail would. Since the iref input became a diode to vss that needs no bias, the reference is on from t = 0 again and the bench runs at every corner.

## d_cosim runs one analysis only
The start-up bench needs an operating point before its transient, and the second analysis stopped with "This VVP simulation has already run". The start-up bench drives the logic's reset state through the kit buffers instead of running the logic.

## Flags read from a fresh operating point
The flags bench found four flags high with four equal sites because it solved a fresh operating point, in which every cell starts in the same state. A macro never reaches the tie that way. After site 4 fell back from 12 to 10 uA only its own flag was high 37 us later, and after a calibration only site 1's flag was high, because a losing comparator sees no input difference at a tie and keeps its state. The bench now runs one transient from the end of a calibration (sel_ref falling), through site 4 rising to 12 uA and falling back, and reads the flags 500 us after each tie and 40 us after site 4 leaves it. It also prints the time that the tied flags take to come up (69 us at tt, 109 us at ss_cold, 25 us at ff_hot_lowvdd on the first-cut core).

## Wire load on the comparator inputs of the drawn core
The extracted core carries 34 to 43 fF of wiring on each fb line, where the schematic assumed 20 fF, and Magic adds 36 fF between the two plates of each MIM capacitor on top of the device itself. With the extracted core in place of wta_cell and pmirror (wta_core listed with its layout in a copy of signoff/firmax.toml), the four-site step overshoots by 12.1% at ss_cold, against 2.3% on the schematic, and by 27.0% at ss_cold_lowrc, where the schematic already gives 22.6% against the limit of 20%. The 5 to 15 uA step still settles in 0.42 to 0.55 us at the five corners. The overshoot climbs steeply with this load. On the schematic at ss_cold, 0, 20 and 40 fF on each fb line give 1.6%, 2.3% and 7.1%, and removing only the fb wiring from the extraction (keeping the plate coupling) gives 2.0%.

Four layout changes were tried at ss_cold. Placing the fb spine next to the devices, the comparator devices nearest the spines and the capacitor's top-plate tap at its near edge cut the fb wiring of cell 1 from 50 to 36 fF and the overshoot from 14.1% to 12.3%. Moving the Miller network under each cell, the mirror cascodes next to the channel and the mirror spines between cells 2 and 3 left it at 12.2%. Spacing the fb lines of the channel wider and away from the bias line gave 12.7%, and giving the fb lines the tracks nearest each row gave 12.1%. The remaining fix is in the circuit: the Miller network must be sized against the extracted fb load, which the ss_cold_lowrc case needs in any event.

## Reference detector gated by sel_ref
A refok that rose only with sel_ref made every calibration fail, because the logic reads refok through a two-stage synchroniser, so the first decision sees refok from the edge at which sel_ref rose. The detector is always on: one input unit of refdist against one ibias unit (1 uA), with a long-channel inverter. It draws that 1 uA while the reference is present and nothing while it is absent.

## Site-1 copy cascode at ff and 125 C
With the pcg diode at W=1 L=16 the diode-side cascode of the site-1 copy had 0.09 V across it at ff_hot, and the copy came out 0.17% high. A longer cascode (L=4) changed nothing and slowed the settling to 2.8 us. The diode is W=1.25 L=16, which leaves 0.13 V on that cascode at ff_hot and 0.31 V across the PMOS units at ss_cold, and the copy error into a cell input is -0.09% to +0.14% over the corners.

## Reference clamp diode
The kit diode at the symbol's default area (1e12) gave a singular matrix, and SI values (area=1e-12) conduct nothing under the kit's scale of 1e-6. The clamp in the late-reference decks is area=1 perim=4 in micron units, which carries 10 uA at about 0.7 V.

## Time reversal in d_cosim
With the reference arriving in mid-search, Icarus stopped with "time reversal in Icarus Shim VPI" at 19 us at ss_cold, ff_hot_lowvdd and ss_cold_lowrc. When a time step ends more than the model's output delay (1 ns by default) after an answer of the logic, d_cosim cuts the step short, and here ngspice then backed up to a time before the one that Icarus had already reached. The reference decks give d_cosim a delay of 30 ns, longer than their largest time step of 20 ns, so no step is cut.

## Loop dynamics, step benches and matching

### Four-site step overshot with slow transistors and low passives
At ss_cold_lowrc (ss, 1.6 V, -40 C, passives low) the four-site step overshot by 22.6%. The res_high_po zero and the MIM capacitor move with the passive corner, while the sum-node pole and the comparator move with the transistors, so the zero no longer met the pole. A larger zero resistor is no cure: above the zero the loop gain grows with R, and with 65 to 90 kohm the loop at 20 uA lost all its margin at ss_cold and oscillated in the four-site step. A longer switch (L=3 or 4) gained little, and at L=4 the stepped site no longer reached 15 uA at ff_hot_lowvdd. The Miller network is now 1.12 pF (W=20 L=28) with 40 kohm (L=40), sized over both passive corners against both transistor corners, and the comparator inverter is L=0.75 so that the loop stays fast at 5 uA. That costs about 13 uA of supply at tt with four equal sites. The least phase margin from 5 to 20 uA is then 56.6 degrees and the overshoot at most 2.8%. A zero from a MOS resistor that tracks the mirror was not tried. Outside CI the loop, step and allstep decks were also run by hand at eight more crossings of process, supply, temperature and passive corner (ff hot and ff cold with high passives, ff cold with low passives at 1.6 and 1.98 V, ss hot with either, ss cold at 1.98 V with low). The least margin there is 52.4 degrees (ff, 1.98 V, -40 C, passives high, 20 uA) and the slowest one-site step settles in 0.80 us (ss, 1.6 V, 125 C, passives high).

### Loop bench fed its mirror from an ideal source
The first loop bench fed a DC copy of a replica's current into the real mirror. At 20 uA at ss_cold that had no physical solution, a mirror node sat at -7.7e7 V and the bench reported 180 degrees. The sum node is now opened by a 1 TH inductor, with 1 F returning the cells' AC current to ground, so the operating point is the closed loop's own. The post-processing fails the run when a node of the operating point lies more than 0.1 V outside the rails or when the loop gain never exceeds 1.

### Step bench passed when the stepped site never won
When site 1 never won, I_MAX stayed at 10.1 uA, the record's tail was taken as the final value and the bench reported 0 us. Both step benches now check that I_MAX lies within 10% of the step of its nominal value before the step and at the end, and fail otherwise.

### Transition error over the stretch goal
The transition error (mean plus sigma) was 1.44, 1.75 and 1.17% at tt, ss_cold and ff_hot, mostly from the NMOS input mirror. Its devices are now W=12 L=6 (72 um2, copy B W=13.2), which brings the worst corner to 1.14% on the schematic. With the NMOS alone enlarged from 18 to 32 um2, sigma at tt fell from 1.04 to 0.85%, which puts the share of the pmirror at about 0.5% of 20 uA, or about 0.7% for each unit. Its units were left at W=20 L=4, because a larger unit loads the sum node and changes the trim DAC's ratio to the mirror.

## Calibration path and output range

### Calibration comparator rested far above the pin voltage
The first calcmp inverter (lvt PMOS W=2 L=2 against a standard NMOS W=0.42 L=6) tripped at 1.07 V at ff_hot_lowvdd and 1.33 V at ff_hot, while the pin sits at 0.6 V. Into 1.07 V the trim DAC's base cascode was in triode and gave 1.3% less current than into the pin, so the search ended on code 16 against 14 from the sweep (gain error 1.44%). The inverter is now a weak lvt PMOS (W=0.42 L=6) against a standard NMOS (W=0.42 L=2), which trips between 0.65 and 0.76 V at the five corners, and between 0.65 and 0.80 V when the calcmp bench is run at tt, ss and ff with 1.6 and 1.98 V at -40 and 125 C. With icmp forced to 0.55 to 0.8 V in an operating point, the DAC current less the sink current differs from the pin's by at most 0.18 LSB at any corner, and the search now ends on the sweep's code at all five corners.

### NMOS follower needed an isolated p-well
calcmp's NMOS follower MN2 had its bulk on in, which needs an isolated p-well in a deep n-well that the schematic did not show. Its bulk is now on vss. The body effect adds about 0.1 V to its threshold, which the swing of x still covers at 1.6 V and -40 C. The PMOS follower MP2 keeps its own n-well tied to in. That needs no extra isolation, but the well's junction to the substrate adds a few femtofarads to icmp.

### Output steering dropped up to 140 mV at 20 uA
At ss_cold with iout near 1.1 V the NMOS half of the output transmission gate is off, and the W=2 lvt PMOS alone dropped 100 to 140 mV at 20 uA. The bus then pushed the base cascode out of saturation, and I_MAX lost 1.19% between 0.6 and 1.1 V on iout. Both steering paths are now NMOS W=4 and lvt PMOS W=8, and the loss is 0.51%. The icmp path is sized like the iout path so that the search sees the same drop as the pin.

The short DAC cascodes (L=0.5) then set most of the rest, because their drain-induced shift moves the units along their knee as iout changes. The cascodes are now L=1 and four times their branch's width, which keeps about the gate drive of the mirror's cascode. The loss at 1.1 V is 0.28% at ss_cold, and func reads at most 0.72% over the four cases of function_iout_range (0.90% with the short cascodes). The same cascodes at L=1 and only twice the width, tried first, made the DAC gain fall 0.15% more between 10 and 18 uA.

### Less unit headroom made the output copy worse
Raising pc by widening the cascode bias diode M14 (W=0.8, 1.0 and 1.3 at L=8) cut the mirror and DAC unit drop at ss_cold with 20 uA from 0.45 V to 0.39, 0.34 and 0.30 V. The lvt units (W=20 L=4 at 20 uA) have a soft knee. Against their current at 0.6 V they lose 0.8% at 0.45 V and 4.1% at 0.30 V at ss_cold, and 2.6% and 14% at ff_hot. The cascode's drain-induced shift then moves the units along that knee, so the output error between 0 and 1.1 V on iout at ss_cold grew from +0.17 and -0.51% to +0.92 and -1.32%. M14 stays at W=0.6 L=8, which leaves the units 0.44 to 0.59 V over the corners.

### Output range at the fast, hot, low-supply corner
At ff_hot_lowvdd the units need about 0.55 V, because their overdrive is highest at 125 C. Above about 0.9 V on iout the base cascode is then in triode, and the func bench reads 3.9% with site 4 at 18 uA and 5.4% at 20 uA into 1.1 V (1.4% and 2.4% into 0 V). The row function_iout_range_fast holds this case and stays open. Closing it needs units with a lower overdrive (wider and shorter at the same area) in both pmirror and trimdac.

## Drawn core at the resized input cell

### fb lines lengthened by the wider input mirror
With the input mirror at W=12 L=6 (copy B W=13.2) the matched row of each cell grew from about 37 to 61 um. With every cell's spines at its left, the channel run to cell 1 grew with it and its fb line carried 51 fF of wiring. Cells 1 and 2 are now drawn flipped, so that every cell turns its spines towards the mirror and the fb lines of cells 2 and 3 cross no other cell. The extracted fb wiring is then 36 to 45 fF on the four lines, and Magic adds 50 fF between the plates of the 20 x 28 um capacitor. The sum line carries 69 fF.

The resized Miller network keeps the four-site step well inside its limits with this load. The figures below come from the extracted core in `signoff sim signoff/firmax.toml` (step and allstep without samples, xsel with 30 seeded samples at each corner).

| Corner | settle_step (us) | overshoot_common (%) | settle_common (us) | transition error, abs(mean) + sigma (% of 20 uA) |
|---|---|---|---|---|
| tt | 0.68 | 0.00 | 0.080 | 0.89 |
| ss_cold | 0.75 | 0.00 | 0.076 | 1.09 |
| ff_hot | 0.60 | 1.18 | 0.076 | 0.73 |
| ff_hot_lowvdd | 0.63 | 1.69 | 0.072 | 0.74 |
| ss_cold_lowrc | 0.57 | 1.82 | 0.049 | 1.09 |

### Planted Miller fault and the generator's size limit
The planted fault used to draw the Miller capacitor 40 x 56 um in the schematic alone. Once the benches simulate the extraction, the slip must be made in the layout's size table as well, and Magic's generator clamps a cap_mim_m3_1 to 30 um on each side. The fault therefore sizes the capacitor 30 x 30 um in both, 1.6 times its area, which LVS accepts. The 5 to 15 uA step then settles in 1.10 us at tt on the extracted core.

## Loop margin on the extracted core
With the extracted core in every bench, the loop bench read 42.0 degrees at ss_cold with four equal inputs at 20 uA, against 57.7 degrees on the schematic with estimated wire loads. The fb lines carry about twice the estimated wiring, and Magic adds 50 fF between the capacitor plates. The zero resistor was then varied on the extraction at ss_cold: L=30 (about 30 kohm) gave 63.3 degrees at 20 uA, L=50 gave 10.1 degrees. At the five corners L=30 left 45.3 degrees at ss_cold_lowrc (5 uA), and L=35 left at least 51.8 degrees (ss_cold_lowrc, 5 uA) and 54.9 degrees at ss_cold (20 uA). The resistor is now W=0.35 L=35 in the schematic and the layout. The 5 to 15 uA step then settles in at most 0.74 us and the four-site step overshoots by at most 5.6% (ss_cold_lowrc), and the planted Miller fault still settles in 1.07 us at tt and 1.18 us at ss_cold.

## Trim DAC attempts on the fast, hot, low-supply output range
The row function_iout_range_fast is still missed with the trim DAC as it stands. The func bench at ff_hot_lowvdd reads the figures below (schematic view, run folder build/sim_or_base).

| isite4 | iout load | imax_error_pct |
|---|---|---|
| 18 uA | 0 V | 0.96 |
| 18 uA | 1.1 V | 3.54 |
| 20 uA | 0 V | 1.75 |
| 20 uA | 1.1 V | 4.82 |

The cause has two parts. The first is headroom. At this corner the pg units carry 20 uA with 0.70 V of gate drive, and a W=18.4 L=4 unit loses 2.0% of its current at 0.45 V and 4.8% at 0.40 V against 0.60 V. The unit, its cascode and the steering therefore need more than the 0.5 V left between vdd and 1.1 V on iout. The second part is outside the trim DAC. Operating points of firmax_core with code 16 show the output of pmirror falling 1.7% against the site current between 10 and 20 uA at ff_hot_lowvdd (0.4 to 0.8% at the other corners), because fb4 drops from 0.74 to 0.68 V while the input diode of copy A rises. The DAC's base branch follows that mirror output, so a DAC without any error of its own still leaves about 1.4 to 1.7% at 20 uA, and the W=1 L=10 bit units add 0.3 to 0.4% more, because they lose 4.6% against the W=20 L=4 unit between 10 and 20 uA.

Four attempts were made, each recorded in its own page under doc/attempts/ (iout_range_fast_1.md to iout_range_fast_4.md): 1, own cascode bias; 2, copy into an NMOS mirror and a low-overdrive output stage; 3, bit units at the mirror's length; 4, unit-element output stage. Only attempt 2 was run through the func bench.

The DAC was left unchanged after these four attempts and the row was listed as missed, until the redesign in the next section met it. Attempt 4 is the closest, and it still needs a unit bias that gives about 0.3 V at 125 C and 0.25 V at -40 C. Even then the row keeps only about 0.3% of margin at 20 uA unless the mirror output's 1.7% loss between 10 and 20 uA at this corner is reduced in the core.

## Output stack redesigned for the fast, hot, low-supply corner
The row function_iout_range_fast is now met. The collecting mirror has a fifth output, idac, that feeds a trim DAC with its own re-mirror, the mirror and the DAC take their cascode biases from replica units, and the input cell's switch no longer drives its comparator's follower into conduction. The sections below give what was found on the way.

### Core gain fell because the feedback follower conducted
The 1.9% loss of the core's gain from 10 to 20 uA at ff_hot_lowvdd was not a drain mismatch of the input copies. In operating points of wta_core with site 1 swept from 10 to 20 uA, the winner's comparator output rose from 1.05 to 1.28 V to give the switch (W=2 L=2) its gate drive at 125 C, while fb fell from 0.72 to 0.68 V. The NMOS feedback follower (W=2 L=0.5) then had 0.60 V of gate to source and passed 0.26 uA into fb at 20 uA (1 nA at 10 uA). Copy A sinks the mirror output plus that current, so the sum current settled 1.25% low. The drain mismatch of copy A against its diode cost only 0.33%, and the mirror's own output moved the opposite way by 0.36%.

The switch and its detector are now nfet_01v8_lvt at the same W=2 L=2, which lowers the gate drive by the threshold difference with the same g_on, and the follower is W=0.42 L=1. The comparator output then rests at 0.94 to 1.16 V over 10 to 20 uA, the follower passes 5.5 nA at 20 uA, and the fifth output into 0.6 V changes by 0.34% from 10 to 20 uA at ff_hot_lowvdd (0.17% at ss_cold). A switch of standard Vt at W=3 did as well for the gain, but took the loop margin of the extracted core at ss_cold and 20 uA down to 30 degrees. A weaker follower alone left 68 nA. The copies of the input cell are not cascoded, because the remaining drain mismatch is about 0.3% and a cascode would need a bias inside every cell.

### The DAC diode's cascode at 125 C
At ff_hot_lowvdd the lvt units of W/L 20 need only 0.33 V of gate to source at 10 uA. The diode's own cascode, whose drain is the units' gate, is then in triode unless the units get less than about 0.2 V, and a triode cascode gives the diode units less drain voltage than the branch units. With pcd from a diode fed at a fixed fraction of I, the units sit at 0.21 to 0.37 V over the corners and currents, and the diode's cascode keeps about 0.1 V. Standard pfet_01v8 units would give the cascode more room at 125 C, but need 1.20 to 1.25 V of gate at ss_cold, which leaves the NMOS copy below them no room at 1.6 V.

### Unit widths and fingers over the corners
25 separate units of W=1.6 L=2 carried 51% more current than one W=40 L=2 device at the same gate voltage near threshold at tt, from the narrow-width shift of the threshold. One device of W=40 with nf=25 matched the separate units at tt but not at the corners (1.6% apart at ff_hot_lowvdd and 8% at ss_cold). Every PMOS unit of the DAC is therefore a separate instance of one width, and the sub-unit bits are series stacks of it.

### NMOS re-mirror
A self-cascode NMOS input (a wide device over a narrow one on a common gate) moved 0.6% from 10 to 20 uA at ff_hot_lowvdd, because its copy's drain sits 0.6 to 0.8 V above the diode's. The input is now a low-voltage cascode biased by the drop of the input current across an 11 kohm res_high_po, which needs no bias current and has no zero-current state. With the cascodes at W=96 L=2 the copy moves 0.15 to 0.2% (0.4% at L=1). An NMOS cascode biased from the PMOS side was not used, because it has a stable state with every current off.

### Settling of the re-mirror
The DAC's 90 units of W=3.2 L=4 put about 10 pF on pgd. Alone, the DAC settles to 1% after its input steps from 5 to 15 uA in 0.14 us at ss_cold and 0.23 us at ff_hot_lowvdd, against 0.08 and 0.16 us with units of L=2. The L=2 units lose about 0.5% more of the gain at ff_hot_lowvdd over the row's points, so the units stay at L=4, and the 5 to 15 uA step now settles in 0.58 to 0.74 us on the extracted core.

### Loop margin after the mirror lost the DAC's gates
The trim DAC's units no longer sit on the mirror's gate line, which took about 190 um2 of gate and the estimated 100 fF of wiring off the sum node. The sum-node pole moved up, and the 35 kohm zero no longer cancelled it. The extracted core gave 42.5 degrees at ss_cold and 20 uA. The zero was set on the extracted loop between that case and ss_cold_lowrc at 5 uA, which moves the other way: 30 kohm gave 55.2 and 48.0 degrees, 32 kohm 50.7 and 50.8 degrees, 35 kohm 42.5 and 54.6 degrees. The resistor is now W=0.35 L=32. The planted Miller fault (a 30 by 30 um capacitor) still fails settle_step, with 1.06 us at tt and 1.15 us at ss_cold on the extracted core.

### Bit stacks
A stack of units gives a few per cent less than its share of one unit (bit 0 from eight units read 7.5% low, bit 2 from two units 4% low at ff_hot_lowvdd), so with bits 3 and 4 built from single units the steps at codes 8 and 16 were 0.69% of reading against 0.46 to 0.52% elsewhere. Bits 3 and 4 are now columns of two-unit stacks like bit 2, and every code step of the cal bench's sweep lies between 0.46 and 0.52% of reading at the five corners.

### Results
The figures below come from `signoff sim signoff/firmax.toml BENCH --corner CORNER -j 2` on the extracted core, run folders build/sim_x5_BENCH_CORNER (cal with `--samples 0`). The function figures are func.imax_error_pct with site 4 at 18 and 20 uA and the pin at 0 and 1.1 V, and the re-mirror change is the trimdac bench's largest change of gain from 10 to 20 uA and 0 to 1.1 V against 10 uA into 0.6 V.

| Corner | func 18 uA 0 V | 18 uA 1.1 V | 20 uA 0 V | 20 uA 1.1 V | re-mirror change (%) | loop margin (deg) | settle_step (us) | overshoot_common (%) | transition error (% of 20 uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.51 | 0.66 | 0.60 | 0.74 | -0.28 | 63.5 | 0.69 | 0.33 | 0.64 |
| ss_cold | 0.13 | 0.38 | 0.21 | 0.45 | -0.23 | 50.6 | 0.74 | 0.26 | 0.80 |
| ff_hot | 0.67 | 0.78 | 0.79 | 0.88 | -0.49 | 56.7 | 0.64 | 0.02 | 0.49 |
| ff_hot_lowvdd | 0.72 | 1.02 | 0.87 | 1.24 | -0.69 | 53.8 | 0.66 | 0.02 | 0.50 |
| ss_cold_lowrc | 0.04 | 0.29 | 0.11 | 0.35 | -0.25 | 50.8 | 0.58 | 0.27 | 0.80 |

The supply at tt after calibration is 346.6 uW (306.4 uW before), because the re-mirror carries I twice more.

## Calibration comparator at the sf and fs crossings

The calcmp bench failed at two crossings outside the sign-off corners. At sf_cold the 10 nA fall took 2.2 us and the output never fell within 3 us after the 1 uA overdrive. At fs_hot the output rose after the +10 nA step, fell back to 0 V with the step still applied, and never fell for the -10 nA step. The whole calibration still ended on the sweep's code at both crossings.

The cause is the PMOS follower MP2 (lvt, W=0.42 L=1.5), whose gate drive at 10 nA moves with temperature far more than the threshold stage allows. At sf_cold it needs 0.62 V of source-gate voltage for 10 nA, which is as much as icmp's rest point. x is then held at 0 V while icmp climbs slowly on its 0.5 pF, and after the 1 uA overdrive icmp sits at 1.01 V and takes about 20 us to fall back at 10 nA. At fs_hot the same device passes 10 nA with 3 mV of gate drive, so x rests within a few millivolts of icmp. Because the threshold stage copied the core inverter, its trip point equals icmp's rest point, so at fs_hot it was left undecided with 8 uA of crossbar current (7.4 uA at ff_hot).

The fix has two parts. MP2 is now W=1 L=0.7, so it sinks the overdrive current with less gate drive at -40 C and icmp has less to recover. It then passes more than 10 nA at zero gate drive at 125 C, and in the sinking state x rests up to 0.15 V above icmp. The threshold stage (MN3 W=0.42 L=4, MP3 lvt W=0.42 L=2) is therefore skewed high, so that its trip point lies between the two levels of x at every corner. The core inverter and the rest point of icmp are unchanged.

The table gives the calcmp bench after the fix (run folders build/sim_c2_X for the crossings and build/sim_c2_Y for the sign-off corners). Delays are in ns, supply current is in uA for the sourcing and sinking states, and ss_cold_lowrc reads the same as ss_cold.

| Corner | Rise 10 nA | Fall 10 nA | Rise after overdrive | Fall after overdrive | Supply | icmp rest (V) |
|---|---|---|---|---|---|---|
| sf_cold | 507 | 775 | 133 | 1396 | 0.16 / 0.18 | 0.628 / 0.614 |
| sf_hot | 258 | 381 | 85 | 142 | 0.49 / 0.82 | 0.603 / 0.596 |
| fs_cold | 840 | 350 | 808 | 88 | 0.34 / 0.33 | 0.752 / 0.736 |
| fs_hot | 745 | 83 | 789 | 52 | 3.52 / 1.09 | 0.721 / 0.708 |
| tt | 375 | 388 | 122 | 94 | 0.70 / 0.90 | 0.727 / 0.718 |
| ss_cold | 671 | 692 | 198 | 482 | 0.14 / 0.16 | 0.688 / 0.674 |
| ff_hot | 127 | 203 | 65 | 54 | 3.87 / 3.88 | 0.754 / 0.749 |
| ff_hot_lowvdd | 261 | 150 | 127 | 55 | 2.00 / 1.60 | 0.659 / 0.654 |

Every 10 nA delay is within 1 us and every recovery from the 1 uA overdrive within 2 us. The supply current is still above 2 uA at fs_hot and ff_hot. The copy stage sees x only 0.25 to 0.35 V apart in the two states at 125 C and conducts in both, though the figure is about half of what the old stage drew. Before the fix the fall after overdrive took 1.9 us at ss_cold and never came at sf_cold (build/sim_c2_base_x, build/sim_c2_base_y).

The cal bench with the new calcmp ends on the sweep's code at ff_hot_lowvdd, ss_cold and tt (gain error 0.08, 0.11 and 0.12%), and at sf_cold and fs_hot (0.03 and 0.13%). The run folders are build/sim_c2_cal_fhl, build/sim_c2_cal_ssc, build/sim_c2_cal_tt and build/sim_c2_cal_x.

### Sizes that were tried

The sizes were swept with the bench deck run directly at the four crossings and at tt, ss_cold, ff_hot and ff_hot_lowvdd. The sweep gave the following results:
- A standard-Vt PMOS follower (W=0.42 L=1.5, or W=2 L=0.5) needs more gate drive than icmp's rest point at every corner except fs_hot, and most delays were not found.
- A wider lvt follower at a longer length (W=1 to 5, L=4 to 8) loads x and misses fs_hot and sf_cold at the unchanged threshold stage, with 10 nA rises of 1.2 to 2.9 us.
- Skewing the threshold stage alone (MP3 L=2) mends fs_hot but leaves the sf_cold overdrive, because MP2 still clamps icmp at 1 V.
- MP2 at W=1 L=0.5 with MP3 L=2 mends sf_cold (0.8 us after overdrive) but at 125 C x rises to within 0.2 V of its level in the other state, and fs_hot, ff_hot and ff_hot_lowvdd fail.
- MP3 at L=1 or MN3 at L=8 draws up to 8 uA at ff_hot, and some of these settings leave the copy stage undecided there.

## Stale cell-input load in the PTAT design benches
The design benches ptat and ptat_temp, which no row uses, loaded the PTAT cell with an input diode of W=6 L=3, the wta_cell input diode before it was resized to W=12 L=6 for matching. The ratio W/L is the same, so the diode's voltage and the cascoded cell's current moved little, but the load was not the next stage as drawn. Both benches now load the cell with W=12 L=6, and the site-current curve in the datasheet was drawn again from a fresh run. The rows on the site current (ptat_current_min and ptat_current_max and their mismatch rows) come from the startup bench, which runs the whole macro, and were never affected.

## Block output cut by ngspice's notes
In a mismatch run of the trim DAC deck a point's line read `icmp Note: Starting dynamic gmin stepping`, and the model bench failed on a garbled value. ngspice writes its notes unbuffered and its output buffered, so a note that lands in a shared log file can split an output line. The command benches now write ngspice's messages to a file of their own beside each log (`*.log.err`) and read the output lines from the log alone. Both files are still searched for errors.

## Checkout path with a space
A clone at a path with capitals and a space (`/work/Path Check/Firmax Clone`) failed the cal and model benches even with the logic's image copied into the run folder. ngspice split the unquoted `.include` path at the space, and it does not take a quoted `pre_osdi` path either. The command benches now quote every include path, and copy the model's OSDI file into each deck's folder and load it by its name, as they do the logic's image. The cal, model and func benches then met every row that they feed from that clone at tt. A whole `.ci/run` from a clone at `/work/CI Check/Firmax Clone` then failed in the model's own unit test, which loaded the OSDI file by its absolute path; the test now copies it beside its deck too. The same run found two more: the step benches' post commands took the waveform's path unquoted, and the OpenROAD flow's makefiles split the design configuration's path at the space. The post commands now quote the path, and the flow bench reaches the checkout through a link under /tmp when its path holds a space.

## Delay to 50% of the rising step
When site 1 steps from 5 to 15 uA with another site at 10 uA, I_MAX takes 337 to 493 ns to reach 12.5 uA, against a target of 250 ns. Most of that time the stepped cell's comparator output climbs from its losing rest near 0 V to the switch threshold through the Miller capacitor, driven by the 5 uA excess alone. No change met the target at every corner and kept the transition point, so the cell is unchanged.

A loser clamp was drawn and simulated on the extracted core. An lvt NMOS (W=3 L=0.5) runs from fb to out, and its gate is biased by a 0.2 uA copy of the detector load into two diodes, a replica of the clamp (W=1 L=0.5) over a replica of the switch (W=2 L=2). A losing output then rests just below the switch threshold at every corner, where it rested near 0 V before. The core still signed off, and the delay met the target, but the transition rows failed. The clamp device works in weak inversion, so the losing output rises with the logarithm of the falling excess current. A cell within about 1 uA of the winner already passes current through its switch and the transition point moves down by 0.5 to 1 uA. The table gives the step bench's delay and the worst phase margin before and with the clamp, and the clamp's transition mean and sigma over 30 samples (before the clamp they were 0.15% and 0.49% at tt, 0.10% and 0.40% at ff_hot).

| Corner | Delay before (ns) | Delay with clamp (ns) | Phase margin before (deg) | Phase margin with clamp (deg) | Transition mean with clamp (% of 20 uA) | Transition sigma with clamp (% of 20 uA) |
|---|---|---|---|---|---|---|
| tt | 414.6 | 222.8 | 63.5 | 62.0 | -3.29 | 0.90 |
| ss_cold | 493.0 | 225.8 | 50.6 | 47.8 | -2.37 | 0.95 |
| ff_hot | 337.6 | 234.7 | 56.7 | 60.9 | -4.76 | 0.89 |
| ff_hot_lowvdd | 360.2 | 236.8 | 53.8 | 56.9 | -4.31 | 0.83 |
| ss_cold_lowrc | 394.8 | 177.3 | 50.8 | 51.3 | -3.13 | 1.06 |

With the clamp the four-site step, the flags and the output range at ss_cold and ff_hot_lowvdd stayed as before (overshoot at most 0.33%, iout error at most 1.23%). A clamp that keeps the delay gain must hold the losing output just below the threshold whatever the excess current, down to the last tenth of a microamp before a tie, because the transition goal leaves only a few tenths of a percent of 20 uA.

The following changes were tried in the step deck with the extracted netlist edited, so they are not drawn (delays at tt, ss_cold, ff_hot, ff_hot_lowvdd and ss_cold_lowrc):
- M8 as pfet_01v8_lvt lowers the losing fb by 0.3 to 0.4 V, which gives 289, 382, 200, 229 and 306 ns. The output still rests at 5 mV at ss_cold.
- The same device at W=8 gives 270, 365, 179, 212 and 293 ns.
- An lvt M8 with its body on fb gives 249 ns at tt and 347 ns at ss_cold, but at ff_hot a losing switch leaks 0.5 uA into sum.
- An lvt M8 with a 0.78 pF Miller capacitor gives 235 ns at tt and 297 ns at ss_cold, and its loop margin was not simulated.

The runs before the change are build/sim_d8_step_C, build/sim_d8_loop_C, build/sim_d8_allstep_C, build/sim_d8_flags_C, build/sim_d8_func_C and build/sim_d8_xsel_C, for each corner C that was run (func at ss_cold and ff_hot_lowvdd, xsel at tt and ff_hot). The runs with the clamp are build/sim_d8_clamp_step_C, build/sim_d8_clamp_loop_C, build/sim_d8_clamp_allstep_C, build/sim_d8_clamp_flags_C, build/sim_d8_clamp_func_C and build/sim_d8_clamp_xsel_C (func at ss_cold and ff_hot_lowvdd), and the clamp's edit to the cell and the core is build/sim_d8_clamp.diff. The edited decks are in build/sim_d8_try_m8lvt, build/sim_d8_try_m8lvtw8, build/sim_d8_try_m8lvtbs and build/sim_d8_try_m8lvt_c07.

## Trim DAC carry in the model records
With the re-mirrored trim DAC, the model records (`make records` on commit d3e7c9f) drew 2 dies of 1000 whose DAC fell at the carry into bit 4, so their searches ended 2 LSB from the nearest code (worst DNL 1.10 LSB, 99.8% monotonic). The cause was the draw, not only the units: the records drew each DAC step on its own from its spread, while on transistors neighbouring steps are correlated through the shared re-mirror, so the independent draw inflated the spread of the carry. The records now draw each die from the 30 sampled parameter vectors, keeping their covariance. On the same DAC (the records bench on commit 2aa3a1a, outside the sign-off) that gave a worst DNL of 0.71 LSB, every die monotonic, and 99.9% of the dies within 1 LSB of their nearest code. The segmented DAC then took the record to a worst DNL of 0.40 LSB, every die monotonic and every die within 1 LSB (doc/records.md).

## Reference lost just before the last decision
With the reference switched off while the code is held, calcmp's output goes wrong within about 60 ns, because the icmp sink falls at once while the DAC's current into icmp decays over most of a microsecond. refok falls only 0.2 to 0.4 us after the reference (0.29 us at tt, 0.38 us at ss_cold, 0.20 us at ff_hot_lowvdd), and it rises again 0.15 to 0.55 us after the reference returns, while the DAC's current takes 1.5 to 3 us to settle within a quarter of an LSB. A lost-reference flag armed only up to the last decision therefore misses a reference lost in the last 0.2 to 0.4 us before edge 9, and the bit-0 decision is taken on a wrong cmp with calfail low. The flag stays armed up to the collecting edge (edge 10), which samples it, and its second synchroniser stage runs on the falling edge after that, so the verdict at edge 11 still sees it through two stages. In the logic bench a flag disarmed at edge 9, or a second stage on the rising edge, each fail 145 checks. Note that a dropout shorter than refok's own fall delay (0.2 us at tt and ss_cold) leaves refok high and is not seen at all, so the reference must stay on from the rise of en until done.

## Restart and hold slips passed the logic bench
A restart ignored in mid-search, hold taken straight from its pin into sel_ref at the end of the search, and hold taken from the first stage of its synchroniser there each passed the earlier logic bench with 0 failures. Its restart test looked at the code at one edge only, and its hold checks never changed hold within two edges of the end. The bench now restarts a search after each of 1 to 7 edges, with the reference present and absent, and checks every edge of the restarted sequence, and it raises and drops hold at two phases of every edge from 1 to 12 while it checks sel_ref at each edge against its own two-stage view of hold. Each slip is kept as a planted fault. Applied to a copy and run with `signoff sim signoff/firmax.toml rtl --corner tt`, the bench printed:

| Planted fault | rtl.failures | First failure printed |
|---|---|---|
| `restart_ignored.patch` | 156 | edge 3: trim 01000 sel_ref 1 sel_cmp 1 done 0 calfail 0, expected 10000 1 1 0 0 |
| `hold_unsynchronised.patch` | 16 | edge 11: trim 10001 sel_ref 1 sel_cmp 0 done 1 calfail 0, expected 10001 0 0 1 0 |
| `hold_one_stage.patch` | 10 | edge 11: trim 10001 sel_ref 1 sel_cmp 0 done 1 calfail 0, expected 10001 0 0 1 0 |

The same slips made in both places where sel_ref follows hold fail 32 checks (hold unsynchronised) and 17 checks (one stage, in either place or in the synchroniser itself).

## Re-mirror diode side at 125 C and 1.6 V
With lvt units the PMOS diode of the trim DAC's re-mirror had no room at 125 C and 1.6 V. At fs, 1.6 V and 125 C the unit's gate to source voltage was only about 0.1 V above its drain voltage, so the diode's own cascode sat in triode, the re-mirror's gain moved -1.19% from 10 to 20 uA (the budget is 1%) and the main function at 20 uA into 1.1 V read 1.997% against 2%. Every PMOS unit of the DAC (diode, replica, base, bits and segments) is now pfet_01v8, and the cascodes, the pcd diode and the steering stay lvt. The diode's cascode then keeps 0.59 to 1.0 V over the corners and currents.

The standard-Vt diode leaves pgd at only 0.32 V at ss_cold and 20 uA. With the 11 kohm bias resistor of the NMOS input the copy's cascode had 29 mV across it there, and it was in triode. The resistor is now W=0.35 L=8 (about 7.3 kohm), which holds the NMOS units at 0.13 to 0.28 V and leaves the copy's cascode 83 mV at that point. A lower resistor helped ss_cold further but cost the hot corners, because the input units then sit nearer their knee where the cascodes' different drain voltages move the copy (L=5.5 gave -0.69% at ff_hot against -0.44% with L=12). The trimdac bench (`signoff sim signoff/crossings/firmax.toml trimdac --samples 0`) now reads a re-mirror change of -0.59% at fs_hot, -0.54% at sf_hot and -0.54% at ss_hot, and the func bench at 20 uA into 1.1 V reads 1.17%, 0.99% and 0.84% there.

## Segmented trim DAC
The trim DAC's bit 4 was four columns switched together, so the carry from code 15 to code 16 compared eight units with the seven below it, with a sigma of 0.24 LSB at ss_cold. trim[4:3] now drives three equal segments of 8 LSB through kit cells (or2, nor2, buf, inv, and2 and nand2 of sky130_fd_sc_hd) inside the DAC, so every carry into a segment compares one segment with bits 2 to 0.

Segments of today's size (two columns of two units) with standard-Vt units spread the carries by 0.11 to 0.15 LSB over 30 samples at ss_cold, with a worst DNL of 0.38 LSB. The unit's current spread fell only from about 3.2% to 2.9%, not by the ratio of the kit's threshold mismatch constants. The segments are now three columns of three units and bit 2 two columns of four, which takes the carries' sigma to 0.067 to 0.086 LSB and the worst DNL over the same 30 samples to 0.21 LSB. The gate line pgd carries 112 units instead of 91, and the 5 to 15 uA step settles 4 to 35 ns later than before (0.78 us at ss_cold).

The deeper stacks give up more of their share as the current rises. From 10 to 20 uA at tt the two segments that are on at code 16 lose 4.2% of their current against the base, where two-unit stacks lost 2.8%, so the re-mirror change at ff_hot is -0.69% against -0.49% before.

A segment whose units are drawn 10% wide is not caught by the DNL row, since the kit's model gives this standard-Vt unit only 2 to 8% more current for 10% more width, and the DNL reads 0.34 to 0.39 LSB over the five corners. The planted fault of the DNL row therefore draws the segment's units 10% short, which adds about 12% to its current at every corner.

## Gain margin of the collecting loop
With four equal sites at 20 uA the loop bench gave a gain margin of 8.2 dB at tt, 6.6 dB at ss_cold and 4.6 dB at ss, 1.98 V, -40 C (passives high), from a Miller network of 32 kohm and 1.12 pF, a switch of W=2 L=2 and a comparator inverter of W=1 L=0.75. The phase crosses -180 degrees once, at 62 to 85 MHz. Above the zero the comparator is a transimpedance of about R1 less 1/gm of its inverter, and it resonates between fb and out near 100 MHz, so the loop gain there rises with R1 and with the load on out. The effective zero resistance R1 - 1/gm also sets the zero, which moves up at ss_cold_lowrc, where R1, C1 and gm are all low, and costs the phase margin at 5 uA there.

The trials below were run in the loop bench, and for the promising ones in the step bench, on the extracted core with its netlist edited. Margins are the least over 5 to 20 uA at the five corners and ss, 1.98 V, -40 C.

| Change | Least phase margin (deg) | Gain margin at ss, 1.98 V, -40 C (dB) | Other result |
|---|---|---|---|
| R1 24 kohm | 38.9 (ss_cold_lowrc) | 8.5 | |
| R1 20 kohm | 30.5 (ss_cold_lowrc) | 10.9 | |
| R1 20 kohm, C1 1.8 pF | 44.2 (ss_cold_lowrc) | 11.1 | |
| R1 20 kohm, C1 2.24 pF | 50.7 | 11.1 | settle_step 1.33 us at ss_cold |
| switch and detector W=1 L=1 | 52.8 | 6.6 | |
| the same, R1 24 kohm, C1 1.44 pF | 47.9 | 10.3 | settle_step_falling 0.99 us |
| the same, inverter W=2, R1 20 kohm, C1 1.23 pF | 50.9 | 11.0 | power 450 uW at tt against 420 |
| switch W=0.7 L=0.7, inverter W=1, R1 21 kohm, C1 1.23 pF | 38.5 (ss_cold_lowrc) | 12.4 | |
| switch W=0.5 L=0.5, inverter W=1.25, R1 23 kohm, C1 1.23 pF | 49.4 | 11.3 | kept |

The wider inverter raises gm, so that R1 - 1/gm moves less over the corners. With W=2 the four comparators at trip draw about 57 uA more than before at tt with four equal PTAT sites, so the power row failed, and W=1.25 costs 25 uW (375.9 uW). A switch of the same W/L with a smaller gate takes load off out, and its leakage at ff_hot (85 pA at Vgs = 0) is the same as that of W=2 L=2. The detector follows the switch's size. The cell is now R1 = 23 kohm (W=0.35 L=23), C1 = 1.23 pF (W=22 L=28), M4 and M9 W=0.5 L=0.5, M5 and M6 W=1.25 L=0.75.

| Corner | Phase margin (deg) | Gain margin (dB) | settle_step (us) | settle_step_falling (us) |
|---|---|---|---|---|
| tt | 63.2 | 13.8 | 0.755 | 0.796 |
| ss_cold | 68.7 | 13.5 | 0.837 | 0.888 |
| ff_hot | 53.1 | 15.7 | 0.686 | 0.744 |
| ff_hot_lowvdd | 50.8 | 16.6 | 0.713 | 0.763 |
| ss_cold_lowrc | 49.4 | 18.2 | 0.660 | 0.688 |
| ss, 1.98 V, -40 C | 76.4 | 11.3 | 0.822 | 0.884 |

The redrawn core changes the order of the devices in its extraction, and with it the mismatch draw that each device gets from a fixed seed. The transition error over 30 samples therefore moved from 0.80% to 0.87% of 20 uA at ss_cold. With the old sizes put back into the new extraction, the same 30 samples gave a mean of -0.0594% and a sigma of 0.8051% at ss_cold, against -0.0597% and 0.8065% with the new sizes, so the resizing itself moves the transition by less than 0.002% of 20 uA. The planted Miller fault (30 x 30 um, 1.46 times the area) still fails settle_step with 1.07 us at tt and 1.19 us at ss_cold.

## Loser clamp referenced to a replica of the switch
After the Miller network was re-centred, the delay to 50% of the rising step (site 1 from 5 to 15 uA, site 2 at 10 uA) was 451 ns at tt, 551 ns at ss_cold, 356 ns at ff_hot, 380 ns at ff_hot_lowvdd and 440 ns at ss_cold_lowrc, against the 250 ns of the reference paper. A clamp was tried on the extracted core with its netlist edited, so it is not drawn. In each cell an lvt NMOS (W=0.5 L=1) runs from fb to out with its gate on a shared line vcl. One 0.2 uA unit of the ibias line feeds vcl through a replica of the clamp 40 times wider (W=20 L=1) stacked on a replica of the switch (W=0.5 L=0.5). A losing output then rests a fixed number of decades of the switch current below the switch's 0.2 uA gate voltage, and fb stays near the trip point, where it rested a threshold above out before.

| Corner | Delay to 50% (ns) | At the trim DAC's input idac (ns) | Transition mean, 30 samples, before and with the clamp (% of 20 uA) | Supply with one winner and three losers, before and with the clamp (uA) |
|---|---|---|---|---|
| tt | 307 | 222 | -0.055, -0.087 | 111.9, 127.9 |
| ss_cold | 310 | 227 | -0.060, -0.075 | 92.2, 101.0 |
| ff_hot | 324 | 231 | -0.058, -0.123 | 175.9, 181.1 |
| ff_hot_lowvdd | 329 | | | 121.7, 126.0 |
| ss_cold_lowrc | 241 | | | 93.2, 102.4 |

The transition sigma was unchanged, the least loop margins at each corner moved by at most 1.1 degrees and 0.03 dB, settle_step fell to at most 0.66 us, and the four-site step, run at three corners, was unchanged. A replica only 10 times wider gave 290 to 309 ns but moved the transition mean by 0.12% of 20 uA at tt, because the clamp works in weak inversion and a losing output rises with the logarithm of the falling excess current. The clamp was not kept. The delay stays above 250 ns, since 66 to 98 ns of it is the trim DAC's re-mirror charging the gate line pgd (about 10 pF of units). Every loser also holds fb near its inverter's trip point and draws its crowbar current there, about 16 uA more at tt with three losers. The power row, whose four nominal PTAT sites are equal, would not show that cost.

## Reference detector without hysteresis
refok compared one input unit of iref with one ibias unit, with no hysteresis. Its threshold followed corebias from 3.3 to 7.05 uA, and at ff_hot_lowvdd refok dropped for about 0.3 us after sel_ref fell with the full reference present, and chattered near threshold while sel_ref rose. With the lost-reference flag now set by any fall of refok during a search, such a drop would fail a good calibration. Half an input unit now joins the detector's pull-down through a switch gated by refok, so refok falls at about two thirds of its rising threshold (rising 3.42 to 6.85 uA, falling 2.09 to 4.62 uA in the refdist bench at the five corners on commit 16eaeb2). In the whole circuit refok then stays above 99.9% of vdd through a calibration and both select edges at the five corners (a run of the refdrop deck with no dropout and refok's minimum taken from 5 to 40 us, outside the sign-off).

## Output range at 125 C after the smaller switch
The smaller switch of the re-centred Miller network (lvt W=0.5 L=0.5) needs more gate drive than the W=2 L=2 switch it replaced, so a winning comparator at 125 C and 1.6 V drives its output about a threshold above fb, where the weak NMOS follower M7 (W=0.42 L=1) conducts into fb and adds to copy A. At ss, 1.6 V, 125 C the output range at 20 uA into 1.1 V rose from 0.85% to 1.51% against the 1.5% that the crossings allow (`make crossings` on commit 9fd77db), and 1.45% of it was already there into 0.6 V. Putting the W=2 L=2 switch back gave 0.85%, and a wider inverter made no difference, which located the cause. Trials at ss_hot (output range into 1.1 V, then the least gain margin of ss_cold, ss_cold_highvdd and ss_cold_lowrc):

| Change | Output range | Gain margin |
|---|---|---|
| M7 L=2 | 1.38% | 11.3 dB |
| M7 L=4 | 1.15% | 11.1 dB |
| M7 L=8 | 1.03% | 10.9 dB |
| switch and detector W=0.6 L=0.5 | 0.97% | 10.4 dB |
| M7 L=4, switch and detector W=0.55 L=0.5 | 0.96% | 10.7 dB |

M7 is now L=4. Its gate adds to the load on the comparator output, which is why the longer followers and the wider switches cost gain margin. With it the 5 to 15 uA step settles in at most 0.87 us and falls back in at most 0.92 us (ss_cold), and fs_hot and sf_hot read 1.28% and 1.04%.
