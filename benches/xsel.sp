xsel: transition point of the maximum operator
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
Isite2 0 src2 9u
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

Xdut vdd 0 site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp cmp
+ hot1 hot2 hot3 hot4 firmax_core

.control
set num_threads=1
option num_threads=1
save i(vsense1) i(vsense2) v(hot2) v(vdd)

* allow Newton enough iterations at each sweep point
option itl1=500 itl2=500

* find the transition on a coarse sweep of site 2
dc Isite2 8u 12u 200n
let threshold = v(vdd)[0] / 2
set threshold = "$&threshold"
meas dc coarse when v(hot2)=$threshold rise=last

* sweep finely around it, up and back down
let start = coarse - 200n
let stop = coarse + 200n
set start = "$&start"
set stop = "$&stop"
dc Isite2 $start $stop 10n
meas dc trip_up find i(vsense2) when v(hot2)=$threshold rise=last
meas dc held find i(vsense1) when v(hot2)=$threshold rise=last
let trip_error_pct = 100 * (trip_up - held) / 20u
print trip_error_pct
set trip_up = "$&trip_up"
dc Isite2 $stop $start -10n
meas dc trip_down find i(vsense2) when v(hot2)=$threshold fall=last
let hysteresis_na = 1e9 * ($trip_up - trip_down)
print hysteresis_na
.endc
.end
