* firmax core
* The WTA core with its site selectors, trim DAC, calibration comparator and
* reference distribution. The logic inputs arrive from kit buffers.
.subckt firmax_core vdd vss site1 site2 site3 site4 iref iout
+ trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp cmp refok hot1 hot2 hot3 hot4

* site selectors
Xsel1 vdd vss site1 ical1 in1 sel_ref sitesel
Xsel2 vdd vss site2 ical2 in2 sel_ref sitesel
Xsel3 vdd vss site3 ical3 in3 sel_ref sitesel
Xsel4 vdd vss site4 ical4 in4 sel_ref sitesel

* maximum operator
Xcore vdd vss in1 in2 in3 in4 ibias idac hot1 hot2 hot3 hot4 wta_core

* output copy and calibration
Xdac vdd vss idac trim0 trim1 trim2 trim3 trim4 sel_cmp iout icmp trimdac
Xcmp vdd vss icmp cmp calcmp

* self-biased core bias and the reference distribution
Xbias vdd vss ibias ncg corebias
Xref vdd vss iref sel_ref ical1 ical2 ical3 ical4 icmp ibias ncg refok refdist

* estimated wire loads between the blocks
* The drawn core's own wiring comes with its extraction. These stand for the
* lines from the core to the trim DAC, refdist, corebias and calcmp, which are
* not drawn.
Cwire_idac idac vss 50f
Cwire_ibias ibias vss 100f
Cwire_ncg ncg vss 100f
Cwire_icmp icmp vss 30f
.ends
