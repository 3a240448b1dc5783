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
save i(vsense1) i(vsense2) v(hot2) v(vdd)

* solve each point afresh by bisection
* Under the sign-off's HSPICE-compatible mode every DC point restarts with gmin
* stepping, so a sweep carries no memory and costs about 1 s a point. A downward
* search would show no hysteresis for the same reason.
option itl1=500

* check that the window holds the transition
set low = 8e-6
set high = 12e-6
alter isite2 dc = $low
op
let threshold = v(vdd) / 2
set threshold = "$&threshold"
if v(hot2) > $threshold
  echo "error: site 2 already wins at the low end"
  quit 1
end
alter isite2 dc = $high
op
if v(hot2) < $threshold
  echo "error: site 2 never wins"
  quit 1
end

* halve the window eleven times, to 2 nA
set count = 0
while $count < 11
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter isite2 dc = $middle
  op
  if v(hot2) > $threshold
    set high = $middle
  else
    set low = $middle
  end
  let count = $count + 1
  set count = "$&count"
end

* read the pin currents at the transition
let middle = ($low + $high) / 2
set middle = "$&middle"
alter isite2 dc = $middle
op
let trip_error_pct = 100 * (i(vsense2) - i(vsense1)) / 20u
print trip_error_pct
.endc
.end
