#!/usr/bin/env python3
"""firmax model bench"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "scripts"))

import command_bench  # noqa: E402
from command_bench import BenchError, includes, open_core, subcircuit  # noqa: E402
from calibration import CalibrationError, read_wrdata, window_mean  # noqa: E402
from model_params import (  # noqa: E402
    BIAS, CALCMP, CORE, DAC, REFDIST, ModelError,
    calcmp_parameters, check_figures, core_parameters, corebias_parameters, dac_parameters,
    draw_dies, instance_line, instance_parameters, refdist_parameters, spreads, transition_points,
    yield_bound_pct, yield_pct)

OSDI = ROOT / "build" / "model" / "firmax.osdi"
COSIM_IMAGE = ROOT / "build" / "rtl" / "firmax_cal.vvp"

# Block instances
# Every deck senses the trim DAC's input current in Vidac.
BIAS_BLOCK = """\
* bias: the core bias cell
Xbias vdd 0 ibias ncg corebias"""

CORE_BLOCK = """\
* core, with the trim DAC on its fifth mirror output
Xcore vdd 0 in1 in2 in3 in4 ibias core_idac hot1 hot2 hot3 hot4 wta_core
Vidac core_idac idac 0
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 sel_cmp iout icmp trimdac"""

DAC_FEED = """\
* DAC input from a source of its own
Ifeed 0 feed {iin}
Rfeed feed 0 1G
Vidac feed idac 0
Xdac vdd 0 idac trim0 trim1 trim2 trim3 trim4 sel_cmp iout icmp trimdac"""

REFDIST_BLOCK = """\
Xbias vdd 0 ibias ncg corebias
Xref vdd 0 iref sel_ref ical1 ical2 ical3 ical4 icmp ibias ncg refok refdist"""

CALCMP_BLOCK = "Xcmp vdd 0 in cmp calcmp"

# Mismatch runs: fixed seeds of the bench's own, kept apart from the seeds of
# the sign-off's sample runs by an offset
MISMATCH_SEEDS = [1001 + sample for sample in range(30)]
DIES = 1000
DIE_SEED = 2026
WORKERS = 2
# The 30 mismatch runs of the core deck are the bench's longest part, so they
# take four ngspice runs at once.
SAMPLE_WORKERS = 4

# Block operating points
CORE_CURRENTS = ["5u", "8u", "12u", "17u"]
DAC_CURRENTS = ["5u", "17u"]
DAC_LOADS = [0.4, 0.8]
VOUT0 = 0.6

# Sites of the calibrated agreement runs: site 4 wins at 10 uA, the others well below
SITES = {1: "5u", 2: "6u", 3: "7u", 4: "10u"}
AGREE_STOP = 40e-6
AGREE_WINDOW = (36e-6, 40e-6)

# Check points, away from every block run: site 4, the pin voltage, and every
# code with site 4 at 17 uA into 1.1 V, where no block run sweeps the codes
CHECK_SITES = ["6u", "15u", "20u"]
CHECK_OTHERS = ["2u", "3u", "4u"]
CHECK_LOADS = [0, 1.1]
SWEEP_SITE = "17u"
SWEEP_LOAD = 1.1

LOGIC_LEVELS = """\
* logic levels through kit buffers, set by code, sel_cmp and sel_ref
{bit_sources}
Vsel_cmp lsel_cmp 0 {{vdd*selcmp}}
Vsel_ref lsel_ref 0 {{vdd*selref}}
Xb_trim0 level0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb_trim1 level1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb_trim2 level2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb_trim3 level3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb_trim4 level4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb_sel_cmp lsel_cmp 0 0 vdd vdd sel_cmp sky130_fd_sc_hd__buf_2
Xb_sel_ref lsel_ref 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2
"""

BIT_SOURCE = "Vbit{bit} level{bit} 0 {{vdd*(floor(code/{weight})-2*floor(code/{double}))}}"

CONTROL_START = """\
set num_threads=1
option num_threads=1
option itl1=500
set numdgt=10"""

# Bisection of one source's current for the point where a flag rises. Each
# step solves the operating point afresh; the search fails unless the flag is
# low at the low end and high at the high end.
BISECTION = """\
set low = {low}
set high = {high}
alter {source} dc = $low
op
let threshold = v(vdd) / 2
set threshold = "$&threshold"
if v({flag}) > $threshold
  echo "error: {flag} already high at the low end"
  quit 1
end
alter {source} dc = $high
op
if v({flag}) < $threshold
  echo "error: {flag} never rises"
  quit 1
end
set count = 0
while $count < {steps}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter {source} dc = $middle
  op
  if v({flag}) > $threshold
    set high = $middle
  else
    set low = $middle
  end
  let count = $count + 1
  set count = "$&count"
end
let middle = ($low + $high) / 2
set middle = "$&middle"
alter {source} dc = $middle
op"""

CORE_DECK = """\
model core: wta_core with its bias and the trim DAC, site 4 swept
{includes}
.include core_open.spice
.param code=16 selcmp=0 selref=0
Vdd vdd 0 {{vdd}}
{logic}
* cell inputs through 1 Gohm, each sensed
Iin1 0 src1 5u
Rin1 src1 0 1G
Vsense1 src1 in1 0
Iin2 0 src2 5u
Rin2 src2 0 1G
Vsense2 src2 in2 0
Iin3 0 src3 5u
Rin3 src3 0 1G
Vsense3 src3 in3 0
Iin4 0 src4 10u
Rin4 src4 0 1G
Vsense4 src4 in4 0

{bias}

{core}

* DAC output into the pin load, icmp held at the pin voltage
Vsenseout iout load 0
Rload load vpin 1k
Vload vpin 0 {vout0}
Vicmp icmp 0 {vout0}

.control
{control}

* gain and input over site 4, the others at half of it
{points}

* transition: site 2 swept against site 1 held at 10 uA, the others at 1 uA,
* solved afresh at each point by bisection
alter iin1 dc = 10u
alter iin3 dc = 1u
alter iin4 dc = 1u
{trip_search}
let i1 = i(vsense1)
let i2 = i(vsense2)
echo "core_trip low $low high $high i1 $&i1 i2 $&i2"
echo core_finished
.endc
.end
"""

CORE_POINT = """\
alter iin1 dc = {half}
alter iin2 dc = {half}
alter iin3 dc = {half}
alter iin4 dc = {current}
op
let i4in = i(vsense4)
let i1 = i(vsense1)
let idac = i(vidac)
let idd = i(vdd)
echo "core_point i4 {amps:g} i4in $&i4in i1 $&i1 in4 $&v(in4) in1 $&v(in1) idac $&idac idd $&idd"
"""

DAC_DECK = """\
model trim DAC: every code on its own input current
{includes}
.include core_open.spice
.param code=16 selcmp=0 selref=0 iin=10u
Vdd vdd 0 {{vdd}}
{logic}
{feed}

* output into the pin load
* icmp is held at the pin's voltage, so that the slice is the steering alone;
* the model carries icmp to the comparator's voltage through kout.
Vsenseout iout load 0
Rload load vpin 1k
Vload vpin 0 {vout0}
Vicmp icmp 0 {vout0}

.control
{control}

* every code into 0.6 V
{codes}

* code 16 steered to icmp, and into two loads
{steered}

* code 16 at two more input currents
{currents}
echo dac_finished
.endc
.end
"""

DAC_POINT = """\
op
let iin = i(vidac)
let pin = i(vsenseout)
let icmpc = i(vicmp)
echo "dac_point code {code} sel_cmp {selcmp} vload {vload} iin $&iin pin $&pin icmp $&icmpc"
"""

# Codes, selects and loads change by alter, which keeps the circuit; only the
# input current is a parameter, whose change needs a reset.
DAC_ALTER = "alter {source} dc = {value:.6g}"

DAC_CURRENT = """\
alterparam iin={iin}
reset
""" + DAC_POINT

CALCMP_DECK = """\
model calcmp: offset of the calibration comparator
{includes}
.param delta=0
Vdd vdd 0 {{vdd}}
Vbench vb 0 {{vdd}}

* trim DAC source and reference sink, 10 uA each with 1 Gohm, and the difference
Isource vb in 10u
Rsource vb in 1G
Isink in 0 10u
Rsink in 0 1G
Idelta 0 in {{delta}}

* comparator with a logic input as its load
{calcmp}
XLN load cmp 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XLP load cmp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15

.control
{control}
set low = -200e-9
set high = 200e-9
alterparam delta=$low
reset
op
let threshold = v(vdd) / 2
set threshold = "$&threshold"
if v(cmp) > $threshold
  echo "error: cmp high at the low end"
  quit 1
end
alterparam delta=$high
reset
op
if v(cmp) < $threshold
  echo "error: cmp never rises"
  quit 1
end
set count = 0
while $count < 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam delta=$middle
  reset
  op
  if v(cmp) > $threshold
    set high = $middle
  else
    set low = $middle
  end
  let count = $count + 1
  set count = "$&count"
end
let middle = ($low + $high) / 2
set middle = "$&middle"
alterparam delta=$middle
reset
op
let idd = i(vdd)
echo "cmp_trip delta $middle vin $&v(in) idd $&idd"
echo calcmp_finished
.endc
.end
"""

BIAS_DECK = """\
model bias: supply of the bias cell alone
{includes}
Vdd vdd 0 {{vdd}}

{bias}

.control
{control}
op
let idd = i(vdd)
echo "bias_point idd $&idd"
echo bias_finished
.endc
.end
"""

REFDIST_DECK = """\
model refdist: copies of the reference and the reference detector
{includes}
.param selref=1 iin=10u
Vdd vdd 0 {{vdd}}
Vsel_ref lsel_ref 0 {{vdd*selref}}
Xb_sel_ref lsel_ref 0 0 vdd vdd sel_ref sky130_fd_sc_hd__buf_2

* reference through 1 Gohm, the copies held at a cell input's voltage and
* the sink at the comparator's
Iref 0 srcref {{iin}}
Rsrcref srcref 0 1G
Vsenseref srcref iref 0
{refdist}
Vical1 ical1 0 {vsite}
Vical2 ical2 0 {vsite}
Vical3 ical3 0 {vsite}
Vical4 ical4 0 {vsite}
Vicmp icmp 0 {vcmp}

.control
{control}

* copies at 10 and 9 uA, and the idle supply with sel_ref low
{points}

* current at which refok rises, sel_ref high, by bisection
alterparam selref=1
alterparam iin=10u
reset
{refok_search}
let iin = i(vsenseref)
echo "refok_trip iin $&iin"
echo refdist_finished
.endc
.end
"""

REF_POINT = """\
alterparam selref={selref}
alterparam iin={iin}
reset
op
let iin = i(vsenseref)
let idd = i(vdd)
echo "ref_point sel_ref {selref} iref $&iin viref $&v(iref) ical1 $&i(vical1) ical2 $&i(vical2) ical3 $&i(vical3) ical4 $&i(vical4) icmp $&i(vicmp) idd $&idd"
"""

AGREE_DECK = """\
model agreement: {view}, calibrated, site 4 at 10 uA
{includes}
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["{image}"]
{model_card}
Vdd vdd 0 {{vdd}}

* site currents through 1 Gohm and 0.5 pF, site 4 sensed
{sites}
Vsense4 src4 site4 0

* reference and output load
Iref 0 srcref 10u
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
Vsenseref srcref iref 0
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 0.6

* clock and controls through 50 ohm, 10 ns edges, as in the function bench
Vclk clkdrive 0 pulse(0 {{vdd}} 1u 10n 10n 0.99u 2u)
Rclk clkdrive clk 50
Vrst rstdrive 0 pwl(0 0 3u 0 3.01u {{vdd}})
Rrst rstdrive rst_n 50
Ven endrive 0 pwl(0 0 5.3u 0 5.31u {{vdd}})
Ren endrive en 50
Vhold holddrive 0 0
Rhold holddrive hold 50

{dut}
Xlogic vdd 0 clk rst_n en hold cmp refok trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp done calfail
+ firmax_logic

.control
{osdi}
set num_threads=1
option num_threads=1
save {vectors}
tran 10n {stop_us:g}u
set wr_singlescale
set wr_vecnames
wrdata {waveform} {vectors}
echo agree_finished
.endc
.end
"""

AGREE_VECTORS = (["v(vdd)", "v(done)", "v(calfail)", "i(vsenseout)", "i(vsense4)"]
                 + [f"v(trim{bit})" for bit in range(5)])

SITE_SOURCE = """\
Isite{site} 0 {node} {current}
Rsrc{site} {node} 0 1G
Csrc{site} {node} 0 0.5p"""

TRANSISTOR_DUT = ("Xdut vdd 0 site1 site2 site3 site4 iref iout trim0 trim1 trim2 trim3 trim4 "
                  "sel_ref sel_cmp cmp refok hot1 hot2 hot3 hot4 firmax_core")
MODEL_NODES = ["vdd", "0", "site1", "site2", "site3", "site4", "iref", "iout",
               "trim0", "trim1", "trim2", "trim3", "trim4", "sel_ref", "sel_cmp", "cmp", "refok",
               "hot1", "hot2", "hot3", "hot4"]

CHECK_DECK = """\
model check: transistors and model side by side at points that no block run uses
{includes}
.model firmax_va firmax_core
.param code={code} selcmp=0 selref=0 vload=0.6 i1=2u i2=3u i3=4u i4=10u
Vdd vdd 0 {{vdd}}
{logic}
* output loads of both views on one bias
Vload vpin 0 {{vload}}

{views}

.control
pre_osdi {osdi}
{control}
{points}
echo check_finished
.endc
.end
"""

CHECK_VIEW = """\
* {view}: sites and reference through 1 Gohm, sensed, and the pin load
Isite1{suffix} 0 {prefix}src1 {{i1}}
Rsite1{suffix} {prefix}src1 0 1G
Vsense1{suffix} {prefix}src1 {prefix}site1 0
Isite2{suffix} 0 {prefix}src2 {{i2}}
Rsite2{suffix} {prefix}src2 0 1G
Vsense2{suffix} {prefix}src2 {prefix}site2 0
Isite3{suffix} 0 {prefix}src3 {{i3}}
Rsite3{suffix} {prefix}src3 0 1G
Vsense3{suffix} {prefix}src3 {prefix}site3 0
Isite4{suffix} 0 {prefix}src4 {{i4}}
Rsite4{suffix} {prefix}src4 0 1G
Vsense4{suffix} {prefix}src4 {prefix}site4 0
Iref{suffix} 0 {prefix}srcref 10u
Rref{suffix} {prefix}srcref 0 1G
Vsenseref{suffix} {prefix}srcref {prefix}iref 0
Vpin{suffix} {prefix}iout {prefix}load 0
Rload{suffix} {prefix}load vpin 1k
{dut}"""

CHECK_POINT = """\
alterparam code={code}
alterparam selref={selref}
alterparam vload={vload}
alterparam i1={i1}
alterparam i2={i2}
alterparam i3={i3}
alterparam i4={i4}
reset
op
let tpin = i(vpin_t)
let tin = i({sense}_t)
let mpin = i(vpin_m)
let min = i({sense}_m)
echo "check_point part {part} i4 {amps:g} vload {vload} sel_ref {selref} code {code} tpin $&tpin tin $&tin mpin $&mpin min $&min"
"""

YIELD_DECK = """\
model yield: transition point of {count} drawn dies, site 2 swept against site 1 at 10 uA
.model firmax_va firmax_core
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vload load 0 0.6

* site 2 of every die follows the swept current through a current mirror
Isweep 0 master 10u
Vmaster master 0 0

{dies}

.control
pre_osdi {osdi}
set num_threads=1
option num_threads=1
save {vectors}
dc isweep {start} {stop} {increment}
set wr_singlescale
set wr_vecnames
wrdata {waveform} {vectors}
echo yield_finished
.endc
.end
"""

DIE = """\
I1_{k} 0 s1_{k} 10u
F2_{k} 0 s2_{k} vmaster 1
I3_{k} 0 s3_{k} 1u
I4_{k} 0 s4_{k} 1u
Iref_{k} 0 iref_{k} 10u
{line}"""

SWEEP = (9e-6, 11e-6, 5e-9)


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run_ngspice(deck, finished):
    return command_bench.run_ngspice(deck, deck.with_suffix(".log"), finished, progress)


def mismatch_header(header, seed, folder):
    """Write a copy of the run's header with the kit's mismatch on and a seed of the bench's."""
    text = header.read_text()
    switch = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)
    seeded = re.compile(r"^(\.option\b.*?\bseed\s*=\s*)\d+", re.IGNORECASE | re.MULTILINE)
    if not switch.search(text) or not seeded.search(text):
        raise BenchError(f"the run's header {header} has no mismatch switch or seed to set")
    text = switch.sub(".param MC_MM_SWITCH=1", text)
    text = seeded.sub(rf"\g<1>{seed}", text)
    path = folder / "header.spice"
    path.write_text(text)
    return path


def logic_levels():
    return LOGIC_LEVELS.format(bit_sources="\n".join(
        BIT_SOURCE.format(bit=bit, weight=2 ** bit, double=2 ** (bit + 1)) for bit in range(5)))


def amps(current):
    """Return a current written in microamperes with the suffix u, or 0, in amperes."""
    return float(current[:-1]) * 1e-6 if current.endswith("u") else float(current)


def half(current):
    """Return half of a current written in microamperes with the suffix u, in the same form."""
    return f"{amps(current) * 1e6 / 2:g}u"


def write_block_decks(folder, header, netlist, core_open, vdd):
    """Write the decks of one die that need no other block's result; return their include lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(command_bench.SPICEINIT)
    (folder / "core_open.spice").write_text(core_open)
    lines = includes(header, netlist, [], ROOT)

    # core over site 4
    points = "\n".join(CORE_POINT.format(current=current, half=half(current), amps=amps(current))
                       for current in CORE_CURRENTS)
    (folder / "core.sp").write_text(CORE_DECK.format(
        includes=lines, logic=logic_levels(), bias=BIAS_BLOCK, core=CORE_BLOCK, vout0=VOUT0,
        control=CONTROL_START, points=points,
        trip_search=BISECTION.format(source="iin2", flag="hot2", low="8e-6", high="12e-6", steps=11)))

    # trim DAC over its codes
    def bits(code):
        return "\n".join(DAC_ALTER.format(source=f"vbit{bit}", value=vdd * (code >> bit & 1)) for bit in range(5))

    codes = "\n".join(bits(code) + "\n" + DAC_POINT.format(code=code, selcmp=0, vload=VOUT0)
                      for code in range(32))
    steered = [bits(16), DAC_ALTER.format(source="vsel_cmp", value=vdd),
               DAC_POINT.format(code=16, selcmp=1, vload=VOUT0), DAC_ALTER.format(source="vsel_cmp", value=0)]
    for vload in DAC_LOADS:
        steered += [DAC_ALTER.format(source="vload", value=vload), DAC_POINT.format(code=16, selcmp=0, vload=vload)]
    steered.append(DAC_ALTER.format(source="vload", value=VOUT0))
    currents = "\n".join(DAC_CURRENT.format(iin=iin, code=16, selcmp=0, vload=VOUT0) for iin in DAC_CURRENTS)
    (folder / "dac.sp").write_text(DAC_DECK.format(
        includes=lines, logic=logic_levels(), feed=DAC_FEED, vout0=VOUT0, control=CONTROL_START,
        codes=codes, steered="\n".join(steered), currents=currents))

    (folder / "calcmp.sp").write_text(CALCMP_DECK.format(
        includes=lines, calcmp=CALCMP_BLOCK, control=CONTROL_START))
    (folder / "bias.sp").write_text(BIAS_DECK.format(includes=lines, bias=BIAS_BLOCK, control=CONTROL_START))
    return lines


def run_blocks(folder, header, netlist, core_open, vdd, core_only=False):
    """Run the block decks of one die, or its core deck alone, and return its block parameters."""
    lines = write_block_decks(folder, header, netlist, core_open, vdd)
    core = core_parameters(run_ngspice(folder / "core.sp", "core_finished"))
    if core_only:
        return core
    dac = dac_parameters(run_ngspice(folder / "dac.sp", "dac_finished"))
    calcmp = calcmp_parameters(run_ngspice(folder / "calcmp.sp", "calcmp_finished"), vdd)
    bias = corebias_parameters(run_ngspice(folder / "bias.sp", "bias_finished"))

    # refdist with its copies at the core's input voltage and the sink at the comparator's
    points = "\n".join(REF_POINT.format(selref=selref, iin=iin)
                       for selref, iin in ((1, "10u"), (1, "9u"), (0, "10u")))
    (folder / "refdist.sp").write_text(REFDIST_DECK.format(
        includes=lines, refdist=REFDIST_BLOCK, vsite=f"{core['vsite']:.6g}",
        vcmp=f"{calcmp['vcmp']:.6g}", control=CONTROL_START, points=points,
        refok_search=BISECTION.format(source="iref", flag="refok", low="1e-6", high="10e-6", steps=12)))
    refdist = refdist_parameters(run_ngspice(folder / "refdist.sp", "refdist_finished"))
    return {**core, **dac, **calcmp, **bias, **refdist}


def block_parameters(work, header, netlist, core_open, vdd, every_spread=True):
    """Run the blocks of this die and the seeded mismatch runs.

    Return the nominal die's parameters, each parameter's spread, and the
    samples' parameter vectors.

    Without every_spread the mismatch runs hold the core deck alone, which
    gives every spread that the transition needs.
    """
    nominal = run_blocks(work / "blocks", header, netlist, core_open, vdd)
    for name in sorted(nominal):
        progress(f"block parameter {name} = {nominal[name]:.6g}")

    def sample(seed):
        folder = work / f"mismatch_{seed}"
        folder.mkdir(exist_ok=True)
        return run_blocks(folder, mismatch_header(header, seed, folder), netlist, core_open, vdd,
                          core_only=not every_spread)

    with ThreadPoolExecutor(max_workers=SAMPLE_WORKERS) as pool:
        samples = list(pool.map(sample, MISMATCH_SEEDS))
    sigma = spreads(samples, CORE + DAC + CALCMP + REFDIST + BIAS if every_spread else CORE)
    for name in sorted(sigma):
        progress(f"mismatch spread of {name} = {sigma[name]:.4g} over {len(samples)} samples")
    transitions = np.array([sample["transition"] for sample in samples])
    progress(f"transition over {len(samples)} samples: mean {transitions.mean() * 1e9:.2f} nA, "
             f"sigma {transitions.std(ddof=1) * 1e9:.2f} nA")
    return nominal, sigma, samples


def write_agreement_decks(work, header, netlist, parameters, image=COSIM_IMAGE):
    """Write the agreement decks of the transistors and the model; return them by view."""
    sites = "\n".join(SITE_SOURCE.format(site=site, current=current,
                                          node="src4" if site == 4 else f"site{site}")
                      for site, current in SITES.items())
    decks = {}
    for view in ("transistors", "model"):
        folder = work / f"agree_{view}"
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(command_bench.SPICEINIT)
        sim_image = command_bench.cosim_image(image, folder)
        if view == "transistors":
            lines = includes(header, netlist, ["wta_core", "firmax_core", "firmax_logic"], ROOT)
            dut, card, osdi = TRANSISTOR_DUT, "", ""
        else:
            lines = includes(header, netlist, ["firmax_logic"], ROOT)
            dut = instance_line("Ndut", MODEL_NODES, "firmax_va", parameters)
            card = ".model firmax_va firmax_core"
            osdi = f"pre_osdi {command_bench.local_copy(OSDI, folder, 'make model')}"
        deck = folder / "agree.sp"
        deck.write_text(AGREE_DECK.format(
            view=view, includes=lines, image=sim_image, model_card=card, sites=sites, dut=dut,
            osdi=osdi, vectors=" ".join(AGREE_VECTORS), stop_us=AGREE_STOP * 1e6,
            waveform="agree.txt"))
        (folder / "agree.txt").unlink(missing_ok=True)
        decks[view] = deck
    return decks


def run_agreement(work, header, netlist, parameters):
    """Calibrate the transistors and the model alike; return each view's pin, site 4 and code."""
    decks = write_agreement_decks(work, header, netlist, parameters)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {view: pool.submit(run_ngspice, deck, "agree_finished") for view, deck in decks.items()}
        for future in futures.values():
            future.result()

    results = {}
    for view, deck in decks.items():
        data = read_wrdata(deck.parent / "agree.txt", AGREE_VECTORS)
        time = data[next(iter(data))]
        if time[-1] < AGREE_STOP * 0.999:
            raise BenchError(f"the {view} run stops at {time[-1]:g} s")
        vdd = data["v(vdd)"][-1]
        if data["v(done)"][-1] < vdd / 2:
            raise BenchError(f"the {view} run never finished its calibration")
        if data["v(calfail)"][-1] > vdd / 2:
            raise BenchError(f"the {view} run's search failed and restored its code")
        code = sum(2 ** bit for bit in range(5) if data[f"v(trim{bit})"][-1] > vdd / 2)
        pin = window_mean(time, data["i(vsenseout)"], *AGREE_WINDOW)
        site = window_mean(time, data["i(vsense4)"], *AGREE_WINDOW)
        if pin <= 0 or site <= 0:
            raise BenchError(f"the {view} run's pin or site 4 carries no current")
        results[view] = (pin, site, code)
        progress(f"{view}: code {code}, I_MAX {pin * 1e6:.4f} uA with site 4 at {site * 1e6:.4f} uA")
    return results


def check_points(code):
    """Return the operating points of the check deck: sites, loads, then every code.

    part tells the three apart: 0 for site 4's currents at the calibrated
    code, 1 for the pin voltages, 2 for the code sweep.
    """
    others = {f"i{site}": current for site, current in zip((1, 2, 3), CHECK_OTHERS)}
    points = [{"part": 0, "code": code, "selref": 0, "vload": VOUT0, **others, "i4": current}
              for current in CHECK_SITES]
    points += [{"part": 1, "code": code, "selref": 0, "vload": vload, **others, "i4": "10u"}
               for vload in CHECK_LOADS]
    points += [{"part": 2, "code": each, "selref": 0, "vload": SWEEP_LOAD, **others, "i4": SWEEP_SITE}
               for each in range(32)]
    return points


def write_check_deck(work, header, netlist, parameters, code):
    """Write the deck that holds both views at the check points, at one code for both."""
    folder = work / "check"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(command_bench.SPICEINIT)
    views = []
    for view, suffix, prefix in (("transistors", "_t", "t"), ("model", "_m", "m")):
        nodes = [prefix + node if node in ("site1", "site2", "site3", "site4", "iref", "iout", "cmp",
                                           "refok", "hot1", "hot2", "hot3", "hot4") else node
                 for node in MODEL_NODES]
        if view == "transistors":
            dut = f"Xdut{suffix} " + " ".join(nodes) + " firmax_core"
        else:
            dut = instance_line(f"Ndut{suffix}", nodes, "firmax_va", parameters)
        views.append(CHECK_VIEW.format(view=view, suffix=suffix, prefix=prefix, dut=dut))
    points = "\n".join(CHECK_POINT.format(**point, amps=amps(point["i4"]),
                                           sense="vsenseref" if point["selref"] else "vsense4")
                       for point in check_points(code))
    deck = folder / "check.sp"
    deck.write_text(CHECK_DECK.format(
        includes=includes(header, netlist, ["wta_core", "firmax_core"], ROOT), code=code,
        logic=logic_levels(), views="\n\n".join(views),
        osdi=command_bench.local_copy(OSDI, folder, "make model"), control=CONTROL_START, points=points))
    return deck


def run_yield(work, nominal, sigma):
    """Draw the dies, sweep them together and return their transition points.

    The dies take the nominal die's parameters, with the transition offset
    about the given nominal["transition"] and every spread of sigma.
    """
    dies = draw_dies(nominal, sigma, DIES, DIE_SEED)
    lines = []
    for k, die in enumerate(dies):
        parameters = instance_parameters(die)
        nodes = ["vdd", "0", f"s1_{k}", f"s2_{k}", f"s3_{k}", f"s4_{k}", f"iref_{k}", "load",
                 "low", "low", "low", "low", "high", "low", "low", f"cmp_{k}", f"refok_{k}",
                 f"hot1_{k}", f"hot2_{k}", f"hot3_{k}", f"hot4_{k}"]
        lines.append(DIE.format(k=k, line=instance_line(f"Ndie{k}", nodes, "firmax_va", parameters)))
    folder = work / "yield"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(command_bench.SPICEINIT)
    vectors = [f"v(hot2_{k})" for k in range(len(dies))]
    vdd = float(command_bench.environment("SIGNOFF_VDD"))
    deck = folder / "yield.sp"
    deck.write_text(YIELD_DECK.format(
        count=len(dies), vdd=vdd, dies="\n".join(lines),
        osdi=command_bench.local_copy(OSDI, folder, "make model"), vectors=" ".join(vectors),
        start=SWEEP[0], stop=SWEEP[1], increment=SWEEP[2], waveform="yield.txt"))
    (folder / "yield.txt").unlink(missing_ok=True)
    run_ngspice(deck, "yield_finished")
    data = read_wrdata(folder / "yield.txt", vectors)
    swept = data[next(iter(data))]
    return transition_points(swept, [data[name] for name in vectors], vdd / 2)


def transition_points_checked(points):
    """Report the drawn dies' transition points; a sweep that found none fails."""
    found = points[np.isfinite(points)]
    if found.size == 0:
        raise ModelError("no drawn die crossed within the sweep")
    progress(f"{found.size} of {points.size} dies cross within the sweep, "
             f"mean {found.mean() * 1e6:.4f} uA, sigma {found.std() * 1e6:.4f} uA")
    return points


def main():
    try:
        header, netlist, work, vdd = command_bench.signoff_run(progress)
        for path, make in ((OSDI, "make model"), (COSIM_IMAGE, "make rtl")):
            if not path.is_file():
                raise BenchError(f"missing {path}, run {make} first")
        core_open = open_core(subcircuit(netlist.read_text(), "wta_core"), progress)
        nominal, sigma, samples = block_parameters(work, header, netlist, core_open, vdd, every_spread=False)
        transition_mean = float(np.mean([sample["transition"] for sample in samples]))

        # calibrate both views at site 4 at 10 uA
        parameters = instance_parameters(nominal)
        results = run_agreement(work, header, netlist, parameters)
        model_pin, model_site, model_code = results["model"]
        transistor_pin, transistor_site, transistor_code = results["transistors"]
        error = 100 * abs((model_pin / model_site) / (transistor_pin / transistor_site) - 1)

        # compare both views where no block run looked, at the transistors' code
        deck = write_check_deck(work, header, netlist, parameters, transistor_code)
        checks = check_figures(run_ngspice(deck, "check_finished"))
        for name, value in checks.items():
            progress(f"{name} = {value:.4f} at code {transistor_code}")

        # drawn dies
        # drawn dies about the samples' mean transition, as the bound takes it
        points = transition_points_checked(run_yield(work, {**nominal, "transition": transition_mean}, sigma))
        share = yield_pct(points)
        bound = yield_bound_pct(transition_mean, sigma["transition"], len(samples))
    except (BenchError, CalibrationError, ModelError, OSError, ValueError) as error_raised:
        print(f"model bench failed: {error_raised}", file=sys.stderr)
        return 1

    progress("the yield bound is a normal tail at 95% confidence on the mean and sigma of the "
             f"transition together (Mood's joint region) over {len(MISMATCH_SEEDS)} samples")
    print(f"instance line: {instance_line('Ndut', MODEL_NODES, 'firmax_va', parameters)}")
    print(f"imax_error_pct = {error:.4f}")
    for name, value in checks.items():
        print(f"{name} = {value:.4f}")
    print(f"imax_error_max_pct = {max([error, *checks.values()]):.4f}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"transition_offset_ua = {nominal['transition'] * 1e6:.4f}")
    print(f"transition_mean_ua = {transition_mean * 1e6:.4f}")
    print(f"transition_sigma_ua = {sigma['transition'] * 1e6:.4f}")
    print(f"yield_pct = {share:.1f}")
    print(f"yield_bound_pct = {bound:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
