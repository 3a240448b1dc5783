Calibration comparator bench

* supplies
Vdd vdd 0 {vdd}
Vbench vb 0 {vdd}

* trim DAC source and reference sink, 10 uA each with 1 Gohm
Isource vb in 10u
Rsource vb in 1G
Isink in 0 10u
Rsink in 0 1G
Cin in 0 0.5p

* difference steps through balance, then out of overdrive
Istep 0 in pwl(0 -10n 3u -10n 3.01u 10n 6u 10n 6.01u -10n 9u -10n 9.01u -1u 12u -1u 12.01u 10n 15u 10n 15.01u 1u 18u 1u 18.01u -10n)

* comparator with a logic input as its load
X1 vdd 0 in cmp calcmp
XLN load cmp 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XLP load cmp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15

.control
set num_threads=1
option method=gear
tran 2n 21u

* delays to cmp crossing vdd/2
let half = v(vdd)[0]/2
meas tran t_rise when v(cmp)=half rise=1 from=3u to=6u
meas tran t_fall when v(cmp)=half fall=1 from=6u to=9u
meas tran t_overdrive_rise when v(cmp)=half rise=1 from=12u to=15u
meas tran t_overdrive_fall when v(cmp)=half fall=1 from=18u to=21u
let delay_rise_ns = (t_rise - 3.01u)*1e9
let delay_fall_ns = (t_fall - 6.01u)*1e9
let delay_overdrive_rise_ns = (t_overdrive_rise - 12.01u)*1e9
let delay_overdrive_fall_ns = (t_overdrive_fall - 18.01u)*1e9

* supply current and levels in both settled states
meas tran idd_high avg i(vdd) from=5u to=6u
meas tran idd_low avg i(vdd) from=8u to=9u
meas tran in_high avg v(in) from=5u to=6u
meas tran in_low avg v(in) from=8u to=9u
meas tran cmp_high min v(cmp) from=5u to=6u
meas tran cmp_low max v(cmp) from=8u to=9u
let supply_high_ua = -idd_high*1e6
let supply_low_ua = -idd_low*1e6

print delay_rise_ns delay_fall_ns delay_overdrive_rise_ns delay_overdrive_fall_ns
print supply_high_ua supply_low_ua in_high in_low cmp_high cmp_low
.endc
.end
