refseq: reference arriving after the supply, calibration, then the reference gated off
.include spice/wta_core.spice
.include spice/firmax_core.spice
.include spice/firmax_logic.spice
* The logic answers 30 ns after an input edge, more than the largest time step,
* so d_cosim never cuts a step short. A cut step that ngspice then backs up
* past the logic's own time stops Icarus with a time reversal.
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/firmax_cal.vvp"] delay=30n

* supply ramped in 1 us through its source resistance
Vramp ramp 0 pwl(0 0 1u {vdd})
Rsupply ramp vdd 5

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
Isite4 0 src4 18u
Rsrc4 src4 0 1G
Csrc4 src4 0 0.5p
Vsense4 src4 site4 0

* reference switched on 10 us after the ramp and off at 60 us
* Its compliance is the supply: a kit diode clamps the source one junction above vdd,
* so a pin that does not conduct shows up as a pin at the clamp.
Iref 0 srcref pwl(0 0 11u 0 11.01u 10u 60u 10u 60.01u 0)
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
* The clamp's area and perimeter are in the kit's micron units (1 um by 1 um,
* 10 uA at about 0.7 V). SI values vanish under the kit's scale of 1e-6.
Xclamp srcref vdd sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
Vsenseref srcref iref 0

* output load
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 0.6

* clock and controls through 50 ohm, 10 ns edges, en at 15.3 us
Vclk clkdrive 0 pulse(0 {vdd} 1u 10n 10n 0.99u 2u)
Rclk clkdrive clk 50
Vrst rstdrive 0 pwl(0 0 3u 0 3.01u {vdd})
Rrst rstdrive rst_n 50
Ven endrive 0 pwl(0 0 15.3u 0 15.31u {vdd})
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
save i(vsenseout) i(vsense4) v(done) v(calfail) v(vdd) v(iref)

* integrate with gear through the supply ramp
option method=gear
tran 10n 80u 0 20n

* search after the late reference
meas tran vdd_settled avg v(vdd) from=50u to=55u
let threshold = vdd_settled / 2
set threshold = "$&threshold"
meas tran done_at when v(done)=$threshold rise=1
meas tran calfail_level avg v(calfail) from=50u to=55u
let calfail = (calfail_level / vdd_settled gt 0.5) + 0 * done_at
print calfail

* I_MAX against site 4 with the reference on, then gated off
meas tran imax_on avg i(vsenseout) from=51u to=55u
meas tran isite_on avg i(vsense4) from=51u to=55u
let imax_error_pct = 100 * abs(imax_on / isite_on - 1)
meas tran imax_off avg i(vsenseout) from=75u to=80u
meas tran isite_off avg i(vsense4) from=75u to=80u
let imax_gated_error_pct = 100 * abs(imax_off / isite_off - 1)
print imax_error_pct imax_gated_error_pct

* the iref pin stays below vdd from the end of the ramp on
let pin_gap = v(vdd) - v(iref)
meas tran iref_margin_v min pin_gap from=1u to=60u
print iref_margin_v
.endc
.end
