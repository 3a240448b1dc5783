# Attempt 2 at the fast, hot, low-supply output range: copy into an NMOS mirror and a low-overdrive output stage

Row function_iout_range_fast (func.imax_error_pct with site 4 at 18 and 20 uA into 0 and 1.1 V at ff_hot_lowvdd, at most 2% of reading). Before this attempt the func bench read 0.96, 3.54, 1.75 and 4.82% (18 uA into 0 V, 18 uA into 1.1 V, 20 uA into 0 V, 20 uA into 1.1 V; schematic view, run folder build/sim_or_base), and the sign-off run on the extracted core reads 4.93% at 20 uA into 1.1 V. The operating points came from a firmax_core deck with the sites on ideal sources and the trim code held at 16, and give the pin current over the current of the pmirror output unit (r) or the site (rsite). The cause of the miss is in doc/failures.md (Trim DAC attempts on the fast, hot, low-supply output range).

The pg copy was landed on an NMOS diode near 0.6 V, mirrored 1:1 into a diode of W=40 L=1 lvt units, and copied to the pins through a cascode biased by a plain lvt diode. func at ff_hot_lowvdd read 1.77, 3.26, 2.70 and 4.28% in the order above, and 2.22% on the function row, all worse (build/sim_or_v1). The NMOS mirror lost 0.84% between 10 and 20 uA from its drain mismatch, and the output reference's cascode sat in triode, so the output stage lost another 1.5%.

The trim DAC in the design is unchanged by this attempt, and the row stays unmet.
