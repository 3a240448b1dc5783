* firmax calibration logic

* Every deck that uses this subcircuit defines the search's model itself:
* .model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/firmax_cal.vvp"]
* The command benches name a copy of the image in their run folder instead,
* because ngspice lowercases an absolute sim_args path.

.subckt firmax_logic vdd vss clk rst_n en hold cmp refok trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp done calfail

* sense the inputs at mid-supply
* Equal thresholds leave no unknown band, which would give Icarus a 0-x-1 clock
* and so two rising edges.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(en vss) %vd(hold vss) %vd(cmp vss) %vd(refok vss)]
+ [dclk drst_n den dhold dcmp drefok] firmax_logic_sense
.model firmax_logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* search in Icarus
acalibration [dclk drst_n den dhold dcmp drefok]
+ [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsel_ref dsel_cmp ddone dcalfail] firmax_cal_cosim

* drive the kit buffers
aoutputs [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dsel_ref dsel_cmp ddone dcalfail]
+ [ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lsel_ref lsel_cmp ldone lcalfail] firmax_logic_drive
.model firmax_logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* buffer every output
xtrim4 ltrim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 ltrim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 ltrim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 ltrim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 ltrim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xsel_ref lsel_ref vss vss vdd vdd sel_ref sky130_fd_sc_hd__buf_2
xsel_cmp lsel_cmp vss vss vdd vdd sel_cmp sky130_fd_sc_hd__buf_2
xdone ldone vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xcalfail lcalfail vss vss vdd vdd calfail sky130_fd_sc_hd__buf_2

.ends firmax_logic
