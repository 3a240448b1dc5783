#!/usr/bin/env python3
"""Datasheet plots

usage: plots.py curves RUNS --command COMMAND
       plots.py calibration CSV

curves draws the datasheet's curves from the run folders of one signoff sim call
(RUNS, the folder given to --out, and COMMAND, the call itself, which every figure
names in its caption). calibration draws the histograms of the model's calibration
record.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from calibration import read_sweep
from measure import read_columns, trip_current

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_lowvdd", "ss_cold_lowrc"]
FULL_SCALE_UA = 20.0
CALIBRATION_COLUMNS = ["die", "code", "nearest_code", "gain_error_pct"]
CODES = 32


def progress(message):
    print(f"plots: {message}", flush=True)


def pyplot():
    # Import matplotlib only to draw, because the tests of the readers run where it is not installed.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


# Transition curve

def read_curve(path):
    """The xcurve bench's record: swept and held pin currents and I_MAX in uA, flag and supply in V."""
    curve = read_columns(path, ["swept", "held", "imax", "flag", "supply"])
    if not curve["swept"][-1] > curve["swept"][0]:
        raise ValueError(f"{path}: the swept current does not rise "
                         f"({curve['swept'][0]:g} to {curve['swept'][-1]:g} uA)")
    supply = float(np.median(curve["supply"]))
    if not supply > 0:
        raise ValueError(f"{path}: the supply reads {supply:g} V")
    return curve


def transition(curve):
    """Swept current (uA) where the flag rises through half the supply, and its error in % of 20 uA."""
    supply = float(np.median(curve["supply"]))
    trip = trip_current(curve["swept"], curve["flag"], supply / 2)
    held = float(np.interp(trip, curve["swept"], curve["held"]))
    return trip, 100.0 * (trip - held) / FULL_SCALE_UA


# Site current over temperature

def read_site_current(path):
    """The ptat_temp bench's record: temperature in C and the site current in uA."""
    data = read_columns(path, ["site", "kick"])
    temperature, current = data["x"], data["site"]
    if np.any(np.diff(temperature) <= 0):
        raise ValueError(f"{path}: the temperature does not rise at every point")
    if np.any(current <= 0):
        raise ValueError(f"{path}: the site current is not positive at every point (the cell did not start)")
    return temperature, current


def current_at(temperature, current, at):
    """Site current at one temperature, interpolated inside the record."""
    if not temperature[0] <= at <= temperature[-1]:
        raise ValueError(f"{at:g} C lies outside the record ({temperature[0]:g} to {temperature[-1]:g} C)")
    return float(np.interp(at, temperature, current))


# Calibration record

def read_calibration(path):
    """Columns of the calibration record as arrays, one entry a die."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file (`make records` writes it)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in CALIBRATION_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: the columns {', '.join(missing)} are missing")
        columns = {name: [] for name in CALIBRATION_COLUMNS}
        for number, row in enumerate(reader, start=2):
            for name in CALIBRATION_COLUMNS:
                text = (row.get(name) or "").strip()
                try:
                    value = float(text)
                except ValueError:
                    raise ValueError(f"{path}: line {number} has {name} {text!r}, not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}: line {number} has {name} {text!r}, not finite")
                if name in ("code", "nearest_code") and (value != int(value) or not 0 <= value < CODES):
                    raise ValueError(f"{path}: line {number} has {name} {text!r}, not a code from 0 to {CODES - 1}")
                columns[name].append(value)
    if not columns["die"]:
        raise ValueError(f"{path}: no dies")
    return {name: np.array(values) for name, values in columns.items()}


def calibration_shares(record):
    """Shares of the dies whose search code lies within 1 LSB of the nearest code, and whose gain is within 1%."""
    offsets = record["code"] - record["nearest_code"]
    return float(np.mean(np.abs(offsets) <= 1)), float(np.mean(np.abs(record["gain_error_pct"]) <= 1.0))


# Drawing

def caption(figure, lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="dimgrey", ha="left", va="bottom")


def run_caption(command, runs, bench):
    return [command, f"runs in {runs}/spec/{bench}/CORNER, CORNER = {', '.join(CORNERS)}"]


def save(figure, out, bottom):
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(out, dpi=80)
    pyplot().close(figure)
    progress(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def step_plot(runs, command, out):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5))
    for axis, bench, title in zip(axes, ["step", "allstep"],
                                  ["site 1 steps 5 to 15 uA, site 2 at 10 uA",
                                   "all sites step 10 to 20 uA"]):
        for corner in CORNERS:
            data = read_columns(runs / "spec" / bench / corner / f"{bench}.txt", ["imax"])
            axis.plot(data["x"] * 1e6, data["imax"] * 1e6, label=corner)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time (us)")
        axis.set_ylabel("I_MAX (uA)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    caption(figure, [command, f"runs in {runs}/spec/step/CORNER and {runs}/spec/allstep/CORNER, "
                              f"CORNER = {', '.join(CORNERS)}"])
    save(figure, out, 0.08)


def sweep_plot(runs, command, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.6, 3.8))
    for corner in CORNERS:
        lines = (runs / "spec" / "cal" / corner / "sweep.log").read_text().splitlines()
        sweep = read_sweep(lines)
        codes = sorted(sweep)
        ratios = [sweep[code][0] / sweep[code][1] for code in codes]
        axis.plot(codes, ratios, marker=".", label=corner)
    axis.axhline(1.0, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("I_MAX / reference at the pin")
    axis.set_title("trim DAC, site 1 on the reference", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    caption(figure, run_caption(command, runs, "cal"))
    save(figure, out, 0.1)


def transition_plot(runs, command, out):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 5.2), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for index, corner in enumerate(CORNERS):
        path = runs / "spec" / "xcurve" / corner / "xcurve.txt"
        curve = read_curve(path)
        trip, error = transition(curve)
        progress(f"xcurve {corner}: hot2 rises at {trip:.4f} uA, {error:+.3f}% of 20 uA")
        color = f"C{index}"
        top.plot(curve["swept"], curve["imax"], color=color, label=f"{corner}, {trip:.3f} uA")
        bottom.plot(curve["swept"], curve["flag"] / np.median(curve["supply"]), color=color)
        for axis in (top, bottom):
            axis.axvline(trip, color=color, linewidth=0.6, linestyle=":")
    top.plot(curve["swept"], np.maximum(curve["swept"], curve["held"]), color="grey", linestyle="--",
             linewidth=0.8, label="larger input (tt)")
    top.set_ylabel("I_MAX at the pin (uA)")
    top.set_title("site 2 swept past site 1 at 10 uA, code 16, iout at 0.6 V", fontsize=9)
    top.legend(fontsize=7, title="corner, hot2 rises at", title_fontsize=7)
    bottom.set_ylabel("hot2 / vdd")
    bottom.set_xlabel("current into site 2 (uA)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    caption(figure, run_caption(command, runs, "xcurve"))
    save(figure, out, 0.07)


def site_current_plot(runs, command, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.6, 3.8))
    for corner in CORNERS:
        temperature, current = read_site_current(runs / "spec" / "ptat_temp" / corner / "ptat_temp.txt")
        room = current_at(temperature, current, 27.0)
        progress(f"ptat_temp {corner}: {current[0]:.3f} uA at {temperature[0]:g} C, {room:.3f} uA at 27 C, "
                 f"{current[-1]:.3f} uA at {temperature[-1]:g} C")
        axis.plot(temperature, current, label=corner)
    for limit in (6.0, 15.0):
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("site current (uA)")
    axis.set_title("PTAT cell into its selector and cell input, 6 to 15 uA dashed", fontsize=9)
    axis.text(0.98, 0.1, "process, supply and passives of each corner", transform=axis.transAxes,
              fontsize=7, ha="right", va="bottom")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    caption(figure, run_caption(command, runs, "ptat_temp"))
    save(figure, out, 0.1)


def calibration_plot(path, out):
    record = read_calibration(path)
    offsets = record["code"] - record["nearest_code"]
    gains = record["gain_error_pct"]
    dies = gains.size
    within_code, within_gain = calibration_shares(record)
    progress(f"calibration: {dies} dies, {100 * within_code:.1f}% within 1 LSB of the nearest code, "
             f"{100 * within_gain:.1f}% within 1% gain error")

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.3))
    left.hist(gains, bins=30)
    for limit in (-1.0, 1.0):
        left.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
    left.set_xlabel("gain error after calibration (% of reading)")
    left.set_ylabel("dies")
    left.set_title(f"{100 * within_gain:.1f}% of {dies} dies within 1%", fontsize=9)
    span = int(max(2, np.abs(offsets).max()))
    right.hist(offsets, bins=np.arange(-span - 0.5, span + 1.5), rwidth=0.8)
    for limit in (-1.5, 1.5):
        right.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
    right.set_xlabel("search code - nearest code (LSB)")
    right.set_ylabel("dies")
    right.set_title(f"{100 * within_code:.1f}% of {dies} dies within 1 LSB", fontsize=9)
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    caption(figure, [f"make records, Verilog-A model, record {path}"])
    save(figure, out, 0.05)


def main():
    parser = argparse.ArgumentParser(usage=__doc__.split("\n\n")[1])
    commands = parser.add_subparsers(dest="what", required=True)
    curves = commands.add_parser("curves")
    curves.add_argument("runs", type=Path)
    curves.add_argument("--command", required=True)
    histogram = commands.add_parser("calibration")
    histogram.add_argument("record", type=Path)
    options = parser.parse_args()

    try:
        if options.what == "curves":
            progress(f"reading the runs in {options.runs}")
            step_plot(options.runs, options.command, Path("doc/steps.png"))
            sweep_plot(options.runs, options.command, Path("doc/trim.png"))
            transition_plot(options.runs, options.command, Path("doc/transition.png"))
            site_current_plot(options.runs, options.command, Path("doc/site_current.png"))
        else:
            calibration_plot(options.record, Path("doc/calibration.png"))
    except (OSError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
