# Shared parts of the command benches

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STANDARD_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

# Lines of an ngspice log that void a run
FAILURE = re.compile(
    r"^\s*error|\berror:|aborted|timestep too small|singular matrix|no such vector"
    r"|can't find|cannot|not found|unknown|unable to|mismatched",
    re.IGNORECASE)

SPICEINIT = """\
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def signoff_run(progress):
    """Return the run's header, netlist, folder and supply, and report the corner."""
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    work = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    (work / ".spiceinit").write_text(SPICEINIT)
    return header, netlist, work, vdd


def includes(header, netlist, levels, root):
    """Return the include lines of a deck: models, cells, kit buffers if needed, levels."""
    cells = netlist.read_text()
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    if not re.search(r"^\s*\.subckt\s+sky130_fd_sc_hd__buf_2\b", cells, re.IGNORECASE | re.MULTILINE):
        if not STANDARD_CELLS.is_file():
            raise BenchError(f"the kit's standard cells are missing at {STANDARD_CELLS}")
        lines.append(f'.include "{STANDARD_CELLS}"')
    for level in levels:
        # skip a level that the run supplies as a listed cell (the drawn core)
        if re.search(rf"^\s*\.subckt\s+{level}\b", cells, re.IGNORECASE | re.MULTILINE):
            continue
        path = root / "spice" / f"{level}.spice"
        if not path.is_file():
            raise BenchError(f"missing SPICE level {path}")
        lines.append(f'.include "{path}"')
    if not re.search(r"^\s*\.param\b.*\bvdd\s*=", header.read_text(), re.IGNORECASE | re.MULTILINE):
        lines.append(f".param vdd={float(environment('SIGNOFF_VDD'))}")
    return "\n".join(lines)


def local_copy(path, folder, make):
    """Copy a built file into a deck's folder and return its name for the deck.

    ngspice lowercases an absolute sim_args path of d_cosim and does not take a
    quoted pre_osdi path, so a checkout whose path holds a capital letter or a
    space would lose the file. The deck names the copy relatively instead, and
    ngspice runs in the deck's folder.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}, run {make} first")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(path, folder / path.name)
    return path.name


def cosim_image(image, folder):
    """Copy the logic's image into a deck's folder and return its name for sim_args."""
    return local_copy(image, folder, "make rtl")


def run_ngspice(deck, log, finished, progress):
    """Run one deck in batch and return its output lines; any sign of failure raises.

    The messages go to a file of their own beside the log, because ngspice
    writes them unbuffered while its output is buffered, so that a shared file
    can get a message in the middle of an output line.
    """
    progress(f"running ngspice on {deck.name}")
    messages = log.with_name(log.name + ".err")
    with open(log, "w") as handle, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=errors)
    lines = log.read_text(errors="replace").splitlines()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {log} and {messages}")
    failures = [line for line in lines + messages.read_text(errors="replace").splitlines()
                if FAILURE.search(line)]
    if failures:
        raise BenchError(f"{deck.name} failed: {failures[0].strip()} (see {log} and {messages})")
    if not any(line.strip() == finished for line in lines):
        raise BenchError(f"{deck.name} did not reach its end, see {log}")
    return lines


def subcircuit(text, name):
    """Return the lines of one .subckt block, its header first."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise BenchError(f"the netlist has no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


def open_core(block, progress=None):
    """Copy wta_core with the cells' side of the sum node renamed sumc.

    In the schematic the cells are wta_cell instances, and in the extraction
    they are the switch transistors, the only NMOS devices on sum. Both nets
    become ports, so that the deck can open the loop between them.
    """
    header, body = block[0], block[1:]
    if any(line.lstrip().startswith("+") for line in body):
        raise BenchError("wta_core has continuation lines, which this bench does not read")
    opened, lines = 0, []
    for line in body:
        fields = line.split()
        is_cell = len(fields) > 1 and fields[0][:1].upper() == "X" and fields[-1] == "wta_cell"
        is_switch = (len(fields) > 5 and fields[0][:1].upper() == "X"
                     and fields[5].startswith("sky130_fd_pr__nfet_01v8") and "sum" in (fields[1], fields[3]))
        if is_cell:
            fields = [field if field != "sum" else "sumc" for field in fields]
            opened += 1
        elif is_switch:
            fields[1:4] = ["sumc" if node == "sum" else node for node in fields[1:4]]
            opened += 1
        lines.append(" ".join(fields) if (is_cell or is_switch) else line)
    if opened < 4:
        raise BenchError(f"only {opened} connections of the cells to sum were found in wta_core")
    if progress:
        progress(f"opened {opened} connections of the cells to sum")
    header = re.sub(r"^(\s*\.subckt\s+)wta_core\b", r"\1wta_core_open", header, flags=re.IGNORECASE)
    return "\n".join([header + " sum sumc"] + lines) + "\n"
