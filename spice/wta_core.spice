* WTA core
* Four input cells around one collecting mirror. The sum and fb lines carry
* estimated wire loads until the core is drawn.
.subckt wta_core vdd vss in1 in2 in3 in4 ibias pg pc hot1 hot2 hot3 hot4
X1 vdd vss in1 fb1 sum ibias hot1 wta_cell
X2 vdd vss in2 fb2 sum ibias hot2 wta_cell
X3 vdd vss in3 fb3 sum ibias hot3 wta_cell
X4 vdd vss in4 fb4 sum ibias hot4 wta_cell
Xmirror vdd vss sum fb1 fb2 fb3 fb4 ibias pg pc pmirror

* estimated wire loads
Cwire_sum sum vss 60f
Cwire_fb1 fb1 vss 20f
Cwire_fb2 fb2 vss 20f
Cwire_fb3 fb3 vss 20f
Cwire_fb4 fb4 vss 20f
.ends
