#!/usr/bin/env python3
"""Crossing runs

Runs each block's shortest bench at the crossings of the specification's
ranges that the sign-off corners leave out, and writes doc/crossings.md from
what the runs printed. `make crossings` calls it. A bench that prints nothing
or fails is written down as such. With --from-logs it rewrites the report
from the logs of the last run in build/crossings.
"""
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/crossings/firmax.toml"
CROSSINGS = [
    ("ss_cold_highvdd", "ss, 1.98 V, -40 C, passives high"),
    ("ff_hot_highrc", "ff, 1.98 V, 125 C, passives high"),
    ("ff_hot_lowvdd_highrc", "ff, 1.6 V, 125 C, passives high"),
    ("sf_cold", "sf, 1.6 V, -40 C, passives typical"),
    ("sf_hot", "sf, 1.6 V, 125 C, passives typical"),
    ("ss_hot", "ss, 1.6 V, 125 C, passives typical"),
    ("fs_cold", "fs, 1.6 V, -40 C, passives typical"),
    ("fs_hot", "fs, 1.6 V, 125 C, passives typical"),
]
BENCHES = ["ptat", "sitesel", "refdist", "calcmp", "step", "allstep", "loop", "flags", "startup", "cal", "refseq", "corebias", "trimdac"]

# output range: the func bench once more at full scale into the highest pin voltage
RANGE_BENCH = "func"
RANGE_POINT = ["--at", "isite4=20u", "--at", "vload=1.1"]
RANGE_SUFFIX = "_isite4_20u_vload_1.1"

# block figures that no row judges, with the plan's target
FIGURES = [
    ("ptat", "iout_ua", "PTAT site current (uA)", "6 to 15"),
    ("ptat", "startup_na", "PTAT start-up leak (nA)", "under 10"),
    ("sitesel", "loss_high_pct", "sitesel loss on the reference (%)", "under 0.1"),
    ("refdist", "ical1_error_pct", "site-1 reference copy error (%)", "under 0.3"),
    ("refdist", "sink_load_error_pct", "icmp sink error (%)", "under 0.15"),
    ("calcmp", "delay_rise_ns", "calcmp delay, rising (ns)", "under 1000"),
    ("calcmp", "delay_fall_ns", "calcmp delay, falling (ns)", "under 1000"),
    ("loop", "pm_1ua_deg", "phase margin at 1 uA (deg)", "datasheet figure"),
    ("loop", "gm_1ua_db", "gain margin at 1 uA (dB)", "datasheet figure"),
    ("loop", "gm_20ua_db", "gain margin at 20 uA (dB)", "at least 10"),
    ("flags", "tie_flags_us", "all tied flags high after (us)", "under 500"),
    ("refdist", "refok_rise_ua", "refok threshold, rising (uA)", "under 10"),
    ("refdist", "refok_fall_ua", "refok threshold, falling (uA)", "at least 1"),
    ("corebias", "bias_t95_us", "core bias start-up, 1 us ramp (us)", "under 20"),
    ("trimdac", "remirror_change_pct", "trim DAC re-mirror change (%)", "-1 to 1"),
    ("func", "imax_error_pct", "output range, 20 uA into 1.1 V (% of reading)", "under 1.5"),
]

FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: [\w.=]+)*: (.*)$")
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


def run_sim(name, arguments, out):
    """Run signoff sim into out/name and keep its log as out/name.log."""
    command = ["signoff", "sim", CONFIG, *arguments, "--samples", "0", "--out", str(out / name), "-j", "2"]
    print(f"crossings: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / f"{name}.log").write_text(log)
    return result.returncode, log


def run_crossing(corner, out):
    out.mkdir(parents=True, exist_ok=True)
    returncode, log = run_sim(corner, [*BENCHES, "--corner", corner], out)
    range_returncode, range_log = run_sim(f"{corner}_range", [RANGE_BENCH, "--corner", corner, *RANGE_POINT], out)
    return returncode, log, range_returncode, range_log


def read_figures(folder, corner, benches=BENCHES, suffix=""):
    figures = {}
    for bench in benches:
        logs = [folder / "spec" / bench / f"{corner}{suffix}" / name for name in ("run.log", "command.log")]
        text = "\n".join(log.read_text(errors="replace") for log in logs if log.exists())
        for line in text.splitlines():
            match = PRINTED.match(line.strip())
            if match:
                figures[(bench, match.group(1))] = f"{float(match.group(2)):.4g}"
    return figures


def parse(log, benches=BENCHES):
    rows, problems = {}, []
    for line in log.splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows[row.group(1)] = (row.group(2), row.group(3))
            continue
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in benches and "=" not in match.group(3).split(", ")[0]:
            problems.append(f"{match.group(1)}: {match.group(3)}")
    return rows, problems


def restricted_rows():
    """Return the rows that the sign-off holds at named corners only, with those corners."""
    rows, config = {}, Path("signoff/firmax.toml")
    while config:
        data = tomllib.loads(config.read_text())
        rows.update({row["name"]: row["corners"] for row in data.get("spec", []) if "corners" in row})
        config = Path(data["include"]) if "include" in data else None
    return rows


def outside_target(value, target):
    """True where a printed figure lies outside its target ("under N", "at least N" or "A to B")."""
    numbers = [float(number) for number in re.findall(r"[-+]?\d+(?:\.\d+)?", target)]
    if target.startswith("under") and numbers:
        return float(value) >= numbers[0]
    if target.startswith("at least") and numbers:
        return float(value) < numbers[0]
    if " to " in target and len(numbers) == 2:
        return not numbers[0] <= float(value) <= numbers[1]
    return False


def write_doc(results, path, from_logs=False):
    restricted = restricted_rows()
    today = datetime.date.today().isoformat()
    lines = [
        "# Crossings",
        "",
        "Generated by scripts/crossings.py (`make crossings`); do not edit by hand.",
        "",
        f"These are the results of `make crossings`, run on {today}"
        f"{' (this report rewritten from the logs of that run)' if from_logs else ''}. It runs "
        f"`signoff sim {CONFIG}` with the benches {', '.join(BENCHES)} at each crossing "
        "below with no mismatch, one crossing after another, and the func bench once more "
        f"with `{' '.join(RANGE_POINT)}` for the output range. The WTA core is simulated from its "
        "extraction and the other blocks from their schematics (signoff labels such runs "
        "\"on the schematic\"). "
        "The crossings lie inside the specification's ranges but outside the five "
        "sign-off corners. The logs are in build/crossings.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner} | {words} |" for corner, words in CROSSINGS]

    lines += ["", "## Rows", "",
              "| Row | " + " | ".join(corner for corner, _ in CROSSINGS) + " |",
              "|---|" + "---|" * len(CROSSINGS)]
    names = sorted({name for result in results.values() for name in result["rows"]})
    for name in names:
        cells = []
        for corner, _ in CROSSINGS:
            status, text = results[corner]["rows"].get(name, ("not run", ""))
            value = text.split(" (")[0] if text else ""
            mark = "" if status.startswith("met") else f" ({status})"
            cells.append(f"{value}{mark}" if value else status)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    lines += ["", "## Block figures", "",
              "| Figure | Target | " + " | ".join(corner for corner, _ in CROSSINGS) + " |",
              "|---|---|" + "---|" * len(CROSSINGS)]
    for bench, name, words, target in FIGURES:
        cells = [results[corner]["figures"].get((bench, name), "not printed")
                 for corner, _ in CROSSINGS]
        lines.append(f"| {words} | {target} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    misses, others = [], []
    for corner, _ in CROSSINGS:
        result = results[corner]
        for name, (status, text) in result["rows"].items():
            if status.startswith("met") or "no limit" in text:
                continue
            if name in restricted:
                others.append(f"- {corner}: row {name}, which the sign-off holds at "
                              f"{', '.join(restricted[name])} only, {status}: {text}")
            else:
                misses.append(f"- {corner}: row {name}, {status}: {text}")
        misses += [f"- {corner}: {problem}" for problem in result["problems"]]
        for bench, name, words, target in FIGURES:
            value = result["figures"].get((bench, name))
            if value is not None and outside_target(value, target):
                misses.append(f"- {corner}: {words} is {value}, outside its target ({target})")
        missed_here = any(not status.startswith("met") and "no limit" not in text
                          for status, text in result["rows"].values())
        if result["returncode"] != 0 and not missed_here and not result["problems"]:
            misses.append(f"- {corner}: signoff sim exited {result['returncode']} with no row missed")
    lines += misses or ["No row was missed and every bench printed its figures."]
    if others:
        lines += ["", "Rows that the specification holds at fewer corners were run here as well. "
                  "Where they miss, the miss is outside their corners:", ""] + others
    path.write_text("\n".join(lines) + "\n")
    print(f"crossings: wrote {path} with {len(misses)} misses")


def main():
    out = Path("build/crossings")
    from_logs = "--from-logs" in sys.argv[1:]
    selected = [name for name in sys.argv[1:] if name != "--from-logs"] or [corner for corner, _ in CROSSINGS]
    results = {}
    for corner, _ in CROSSINGS:
        if corner not in selected:
            continue
        if from_logs:
            # rewrite the report from the logs of an earlier run
            log = (out / f"{corner}.log").read_text()
            range_log = (out / f"{corner}_range.log").read_text()
            returncode = 1 if re.search(r"^row \w+, missed", log, re.MULTILINE) else 0
            range_returncode = 0
            print(f"crossings: reading {out / corner}.log and {out / corner}_range.log", flush=True)
        else:
            returncode, log, range_returncode, range_log = run_crossing(corner, out)
        rows, problems = parse(log)
        figures = read_figures(out / corner, corner)

        # keep the range run's figure and problems, not its rows, which hold one point only
        problems += parse(range_log, [RANGE_BENCH])[1]
        figures.update(read_figures(out / f"{corner}_range", corner, [RANGE_BENCH], RANGE_SUFFIX))
        if (RANGE_BENCH, "imax_error_pct") not in figures:
            problems.append(f"{RANGE_BENCH}: no output range figure at {' '.join(RANGE_POINT)}"
                            f" (signoff sim exited {range_returncode})")
        results[corner] = {"returncode": returncode, "figures": figures,
                           "rows": rows, "problems": problems}
        print(f"crossings: {corner} done, {len(rows)} rows, exit {returncode}", flush=True)
    if len(results) != len(CROSSINGS):
        print("crossings: only some crossings were run, doc/crossings.md is left as it was")
        return 0
    write_doc(results, Path("doc/crossings.md"), from_logs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
