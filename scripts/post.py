#!/usr/bin/env python3
# Bench post-processing

import argparse
import re
import sys
from pathlib import Path

import measure


def progress(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def load(path, names):
    progress(f"reading {path} ({' '.join(names)})")
    return measure.read_columns(path, names)


# Benches

def xsel(options):
    threshold = options.vdd / 2
    up = load(options.file, ["iswept", "hot"])
    trip_up = measure.trip_current(up["iswept"], up["hot"], threshold)
    progress(f"upward trip at {trip_up * 1e6:.6g} uA, held site at {options.held * 1e6:.6g} uA")
    figure("trip_error_pct", measure.trip_error_pct(up["iswept"], up["hot"], options.held, threshold))
    if options.down:
        down = load(options.down, ["iswept", "hot"])
        spread = measure.hysteresis(up["iswept"], up["hot"], down["iswept"], down["hot"], threshold)
        progress(f"downward trip at {(trip_up - spread) * 1e6:.6g} uA")
        figure("hysteresis_na", spread * 1e9)


def check_levels(time, output, options):
    # Compare both ends of the record with the nominal levels
    # A stepped site that never wins leaves a flat record, whose tail would otherwise pass as settled.
    nominal = options.final - options.initial
    if nominal == 0:
        raise ValueError("the nominal initial and final outputs are equal, no step to measure")
    if not 0 < options.tolerance < 0.5:
        raise ValueError(f"--tolerance must lie between 0 and 0.5 of the step, got {options.tolerance:g}")
    start = measure.value_before(time, output, options.t_step)
    end = measure.settled_value(time, output, options.t_step)
    progress(f"output {start * 1e6:.6g} uA before the step, {end * 1e6:.6g} uA at the end, "
             f"nominal {options.initial * 1e6:.6g} and {options.final * 1e6:.6g} uA")
    allowed = options.tolerance * abs(nominal)
    for name, measured, expected in (("before the step", start, options.initial),
                                     ("at the end", end, options.final)):
        if abs(measured - expected) > allowed:
            raise ValueError(f"output {name} is {measured:g} A, more than {allowed:g} A from the nominal "
                             f"{expected:g} A")
    return end


def step(options):
    data = load(options.file, ["imax"])
    time, output = data["x"], data["imax"]
    if options.t_fall is None:
        final = check_levels(time, output, options)
        figure("settle_us", measure.settle_time(time, output, options.t_step, final=final) * 1e6)
        return

    # split the record at the falling step
    if options.t_fall <= options.t_step:
        raise ValueError(f"--t-fall {options.t_fall:g} s must come after --t-step {options.t_step:g} s")
    rising = time < options.t_fall
    final = check_levels(time[rising], output[rising], options)
    figure("settle_us", measure.settle_time(time[rising], output[rising], options.t_step, final=final) * 1e6)
    figure("delay_rise_ns", measure.delay_to_half(time[rising], output[rising], options.t_step,
                                                  options.initial, options.final) * 1e9)

    # falling step back to the held site
    falling = argparse.Namespace(t_step=options.t_fall, initial=options.final, final=options.initial,
                                 tolerance=options.tolerance)
    settled = check_levels(time, output, falling)
    figure("settle_fall_us", measure.settle_time(time, output, options.t_fall, final=settled) * 1e6)
    figure("delay_fall_ns", measure.delay_to_half(time, output, options.t_fall, options.final,
                                                  options.initial) * 1e9)
    figure("undershoot_pct", measure.overshoot_pct(time, output, options.t_fall, options.final, settled))
    figure("fall_lowest_ua", output[time >= options.t_fall].min() * 1e6)


def allstep(options):
    data = load(options.file, ["imax"])
    time, output = data["x"], data["imax"]
    final = check_levels(time, output, options)
    figure("overshoot_pct", measure.overshoot_pct(time, output, options.t_step, options.initial, final))
    figure("settle_us", measure.settle_time(time, output, options.t_step, final=final) * 1e6)


def startup(options):
    names = ["i1", "i2", "i3", "i4"]
    running = parse_running(options.running, len(names))
    data = load(options.file, names)
    times, settled = [], []
    for name, reference in zip(names, running):
        reach = measure.rise_time_to(data["x"], data[name], 0.95, reference)
        level = measure.settled_value(data["x"], data[name])
        progress(f"site {name[1:]} reaches 95% of {reference * 1e6:.6g} uA at {reach * 1e6:.6g} us, "
                 f"settles at {level * 1e6:.6g} uA")
        times.append(reach)
        settled.append(level)
    figure("t95_us", max(times) * 1e6)
    figure("site_current_min_ua", min(settled) * 1e6)
    figure("site_current_max_ua", max(settled) * 1e6)


def parse_running(text, count):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise ValueError(f"--running must be {count} comma-separated currents, got {text!r}") from None
    if len(values) != count:
        raise ValueError(f"--running has {len(values)} currents, expected {count}")
    return values


def loop(options):
    gated = parse_labels(options.currents)
    extra = parse_labels(options.extra) if options.extra else []
    margins, gains = {}, {}
    for label in extra + gated:
        # Check the operating point first, because a margin taken around an impossible one means nothing
        op_path = Path(options.folder) / f"loop_op_{label}.txt"
        progress(f"reading {op_path}")
        values = measure.read_print(op_path)
        if "vdd" not in values:
            raise ValueError(f"{op_path}: no vdd")
        outside = measure.rail_violations(values, 0.0, values["vdd"])
        if outside:
            listed = ", ".join(f"{name} at {value:g} V" for name, value in outside[:5])
            raise ValueError(f"{label}: {len(outside)} nodes outside the rails at the operating point ({listed})")

        data = load(Path(options.folder) / f"loop_{label}.txt", ["re", "im"])
        try:
            margin = measure.phase_margin_deg(data["x"], data["re"], data["im"])
            gain = measure.gain_margin(data["x"], data["re"], data["im"])
        except ValueError as error:
            raise ValueError(f"{label}: {error}") from None
        progress(f"{label}: low-frequency loop gain {abs(complex(data['re'][0], data['im'][0])):.4g}, "
                 f"phase margin {margin:.2f} deg, gain margin {gain.describe()}")
        margins[label] = margin
        gains[label] = gain

    # Report every current, then the least of the gated ones
    for label in extra + gated:
        figure(f"pm_{label.lower()}a_deg", margins[label])
        figure(f"gm_{label.lower()}a_db", gains[label].margin_db)
    worst = min(gated, key=lambda label: margins[label])
    progress(f"least phase margin at {worst}")
    figure("phase_margin_deg", margins[worst])
    worst = min(gated, key=lambda label: gains[label].margin_db)
    if not gains[worst].phase_crossing:
        progress(f"{worst}: the phase never crosses -180 deg above crossover, so the least gain margin is "
                 f"the least 1/|T| above crossover")
    progress(f"least gain margin at {worst}")
    figure("gain_margin_db", gains[worst].margin_db)


def parse_labels(text):
    labels = [field.strip() for field in text.split(",")]
    if not all(re.fullmatch(r"\d+(\.\d+)?[munp]?", label) for label in labels):
        raise ValueError(f"currents must be ngspice values such as 5u, separated by commas, got {text!r}")
    if len(set(labels)) != len(labels):
        raise ValueError(f"a current is named twice in {text!r}")
    return labels


# Command line

def parser():
    top = argparse.ArgumentParser(prog="post.py", description="Figures from ngspice wrdata files.")
    benches = top.add_subparsers(dest="bench", required=True)

    command = benches.add_parser("xsel", help="transition point and hysteresis of a DC sweep")
    command.add_argument("file", help="upward sweep: iswept (A), hot (V)")
    command.add_argument("--held", type=float, required=True, help="current entering the held pin (A)")
    command.add_argument("--vdd", type=float, required=True, help="supply (V), the threshold is half")
    command.add_argument("--down", help="downward sweep: iswept (A), hot (V)")
    command.set_defaults(run=xsel)

    for name, text in (("step", "settling after one site steps"),
                       ("allstep", "overshoot and settling after all sites step")):
        command = benches.add_parser(name, help=text)
        command.add_argument("file", help="imax (A)")
        command.add_argument("--t-step", type=float, required=True, help="step time (s)")
        command.add_argument("--initial", type=float, required=True, help="nominal output before the step (A)")
        command.add_argument("--final", type=float, required=True, help="nominal output after the step (A)")
        command.add_argument("--tolerance", type=float, default=0.1,
                             help="allowed distance of either end from its nominal, as a fraction of the step")
        if name == "step":
            command.add_argument("--t-fall", type=float,
                                 help="time (s) of a falling step from the final level back to the initial one")
        command.set_defaults(run=step if name == "step" else allstep)

    command = benches.add_parser("startup", help="start-up time of the four site currents")
    command.add_argument("file", help="i1 i2 i3 i4 (A)")
    command.add_argument("--running", required=True, help="running currents A1,A2,A3,A4 (A)")
    command.set_defaults(run=startup)

    command = benches.add_parser("loop", help="phase and gain margins of the collecting loop at several currents")
    command.add_argument("folder", help="folder of loop_LABEL.txt (re im of T) and loop_op_LABEL.txt (print all)")
    command.add_argument("--currents", required=True, help="labels of the gated currents, e.g. 5u,10u,20u")
    command.add_argument("--extra", help="labels reported but not gated, e.g. 1u")
    command.set_defaults(run=loop)
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        options.run(options)
    except (ValueError, OSError) as error:
        print(f"post: error: {options.bench}: {error}", file=sys.stderr, flush=True)
        return 1
    progress(f"{options.bench} done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
