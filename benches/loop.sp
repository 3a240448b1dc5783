loop: phase and gain margins of the collecting loop with four equal inputs

* firmax_core is laid out flat here so that the sum node can be opened
* between the cells and the mirror. benches/loop.py adds the includes and
* wta_core_open, a copy of the core (schematic or extraction) whose cells
* reach sum through a port of their own (sumc). A large inductor carries the
* DC current across the break, so the operating point is the closed loop's
* own, and a large capacitor returns the cells' AC current to ground.
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
.param isite=10u

* code 16 and normal operation through kit buffers
Xb_trim0 0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 0 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 0 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 0 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 high 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb_sel_ref 0 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2
Xb_sel_cmp 0 0 0 vdd vdd sel_cmp sky130_fd_sc_hd__buf_2

* site currents through 1 Gohm and 0.5 pF
Isite1 0 site1 {isite}
Rsrc1 site1 0 1G
Csrc1 site1 0 0.5p
Isite2 0 site2 {isite}
Rsrc2 site2 0 1G
Csrc2 site2 0 0.5p
Isite3 0 site3 {isite}
Rsrc3 site3 0 1G
Csrc3 site3 0 0.5p
Isite4 0 site4 {isite}
Rsrc4 site4 0 1G
Csrc4 site4 0 0.5p

* reference and output load
Iref 0 iref 10u
Rsrcref iref 0 1G
Csrcref iref 0 0.5p
Rload iout bias 1k
Cload iout 0 2p
Vload bias 0 0.6

* site selectors and the opened core
Xsel1 vdd 0 site1 ical1 in1 sel_ref sitesel
Xsel2 vdd 0 site2 ical2 in2 sel_ref sitesel
Xsel3 vdd 0 site3 ical3 in3 sel_ref sitesel
Xsel4 vdd 0 site4 ical4 in4 sel_ref sitesel
Xcore vdd 0 in1 in2 in3 in4 ibias idac hot1 hot2 hot3 hot4 summ sumc wta_core_open

* output copy and calibration blocks
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 sel_cmp iout icmp trimdac
Xcmp vdd 0 icmp cmp calcmp
Xbias vdd 0 ibias ncg corebias
Xref vdd 0 iref sel_ref ical1 ical2 ical3 ical4 icmp ibias ncg refok refdist

* estimated wire loads of firmax_core
Cwire_idac idac 0 50f
Cwire_ibias ibias 0 100f
Cwire_ncg ncg 0 100f
Cwire_icmp icmp 0 30f

* loop break at the sum node
* The test current is sunk from the mirror side, as a switch sinks it, so the
* return ratio is T = i(vreturn) / i(test).
Lbreak sumc summ 1T
Cbreak sumc ret 1
Vreturn ret 0 0
Itest summ 0 dc 0 ac 1

.control
set num_threads=1
option num_threads=1

* run each site current in turn
foreach current 1u 5u 10u 20u
  alterparam isite = $current
  reset

  * record the operating point for the rail check
  op
  print all > loop_op_{$current}.txt

  * return ratio from 1 Hz
  ac dec 20 1 1G
  let loopgain = i(vreturn)
  wrdata loop_{$current}.txt real(loopgain) imag(loopgain)
  destroy all
end
echo loop_finished
.endc
.end
