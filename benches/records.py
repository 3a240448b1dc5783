#!/usr/bin/env python3
"""firmax records on the Verilog-A model"""

import csv
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import command_bench  # noqa: E402
import model  # noqa: E402
from calibration import CODES, CalibrationError, decode_code, read_wrdata  # noqa: E402
from command_bench import BenchError, open_core, subcircuit  # noqa: E402
from linearity import (  # noqa: E402
    LinearityError, calibration_shares, die_linearity, die_nearest_code, spread_summary,
    transfer_columns)
from model_params import ModelError, draw_joint, instance_line, instance_parameters, read_points  # noqa: E402

OSDI = ROOT / "build" / "model" / "firmax.osdi"
COSIM_IMAGE = ROOT / "build" / "rtl" / "firmax_cal.vvp"
LOGIC = ROOT / "spice" / "firmax_logic_model.spice"

RECORDS = ROOT / "build" / "records"
CONFIG = RECORDS / "records.toml"
RUNS = RECORDS / "sim"
CORNER = "tt"
RUN_FOLDER = RUNS / "spec" / "records" / CORNER
CALIBRATION_CSV = RECORDS / "calibration.csv"
DOC = ROOT / "doc" / "records.md"
HISTOGRAM = ROOT / "doc" / "records_linearity.png"

CONFIG_TEXT = """\
# firmax records on the Verilog-A model, written by benches/records.py
include = "signoff/firmax.toml"

[[bench]]
name = "records"
command = "python3 benches/records.py --bench"
cell = ["ptat", "sitesel", "wta_core", "trimdac", "calcmp", "refdist", "corebias"]
minutes = 20
"""

# As many dies as the model bench's yield run, with the same seed
DIES = model.DIES
DIE_SEED = model.DIE_SEED
WORKERS = 2
CHUNK = 100

# Search timing as in the cal bench, hold high throughout
SEARCH_STOP = 33e-6
GAIN_WINDOW = (28e-6, 32e-6)

# Largest difference between a die's search and its sweep at the same code
AGREEMENT = 1e-3

SWEEP_DECK = """\
records linearity: trim DAC of {count} drawn dies, site 1 on the reference
.model firmax_va firmax_core
Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vbias bias 0 0.6

* trim bits from the swept code
Vcode code 0 0
{bits}

{dies}

.control
pre_osdi {osdi}
set num_threads=1
option num_threads=1
{saves}
dc vcode 0 {last} 1
set wr_singlescale
set wr_vecnames
{writes}
echo linearity_finished
.endc
.end
"""

# The half code keeps floor() clear of rounding at the swept integers.
BIT = "Bbit{bit} trim{bit} 0 V = {vdd} * (floor((V(code) + 0.5) / {weight}) - 2 * floor((V(code) + 0.5) / {double}))"

SWEEP_DIE = """\
Iref_{k} 0 src_{k} 10u
Rsrc_{k} src_{k} 0 1G
Vref_{k} src_{k} iref_{k} 0
Vpin_{k} iout_{k} load_{k} 0
Rload_{k} load_{k} bias 1k
{sites}
{line}"""

SEARCH_DECK = """\
records calibration: die {die}, site 1 on the reference with hold high
.include "{logic}"
.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["{image}"]
.model firmax_va firmax_core
.param vdd={vdd}
Vdd vdd 0 {vdd}

* sites at 5 uA through 1 Gohm and 0.5 pF
{sites}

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
Vclk clkdrive 0 pulse(0 {vdd} 0 10n 10n 990n 2u)
Rclk clkdrive clk 50
Vrst rstdrive 0 pwl(0 0 3u 0 3.01u {vdd})
Rrst rstdrive rst_n 50
Ven endrive 0 pwl(0 0 5u 0 5.01u {vdd})
Ren endrive en 50
Vhold holddrive 0 {vdd}
Rhold holddrive hold 50

{line}
Xlogic vdd 0 clk rst_n en hold cmp refok trim0 trim1 trim2 trim3 trim4 sel_ref sel_cmp done calfail
+ firmax_logic_model

.control
pre_osdi {osdi}
set num_threads=1
option num_threads=1
save i(vsenseout) i(vsenseref) v(done) v(calfail) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
tran 10n {stop}
meas tran pin avg i(vsenseout) from={start} to={end}
meas tran reference avg i(vsenseref) from={start} to={end}
meas tran done_at when v(done)={half} rise=1
meas tran calfail find v(calfail) at={end}
{finds}
echo "die_result pin $&pin reference $&reference done_at $&done_at calfail $&calfail {found}"
echo search_finished
.endc
.end
"""

SITE = """\
Isite{site}{suffix} 0 s{site}{suffix} 5u
Rsite{site}{suffix} s{site}{suffix} 0 1G"""


def progress(message):
    print(f"records: {message}", file=sys.stderr, flush=True)


def quiet(message):
    pass


def sites(suffix, capacitors=False):
    lines = [SITE.format(site=site, suffix=suffix) for site in range(1, 5)]
    if capacitors:
        lines += [f"Csite{site}{suffix} s{site}{suffix} 0 0.5p" for site in range(1, 5)]
    return "\n".join(lines)


def model_nodes(suffix, trims, sel_ref, sel_cmp, cmp, refok):
    return (["vdd", "0"] + [f"s{site}{suffix}" for site in range(1, 5)]
            + [f"iref{suffix}", f"iout{suffix}"] + trims + [sel_ref, sel_cmp, cmp, refok]
            + [f"hot{site}{suffix}" for site in range(1, 5)])


# Trim DAC transfer of every die
def run_transfers(folder, parameters, vdd):
    """Sweep the code of every die in one deck; return the pin and reference columns of each."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(command_bench.SPICEINIT)
    trims = [f"trim{bit}" for bit in range(5)]
    dies = []
    for k, values in enumerate(parameters):
        suffix = f"_{k}"
        nodes = model_nodes(suffix, trims, "high", "low", f"cmp{suffix}", f"refok{suffix}")
        line = instance_line(f"Ndie{k}", nodes, "firmax_va", values)
        dies.append(SWEEP_DIE.format(k=k, sites=sites(suffix), line=line))

    # write the waveforms in chunks to keep control lines short
    chunks = [range(start, min(start + CHUNK, len(parameters)))
              for start in range(0, len(parameters), CHUNK)]
    names = [[f"i(vpin_{k})" for k in chunk] + [f"i(vref_{k})" for k in chunk] for chunk in chunks]
    saves = "\n".join(f"save {' '.join(group)}" for group in names)
    writes = "\n".join(f"wrdata transfer_{index:02d}.txt {' '.join(group)}"
                       for index, group in enumerate(names))
    bits = "\n".join(BIT.format(bit=bit, vdd=vdd, weight=2 ** bit, double=2 ** (bit + 1))
                     for bit in range(5))
    deck = folder / "linearity.sp"
    deck.write_text(SWEEP_DECK.format(
        count=len(parameters), vdd=vdd, bits=bits, dies="\n".join(dies),
        osdi=command_bench.local_copy(OSDI, folder, "make model"), saves=saves,
        last=CODES - 1, writes=writes))
    for index in range(len(chunks)):
        (folder / f"transfer_{index:02d}.txt").unlink(missing_ok=True)
    command_bench.run_ngspice(deck, deck.with_suffix(".log"), "linearity_finished", progress)

    transfers = []
    for index, chunk in enumerate(chunks):
        data = read_wrdata(folder / f"transfer_{index:02d}.txt", names[index])
        for k in chunk:
            transfers.append(transfer_columns(data, f"i(vpin_{k})", f"i(vref_{k})"))
    return transfers


# Calibration of one die
def calibration_folder(folder, image=COSIM_IMAGE):
    """Prepare the folder of the dies' searches; return the image's name for sim_args."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(command_bench.SPICEINIT)
    command_bench.local_copy(OSDI, folder, "make model")
    return command_bench.cosim_image(image, folder)


def search_deck(folder, die, values, vdd, image=COSIM_IMAGE.name):
    line = instance_line("Ndie", model_nodes("", [f"trim{bit}" for bit in range(5)],
                                             "sel_ref", "sel_cmp", "cmp", "refok"), "firmax_va", values)
    moments = {"start": GAIN_WINDOW[0], "end": GAIN_WINDOW[1]}
    finds = "\n".join(f"meas tran {label}{bit} find v(trim{bit}) at={moment:g}"
                      for label, moment in moments.items() for bit in range(5))
    found = " ".join(f"{label}{bit} $&{label}{bit}" for label in moments for bit in range(5))
    deck = folder / f"die_{die:04d}.sp"
    deck.write_text(SEARCH_DECK.format(
        die=die, logic=LOGIC, image=image, vdd=vdd, sites=sites("", capacitors=True),
        line=line, osdi=OSDI.name, stop=f"{SEARCH_STOP:g}", start=f"{GAIN_WINDOW[0]:g}",
        end=f"{GAIN_WINDOW[1]:g}",
        half=vdd / 2, finds=finds, found=found))
    return deck


def measure_search(lines, vdd):
    """Return the code, pin and reference currents of one die's search from its log."""
    points = read_points(lines, "die_result")
    if len(points) != 1:
        raise ModelError(f"expected one die_result line, found {len(points)}")
    point = points[0]
    needed = ["pin", "reference", "done_at", "calfail"] + [f"{label}{bit}" for label in ("start", "end")
                                                 for bit in range(5)]
    missing = [name for name in needed if name not in point]
    if missing:
        raise ModelError(f"the die_result line lacks {', '.join(missing)}")
    if point["done_at"] > GAIN_WINDOW[0] - 1e-6:
        raise CalibrationError(f"done rises at {point['done_at'] * 1e6:.2f} us, too late for the window")
    codes = [decode_code([point[f"{label}{bit}"] for bit in range(5)], vdd) for label in ("start", "end")]
    if codes[0] != codes[1]:
        raise CalibrationError(f"the code moves from {codes[0]} to {codes[1]} in the window")
    if point["calfail"] > vdd / 2:
        raise CalibrationError(f"calfail is high, so the search failed and restored code {codes[0]}")
    if point["reference"] <= 0 or point["pin"] <= 0:
        raise CalibrationError("the pin or reference current does not flow")
    return codes[0], point["pin"], point["reference"]


def run_search(folder, die, values, vdd, image):
    deck = search_deck(folder, die, values, vdd, image)
    try:
        lines = command_bench.run_ngspice(deck, deck.with_suffix(".log"), "search_finished", quiet)
        return {"die": die, **dict(zip(("code", "pin", "reference"), measure_search(lines, vdd)))}
    except (BenchError, CalibrationError, ModelError) as error:
        return {"die": die, "failure": str(error)}


def run_searches(folder, parameters, vdd):
    image = calibration_folder(folder)
    results = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_search, folder, die, values, vdd, image)
                   for die, values in enumerate(parameters)]
        for future in futures:
            results.append(future.result())
            if len(results) % 100 == 0:
                progress(f"{len(results)} of {len(parameters)} dies calibrated")
    return results


# Records bench, run by signoff
def bench():
    started = time.monotonic()
    header, netlist, work, vdd = command_bench.signoff_run(progress)
    for path, make in ((OSDI, "make model"), (COSIM_IMAGE, "make rtl")):
        if not path.is_file():
            raise BenchError(f"missing {path}, run {make} first")

    # block parameters and their spreads, then the dies
    core_open = open_core(subcircuit(netlist.read_text(), "wta_core"), progress)
    _, _, samples = model.block_parameters(work, header, netlist, core_open, vdd)
    parameters = [instance_parameters(die) for die in draw_joint(samples, DIES, DIE_SEED)]
    progress(f"drew {len(parameters)} dies with seed {DIE_SEED} from the {len(samples)} sampled parameter vectors")
    blocks_done = time.monotonic()

    # sweep every die's code
    transfers = run_transfers(work / "linearity", parameters, vdd)
    linearity = []
    for die, (pins, references) in enumerate(transfers):
        linearity.append({"die": die, **die_linearity(pins),
                          "nearest_code": die_nearest_code(pins, references)})
    sweep_done = time.monotonic()
    dnl = spread_summary([row["dnl"] for row in linearity])
    inl = spread_summary([row["inl"] for row in linearity])
    monotonic = 100.0 * sum(row["monotonic"] for row in linearity) / len(linearity)
    progress(f"DNL worst {dnl['worst']:.4f} LSB, INL worst {inl['worst']:.4f} LSB, "
             f"{monotonic:.1f}% monotonic")

    # calibrate every die
    searches = run_searches(work / "calibration", parameters, vdd)
    rows, failures, agreement = [], [], 0.0
    for search in searches:
        die = search["die"]
        nearest = linearity[die]["nearest_code"]
        if "failure" in search:
            failures.append({"die": die, "failure": search["failure"]})
            rows.append({"die": die, "code": None, "nearest_code": nearest, "gain_error_pct": None})
            continue
        code = search["code"]
        ratio = search["pin"] / search["reference"]
        pins, references = transfers[die]
        agreement = max(agreement, abs(ratio / (pins[code] / references[code]) - 1))
        rows.append({"die": die, "code": code, "nearest_code": nearest,
                     "gain_error_pct": 100 * (ratio - 1)})
    search_done = time.monotonic()
    progress(f"search and sweep at the same code differ by at most {100 * agreement:.2g}% of reading")
    if agreement > AGREEMENT:
        raise BenchError("the sweep does not reproduce a die's search at its code")
    for failure in failures:
        progress(f"die {failure['die']} failed: {failure['failure']}")
    shares = calibration_shares(rows)
    gains = [row["gain_error_pct"] for row in rows if row["gain_error_pct"] is not None]
    codes = [abs(row["code"] - row["nearest_code"]) for row in rows if row["code"] is not None]

    # write the per-die tables and the summary
    with open(work / "linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["die", "dnl_worst_lsb", "inl_worst_lsb", "monotonic", "nearest_code"])
        for row in linearity:
            writer.writerow([row["die"], f"{row['dnl']:.6f}", f"{row['inl']:.6f}",
                             int(row["monotonic"]), row["nearest_code"]])
    write_calibration(work / "calibration.csv", rows)
    summary = {
        "dies": len(parameters), "die_seed": DIE_SEED, "mismatch_seeds": model.MISMATCH_SEEDS,
        "corner": CORNER, "vdd": vdd,
        "dnl_worst_lsb": dnl["worst"], "dnl_p99_lsb": dnl["p99"],
        "inl_worst_lsb": inl["worst"], "inl_p99_lsb": inl["p99"], "monotonic_pct": monotonic,
        "within_1lsb_pct": shares["code"], "within_1pct_pct": shares["gain"],
        "gain_worst_pct": max(abs(gain) for gain in gains) if gains else None,
        "code_error_worst_lsb": max(codes) if codes else None,
        "on_nearest_pct": 100.0 * codes.count(0) / len(rows),
        "gain_mean_pct": float(np.mean(gains)) if gains else None,
        "gain_sigma_pct": float(np.std(gains, ddof=1)) if len(gains) > 1 else None,
        "codes_off": sorted({(row["code"], row["nearest_code"]) for row in rows
                             if row["code"] is not None and abs(row["code"] - row["nearest_code"]) > 1}),
        "failures": failures, "agreement_pct": 100 * agreement if gains else None,
        "seconds": {"blocks": blocks_done - started, "linearity": sweep_done - blocks_done,
                    "calibration": search_done - sweep_done},
    }
    (work / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    print(f"dnl_worst_lsb = {dnl['worst']:.4f}")
    print(f"dnl_p99_lsb = {dnl['p99']:.4f}")
    print(f"inl_worst_lsb = {inl['worst']:.4f}")
    print(f"inl_p99_lsb = {inl['p99']:.4f}")
    print(f"monotonic_pct = {monotonic:.1f}")
    print(f"cal_within_1lsb_pct = {shares['code']:.1f}")
    print(f"cal_within_1pct_pct = {shares['gain']:.1f}")
    print(f"cal_failed_dies = {len(failures)}")


def write_calibration(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["die", "code", "nearest_code", "gain_error_pct"])
        for row in rows:
            gain = row["gain_error_pct"]
            writer.writerow([row["die"], "" if row["code"] is None else row["code"],
                             row["nearest_code"], "" if gain is None else f"{gain:.6f}"])


# Report of the last run
def commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    name = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--", ".", *(f":!{path.relative_to(ROOT)}" for path in (DOC, HISTOGRAM)))
    return name + (" with uncommitted changes" if changed else "")


def failure_reason(output):
    log = RUN_FOLDER / "command.log"
    if log.is_file():
        lines = [line for line in log.read_text(errors="replace").splitlines()
                 if line.startswith("records bench failed:")]
        if lines:
            return lines[-1].split(":", 1)[1].strip().replace(f"{ROOT}/", "")
    lines = [line for line in output.splitlines() if line.strip()]
    return " / ".join(lines[-3:]) or "signoff printed nothing"


def draw_histogram(linearity, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(linearity, newline="") as handle:
        rows = list(csv.DictReader(handle))
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, column, title in zip(axes, ["dnl_worst_lsb", "inl_worst_lsb"],
                                   ["worst DNL of each die", "worst INL of each die"]):
        axis.hist([float(row[column]) for row in rows], bins=40, color="tab:blue")
        axis.set_title(f"{title}, {len(rows)} dies", fontsize=9)
        axis.set_xlabel("LSB (end points of the die)")
        axis.set_ylabel("dies")
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    progress(f"wrote {path.relative_to(ROOT)}")


def failed_page(command, reason, made_on):
    return f"""# Model records

This page is written by `make records` (benches/records.py) from its last run.

The last run failed, so it holds no figures. It ran `{' '.join(command)}` on commit {made_on}, and the bench stopped with:

```
{reason}
```

The run folder is {RUN_FOLDER.relative_to(ROOT)}, and signoff's output is in {(RECORDS / 'signoff.log').relative_to(ROOT)}.
"""


def optional(value, form, unit):
    return "none, every run failed" if value is None else f"{value:{form}}{unit}"


def mean_and_sigma(summary):
    if summary["gain_sigma_pct"] is None:
        return "too few runs finished"
    return f"{summary['gain_mean_pct']:.3f} and {summary['gain_sigma_pct']:.3f}% of reading"


def page(command, summary, minutes, made_on):
    folder = RUN_FOLDER.relative_to(ROOT)
    seconds = summary["seconds"]
    seeds = summary["mismatch_seeds"]
    failures = summary["failures"]
    dies = summary["dies"]
    off = summary["codes_off"]
    outside_gain = 100 - summary["within_1pct_pct"]

    lines = []
    if off:
        pairs = ", ".join(f"{code} against {nearest}" for code, nearest in off)
        lines.append(f"{100 - summary['within_1lsb_pct']:.1f}% of the dies end more than 1 LSB "
                     f"from their nearest code (search against nearest: {pairs}).")
    if outside_gain > 0:
        worst = summary["gain_worst_pct"]
        lines.append(f"{outside_gain:.1f}% of the dies are more than 1% of reading off after "
                     f"calibration or have no reading"
                     + (f", and the worst reading is {worst:.3f}% off." if worst is not None else "."))
    if failures:
        shown = "\n".join(f"- die {failure['die']}: {failure['failure']}" for failure in failures[:10])
        more = (f"\n\nThe other {len(failures) - 10} are listed in {RUN_FOLDER.relative_to(ROOT)}/summary.json."
                if len(failures) > 10 else "")
        lines.append(f"{len(failures)} calibration runs failed and count outside both shares:\n\n{shown}{more}")
    if summary["monotonic_pct"] < 100:
        lines.append(f"{100 - summary['monotonic_pct']:.1f}% of the dies have a trim DAC that is "
                     f"not monotonic.")
    if not lines:
        lines.append("Every die calibrated to within 1 LSB of its nearest code and within 1% of "
                     "reading, every run finished, and every die's trim DAC is monotonic.")
    failures_text = "\n\n".join(lines)
    agreement = ""
    if summary["agreement_pct"] is not None:
        agreement = (f" At each die's own code the search and the sweep differ by at most "
                     f"{summary['agreement_pct']:.2g}% of reading, so both decks hold the same die.")

    return f"""# Model records

This page is written by `make records` (benches/records.py) from its last run.

The trim DAC's full linearity and the calibration over many dies are too long for CI on transistors, so they run on the Verilog-A model of firmax_core (model/firmax.va). Both records use the same {dies} dies, drawn from the block parameters at the typical corner (tt, {summary['vdd']:g} V, 27 C) and their mismatch spreads. `make records` writes build/records/records.toml, which is signoff/firmax.toml with the records bench added, and runs

```
{' '.join(command)}
```

Every figure below comes from the run folder {folder}, made on commit {made_on}, and the bench's log is {folder}/command.log. The whole run took {minutes:.1f} minutes.

## Drawn dies

The bench runs the blocks of the calibration path on transistors through the run's header and netlist with the model bench's own code (folder blocks/), and turns them into model parameters. A seeded mismatch run of the same blocks (seeds {seeds[0]} to {seeds[-1]}, folders mismatch_*/) gives one parameter vector for each sample. The dies are drawn from these vectors with seed {summary['die_seed']}: each die is the samples' mean plus a normal combination of the samples' deviations from it, so the dies keep the samples' covariance. The DAC's steps share the re-mirror and move together on transistors, and they move together in the drawn dies as well. Note that a covariance taken from {len(seeds)} samples is itself uncertain (a spread by about {100 / math.sqrt(2 * (len(seeds) - 1)):.0f}%), so the tails below are estimates. The blocks and the draws took {seconds['blocks']:.0f} s.

## Trim DAC linearity

The code of every die is swept from 0 to 31 in one deck (folder linearity/), with site 1 on the 10 uA reference (sel_ref high, sel_cmp low) and iout held at 0.6 V through 1 kohm. Each die's LSB is (I31 - I0) / 31 from the pin currents at its own end points, and DNL and INL are taken against that line. The table gives the largest magnitude over the dies and the 99th percentile of each die's own largest magnitude. The sweep took {seconds['linearity']:.0f} s.

| Figure | Worst of {dies} dies | 99th percentile |
|---|---|---|
| DNL (LSB) | {summary['dnl_worst_lsb']:.3f} | {summary['dnl_p99_lsb']:.3f} |
| INL (LSB) | {summary['inl_worst_lsb']:.3f} | {summary['inl_p99_lsb']:.3f} |

{summary['monotonic_pct']:.1f}% of the dies are monotonic, that is, the pin current rises at every code. The worst DNL and INL of each die, with their signs, are in {folder}/linearity.csv and plotted below.

![Worst DNL and INL of each drawn die]({HISTOGRAM.name})

## Calibration

Each die calibrates in a deck of its own (folder calibration/, die_NNNN.sp), with the calibration logic build/rtl/firmax_cal.vvp in d_cosim. The wrapper spice/firmax_logic_model.spice is for the model records only. It drives the model's logic inputs from dac_bridge with 10 ns edges, without the kit buffers of spice/firmax_logic.spice. Site 1 is on the reference with hold high, as in the cal bench, and the gain is the pin current over the current entering iref, both averaged from {GAIN_WINDOW[0] * 1e6:g} to {GAIN_WINDOW[1] * 1e6:g} us. The search's code is compared with the die's nearest code, the code whose pin current in the sweep above lies nearest the current entering iref. The {dies} searches took {seconds['calibration']:.0f} s, two at a time.

| Figure | Value |
|---|---|
| Dies on their nearest code | {summary['on_nearest_pct']:.1f}% |
| Dies within 1 LSB of their nearest code | {summary['within_1lsb_pct']:.1f}% |
| Dies within 1% of reading after calibration | {summary['within_1pct_pct']:.1f}% |
| Largest code error | {optional(summary['code_error_worst_lsb'], 'd', ' LSB')} |
| Gain error after calibration, mean and sigma | {mean_and_sigma(summary)} |
| Largest gain error | {optional(summary['gain_worst_pct'], '.3f', '% of reading')} |
| Runs that failed | {len(failures)} |

The specification asks for the final code within 1 LSB of the exhaustive sweep and for a gain error of at most 1% of reading after calibration. Each die's result is in build/records/calibration.csv, with the columns die, code, nearest_code and gain_error_pct (signed, pin over reference less one).{agreement}

## Failures

{failures_text}
"""


def record():
    made_on = commit()
    RECORDS.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(CONFIG_TEXT)
    (RUN_FOLDER / "summary.json").unlink(missing_ok=True)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "records", "--corner", CORNER,
               "--out", str(RUNS.relative_to(ROOT))]
    progress(f"running {' '.join(command)}")
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - started) / 60
    output = result.stdout + result.stderr
    (RECORDS / "signoff.log").write_text(output)
    print(output, end="")

    summary_path = RUN_FOLDER / "summary.json"
    if result.returncode != 0 or not summary_path.is_file():
        reason = failure_reason(output)
        DOC.write_text(failed_page(command, reason, made_on))
        progress(f"the run failed ({reason}), written down in {DOC.relative_to(ROOT)}")
        return 1

    summary = json.loads(summary_path.read_text())
    CALIBRATION_CSV.write_text((RUN_FOLDER / "calibration.csv").read_text())
    progress(f"wrote {CALIBRATION_CSV.relative_to(ROOT)}")
    draw_histogram(RUN_FOLDER / "linearity.csv", HISTOGRAM)
    DOC.write_text(page(command, summary, minutes, made_on))
    progress(f"wrote {DOC.relative_to(ROOT)}")
    return 0


# The bench runs inside signoff with --bench; make records calls the script bare, to run it and report.
if __name__ == "__main__":
    if sys.argv[1:] == ["--bench"]:
        try:
            bench()
        except (BenchError, CalibrationError, LinearityError, ModelError, OSError, ValueError) as error:
            print(f"records bench failed: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(record())
