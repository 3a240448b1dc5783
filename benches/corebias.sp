corebias: start-up and running current of the core bias with its loads

* two supplies, one ramped in 1 us and one in 10 ms, each through 5 ohm
* The DC values are the full supply, so the operating point gives the running
* state and each transient starts from its ramp's zero.
Vfast fastdrive 0 dc {vdd} pwl(0 0 1u {vdd})
Rfast fastdrive vf 5
Vslow slowdrive 0 dc {vdd} pwl(0 0 10m {vdd})
Rslow slowdrive vs 5

* cell on the fast ramp, its own supply current sensed
Vbiasf vf vbf 0
Xbf vbf 0 ibf ncgf corebias

* ibias loads: four hot detectors, the pmirror cascode branch, the line
XDf1 0 ibf vf vf sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XDf2 0 ibf vf vf sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XDf3 0 ibf vf vf sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XDf4 0 ibf vf vf sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMf nbf ibf vf vf sky130_fd_pr__pfet_01v8_lvt W=2 L=8
XNf nbf nbf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4
Cwif ibf 0 100f
Cwnf ncgf 0 100f

* probe: one ibias unit into a sensed drain at vss
XPf pf ibf vf vf sky130_fd_pr__pfet_01v8_lvt W=2 L=8
Vpf pf 0 0

* refdist on the fast ramp, selected, reference on from the start
* The iref input is a diode to vss, so the reference needs no supply.
Ireff 0 srcf 10u
Rreff srcf 0 1G
Creff srcf 0 0.5p
Vreff srcf ireff 0
Xrf vf 0 ireff vf c1f c2f c3f c4f cmpf ibf ncgf okf refdist

* refdist loads: wta_cell input diodes and icmp at the pin voltage
V1f c1f l1f 0
V2f c2f l2f 0
V3f c3f l3f 0
V4f c4f l4f 0
XL1f l1f l1f 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL2f l2f l2f 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL3f l3f l3f 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL4f l4f l4f 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
Vcmpf cmpf 0 0.6

* the same cell and loads on the slow ramp
Vbiass vs vbs 0
Xbs vbs 0 ibs ncgs corebias
XDs1 0 ibs vs vs sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XDs2 0 ibs vs vs sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XDs3 0 ibs vs vs sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XDs4 0 ibs vs vs sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8
XMs nbs ibs vs vs sky130_fd_pr__pfet_01v8_lvt W=2 L=8
XNs nbs nbs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4
Cwis ibs 0 100f
Cwns ncgs 0 100f
XPs ps ibs vs vs sky130_fd_pr__pfet_01v8_lvt W=2 L=8
Vps ps 0 0
Irefs 0 srcs 10u
Rrefs srcs 0 1G
Crefs srcs 0 0.5p
Vrefs srcs irefs 0
Xrs vs 0 irefs vs c1s c2s c3s c4s cmps ibs ncgs oks refdist
XL1s c1s c1s 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL2s c2s c2s 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL3s c3s c3s 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL4s c4s c4s 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
Vcmps cmps 0 0.6

.control
set num_threads=1
option num_threads=1

* running state at the full supply
op
let bias_ua = 1e6 * i(vpf)
let bias_supply_ua = 1e6 * i(vbiasf)
let ncg_v = v(ncgf)
let ibias_v = v(vf) - v(ibf)
let wake_v = v(xbf.wake)
print bias_ua bias_supply_ua ncg_v ibias_v wake_v
let running = i(vpf)
if running < 0.1e-6
  let running = 1
end
set running = "$&running"
let threshold = 0.95 * running
set threshold = "$&threshold"
let half = 0.5 * running
set half = "$&half"

* 1 us ramp
option method=gear
save i(vpf) i(vps) i(vbiasf) i(vreff) i(v1f) i(v2f) i(v3f) i(v4f) i(vcmpf) v(okf) v(vf) v(vs) v(xbf.wake)
tran 10n 40u 0 20n
meas tran reach when i(vpf)=$threshold rise=last
let bias_t95_us = 1e6 * reach
meas tran settled avg i(vpf) from=38u to=40u
let bias_settled_error_pct = 100 * (settled / $running - 1)
print bias_t95_us bias_settled_error_pct

* refdist copies on the started bias
meas tran iin avg i(vreff) from=38u to=40u
meas tran i1 avg i(v1f) from=38u to=40u
meas tran i2 avg i(v2f) from=38u to=40u
meas tran i3 avg i(v3f) from=38u to=40u
meas tran i4 avg i(v4f) from=38u to=40u
meas tran isink avg i(vcmpf) from=38u to=40u
meas tran refok_level avg v(okf) from=38u to=40u
let ical1_error_pct = 100 * (i1 / iin - 1)
let ical2_error_pct = 100 * (10 * i2 / iin - 1)
let ical3_error_pct = 100 * (10 * i3 / iin - 1)
let ical4_error_pct = 100 * (10 * i4 / iin - 1)
let sink_error_pct = 100 * (-isink / iin - 1)
let refok = refok_level / v(vf)[length(v(vf)) - 1]
print ical1_error_pct ical2_error_pct ical3_error_pct ical4_error_pct sink_error_pct refok

* 10 ms ramp
tran 1u 10.2m 0 2u
meas tran start_at when i(vps)=$half rise=1
meas tran bias_start_vdd_v find v(vs) at=start_at
meas tran slow_settled avg i(vps) from=10.1m to=10.2m
let bias_slow_error_pct = 100 * (slow_settled / $running - 1)
print bias_start_vdd_v bias_slow_error_pct
.endc
.end
