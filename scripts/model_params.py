"""Parameters of the Verilog-A model from block runs, and dies drawn from them

The model bench's decks echo one line per operating point, a tag followed by
name and value pairs. This module reads those lines, turns each block's points
into the model's parameters, takes the spread of each parameter over seeded
mismatch runs, draws dies, and reads each drawn die's transition point.
"""

import math

import numpy as np

# Nominal full scale of the transition row, and the window of the yield row
INPUT = 10e-6
YIELD_WINDOW = 0.5e-6

# Parameters of model/firmax.va that the block runs give
CORE = ["vsite", "rsite", "gain", "transition", "base", "step0", "step1", "step2", "step3",
        "step4", "slice", "kout", "idd_core"]
CALCMP = ["cmpos", "vcmp", "idd_calcmp"]
REFDIST = ["vref", "rref", "kref1", "kref2", "kref3", "kref4", "ksink", "idd_refdist"]


class ModelError(Exception):
    pass


def read_points(lines, tag):
    """Return the points of one tag as dicts of floats, in the order printed.

    A point is a line "TAG name value name value ...". Any line of that tag
    that is not made of finite name and value pairs fails.
    """
    points = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        pairs = fields[1:]
        if not pairs or len(pairs) % 2:
            raise ModelError(f"garbled {tag} line: {line.strip()}")
        point = {}
        for name, text in zip(pairs[::2], pairs[1::2]):
            try:
                value = float(text)
            except ValueError as error:
                raise ModelError(f"garbled value in {tag} line: {line.strip()}") from error
            if not math.isfinite(value):
                raise ModelError(f"value not finite in {tag} line: {line.strip()}")
            point[name] = value
        points.append(point)
    return points


def _one(points, tag, **match):
    """Return the single point whose fields equal match."""
    found = [point for point in points
             if all(abs(point.get(name, math.nan) - value) < 1e-9 for name, value in match.items())]
    if len(found) != 1:
        raise ModelError(f"expected one {tag} point with {match}, found {len(found)}")
    return found[0]


def _field(point, name, tag):
    if name not in point:
        raise ModelError(f"a {tag} point lacks {name}")
    return point[name]


def core_parameters(lines):
    """Return the core's and the trim DAC's parameters from the core deck's output.

    core_point: code, sel_cmp, vload, pin (A into the load), icmp (A into the
    held icmp node), sum (A through the mirror's input), in4 and in1 (V), i4 and
    i1 (A entering those inputs), idd (A). core_trip: low and high of the last
    window of the transition search, i1 and i2 (A entering the held and the
    swept input at its middle).
    """
    tag = "core_point"
    points = read_points(lines, tag)
    if not points:
        raise ModelError("the core deck printed no points")

    def ratio(point, name):
        total = _field(point, "sum", tag)
        if total <= 0:
            raise ModelError(f"the sum current is {total} A, the core does not run")
        return _field(point, name, tag) / total

    zero = _one(points, tag, code=0, sel_cmp=0, vload=0.6)
    base = ratio(zero, "pin")
    steps = []
    for bit in range(5):
        point = _one(points, tag, code=2 ** bit, sel_cmp=0, vload=0.6)
        steps.append(ratio(point, "pin") - base)
    middle = _one(points, tag, code=16, sel_cmp=0, vload=0.6)
    steered = _one(points, tag, code=16, sel_cmp=1, vload=0.6)
    low = _one(points, tag, code=16, sel_cmp=0, vload=0.4)
    high = _one(points, tag, code=16, sel_cmp=0, vload=0.8)

    i4, i1 = _field(middle, "i4", tag), _field(middle, "i1", tag)
    if i4 <= i1:
        raise ModelError("the winning input does not carry the larger current")
    pin = _field(middle, "pin", tag)
    if pin <= 0:
        raise ModelError(f"the pin current is {pin} A at code 16")

    trips = read_points(lines, "core_trip")
    if len(trips) != 1:
        raise ModelError(f"expected one core_trip line, found {len(trips)}")
    trip = trips[0]
    return {
        "vsite": _field(middle, "in4", tag),
        "rsite": (_field(middle, "in4", tag) - _field(middle, "in1", tag)) / (i4 - i1),
        "gain": _field(middle, "sum", tag) / i4,
        "transition": _field(trip, "i2", "core_trip") - _field(trip, "i1", "core_trip"),
        "wres": _field(trip, "high", "core_trip") - _field(trip, "low", "core_trip"),
        "base": base,
        **{f"step{bit}": step for bit, step in enumerate(steps)},
        "slice": ratio(middle, "pin") - ratio(steered, "icmp"),
        "kout": (_field(high, "pin", tag) - _field(low, "pin", tag)) / (0.4 * pin),
        "idd_core": -_field(middle, "idd", tag),
    }


def calcmp_parameters(lines, vdd, shunt=1e9):
    """Return the comparator's offset, input voltage and supply from the calcmp deck.

    cmp_trip: delta (A added to the balanced 10 uA source and sink at the
    middle of the last window), vin (V), idd (A). The two 1 Gohm shunts of
    the source and the sink add (vdd - vin)/shunt - vin/shunt.
    """
    trips = read_points(lines, "cmp_trip")
    if len(trips) != 1:
        raise ModelError(f"expected one cmp_trip line, found {len(trips)}")
    trip = trips[0]
    vin = _field(trip, "vin", "cmp_trip")
    net = _field(trip, "delta", "cmp_trip") + (vdd - vin) / shunt - vin / shunt
    return {"cmpos": net, "vcmp": vin, "idd_calcmp": -_field(trip, "idd", "cmp_trip")}


def refdist_parameters(lines):
    """Return the reference copies, the iref pin and the idle supply from the refdist deck.

    ref_point: sel_ref, iref (A entering the pin), viref (V), ical1..ical4 (A
    out of each copy), icmp (A into the held icmp node, negative for a sink),
    idd (A).
    """
    tag = "ref_point"
    points = read_points(lines, tag)
    on = [point for point in points if point.get("sel_ref") == 1]
    off = [point for point in points if point.get("sel_ref") == 0]
    if len(on) != 2 or len(off) != 1:
        raise ModelError(f"expected two ref_point lines with sel_ref 1 and one with 0, "
                         f"found {len(on)} and {len(off)}")
    on.sort(key=lambda point: _field(point, "iref", tag))
    lower, upper = on
    iref = _field(upper, "iref", tag)
    if iref <= 0 or iref - _field(lower, "iref", tag) <= 0:
        raise ModelError("the reference points do not carry rising positive currents")
    parameters = {
        "vref": _field(upper, "viref", tag),
        "rref": (_field(upper, "viref", tag) - _field(lower, "viref", tag))
                / (iref - _field(lower, "iref", tag)),
        "ksink": -_field(upper, "icmp", tag) / iref,
        "idd_refdist": -_field(off[0], "idd", tag),
    }
    for site in range(1, 5):
        parameters[f"kref{site}"] = _field(upper, f"ical{site}", tag) / iref
    return parameters


def instance_parameters(block, inom=INPUT):
    """Return the model's instance parameters for one die from its block parameters.

    The transition offset is the swept site's need above the held one, so it
    enters as a negative offset of site 2's comparator. The model adds the DAC's
    own supply, so idd0 holds the rest: core and bias less the DAC's branches
    (at code 16, base + steps + slice of the sum current), comparator.
    """
    total_dac = (block["base"] + sum(block[f"step{bit}"] for bit in range(5)) + block["slice"])
    parameters = {
        "inom": inom, "vsite": block["vsite"], "rsite": block["rsite"],
        "vref": block["vref"], "rref": block["rref"],
        "os1": block.get("os1", 0.0), "os2": block.get("os2", 0.0) - block["transition"],
        "os3": block.get("os3", 0.0), "os4": block.get("os4", 0.0),
        "base": block["base"], "slice": block["slice"], "kout": block["kout"],
        "ksink": block["ksink"], "cmpos": block["cmpos"], "vcmp": block["vcmp"],
        "idd0": block["idd_core"] - total_dac * block["gain"] * inom + block["idd_calcmp"],
    }
    for cell in range(1, 5):
        parameters[f"gain{cell}"] = block.get(f"gain{cell}", block["gain"])
        parameters[f"kref{cell}"] = block[f"kref{cell}"]
    for bit in range(5):
        parameters[f"step{bit}"] = block[f"step{bit}"]
    if block["wres"] > 0:
        parameters["wres"] = block["wres"]
    return parameters


def instance_line(name, nodes, model, parameters):
    """Return an ngspice instance line of the model with every parameter written out."""
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    return f"{name} {' '.join(nodes)} {model} {values}"


def spreads(samples, names):
    """Return the standard deviation of each named parameter over the samples."""
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples are too few for a spread")
    result = {}
    for name in names:
        values = np.array([sample[name] for sample in samples], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ModelError(f"a mismatch sample of {name} is not finite")
        result[name] = float(np.std(values, ddof=1))
    return result


def draw_dies(nominal, sigma, count, seed):
    """Draw dies: each parameter normal about its nominal with its own spread.

    The transition offset's spread is that of a difference of two cells, so
    each cell's comparator offset gets sigma / sqrt(2), and each cell's gain
    the gain's spread.
    """
    rng = np.random.default_rng(seed)
    dies = []
    for _ in range(count):
        die = {}
        for name, value in nominal.items():
            spread = sigma.get(name, 0.0)
            if name == "transition":
                die[name] = value
                for cell in range(1, 5):
                    die[f"os{cell}"] = rng.normal(0.0, spread / math.sqrt(2))
            elif name == "gain":
                die[name] = value
                for cell in range(1, 5):
                    die[f"gain{cell}"] = rng.normal(value, spread)
            else:
                die[name] = rng.normal(value, spread) if spread > 0 else value
        dies.append(die)
    return dies


def transition_points(swept, flags, level):
    """Return, for each die's flag column, the swept current at its first rising crossing.

    A die whose flag never crosses within the sweep gets nan: its transition
    lies outside the swept range.
    """
    swept = np.asarray(swept, dtype=float)
    if swept.ndim != 1 or swept.size < 2 or np.any(np.diff(swept) <= 0):
        raise ModelError("the swept current must rise through two points or more")
    points = []
    for column in flags:
        column = np.asarray(column, dtype=float)
        if column.shape != swept.shape or not np.all(np.isfinite(column)):
            raise ModelError("a flag column does not match the sweep or is not finite")
        above = column > level
        rising = np.nonzero(~above[:-1] & above[1:])[0]
        if above[0] or rising.size == 0:
            points.append(math.nan)
            continue
        index = rising[0]
        fraction = (level - column[index]) / (column[index + 1] - column[index])
        points.append(swept[index] + fraction * (swept[index + 1] - swept[index]))
    return np.array(points)


def yield_pct(points, held=INPUT, window=YIELD_WINDOW):
    """Return the share of transition points within held +- window, in percent."""
    points = np.asarray(points, dtype=float)
    if points.size == 0:
        raise ModelError("no dies to count")
    inside = np.isfinite(points) & (np.abs(points - held) <= window)
    return 100.0 * float(np.count_nonzero(inside)) / points.size
