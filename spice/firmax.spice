* firmax macro
* Four PTAT cells at the sites, each on its own estimated site wire, the core
* and the calibration logic.
.subckt firmax vdd vss iref iout clk rst_n en hold done calfail hot1 hot2 hot3 hot4

* PTAT cells at the sites
Xptat1 vdd vss tap1 ptat
Xptat2 vdd vss tap2 ptat
Xptat3 vdd vss tap3 ptat
Xptat4 vdd vss tap4 ptat

* estimated site wires, 200 ohm and 0.2 pF each
Rwire1 tap1 site1 200
Cwire1 site1 vss 0.2p
Rwire2 tap2 site2 200
Cwire2 site2 vss 0.2p
Rwire3 tap3 site3 200
Cwire3 site3 vss 0.2p
Rwire4 tap4 site4 200
Cwire4 site4 vss 0.2p

Xcore vdd vss site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4
+ sel_ref sel_cmp cmp refok hot1 hot2 hot3 hot4 firmax_core
Xlogic vdd vss clk rst_n en hold cmp refok trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp done
+ calfail firmax_logic
.ends
