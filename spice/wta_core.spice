* WTA core
* Four input cells around one collecting mirror. The wire loads of the sum and
* fb lines come from the extracted layout.
.subckt wta_core vdd vss in1 in2 in3 in4 ibias idac hot1 hot2 hot3 hot4
X1 vdd vss in1 fb1 sum ibias hot1 wta_cell
X2 vdd vss in2 fb2 sum ibias hot2 wta_cell
X3 vdd vss in3 fb3 sum ibias hot3 wta_cell
X4 vdd vss in4 fb4 sum ibias hot4 wta_cell
Xmirror vdd vss sum fb1 fb2 fb3 fb4 idac pmirror
.ends
