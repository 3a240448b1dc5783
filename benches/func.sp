func: whole circuit after calibration, site 4 hottest
.include spice/wta_core.spice
.include spice/firmax_core.spice
.include spice/firmax_logic.spice
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/firmax_cal.vvp"]

Vdd vdd 0 {vdd}
.param vload=0.6
.param isite4=18u

* PTAT cells at sites 1 to 3 on their estimated site wires
Xptat1 vdd 0 tap1 ptat
Rwire1 tap1 site1 200
Cwire1 site1 0 0.2p
Xptat2 vdd 0 tap2 ptat
Rwire2 tap2 site2 200
Cwire2 site2 0 0.2p
Xptat3 vdd 0 tap3 ptat
Rwire3 tap3 site3 200
Cwire3 site3 0 0.2p

* site 4 from the bench through 1 Gohm and 0.5 pF
Isite4 0 src4 {isite4}
Rsrc4 src4 0 1G
Csrc4 src4 0 0.5p
Vsense4 src4 site4 0

* reference and output load
Iref 0 srcref 10u
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
Vsenseref srcref iref 0
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 {vload}

* clock and controls through 50 ohm, 10 ns edges
Vclk clkdrive 0 pulse(0 {vdd} 1u 10n 10n 0.99u 2u)
Rclk clkdrive clk 50
Vrst rstdrive 0 pwl(0 0 3u 0 3.01u {vdd})
Rrst rstdrive rst_n 50
Ven endrive 0 pwl(0 0 5.3u 0 5.31u {vdd})
Ren endrive en 50
Vhold holddrive 0 0
Rhold holddrive hold 50

Xdut vdd 0 site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp cmp refok
+ hot1 hot2 hot3 hot4 firmax_core
Xlogic vdd 0 clk rst_n en hold cmp refok trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp done calfail
+ firmax_logic

.control
set num_threads=1
option num_threads=1
save i(vsenseout) i(vsense4) v(done) v(sel_ref) v(vdd)

* calibrate, then run on the sites
tran 10n 40u

* compare I_MAX with the current entering site 4, after the search
let threshold = v(vdd)[0] / 2
set threshold = "$&threshold"
meas tran done_at when v(done)=$threshold rise=1
meas tran imax avg i(vsenseout) from=36u to=40u
meas tran isite avg i(vsense4) from=36u to=40u
let imax_error_pct = 100 * abs(imax / isite - 1) + 0 * done_at
print imax_error_pct
.endc
.end
