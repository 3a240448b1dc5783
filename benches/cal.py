#!/usr/bin/env python3
"""firmax calibration bench"""

import sys
from pathlib import Path

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "scripts"))

import command_bench  # noqa: E402
from command_bench import BenchError  # noqa: E402
from calibration import (  # noqa: E402
    CalibrationError, count_cycles, decode_code, gain_error_pct, is_monotonic, nearest_code,
    read_sweep, read_wrdata, supply_uw, value_at, window_mean)

COSIM_IMAGE = ROOT / "build" / "rtl" / "firmax_cal.vvp"
LEVELS = ["wta_core", "firmax_core", "firmax_logic", "firmax"]

# Search timing, on a 2 us clock whose rising edges fall on even microseconds
# done rises at 26 us. The supply is read well after sel_ref falls at 38 us,
# because the core takes over 10 us to return to its PTAT currents.
SEARCH_STOP = 60e-6
GAIN_WINDOW = (28e-6, 32e-6)
HOLD_FALL = 33e-6
SUPPLY_WINDOW = (55e-6, 60e-6)

SEARCH_DECK = """\
cal search: firmax calibrated against the bench reference
{includes}
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["{image}"]

* supply of the whole macro, logic buffers included
* The 10 uA reference is fed by the bench source and returns through vss, so it
* draws nothing from vdd. Only the copies that refdist makes of it appear here.
* The search itself runs in Icarus and draws nothing, so the synthesised logic's
* own current (about 1 uA at 500 kHz) is missing from the figure.
Vdd vdd 0 {{vdd}}

* reference through 1 Gohm and 0.5 pF
Iref 0 srcref 10u
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
Vsenseref srcref iref 0

* output load
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 0.6

* clock and controls through 50 ohm, 10 ns edges
* hold stays high through the search, so site 1 keeps the reference and the
* gain can be read at the pin, and falls at {hold_fall_us:g} us to return the sites.
Vclk clkdrive 0 pulse(0 {{vdd}} 0 10n 10n 990n 2u)
Rclk clkdrive clk 50
Vrst rstdrive 0 pwl(0 0 3u 0 3.01u {{vdd}})
Rrst rstdrive rst_n 50
Ven endrive 0 pwl(0 0 5u 0 5.01u {{vdd}})
Ren endrive en 50
Vhold holddrive 0 pwl(0 {{vdd}} {hold_fall_us:g}u {{vdd}} {hold_end_us:g}u 0)
Rhold holddrive hold 50

Xdut vdd 0 iref iout clk rst_n en hold done calfail hot1 hot2 hot3 hot4 firmax

* integrate with gear
* The trapezoidal rule rings from step to step on the output load after each
* select change, until the next clock breakpoint.
.option method=gear

.control
set num_threads=1
option num_threads=1
save {vectors}

* search, hold and return to the sites
tran 10n {stop_us:g}u

set wr_singlescale
set wr_vecnames
wrdata {waveform} {vectors}
echo search_finished
.endc
.end
"""

SEARCH_VECTORS = (["v(vdd)", "i(vdd)", "v(clk)", "v(en)", "v(hold)", "v(done)", "v(calfail)",
                   "i(vsenseout)", "i(vsenseref)"]
                  + [f"v(xdut.trim{bit})" for bit in range(5)]
                  + ["v(xdut.sel_ref)", "v(xdut.sel_cmp)", "v(xdut.cmp)", "v(xdut.xcore.icmp)"]
                  + [f"v(hot{site})" for site in range(1, 5)])

SWEEP_DECK = """\
cal sweep: every trim code with the reference at the pin
{includes}
.param code=16

* logic replaced by its own nine buffers, in the same order, on fixed levels
* The macro is otherwise the one that the search runs, so that a Monte Carlo
* sample draws the same mismatch for every device in both decks. The code sets
* trim0 to trim4, sel_ref is high and sel_cmp low, so the output reaches the pin.
.subckt firmax_logic vdd vss clk rst_n en hold cmp refok trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp done calfail
{bit_sources}
Vhigh high vss {{vdd}}
xtrim4 level4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim3 level3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim2 level2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim1 level1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim0 level0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xsel_ref high vss vss vdd vdd sel_ref sky130_fd_sc_hd__buf_2
xsel_cmp vss vss vss vdd vdd sel_cmp sky130_fd_sc_hd__buf_2
xdone vss vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xcalfail vss vss vss vdd vdd calfail sky130_fd_sc_hd__buf_2
.ends

Vdd vdd 0 {{vdd}}

* reference through 1 Gohm and 0.5 pF
Iref 0 srcref 10u
Rsrcref srcref 0 1G
Csrcref srcref 0 0.5p
Vsenseref srcref iref 0

* output load
Vsenseout iout load 0
Rload load bias 1k
Cload load 0 2p
Vload bias 0 0.6

* controls held low
Vlow low 0 0

Xdut vdd 0 iref iout low low low low done calfail hot1 hot2 hot3 hot4 firmax

.control
set num_threads=1
option num_threads=1
set numdgt=10

* solve every code in one run, so one mismatch draw serves all
foreach code {codes}
  alterparam code=$code
  reset
  op
  let pin = i(vsenseout)
  let reference = i(vsenseref)
  echo "sweep_point $code $&pin $&reference"
end
echo sweep_finished
.endc
.end
"""

BIT_SOURCE = "Vbit{bit} level{bit} vss {{vdd*(floor(code/{weight})-2*floor(code/{double}))}}"


def progress(message):
    print(f"cal: {message}", file=sys.stderr, flush=True)


def run_ngspice(deck, log, finished):
    return command_bench.run_ngspice(deck, log, finished, progress)


def includes(header, netlist, levels):
    return command_bench.includes(header, netlist, levels, ROOT)


def write_decks(work, header, netlist, image=COSIM_IMAGE):
    """Write the search and sweep decks into the run folder; return their paths."""
    sim_image = command_bench.cosim_image(image, work)
    waveform = work / "search.txt"
    waveform.unlink(missing_ok=True)
    search = work / "search.sp"
    search.write_text(SEARCH_DECK.format(
        includes=includes(header, netlist, LEVELS), image=sim_image,
        hold_fall_us=HOLD_FALL * 1e6, hold_end_us=HOLD_FALL * 1e6 + 0.01,
        stop_us=SEARCH_STOP * 1e6, waveform=waveform.name, vectors=" ".join(SEARCH_VECTORS)))

    sweep = work / "sweep.sp"
    sweep.write_text(SWEEP_DECK.format(
        includes=includes(header, netlist, ["wta_core", "firmax_core", "firmax"]),
        bit_sources="\n".join(BIT_SOURCE.format(bit=bit, weight=2 ** bit, double=2 ** (bit + 1))
                              for bit in range(5)),
        codes=" ".join(str(code) for code in range(32))))
    return search, sweep, waveform


def measure_search(waveform, vdd_expected):
    data = read_wrdata(waveform, SEARCH_VECTORS)
    time = data[next(iter(data))]
    if time[-1] < SEARCH_STOP * 0.999:
        raise CalibrationError(f"the search run stops at {time[-1]:g} s")

    vdd = float(data["v(vdd)"][0])
    if abs(vdd - vdd_expected) > 1e-3:
        raise CalibrationError(f"the deck ran at {vdd} V, the corner asks for {vdd_expected} V")

    # count the cycles to done
    cycles, enable_at, done_at = count_cycles(time, data["v(clk)"], data["v(en)"], data["v(done)"], vdd)
    progress(f"en rises at {enable_at * 1e6:.3f} us, done at {done_at * 1e6:.3f} us, {cycles} clock edges")
    if done_at > GAIN_WINDOW[0] - 1e-6:
        raise CalibrationError(f"done rises at {done_at * 1e6:.2f} us, too late for the gain window")

    # read the code after the search and after hold falls
    bits = [data[f"v(xdut.trim{bit})"] for bit in range(5)]
    readings = {}
    for label, moment in (("window start", GAIN_WINDOW[0]), ("window end", GAIN_WINDOW[1]),
                          ("run end", time[-1])):
        readings[label] = decode_code([value_at(time, bit, moment) for bit in bits], vdd)
    if len(set(readings.values())) != 1:
        raise CalibrationError(f"the code moves after done: {readings}")
    code = readings["window start"]

    # check that the search kept its own code
    middle = sum(GAIN_WINDOW) / 2
    if value_at(time, data["v(calfail)"], middle) > vdd / 2:
        raise CalibrationError(f"calfail is high after the search, which restored code {code}")

    # check the sequence of the selects
    if value_at(time, data["v(xdut.sel_ref)"], middle) < vdd / 2:
        raise CalibrationError("sel_ref is low after the search although hold is high")
    if value_at(time, data["v(xdut.sel_cmp)"], middle) > vdd / 2:
        raise CalibrationError("sel_cmp is still high after done")
    if value_at(time, data["v(xdut.sel_ref)"], SUPPLY_WINDOW[0]) > vdd / 2:
        raise CalibrationError("sel_ref is still high after hold falls")

    # report where the comparator holds icmp during the trials
    trials = (time > enable_at + 8e-6) & (time < done_at)
    if not trials.any():
        raise CalibrationError("no samples between the first trial and done")
    icmp = data["v(xdut.xcore.icmp)"][trials]
    progress(f"icmp between {icmp.min():.3f} and {icmp.max():.3f} V during the trials, the pin at 0.6 V")

    # compare the pin with the reference, site 1 on the reference
    pin = window_mean(time, data["i(vsenseout)"], *GAIN_WINDOW)
    reference = window_mean(time, data["i(vsenseref)"], *GAIN_WINDOW)
    gain = gain_error_pct(pin, reference)
    progress(f"pin {pin * 1e6:.4f} uA, reference {reference * 1e6:.4f} uA at code {code}")

    # check the winner flags on the references
    hot = [value_at(time, data[f"v(hot{site})"], middle) > vdd / 2 for site in range(1, 5)]
    hot_ok = int(hot == [True, False, False, False])
    progress(f"hot flags on the references: {''.join(str(int(flag)) for flag in hot)} (sites 1 to 4)")

    # average the supply with the sites on their PTAT cells
    # ngspice gives a source's current into its positive node, so the drawn current is its negative.
    supply_current = -window_mean(time, data["i(vdd)"], *SUPPLY_WINDOW)
    power = supply_uw(vdd, supply_current)
    progress(f"supply {supply_current * 1e6:.2f} uA in normal operation")
    return {"cycles": cycles, "code": code, "pin": pin, "gain": gain, "power": power, "hot_ok": hot_ok}


def main():
    try:
        header, netlist, work, vdd = command_bench.signoff_run(progress)
        search, sweep, waveform = write_decks(work, header, netlist)

        # run the search and measure it
        run_ngspice(search, work / "search.log", "search_finished")
        found = measure_search(waveform, vdd)

        # run the sweep and pick its code
        lines = run_ngspice(sweep, work / "sweep.log", "sweep_finished")
        points = read_sweep(lines)
        for code in sorted(points):
            pin, reference = points[code]
            progress(f"sweep code {code:2d}: pin {pin * 1e6:.4f} uA, reference {reference * 1e6:.4f} uA")
        if not is_monotonic(points):
            progress("warning: the pin current does not rise with every code")
        swept = nearest_code(points)

        # check that both decks hold the same circuit
        # A different device order would draw different mismatch, and the sweep
        # would no longer judge the search.
        agreement = abs(points[found["code"]][0] / found["pin"] - 1)
        progress(f"search and sweep pin currents at code {found['code']} differ by {100 * agreement:.4f}%")
        if agreement > 1e-3:
            raise BenchError("the sweep does not reproduce the search's pin current at its code")
        untrimmed = gain_error_pct(*points[16])
    except (BenchError, CalibrationError, OSError, ValueError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1

    print(f"cycles = {found['cycles']}")
    print(f"code_error_lsb = {abs(found['code'] - swept)}")
    print(f"gain_error_pct = {found['gain']:.4f}")
    print(f"gain_error_untrimmed_pct = {untrimmed:.4f}")
    print(f"supply_uw = {found['power']:.2f}")
    print(f"search_code = {found['code']}")
    print(f"sweep_code = {swept}")
    print(f"hot_flags_ok = {found['hot_ok']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
