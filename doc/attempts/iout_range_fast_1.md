# Attempt 1 at the fast, hot, low-supply output range: own cascode bias

Row function_iout_range_fast (func.imax_error_pct with site 4 at 18 and 20 uA into 0 and 1.1 V at ff_hot_lowvdd, at most 2% of reading). Before this attempt the func bench read 0.96, 3.54, 1.75 and 4.82% (18 uA into 0 V, 18 uA into 1.1 V, 20 uA into 0 V, 20 uA into 1.1 V; schematic view, run folder build/sim_or_base), and the sign-off run on the extracted core reads 4.93% at 20 uA into 1.1 V. The operating points came from a firmax_core deck with the sites on ideal sources and the trim code held at 16, and give the pin current over the current of the pmirror output unit (r) or the site (rsite). The cause of the miss is in doc/failures.md (Trim DAC attempts on the fast, hot, low-supply output range).

The DAC cascodes were taken off pc and driven from a swept voltage of 0.5 to 0.8 V, which bounds any bias that a replica inside the DAC could make. The best case (0.5 V) still gave a pin current of 0.988 times the mirror's input current at 20 uA into 1.1 V, against 1.022 at 10 uA into 0.7 V, which is 3.3% apart. A higher gate frees the cascode but starves the units, so every setting lost at least as much.

The trim DAC in the design is unchanged by this attempt, and the row stays unmet.
