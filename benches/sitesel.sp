Site select bench

* supplies
Vdd vdd 0 {vdd}
Vbench vb 0 {vdd}

* select input, 10 ns edges as from a logic buffer
Vsel sel 0 pwl(0 0 5u 0 5.01u {vdd} 10u {vdd} 10.01u 0)

* PTAT output stand-in, cascoded lvt PMOS biased for 20 uA
Ibias pbias 0 20u
XPD pbias pbias vb vb sky130_fd_pr__pfet_01v8_lvt W=4 L=2
Vshift pbias pcas 0.3
XPS pmain pbias vb vb sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XPC ptat pcas pmain vb sky130_fd_pr__pfet_01v8_lvt W=16 L=1

* site line wire
Rwire ptat wire 200
Cwire wire 0 0.2p
Vsite wire site 0

* reference copy from refdist, 10 uA with 1 Gohm
Ical vb ical_src 10u
Rical vb ical_src 1G
Cical ical_src 0 0.5p
Vical ical_src ical 0

* cell under test and the wta_cell input diode
X1 vdd 0 site ical in sel sitesel
Vin in load 0
XL load load 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6

* same stand-in straight into a diode, the site current without switches
XPS2 pmain2 pbias vb vb sky130_fd_pr__pfet_01v8_lvt W=4 L=2
XPC2 direct pcas pmain2 vb sky130_fd_pr__pfet_01v8_lvt W=16 L=1
Rwire2 direct wire2 200
Vdirect wire2 load2 0
XL2 load2 load2 0 0 sky130_fd_pr__nfet_01v8 W=12 L=6

.control
set num_threads=1
option method=gear
tran 5n 15u

* site on the cell input, sel_ref low
meas tran site_low avg i(vsite) from=4u to=5u
meas tran in_low avg i(vin) from=4u to=5u
meas tran direct_low avg i(vdirect) from=4u to=5u
meas tran vsite_low avg v(site) from=4u to=5u
meas tran vin_low avg v(in) from=4u to=5u
let in_current_low_ua = in_low*1e6
let loss_low_pct = (site_low - in_low)/site_low*100
let site_error_low_pct = (in_low/direct_low - 1)*100
let drop_low_mv = (vsite_low - vin_low)*1e3
let site_voltage_low = vsite_low

* reference on the cell input, site on the dump, sel_ref high
meas tran site_high avg i(vsite) from=9u to=10u
meas tran ical_high avg i(vical) from=9u to=10u
meas tran in_high avg i(vin) from=9u to=10u
meas tran direct_high avg i(vdirect) from=9u to=10u
meas tran vsite_high avg v(site) from=9u to=10u
meas tran vin_high avg v(in) from=9u to=10u
meas tran vical_high avg v(ical) from=9u to=10u
let in_current_high_ua = in_high*1e6
let loss_high_pct = (ical_high - in_high)/ical_high*100
let site_error_high_pct = (site_high/direct_high - 1)*100
let drop_high_mv = (vical_high - vin_high)*1e3
let site_voltage_high = vsite_high
let site_step_mv = (vsite_high - vsite_low)*1e3

* settling of the cell input current after each switch
meas tran in_after_high find i(vin) at=6.01u
meas tran in_after_low find i(vin) at=11.01u
let settle_high_pct = (in_after_high/in_high - 1)*100
let settle_low_pct = (in_after_low/in_low - 1)*100

print in_current_low_ua loss_low_pct site_error_low_pct drop_low_mv site_voltage_low
print in_current_high_ua loss_high_pct site_error_high_pct drop_high_mv site_voltage_high site_step_mv
print settle_high_pct settle_low_pct
.endc
.end
