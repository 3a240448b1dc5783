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
CORE = ["vsite", "rsite", "gain", "gslope", "transition", "idd_core"]
DAC = ["base", "step0", "step1", "step2", "seg1", "seg2", "seg3", "slice", "kout", "dslope"]
STEPS = ["step0", "step1", "step2", "seg1", "seg2", "seg3"]
CALCMP = ["cmpos", "vcmp", "idd_calcmp"]
REFDIST = ["vref", "rref", "kref1", "kref2", "kref3", "kref4", "ksink", "irefok", "idd_refdist"]
BIAS = ["idd_bias"]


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


def _line_at(xs, ys, x0):
    """Value and slope at x0 of the least-squares line through the points."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if xs.size < 2 or np.ptp(xs) <= 0:
        raise ModelError("a fit needs two points or more at different currents")
    slope, offset = np.polyfit(xs, ys, 1)
    return float(offset + slope * x0), float(slope)


def core_parameters(lines, inom=INPUT):
    """Return the core's parameters from the core deck's output.

    core_point: i4 (the bench's nominal site-4 current), i4in and i1 (A entering
    site 4 and site 1), in4 and in1 (V), idac (A that the core sends into the
    trim DAC's input), idd (A). The points sweep site 4 with the others lower,
    and the gain, the site input and the supply are lines fitted through them
    and read at inom. core_trip: low and high of the last window of the
    transition search, i1 and i2 (A entering the held and the swept input at
    its middle).
    """
    tag = "core_point"
    points = read_points(lines, tag)
    if len(points) < 3:
        raise ModelError(f"the core deck printed {len(points)} points, at least 3 needed")
    current = np.array([_field(point, "i4in", tag) for point in points])
    if np.any(current <= 0):
        raise ModelError("a site-4 current is not positive")
    for point in points:
        if _field(point, "i1", tag) >= _field(point, "i4in", tag):
            raise ModelError("the winning input does not carry the larger current")
    idac = np.array([_field(point, "idac", tag) for point in points])
    if np.any(idac <= 0):
        raise ModelError("the core sends no current into the trim DAC")
    gain, gain_slope = _line_at(current, idac / current, inom)
    vsite, rsite = _line_at(current, [_field(point, "in4", tag) for point in points], inom)
    idd, _ = _line_at(current, [-_field(point, "idd", tag) for point in points], inom)

    trips = read_points(lines, "core_trip")
    if len(trips) != 1:
        raise ModelError(f"expected one core_trip line, found {len(trips)}")
    trip = trips[0]
    return {
        "vsite": vsite,
        "rsite": rsite,
        "gain": gain,
        "gslope": gain_slope / gain,
        "transition": _field(trip, "i2", "core_trip") - _field(trip, "i1", "core_trip"),
        "wres": _field(trip, "high", "core_trip") - _field(trip, "low", "core_trip"),
        "idd_core": idd,
    }


def _dac_columns(code):
    """Return the fit's row for one code: one, bits 0 to 2 and the three segments."""
    bits = [(code >> bit) & 1 for bit in range(5)]
    segments = [bits[3] | bits[4], bits[4], bits[3] & bits[4]]
    return [1.0] + [float(value) for value in bits[:3] + segments]


def dac_parameters(lines, inom=INPUT):
    """Return the trim DAC's parameters from the DAC deck's output.

    dac_point: code, sel_cmp, vload, iin (A entering the DAC's input), pin (A
    into the load), icmp (A into the held icmp node). base, the steps of bits
    0 to 2 and the three segments that trim[4:3] turns on in thermometer code
    are the least-squares fit over every code at 0.6 V; the slice is the pin
    against icmp at code 16; kout is the pin's change from 0.4 to 0.8 V, and
    dslope the ratio's change with the input current, both at code 16.
    """
    tag = "dac_point"
    points = read_points(lines, tag)
    if not points:
        raise ModelError("the DAC deck printed no points")

    def ratio(point, name):
        current = _field(point, "iin", tag)
        if current <= 0:
            raise ModelError(f"the DAC's input current is {current} A")
        return _field(point, name, tag) / current

    sweep = [point for point in points
             if point.get("sel_cmp") == 0 and abs(point.get("vload", 0) - 0.6) < 1e-9
             and abs(point.get("iin", 0) - inom) < 0.05 * inom]
    codes = sorted(int(round(_field(point, "code", tag))) for point in sweep)
    if codes != list(range(32)):
        raise ModelError(f"the code sweep holds {len(codes)} points, expected codes 0 to 31 once each")
    design = np.array([_dac_columns(int(round(point["code"]))) for point in sweep])
    fit, *_ = np.linalg.lstsq(design, np.array([ratio(point, "pin") for point in sweep]), rcond=None)

    middle = _one(sweep, tag, code=16)
    steered = _one(points, tag, code=16, sel_cmp=1)
    low = _one(points, tag, code=16, sel_cmp=0, vload=0.4)
    high = _one(points, tag, code=16, sel_cmp=0, vload=0.8)
    currents = [point for point in points
                if point.get("code") == 16 and point.get("sel_cmp") == 0
                and abs(point.get("vload", 0) - 0.6) < 1e-9]
    if len(currents) < 2:
        raise ModelError("the DAC deck printed code 16 at one input current only")
    level, slope = _line_at([_field(point, "iin", tag) for point in currents],
                            [ratio(point, "pin") for point in currents], inom)
    return {
        "base": float(fit[0]),
        **{name: float(value) for name, value in zip(STEPS, fit[1:])},
        "slice": ratio(middle, "pin") - ratio(steered, "icmp"),
        "kout": (ratio(high, "pin") - ratio(low, "pin")) / (0.4 * ratio(middle, "pin")),
        "dslope": slope / level,
    }


def corebias_parameters(lines):
    """Return the bias cell's own supply from its deck: bias_point idd (A)."""
    points = read_points(lines, "bias_point")
    if len(points) != 1:
        raise ModelError(f"expected one bias_point line, found {len(points)}")
    idd = -_field(points[0], "idd", "bias_point")
    if idd <= 0:
        raise ModelError(f"the bias cell draws {idd} A, it does not run")
    return {"idd_bias": idd}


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
    idd (A). refok_trip: iin, the current entering iref at which refok rises,
    from the middle of the last window of a search with sel_ref high.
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
    trips = read_points(lines, "refok_trip")
    if len(trips) != 1:
        raise ModelError(f"expected one refok_trip line, found {len(trips)}")
    parameters["irefok"] = _field(trips[0], "iin", "refok_trip")
    if not 0 < parameters["irefok"] < iref:
        raise ModelError(f"refok rises at {parameters['irefok']} A, outside 0 to the reference")
    return parameters


def instance_parameters(block, inom=INPUT):
    """Return the model's instance parameters for one die from its block parameters.

    The transition offset is the swept site's need above the held one, so it
    enters as a negative offset of site 2's comparator. The model adds the DAC's
    own branches to the supply, so idd0 holds the rest: the core deck's supply
    (core, bias cell and DAC at code 16) less the DAC's branches (base, steps
    and slice of the DAC's input), the comparator, and refdist with sel_ref low
    less the bias cell that both decks hold.
    """
    total_dac = block["base"] + sum(block[name] for name in STEPS) + block["slice"]
    parameters = {
        "inom": inom, "vsite": block["vsite"], "rsite": block["rsite"],
        "vref": block["vref"], "rref": block["rref"],
        "os1": block.get("os1", 0.0), "os2": block.get("os2", 0.0) - block["transition"],
        "os3": block.get("os3", 0.0), "os4": block.get("os4", 0.0),
        "gslope": block["gslope"],
        "base": block["base"], "slice": block["slice"], "kout": block["kout"], "dslope": block["dslope"],
        "ksink": block["ksink"], "irefok": block["irefok"], "cmpos": block["cmpos"], "vcmp": block["vcmp"],
        "idd0": (block["idd_core"] - total_dac * block["gain"] * inom + block["idd_calcmp"]
                 + block["idd_refdist"] - block["idd_bias"]),
    }
    for cell in range(1, 5):
        parameters[f"gain{cell}"] = block.get(f"gain{cell}", block["gain"])
        parameters[f"kref{cell}"] = block[f"kref{cell}"]
    for name in STEPS:
        parameters[name] = block[name]
    if block["wres"] > 0:
        parameters["wres"] = block["wres"]
    return parameters


def _error_pct(point, tag):
    """Model's gain against the transistors' at one point, in percent of reading."""
    gains = []
    for view in ("t", "m"):
        pin, current = _field(point, f"{view}pin", tag), _field(point, f"{view}in", tag)
        if pin <= 0 or current <= 0:
            raise ModelError(f"a {tag} line has no current at the pin or the input: {point}")
        gains.append(pin / current)
    return 100.0 * abs(gains[1] / gains[0] - 1)


def _load_name(vload):
    text = f"{vload:g}"
    return text.replace(".", "v") if "." in text else f"{text}v"


def check_figures(lines):
    """Return the agreement of model and transistors at the check deck's points.

    check_point: part (0 for site 4's currents, 1 for the other pin voltages,
    2 for the code sweep), i4 (site 4's nominal current), vload, sel_ref, code,
    and for each view (t for transistors, m for the model) pin and in, the pin
    current and the current entering the compared input (site 4, or iref with
    sel_ref high). Each figure is the model's gain against the transistors' in
    percent: one for each site-4 current, one for each pin voltage, and the
    largest over the code sweep, which must hold every code once.
    """
    tag = "check_point"
    points = read_points(lines, tag)
    parts = {0: [], 1: [], 2: []}
    for point in points:
        part = _field(point, "part", tag)
        if part not in parts:
            raise ModelError(f"a {tag} line has part {part}")
        parts[part].append(point)
    sites = sorted(parts[0], key=lambda point: _field(point, "i4", tag))
    loads = sorted(parts[1], key=lambda point: _field(point, "vload", tag))
    sweep = parts[2]
    if not sites or not loads:
        raise ModelError(f"the check deck printed {len(sites)} site points and {len(loads)} load points")
    codes = sorted(int(round(_field(point, "code", tag))) for point in sweep)
    if codes != list(range(32)):
        raise ModelError(f"the code sweep holds {len(codes)} points, expected codes 0 to 31 once each")

    figures = {}
    for point in sites:
        figures[f"imax_error_{point['i4'] * 1e6:g}ua_pct"] = _error_pct(point, tag)
    for point in loads:
        figures[f"imax_error_{_load_name(point['vload'])}_pct"] = _error_pct(point, tag)
    if len(figures) != len(sites) + len(loads):
        raise ModelError("two check points give the same figure")
    figures["code_sweep_error_max_pct"] = max(_error_pct(point, tag) for point in sweep)
    return figures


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


def draw_joint(samples, count, seed, names=None):
    """Draw dies from the sampled parameter vectors, keeping their correlations.

    Each die is the sample mean plus a normal combination of the samples'
    deviations from it, sum of z_k (x_k - mean) / sqrt(n - 1) with z_k
    standard normal, so the dies have the samples' mean and covariance. The
    DAC's steps, which share the re-mirror, move together as they do on
    transistors. Parameters that a sample lacks are not drawn.
    """
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples are too few to draw from")
    names = sorted(set.intersection(*(set(sample) for sample in samples))) if names is None else names
    matrix = np.array([[sample[name] for name in names] for sample in samples], dtype=float)
    if not np.all(np.isfinite(matrix)):
        raise ModelError("a mismatch sample holds a value that is not finite")
    mean = matrix.mean(axis=0)
    deviations = (matrix - mean) / math.sqrt(len(samples) - 1)
    weights = np.random.default_rng(seed).standard_normal((count, len(samples)))
    drawn = mean + weights @ deviations
    return [dict(zip(names, (float(value) for value in row))) for row in drawn]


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


def yield_bound_pct(mean, sigma, samples, held=INPUT, window=YIELD_WINDOW, confidence=0.95):
    """Return a lower bound of a normal yield at the given confidence, in percent.

    mean and sigma are the sample mean (less held) and the sample standard
    deviation of the transition point over samples draws. Mood's joint region
    bounds both at once: sigma lies below sigma sqrt((n - 1) / chi2(a, n - 1))
    and the true mean within z sigma_true / sqrt(n) of the sample mean, each
    with probability sqrt(confidence). The two estimates of a normal sample
    are independent, so the region holds with the given confidence, and the
    bound is the least share within held +- window over that region: the
    largest sigma with the mean at the edge farther from held.
    """
    from scipy.stats import chi2, norm

    if samples < 2:
        raise ModelError(f"{samples} samples give no spread")
    if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma <= 0:
        raise ModelError(f"the transition spread must be positive and finite, got {sigma}")
    part = math.sqrt(confidence)
    upper = sigma * math.sqrt((samples - 1) / chi2.ppf(1 - part, samples - 1))
    shift = norm.ppf(0.5 + part / 2) * upper / math.sqrt(samples)
    worst = abs(mean) + shift
    inside = norm.cdf((window - worst) / upper) - norm.cdf((-window - worst) / upper)
    return 100.0 * float(inside)
