ptat_temp: site current of one PTAT cell from -40 to 125 C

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

* copy the start-up device
* A replica of the kick device MS is biased from the cell's own nodes, so its current
* can be read without a probe inside the cell.
ekickgate kickgate 0 xptat.wake 0 1
ekicksource kicksource 0 xptat.ngate 0 1
vkick vdd kickdrain 0
xkick kickdrain kickgate kicksource 0 sky130_fd_pr__nfet_01v8 L=0.75 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
option num_threads=1
save i(vsite) i(vkick)

* sweep the temperature
* The cell has a second, zero-current solution. Only its own start-up keeps the
* solver off it, so a point that lands there fails the run below.
dc temp -40 125 5
let site_ua = 1e6 * i(vsite)
let kick_na = 1e9 * i(vkick)
wrdata ptat_temp.txt site_ua kick_na

* check that the cell runs at every point
if vecmin(site_ua) < 1
  echo "error: the cell did not start at some temperature"
  quit 1
end

* read the ends and room temperature
meas dc current_cold_ua find site_ua at=-40
meas dc current_room_ua find site_ua at=27
meas dc current_hot_ua find site_ua at=125
let current_min_ua = vecmin(site_ua)
let current_max_ua = vecmax(site_ua)
let startup_max_na = vecmax(kick_na)
print current_cold_ua current_room_ua current_hot_ua current_min_ua current_max_ua startup_max_na
.endc

.end
