loop: phase margin of the maximum operator with four equal inputs
.include spice/wta_core.spice

* The core is built here from its cells so the sum node can be broken.
* The cells sink into a replica of the mirror input, a DC-only copy of that
* current feeds the real mirror, and an AC test current is sunk from the real
* mirror input. The loop gain is T = -i(replica) / i(test).
Vdd vdd 0 {vdd}
.param isite=10u

* site currents through 1 Gohm and 0.5 pF
Isite1 0 src1 {isite}
Rsrc1 src1 0 1G
Csrc1 src1 0 0.5p
Isite2 0 src2 {isite}
Rsrc2 src2 0 1G
Csrc2 src2 0 0.5p
Isite3 0 src3 {isite}
Rsrc3 src3 0 1G
Csrc3 src3 0 0.5p
Isite4 0 src4 {isite}
Rsrc4 src4 0 1G
Csrc4 src4 0 0.5p

* bias line from the reference block, reference copies off
Iref 0 srcref 10u
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
Xref vdd 0 srcref 0 ical1 ical2 ical3 ical4 icmp ibias refdist
Vical1 ical1 0 0.7
Vical2 ical2 0 0.7
Vical3 ical3 0 0.7
Vical4 ical4 0 0.7
Vicmp icmp 0 0.8

* cells, real mirror with the trim DAC on its gate lines, and the replica
X1 vdd 0 src1 fb1 sumc ibias hot1 wta_cell
X2 vdd 0 src2 fb2 sumc ibias hot2 wta_cell
X3 vdd 0 src3 fb3 sumc ibias hot3 wta_cell
X4 vdd 0 src4 fb4 sumc ibias hot4 wta_cell
Xmirror vdd 0 summ fb1 fb2 fb3 fb4 ibias pg pc pmirror
Xdac vdd 0 pg pc 0 0 0 0 vdd 0 iout icmpdac trimdac
Vout iout 0 0.6
Vcmp icmpdac 0 0.8
Xreplica vdd 0 sumr rep1 rep2 rep3 rep4 ibias pgr pcr pmirror
Vrep1 rep1 0 0.8
Vrep2 rep2 0 0.8
Vrep3 rep3 0 0.8
Vrep4 rep4 0 0.8
Cwire_sum sumc 0 60f

* loop break
Vreplica sumr sumc 0
Fcopy copy 0 Vreplica 1
Rcopy copy 0 1
Rfilter copy filtered 1
Cfilter filtered 0 1T
Gfeed summ 0 filtered 0 -1
Itest summ 0 dc 0 ac 1

.control
set num_threads=1
option num_threads=1
let margins = vector(3)
let currents = vector(3)
let currents[0] = 1u
let currents[1] = 10u
let currents[2] = 20u
let index = 0
while index < 3
  let value = currents[index]
  alterparam isite = $&value
  reset
  ac dec 40 1k 1G
  let loopgain = -i(vreplica)
  let magnitude = mag(loopgain)
  let phase = 180 / pi * cph(loopgain)
  let start = phase[0]
  echo "low-frequency phase $&start"
  let phase = phase - 360 * floor(start / 360 + 0.5)
  let peak = vecmax(magnitude)
  if peak > 1
    meas ac crossover when magnitude=1 fall=1
    meas ac phase_at find phase at=crossover
    let margins[index] = 180 + phase_at
  else
    echo "loop gain below 1 at every frequency, the margin is taken as 180"
    let margins[index] = 180
  end
  let index = index + 1
end
let pm_1ua_deg = margins[0]
let pm_10ua_deg = margins[1]
let pm_20ua_deg = margins[2]
let phase_margin_deg = vecmin(margins)
print pm_1ua_deg pm_10ua_deg pm_20ua_deg phase_margin_deg
.endc
.end
