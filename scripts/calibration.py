"""Calibration measurements"""

import math
import re

import numpy as np

SWEEP_POINT = re.compile(r"^sweep_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
CODES = 32


class CalibrationError(Exception):
    pass


def read_wrdata(path, names):
    """Return the named columns of an ngspice wrdata file as arrays.

    The file must have been written with wr_singlescale and wr_vecnames, so that
    its first line names every column and the first column is the scale.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise CalibrationError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise CalibrationError(f"{path} holds {len(lines)} lines, too few for a waveform")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise CalibrationError(f"{path} lacks the columns {', '.join(missing)}")

    # convert every row, and refuse short, long or garbled ones
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CalibrationError(f"{path} line {number} has {len(fields)} fields, "
                                   f"the header {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise CalibrationError(f"{path} line {number} is garbled: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise CalibrationError(f"{path} line {number} holds a value that is not finite")
        rows.append(row)
    table = np.array(rows)

    # a second data set would make the scale run backwards
    if np.any(np.diff(table[:, 0]) < 0):
        raise CalibrationError(f"{path} has a scale that runs backwards")
    return {name: table[:, header.index(name)] for name in [header[0], *names]}


def crossings(time, values, level, rising=True):
    """Return the times at which values crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise CalibrationError("a waveform needs matching time and value arrays of two points or more")
    above = values > level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in indices:
        start, stop = values[index], values[index + 1]
        fraction = (level - start) / (stop - start)
        times.append(time[index] + fraction * (time[index + 1] - time[index]))
    return times


def count_cycles(time, clock, enable, done, vdd):
    """Count clock rising edges after enable rises, up to and including the one that sets done.

    Each waveform crosses vdd/2. Returns (cycles, enable time, done time).
    """
    level = vdd / 2
    enable_rises = crossings(time, enable, level)
    if not enable_rises:
        raise CalibrationError("enable never rises")
    enable_at = enable_rises[0]

    if value_at(time, done, enable_at) > level:
        raise CalibrationError("done is already high when enable rises")
    done_rises = [moment for moment in crossings(time, done, level) if moment > enable_at]
    if not done_rises:
        raise CalibrationError("done never rises after enable")
    done_at = done_rises[0]

    edges = [moment for moment in crossings(time, clock, level) if enable_at < moment <= done_at]
    return len(edges), enable_at, done_at


def value_at(time, values, moment):
    """Return values at one moment, interpolated; the moment must lie inside the waveform."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise CalibrationError(f"{moment:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(moment, time, values))


def window_mean(time, values, start, stop):
    """Return the time average of values from start to stop (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise CalibrationError(f"window {start:g} to {stop:g} s lies outside the waveform "
                               f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points))
    return float(area / (stop - start))


def decode_code(voltages, vdd, margin=0.25):
    """Return the code of the trim bits, given their voltages from trim0 up to trim4.

    A bit reads 1 above vdd/2. A voltage within margin x vdd of vdd/2 is neither
    level and fails, as does one outside the rails by more than that margin.
    """
    if len(voltages) != 5:
        raise CalibrationError(f"a code needs 5 bit voltages, got {len(voltages)}")
    code = 0
    for bit, voltage in enumerate(voltages):
        if not math.isfinite(voltage):
            raise CalibrationError(f"trim{bit} is not a number")
        if abs(voltage - vdd / 2) < margin * vdd:
            raise CalibrationError(f"trim{bit} sits mid-rail at {voltage:.3f} V")
        if not -margin * vdd <= voltage <= (1 + margin) * vdd:
            raise CalibrationError(f"trim{bit} lies outside the rails at {voltage:.3f} V")
        if voltage > vdd / 2:
            code |= 1 << bit
    return code


def gain_error_pct(pin_current, reference_current):
    """Return 100 |I_pin / I_ref - 1| for currents that enter the load and the reference pin."""
    for name, current in (("pin", pin_current), ("reference", reference_current)):
        if not math.isfinite(current) or current <= 0:
            raise CalibrationError(f"the {name} current must be positive, got {current!r}")
    return 100 * abs(pin_current / reference_current - 1)


def supply_uw(vdd, supply_current):
    """Return the supply power in uW from the current drawn out of vdd."""
    if not math.isfinite(supply_current) or supply_current <= 0:
        raise CalibrationError(f"the supply current must be drawn from vdd, got {supply_current!r}")
    if not math.isfinite(vdd) or vdd <= 0:
        raise CalibrationError(f"vdd must be positive, got {vdd!r}")
    return vdd * supply_current * 1e6


def read_sweep(lines):
    """Return {code: (pin current, reference current)} from the sweep's sweep_point lines.

    Every code from 0 to 31 must appear exactly once.
    """
    points = {}
    for line in lines:
        if not line.startswith("sweep_point"):
            continue
        match = SWEEP_POINT.match(line.strip())
        if match is None:
            raise CalibrationError(f"garbled sweep line: {line.strip()!r}")
        try:
            code = int(match.group(1))
            pin, reference = float(match.group(2)), float(match.group(3))
        except ValueError as error:
            raise CalibrationError(f"garbled sweep line: {line.strip()!r}") from error
        if not (math.isfinite(pin) and math.isfinite(reference)):
            raise CalibrationError(f"sweep line with a value that is not finite: {line.strip()!r}")
        if code in points:
            raise CalibrationError(f"code {code} appears twice in the sweep")
        points[code] = (pin, reference)
    if sorted(points) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(points))
        raise CalibrationError(f"the sweep lacks codes {missing} or holds others")
    return points


def nearest_code(points):
    """Return the code whose pin current lies nearest its reference current.

    An exact tie goes to the lower code.
    """
    if not points:
        raise CalibrationError("no sweep points")
    return min(sorted(points), key=lambda code: abs(points[code][0] - points[code][1]))


def is_monotonic(points):
    """Tell whether the pin current rises with every code."""
    currents = [points[code][0] for code in sorted(points)]
    return all(later > earlier for earlier, later in zip(currents, currents[1:]))
