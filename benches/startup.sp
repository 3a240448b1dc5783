ptat start-up bench

* ramp the supply through its source resistance
* The DC value is the full supply, so the operating point gives the running currents
* and the transient starts from the ramp's zero.
vramp ramp 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply ramp vdd 5

* build four sites, each a cell, its wire and the next-stage stand-in
xptat1 vdd 0 site1 ptat
rwire1 site1 line1 200
cwire1 line1 0 0.2p
xpass1 line1 vdd pass1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsite1 pass1 diode1 0
xdiode1 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xptat2 vdd 0 site2 ptat
rwire2 site2 line2 200
cwire2 line2 0 0.2p
xpass2 line2 vdd pass2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsite2 pass2 diode2 0
xdiode2 diode2 diode2 0 0 sky130_fd_pr__nfet_01v8 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xptat3 vdd 0 site3 ptat
rwire3 site3 line3 200
cwire3 line3 0 0.2p
xpass3 line3 vdd pass3 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsite3 pass3 diode3 0
xdiode3 diode3 diode3 0 0 sky130_fd_pr__nfet_01v8 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

xptat4 vdd 0 site4 ptat
rwire4 site4 line4 200
cwire4 line4 0 0.2p
xpass4 line4 vdd pass4 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsite4 pass4 diode4 0
xdiode4 diode4 diode4 0 0 sky130_fd_pr__nfet_01v8 L=3 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* run the supply ramp
tran 10n 30u 0 20n

* find the last rise through 95%
meas tran reach1 when i(vsite1)=$threshold1 rise=last
meas tran reach2 when i(vsite2)=$threshold2 rise=last
meas tran reach3 when i(vsite3)=$threshold3 rise=last
meas tran reach4 when i(vsite4)=$threshold4 rise=last
let t95_us = 1e6 * max(max(reach1, reach2), max(reach3, reach4))
print t95_us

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
