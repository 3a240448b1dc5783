# Attempt 4 at the fast, hot, low-supply output range: unit-element output stage

Row function_iout_range_fast (func.imax_error_pct with site 4 at 18 and 20 uA into 0 and 1.1 V at ff_hot_lowvdd, at most 2% of reading). Before this attempt the func bench read 0.96, 3.54, 1.75 and 4.82% (18 uA into 0 V, 18 uA into 1.1 V, 20 uA into 0 V, 20 uA into 1.1 V; schematic view, run folder build/sim_or_base), and the sign-off run on the extracted core reads 4.93% at 20 uA into 1.1 V. The operating points came from a firmax_core deck with the sites on ideal sources and the trim code held at 16, and give the pin current over the current of the pmirror output unit (r) or the site (rsite). The cause of the miss is in doc/failures.md (Trim DAC attempts on the fast, hot, low-supply output range).

The copy was mirrored through NMOS with a low-voltage cascode into a reference of 50 lvt units (W=0.5 L=4, each 2% of I) with a cascode, and the base and every bit were built from the same unit with cascodes at L=4 biased by a two-transistor stack (a W=4 L=4 device in triode under a W=25 L=4 diode). At ss_cold r stayed within 0.6% of its value at 10 uA into 0.7 V over 10 to 20 uA and 0 to 1.1 V. At ff_hot_lowvdd r fell from 1.008 at 10 uA into 0.7 V to 0.984 at 20 uA into 1.1 V, because the units need 0.3 V there and the reference gate drive of 0.64 V leaves the output cascode too little room. With L=2 cascodes the ff_hot_lowvdd loss was 1.9%, but at ss_cold the units sat at 0.18 V and r moved 1.4% with iout. This stage adds about 1.5 I of supply current and was not run through func, cal, loop or allstep.

The trim DAC in the design is unchanged by this attempt, and the row stays unmet.
