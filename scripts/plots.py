#!/usr/bin/env python3
"""Datasheet plots

Draws the datasheet's curves from the run folders of a signoff sim call and
writes them to doc/. `make plots` runs the benches into build/sim_plots and
then this script on that folder.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from calibration import read_sweep  # noqa: E402
from measure import read_columns  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_lowvdd", "ss_cold_lowrc"]


def step_plot(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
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
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plots: wrote {out}")


def sweep_plot(runs, out):
    figure, axis = plt.subplots(figsize=(4.5, 3.2))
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
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    print(f"plots: wrote {out}")


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    runs = Path(sys.argv[1])
    step_plot(runs, Path("doc/steps.png"))
    sweep_plot(runs, Path("doc/trim.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
