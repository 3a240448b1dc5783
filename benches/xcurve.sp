xcurve: I_MAX and the flag across the transition of the maximum operator
.include spice/wta_core.spice
.include spice/firmax_core.spice

* supply and fixed logic levels through kit buffers, code 16
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Xb_trim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb_sel_ref 0 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2
Xb_sel_cmp 0 0 0 vdd vdd sel_cmp sky130_fd_sc_hd__buf_2

* site currents through 1 Gohm and 0.5 pF, sensed at each pin
Isite1 0 src1 10u
Rsrc1 src1 0 1G
Csrc1 src1 0 0.5p
Vsense1 src1 site1 0
Isite2 0 src2 10u
Rsrc2 src2 0 1G
Csrc2 src2 0 0.5p
Vsense2 src2 site2 0
Isite3 0 src3 1u
Rsrc3 src3 0 1G
Csrc3 src3 0 0.5p
Vsense3 src3 site3 0
Isite4 0 src4 1u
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
save i(vsense1) i(vsense2) i(vsenseout) v(hot2) v(vdd)

* sweep site 2 past site 1
* Under the sign-off's HSPICE-compatible mode every DC point restarts with gmin
* stepping, so the sweep carries no memory and each point is the same fresh operating
* point that the xsel bench bisects.
option itl1=500
dc isite2 9u 11u 10n
let held_ua = 1e6 * i(vsense1)
let swept_ua = 1e6 * i(vsense2)
let imax_ua = 1e6 * i(vsenseout)
let flag_v = v(hot2)
wrdata xcurve.txt swept_ua held_ua imax_ua flag_v v(vdd)

* find where hot2 rises through half the supply
let half = v(vdd)[0] / 2
set threshold = "$&half"
meas dc trip_ua find swept_ua when flag_v=$threshold rise=1
meas dc held_at_trip_ua find held_ua when flag_v=$threshold rise=1
meas dc imax_at_trip_ua find imax_ua when flag_v=$threshold rise=1
let trip_error_pct = 100 * (trip_ua - held_at_trip_ua) / 20
print trip_ua trip_error_pct imax_at_trip_ua
.endc
.end
