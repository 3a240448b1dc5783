refdrop: calibration with the reference lost for 1 us
.include spice/wta_core.spice
.include spice/firmax_core.spice
.include spice/firmax_logic.spice
* The logic answers 30 ns after an input edge, more than the largest time step,
* so d_cosim never cuts a step short. A cut step that ngspice then backs up
* past the logic's own time stops Icarus with a time reversal.
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/firmax_cal.vvp"] delay=30n

Vdd vdd 0 {vdd}
.param drop=22.5u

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

* reference present from the start and off for 1 us from drop, through a
* source clamped one junction above vdd
* The search decides bits 4 to 0 on the clock edges at 15 to 23 us, so a drop
* at 22.5 us spans the last decision, and one at 17.3 us ends between the
* decisions of bits 3 and 2.
Iref 0 srcref pwl(0 10u {drop} 10u {drop+10n} 0 {drop+1u} 0 {drop+1u+10n} 10u)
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
save v(done) v(calfail) v(refok) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

option method=gear
tran 10n 40u 0 20n

* the search ends, flagged
let threshold = v(vdd)[0] / 2
set threshold = "$&threshold"
meas tran done_at when v(done)=$threshold rise=1
meas tran calfail_level avg v(calfail) from=35u to=40u
let calfail = (calfail_level / v(vdd)[0] gt 0.5) + 0 * done_at
print calfail

* refok seen low during the search
meas tran refok_least min v(refok) from=12u to=26u
let refok_fell = refok_least lt v(vdd)[0] / 2
print refok_fell

* code before the search and at the end
let weights = vector(5)
let weights[0] = 1
let weights[1] = 2
let weights[2] = 4
let weights[3] = 8
let weights[4] = 16
meas tran before0 find v(trim0) at=5u
meas tran before1 find v(trim1) at=5u
meas tran before2 find v(trim2) at=5u
meas tran before3 find v(trim3) at=5u
meas tran before4 find v(trim4) at=5u
meas tran after0 find v(trim0) at=39u
meas tran after1 find v(trim1) at=39u
meas tran after2 find v(trim2) at=39u
meas tran after3 find v(trim3) at=39u
meas tran after4 find v(trim4) at=39u
let bits_before = vector(5)
let bits_before[0] = before0
let bits_before[1] = before1
let bits_before[2] = before2
let bits_before[3] = before3
let bits_before[4] = before4
let bits_after = vector(5)
let bits_after[0] = after0
let bits_after[1] = after1
let bits_after[2] = after2
let bits_after[3] = after3
let bits_after[4] = after4
let code_before = 5 * mean(weights * (bits_before gt threshold))
let code_after = 5 * mean(weights * (bits_after gt threshold))
let code_change_lsb = abs(code_after - code_before)
print code_before code_after code_change_lsb

.endc
.end
