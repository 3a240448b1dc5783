flags: winner flags after a calibration, a hot site and a winner dropping back
.include spice/wta_core.spice
.include spice/firmax_core.spice

* supply and logic levels through kit buffers, code 16
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Xb_trim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
* sel_ref and sel_cmp fall at 20 us, as at the end of a calibration
Vcal caldrive 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
Xb_sel_ref caldrive 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2
Xb_sel_cmp caldrive 0 0 vdd vdd sel_cmp sky130_fd_sc_hd__buf_2

* site currents through 1 Gohm and 0.5 pF, sensed at each pin
Isite1 0 src1 10u
Rsrc1 src1 0 1G
Csrc1 src1 0 0.5p
Vsense1 src1 site1 0
Isite2 0 src2 10u
Rsrc2 src2 0 1G
Csrc2 src2 0 0.5p
Vsense2 src2 site2 0
Isite3 0 src3 10u
Rsrc3 src3 0 1G
Csrc3 src3 0 0.5p
Vsense3 src3 site3 0
Isite4 0 src4 pwl(0 10u 530u 10u 530.01u 12u 570u 12u 570.01u 10u)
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
Vload bias 0 0.6

Xdut vdd 0 site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp cmp refok
+ hot1 hot2 hot3 hot4 firmax_core

.control
set num_threads=1
option num_threads=1
save v(hot1) v(hot2) v(hot3) v(hot4) v(vdd)

* end of calibration at 20 us, site 4 at 12 uA from 530 to 570 us
tran 20n 1080u 0 100n
let threshold = v(vdd)[0] / 2
set threshold = "$&threshold"

* flags 500 us after each tie: the end of calibration and the winner dropping back
meas tran hot1_cal find v(hot1) at=520u
meas tran hot2_cal find v(hot2) at=520u
meas tran hot3_cal find v(hot3) at=520u
meas tran hot4_cal find v(hot4) at=520u
meas tran hot1_drop find v(hot1) at=1070u
meas tran hot2_drop find v(hot2) at=1070u
meas tran hot3_drop find v(hot3) at=1070u
meas tran hot4_drop find v(hot4) at=1070u
let flags_after_cal = (hot1_cal gt $threshold) + (hot2_cal gt $threshold) + (hot3_cal gt $threshold) + (hot4_cal gt $threshold)
let flags_after_drop = (hot1_drop gt $threshold) + (hot2_drop gt $threshold) + (hot3_drop gt $threshold) + (hot4_drop gt $threshold)
let flags_equal = flags_after_cal
if flags_after_drop < flags_equal
  let flags_equal = flags_after_drop
end
print flags_after_cal flags_after_drop

* site 4 at 12 uA, 40 us after it left the tie
meas tran hot1_hot find v(hot1) at=569u
meas tran hot2_hot find v(hot2) at=569u
meas tran hot3_hot find v(hot3) at=569u
meas tran hot4_hot find v(hot4) at=569u
let flags_hot4 = (hot4_hot gt $threshold)
let flags_others = (hot1_hot gt $threshold) + (hot2_hot gt $threshold) + (hot3_hot gt $threshold)

* time until the tied flags are all high, the slower of the two ties
meas tran rise2_cal when v(hot2)=$threshold rise=1 from=20u to=520u
meas tran rise3_cal when v(hot3)=$threshold rise=1 from=20u to=520u
meas tran rise4_cal when v(hot4)=$threshold rise=1 from=20u to=520u
meas tran rise1_drop when v(hot1)=$threshold rise=1 from=570u to=1070u
meas tran rise2_drop when v(hot2)=$threshold rise=1 from=570u to=1070u
meas tran rise3_drop when v(hot3)=$threshold rise=1 from=570u to=1070u
if flags_equal = 4
  let rises = vector(6)
  let rises[0] = rise2_cal - 20u
  let rises[1] = rise3_cal - 20u
  let rises[2] = rise4_cal - 20u
  let rises[3] = rise1_drop - 570u
  let rises[4] = rise2_drop - 570u
  let rises[5] = rise3_drop - 570u
  let tie_flags_us = vecmax(rises) * 1e6
  print tie_flags_us
else
  echo "tied flags not all high 500 us after a tie, no tie_flags_us"
end
print flags_equal flags_hot4 flags_others
.endc
.end
