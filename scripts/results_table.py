#!/usr/bin/env python3
"""Results table

Reads the rows of a signoff run (its spec/values.csv and the configuration's
rows) and prints a Markdown table with the worst value of each row at each
corner and the view it was simulated on. The README and the datasheet carry
its output.

    python3 scripts/results_table.py build/signoff/firmax signoff/firmax.toml
"""
import csv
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


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, config = Path(sys.argv[1]), Path(sys.argv[2])
    progress(f"reading {folder / 'spec' / 'values.csv'} and the rows of {config}")
    found = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["netlist"], "sample" in record["where"]))

    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | View |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|")
    for row in read_rows(config):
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
        view = ", ".join(sorted(views)) + (", worst sample" if sampled else "")
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {name}{stretch} | {limit_text(row)} | {row.get('unit', '')} | "
              + " | ".join(cells) + f" | {view} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
