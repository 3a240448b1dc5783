#!/usr/bin/env python3
"""Results table

Reads the rows of a signoff run (its spec/values.csv and the configuration's
rows) and prints a Markdown table with the worst value of each row at each
corner and the view it was simulated on. The README and the datasheet carry
its output.

    python3 scripts/results_table.py build/signoff/firmax signoff/firmax.toml
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "ff_hot_lowvdd", "ss_cold_lowrc"]


def progress(message):
    print(f"results_table: {message}", file=sys.stderr, flush=True)


def read_rows(config):
    """Return the [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += read_rows(Path(data["include"]))
    return rows + data.get("spec", [])


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return "reported"


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return max(values, key=abs)


def core_view(folder, bench):
    """Say whether the runs of a bench took the drawn core from its extraction."""
    views = set()
    for cells in (folder / "spec" / bench).glob("*/cells.spice"):
        lines = cells.read_text(errors="replace").splitlines()
        start = next((index for index, line in enumerate(lines)
                      if line.lower().startswith(".subckt wta_core ")), None)
        if start is None:
            continue
        body = lines[start + 1:lines.index(".ends", start) if ".ends" in lines[start:] else None]
        views.add("schematic core" if any(line.split()[-1] == "wta_cell" for line in body if line.split())
                  else "extracted core")
    return views


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, config = Path(sys.argv[1]), Path(sys.argv[2])
    progress(f"reading {folder / 'spec' / 'values.csv'} and the rows of {config}")
    found = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["netlist"], bool(re.search(r"sample \d", record["where"]))))

    # fold the rows kept per corner (transition mean and sigma) into one line each
    names = {row["name"] for row in read_rows(config)}
    for name in list(found):
        match = re.fullmatch(r"(.+)_(" + "|".join(CORNERS) + ")", name)
        if match and match.group(1) not in names and match.group(2) in found[name]:
            found.setdefault(match.group(1), {})[match.group(2)] = found.pop(name)[match.group(2)]

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | View |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    rows, folded = [], set()
    for row in read_rows(config):
        match = re.fullmatch(r"(.+)_(" + "|".join(CORNERS) + ")", row["name"])
        if match and match.group(1) not in names and match.group(1) in found:
            if match.group(1) not in folded:
                folded.add(match.group(1))
                rows.append({**row, "name": match.group(1)})
        else:
            rows.append(row)
    for row in rows:
        name = row["name"]
        if name not in found:
            progress(f"{name}: no value in this run")
            continue
        cells, views, sampled = [], set(), False
        for corner in CORNERS:
            entries = found[name].get(corner)
            if not entries:
                cells.append("")
                continue
            cells.append(f"{worst(row, [value for value, _, _ in entries]):.4g}")
            views.update(view for _, view, _ in entries)
            sampled = sampled or any(sample for _, _, sample in entries)
        bench = row["figure"].split(".")[0]
        cores = core_view(folder, bench)
        if cores:
            views = {"schematic" if view == "schematic" else view for view in views}
            views = {f"{core}, other blocks {view}" for core in cores for view in views}
        view = ", ".join(sorted(views)) + (", worst sample" if sampled else "")
        # the model bench compares the Verilog-A model with the transistors,
        # or draws dies of the model from the block runs
        if row["figure"] in ("model.imax_error_pct", "model.imax_error_max_pct"):
            view = f"Verilog-A model against {view}"
        elif bench == "model":
            view = f"Verilog-A model, parameters from {view}"
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {limit_text(row)} | {row.get('unit', '')} | "
              + " | ".join(cells) + f" | {view} |")

    # goals of the run, such as the transition error of each corner
    report = json.loads((folder / "report.json").read_text())
    goals = {name: value for name, value in report.get("figures", {}).items()
             if name.startswith("transition_error_") and name != "transition_error_worst_pct"}
    if goals:
        cells = [f"{goals[f'transition_error_{corner}_pct']:.4g}" if f"transition_error_{corner}_pct" in goals
                 else "" for corner in CORNERS]
        print("| transition error, abs(mean) + sigma | at most 2.5 (stretch 1.5) | % of 20 uA | "
              + " | ".join(cells) + " | goal of the run |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
