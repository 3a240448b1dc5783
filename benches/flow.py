#!/usr/bin/env python3
"""firmax_cal through the stock flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "rtl" / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "firmax_cal" / "base"
LOGS = WORK / "logs" / "sky130hd" / "firmax_cal" / "base"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# Both ends of the supply and temperature range that the kit has Liberty for.
# The derate is in the flow's own SDC.
TIMING_CORNERS = {
    "slow cold": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "slow hot": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast cold": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "fast hot": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}

SLACK_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

WORST_SLACK = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$", re.MULTILINE)


class FlowError(Exception):
    pass


def space_free(path):
    """Return path as the flow can take it: itself, or through a link to the root under /tmp.

    The flow's makefiles and scripts split their paths at spaces, so a
    checkout whose path holds one is reached through a link without any.
    """
    if " " not in str(ROOT):
        return path
    link = Path(tempfile.gettempdir()) / f"firmax_flow_{os.getpid()}"
    if not link.is_symlink():
        link.symlink_to(ROOT)
    return link / path.relative_to(ROOT)


def flow_work():
    """Make build/flow empty and return the folder that the flow writes.

    The flow's scripts resolve links, so in a checkout whose path holds a
    space the flow writes a folder under /tmp, and build/flow links to it.
    """
    if WORK.is_symlink():
        target = WORK.resolve()
        WORK.unlink()
        shutil.rmtree(target, ignore_errors=True)
    elif WORK.exists():
        shutil.rmtree(WORK)
    if " " not in str(ROOT):
        WORK.mkdir(parents=True)
        return WORK
    work = Path(tempfile.mkdtemp(prefix="firmax_flow_work_"))
    WORK.parent.mkdir(parents=True, exist_ok=True)
    WORK.symlink_to(work)
    return work


def run_flow():
    work = flow_work()
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(PDK_ROOT))
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={space_free(CONFIG)}",
               f"WORK_HOME={work}", f"FLOW_HOME={FLOW_HOME}"]
    print("running the flow in", WORK.relative_to(ROOT), flush=True)
    stage = re.compile(r"(?:^Running \S+, stage (\w+)$)|(?:/logs/\S+/(\w+)\.log$)")
    with open(WORK / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.write(line)
            found = stage.search(line)
            if found:
                print("  stage", found.group(1) or found.group(2), flush=True)
    if process.wait() != 0:
        raise FlowError(f"the flow exited with {process.returncode}, see build/flow/flow.log")


def check_derate():
    constraints = (RESULTS / "6_final.sdc").read_text()
    for edge, factor in (("early", "0.95"), ("late", "1.05")):
        if not re.search(rf"set_timing_derate -{edge} {factor}", constraints):
            raise FlowError(f"the routed design's constraints lack the {edge} derate")


def read_slack(name, liberty):
    """Return (setup, hold) worst slack in ns of the routed design on one Liberty."""
    script = WORK / f"slack_{name.replace(' ', '_')}.tcl"
    work = WORK.resolve()
    script.write_text(SLACK_SCRIPT.format(liberty=LIBERTY / liberty, results=work / RESULTS.relative_to(WORK)))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(work / script.name)], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"timing at {name} failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    slacks = dict(WORST_SLACK.findall(result.stdout))
    if set(slacks) != {"max", "min"}:
        raise FlowError(f"no worst slack read at {name}")
    return float(slacks["max"]), float(slacks["min"])


def read_route_violations():
    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    violations = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(violations, int):
        raise FlowError("the router's violation count is missing")
    return violations


def main():
    try:
        run_flow()
        check_derate()

        # time each corner
        setup = []
        hold = []
        for name, liberty in TIMING_CORNERS.items():
            corner_setup, corner_hold = read_slack(name, liberty)
            print(f"  {name}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns",
                  flush=True)
            setup.append(corner_setup)
            hold.append(corner_hold)

        violations = read_route_violations()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
