ptat: site current of one PTAT cell into its selector and cell input

* power the cell
vdd vdd 0 {vdd}
xptat vdd 0 site ptat

* load the site line with its selector and the WTA cell input diode (W=12 L=6, as in wta_cell)
rwire site line 200
cwire line 0 0.2p
xselect vdd 0 line ical pass sel_ref sitesel
xbuffer 0 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2
rical ical 0 1G
vsite pass diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 L=6 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* copy the start-up devices
* Replicas of the kick device MS and the wake pull-down MX are biased from the cell's own
* nodes, so their currents can be read without a probe inside the cell.
ekickgate kickgate 0 xptat.wake 0 1
ekicksource kicksource 0 xptat.ngate 0 1
vkick vdd kickdrain 0
xkick kickdrain kickgate kicksource 0 sky130_fd_pr__nfet_01v8 L=0.75 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ewakedrain wakedrain 0 xptat.wake 0 1
ewakegate wakegate 0 xptat.ngate 0 1
vwake wakedrain wakesense 0
xwake wakesense wakegate 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=54 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58

* force the line of a second cell
vddcopy vddcopy 0 {vdd}
xcopy vddcopy 0 forced ptat
vforced forced 0 0.8

.control
set num_threads=1
option num_threads=1

* measure the running point
op
let iout_ua = 1e6 * i(vsite)
let idd_ua = -1e6 * i(vdd)
let startup_na = 1e9 * i(vkick)
let wake_na = 1e9 * i(vwake)
let line_v = v(line)
print iout_ua idd_ua startup_na wake_na line_v

* sweep the forced line
dc vforced 0.6 1.1 0.05
meas dc ilow find i(vforced) at=0.6
meas dc imid find i(vforced) at=0.8
meas dc ihigh find i(vforced) at=1.1
let forced_ua = 1e6 * imid
let compliance_pct = 100 * (ilow - ihigh) / imid
print forced_ua compliance_pct
.endc

.end
