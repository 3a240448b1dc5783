startup: PTAT cells and core bias of the macro after a 1 us supply ramp
.include spice/wta_core.spice
.include spice/firmax_core.spice

* ramp the supply through its source resistance
* The DC value is the full supply, so the operating point gives the running currents
* and the transient starts from the ramp's zero.
vramp ramp 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply ramp vdd 5

* build the macro with a sense source at each site pin of the core
* The logic's reset state (code 16, sel_ref and sel_cmp low) is driven through
* its kit buffers, because a d_cosim image can run only one analysis and this
* bench needs an operating point before its transient.
Xptat1 vdd 0 tap1 ptat
Rwire1 tap1 line1 200
Cwire1 line1 0 0.2p
Vsite1 line1 site1 0
Xptat2 vdd 0 tap2 ptat
Rwire2 tap2 line2 200
Cwire2 line2 0 0.2p
Vsite2 line2 site2 0
Xptat3 vdd 0 tap3 ptat
Rwire3 tap3 line3 200
Cwire3 line3 0 0.2p
Vsite3 line3 site3 0
Xptat4 vdd 0 tap4 ptat
Rwire4 tap4 line4 200
Cwire4 line4 0 0.2p
Vsite4 line4 site4 0

* reference and output load
* The iref input is a diode to vss, so the reference is on before the supply.
Iref 0 srcref 10u
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
Vsenseref srcref iref 0
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 0.6

* logic outputs in reset
Xb_trim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 vdd 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb_sel_ref 0 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2
Xb_sel_cmp 0 0 0 vdd vdd sel_cmp sky130_fd_sc_hd__buf_2

Xdut vdd 0 site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp cmp refok
+ hot1 hot2 hot3 hot4 firmax_core

* probe the core bias with one more ibias unit on its gate line
* Its drain sits at vss, so it conducts from the start of the ramp, and its gate
* adds about 0.2 pF to the line, which slows the start-up if anything.
Xprobe probe xdut.ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8
Vprobe probe 0 0

.control
set num_threads=1
option num_threads=1

* solve the running currents
op
let running = vector(4)
let running[0] = i(vsite1)
let running[1] = i(vsite2)
let running[2] = i(vsite3)
let running[3] = i(vsite4)
print running
let bias_running = i(vprobe)
print bias_running

* set the 95% thresholds
* A site that carries less than 1 uA at full supply has not started, so its threshold is
* raised out of reach and its measure fails.
let index = 0
while index < 4
  if running[index] < 1e-6
    let running[index] = 1
  end
  let index = index + 1
end
let threshold = 0.95 * running
let level = threshold[0]
set threshold1 = $&level
let level = threshold[1]
set threshold2 = $&level
let level = threshold[2]
set threshold3 = $&level
let level = threshold[3]
set threshold4 = $&level
if bias_running < 0.1e-6
  let bias_running = 1
end
let level = 0.95 * bias_running
set bias_threshold = $&level

* run the supply ramp
* integrate with gear, which steps through the low-supply part of the ramp
option method=gear
tran 10n 30u 0 20n

* find the last rise through 95%
meas tran reach1 when i(vsite1)=$threshold1 rise=last
meas tran reach2 when i(vsite2)=$threshold2 rise=last
meas tran reach3 when i(vsite3)=$threshold3 rise=last
meas tran reach4 when i(vsite4)=$threshold4 rise=last
let t95_us = 1e6 * max(max(reach1, reach2), max(reach3, reach4))
print t95_us

* core bias to 95% of its running current
meas tran bias_reach when i(vprobe)=$bias_threshold rise=last
let bias_t95_us = 1e6 * bias_reach
print bias_t95_us

* average the settled currents
meas tran settled1 avg i(vsite1) from=29u to=30u
meas tran settled2 avg i(vsite2) from=29u to=30u
meas tran settled3 avg i(vsite3) from=29u to=30u
meas tran settled4 avg i(vsite4) from=29u to=30u
let site_current_min_ua = 1e6 * min(min(settled1, settled2), min(settled3, settled4))
let site_current_max_ua = 1e6 * max(max(settled1, settled2), max(settled3, settled4))
print site_current_min_ua site_current_max_ua
.endc

.end
