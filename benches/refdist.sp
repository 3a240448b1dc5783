Reference distribution bench

* supplies
Vdd vdd 0 {vdd}
Vbench vb 0 {vdd}

* select input, 10 ns edges as from a logic buffer, high from 5 to 30 us
Vsel sel 0 pwl(0 0 5u 0 5.01u {vdd} 30u {vdd} 30.01u 0)

* bench reference, 10 uA with 1 Gohm and 0.5 pF
Iref 0 src 10u
Rref src 0 1G
Cref src 0 0.5p
Vref src iref 0

* core bias with its own supply sense and wire loads
Vbias vdd vddb 0
Xb1 vddb 0 ibias ncg corebias
Cib ibias 0 100f
Cncg ncg 0 100f

* cell with its real loads: wta_cell input diodes and icmp held at 0.6 V
X1 vdd 0 iref sel ical1 ical2 ical3 ical4 icmp ibias ncg refok refdist
V1 ical1 load1 0
V2 ical2 load2 0
V3 ical3 load3 0
V4 ical4 load4 0
XL1 load1 load1 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL3 load3 load3 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
XL4 load4 load4 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6
Vcmp icmp 0 0.6

* one ibias unit as a consumer would copy it
XU unit ibias vb vb sky130_fd_pr__pfet_01v8_lvt W=2 L=8
Vunit unit 0 0.7

* second cell with forced output voltages
Vdd2 vdd2 0 {vdd}
Vsel2 sel2 0 {vdd}
Iref2 0 src2 10u
Rref2 src2 0 1G
Cref2 src2 0 0.5p
Vref2 src2 iref2 0
Xb2 vdd2 0 ibias2 ncg2 corebias
Cib2 ibias2 0 100f
Cncg2 ncg2 0 100f
X2 vdd2 0 iref2 sel2 f1 f2 f3 f4 fcmp ibias2 ncg2 ok2 refdist
Vf1 f1 0 0.6
Vf2 f2 0 0.6
Vf3 f3 0 0.6
Vf4 f4 0 0.6
Vfcmp fcmp 0 0.5

* third cell for the detector's thresholds, the reference ramped up and down
Vdd3 vdd3 0 {vdd}
Vsel3 sel3 0 {vdd}
Iref3 0 src3 pwl(0 0 10u 0 50u 10u 90u 0)
Rref3 src3 0 1G
Cref3 src3 0 0.5p
Vref3 src3 iref3 0
Xb3 vdd3 0 ibias3 ncg3 corebias
Cib3 ibias3 0 100f
Cncg3 ncg3 0 100f
X3 vdd3 0 iref3 sel3 g1 g2 g3 g4 gcmp ibias3 ncg3 ok3 refdist
Vg1 g1 0 0.6
Vg2 g2 0 0.6
Vg3 g3 0 0.6
Vg4 g4 0 0.6
Vgcmp gcmp 0 0.6

.control
set num_threads=1
option method=gear

* enable transient, sel_ref rises at 5 us and falls at 30 us
tran 10n 95u
meas tran idd_low avg i(vdd) from=4u to=5u
meas tran idd_high avg i(vdd) from=24u to=25u
meas tran icore avg i(vbias) from=24u to=25u
meas tran refok_low avg v(refok) from=4u to=5u
meas tran refok_high avg v(refok) from=24u to=25u
meas tran vdd_level avg v(vdd) from=24u to=25u
meas tran iin avg i(vref) from=24u to=25u
meas tran i1 avg i(v1) from=24u to=25u
meas tran i2 avg i(v2) from=24u to=25u
meas tran i3 avg i(v3) from=24u to=25u
meas tran i4 avg i(v4) from=24u to=25u
meas tran isink avg i(vcmp) from=24u to=25u
meas tran iunit avg i(vunit) from=24u to=25u
meas tran viref avg v(iref) from=24u to=25u
meas tran vical1 avg v(ical1) from=24u to=25u
let bias_low_ua = -idd_low*1e6
let bias_high_ua = (-idd_high - i1 - i2 - i3 - i4)*1e6
let ical1_ua = i1*1e6
let ical2_ua = i2*1e6
let ical3_ua = i3*1e6
let ical4_ua = i4*1e6
let ical1_error_pct = (i1/iin - 1)*100
let ical2_error_pct = (10*i2/iin - 1)*100
let ical3_error_pct = (10*i3/iin - 1)*100
let ical4_error_pct = (10*i4/iin - 1)*100
let sink_load_error_pct = (-isink/iin - 1)*100
let ibias_copy_ua = iunit*1e6
let corebias_ua = icore*1e6
let refok_deselected = refok_low / vdd_level
let refok_selected = refok_high / vdd_level
meas tran refok_least min v(refok) from=5u to=40u
let refok_dip = refok_least / vdd_level
print bias_low_ua bias_high_ua corebias_ua ical1_ua ical2_ua ical3_ua ical4_ua
print refok_deselected refok_selected refok_dip
print ical1_error_pct ical2_error_pct ical3_error_pct ical4_error_pct sink_load_error_pct ibias_copy_ua viref vical1

* settling after sel_ref rises, to 0.1 %
let sink_rel = abs(i(vcmp)/isink - 1)
let ical1_rel = abs(i(v1)/i1 - 1)
meas tran t_sink when sink_rel=1e-3 cross=last
meas tran t_ical1 when ical1_rel=1e-3 cross=last
let settle_sink_us = (t_sink - 5.01u)*1e6
let settle_ical1_us = (t_ical1 - 5.01u)*1e6
print settle_sink_us settle_ical1_us

* detector thresholds from the slow ramp, rising then falling
let okhalf = vdd_level / 2
meas tran ok_rise when v(ok3)=okhalf rise=1
meas tran ok_fall when v(ok3)=okhalf fall=1
let iref3 = i(vref3)
meas tran refok_rise find iref3 at=ok_rise
meas tran refok_fall find iref3 at=ok_fall
let refok_rise_ua = refok_rise * 1e6
let refok_fall_ua = refok_fall * 1e6
print refok_rise_ua refok_fall_ua

* sink against the current entering iref, and ical outputs at 0.6 V
* The second cell's bias is checked, because an operating point can rest in the
* beta multiplier's zero-current state.
op
let bias2_v = v(vdd2) - v(ibias2)
print bias2_v
let sink_error_0v5_pct = (-i(vfcmp)/i(vref2) - 1)*100
let ical1_error_0v6_pct = (i(vf1)/i(vref2) - 1)*100
let ical2_error_0v6_pct = (10*i(vf2)/i(vref2) - 1)*100
print sink_error_0v5_pct ical1_error_0v6_pct ical2_error_0v6_pct

* sink at 0.9 V, ical outputs at 0.9 V
alter vfcmp dc=0.9
alter vf1 dc=0.9
alter vf2 dc=0.9
alter vf3 dc=0.9
alter vf4 dc=0.9
op
let sink_error_0v9_pct = (-i(vfcmp)/i(vref2) - 1)*100
let ical1_error_0v9_pct = (i(vf1)/i(vref2) - 1)*100
let ical2_error_0v9_pct = (10*i(vf2)/i(vref2) - 1)*100
print sink_error_0v9_pct ical1_error_0v9_pct ical2_error_0v9_pct

* sink at 1.3 V and at vdd - 0.5 V
alter vfcmp dc=1.3
op
let sink_error_1v3_pct = (-i(vfcmp)/i(vref2) - 1)*100
print sink_error_1v3_pct
let top = v(vdd2) - 0.5
alter vfcmp dc=$&top
op
let sink_error_top_pct = (-i(vfcmp)/i(vref2) - 1)*100
print sink_error_top_pct

.endc
.end
