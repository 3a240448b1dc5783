# Attempt 3 at the fast, hot, low-supply output range: bit units at the mirror's length

Row function_iout_range_fast (func.imax_error_pct with site 4 at 18 and 20 uA into 0 and 1.1 V at ff_hot_lowvdd, at most 2% of reading). Before this attempt the func bench read 0.96, 3.54, 1.75 and 4.82% (18 uA into 0 V, 18 uA into 1.1 V, 20 uA into 0 V, 20 uA into 1.1 V; schematic view, run folder build/sim_or_base), and the sign-off run on the extracted core reads 4.93% at 20 uA into 1.1 V. The operating points came from a firmax_core deck with the sites on ideal sources and the trim code held at 16, and give the pin current over the current of the pmirror output unit (r) or the site (rsite). The cause of the miss is in doc/failures.md (Trim DAC attempts on the fast, hot, low-supply output range).

Bits from W=0.8 L=4 units lost 6.5% between 10 and 20 uA, worse than the W=1 L=10 units. A single transistor sweep at ff_hot_lowvdd, tt and ss_cold put W=4 L=20 at -0.27%, W=2 L=10 at -2.1% and W=4 L=4 at -2.0%, so the width sets the tracking. Bits of W=4 L=20 would add about 330 um2 to pg, which the loop and allstep rows were not checked against.

The trim DAC in the design is unchanged by this attempt, and the row stays unmet.
