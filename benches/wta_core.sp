wta_core: output copy of the drawn core against the largest input

* supply
Vdd vdd 0 {vdd}

* site currents through 1 Gohm and 0.5 pF, sensed at each pin
Isite1 0 src1 10u
Rsrc1 src1 0 1G
Csrc1 src1 0 0.5p
Vsense1 src1 in1 0
Isite2 0 src2 1u
Rsrc2 src2 0 1G
Csrc2 src2 0 0.5p
Vsense2 src2 in2 0
Isite3 0 src3 1u
Rsrc3 src3 0 1G
Csrc3 src3 0 0.5p
Vsense3 src3 in3 0
Isite4 0 src4 1u
Rsrc4 src4 0 1G
Csrc4 src4 0 0.5p
Vsense4 src4 in4 0

* bias line: 1 uA into an lvt diode, as the reference distribution makes it
Ibias ibias 0 1u
Rbias ibias 0 1G
XMbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* output copy: the fifth mirror output, idac, into the pin bias of 0.6 V
Vsenseout idac load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 0.6

Xdut vdd 0 in1 in2 in3 in4 ibias idac hot1 hot2 hot3 hot4 wta_core

.control
set num_threads=1
option num_threads=1
save i(vsense1) i(vsenseout) v(hot1) v(hot2) v(hot3) v(hot4) v(vdd)
option itl1=500

* solve the operating point and check that site 1 wins alone
op
let threshold = v(vdd) / 2
if v(hot1) < threshold
  echo "error: site 1 does not win"
  quit 1
end
if v(hot2) > threshold | v(hot3) > threshold | v(hot4) > threshold
  echo "error: a site at 1 uA wins"
  quit 1
end

* compare the output copy with the current that enters site 1
let copy_error_pct = 100 * (i(vsenseout) / i(vsense1) - 1)
print i(vsense1) i(vsenseout)
print copy_error_pct
.endc
.end
