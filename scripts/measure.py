# Waveform measures for the analog benches

import math
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NOT_FINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)


# Input checks

def _finite_array(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} has a non-finite value at sample {index}")
    return array


def _finite_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _pair(x_name, x, y_name, y):
    x = _finite_array(x_name, x)
    y = _finite_array(y_name, y)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} samples but {y_name} has {y.size}")
    return x, y


def _monotonic(name, x):
    # Repeated values are allowed, because 8-digit wrdata output can print two close time points alike.
    steps = np.diff(x)
    if x[-1] == x[0]:
        raise ValueError(f"{name} does not change")
    if np.any(steps < 0) and np.any(steps > 0):
        index = int(np.flatnonzero(steps * np.sign(x[-1] - x[0]) < 0)[0])
        raise ValueError(f"{name} is not monotonic (turns back after sample {index})")


def _increasing(name, x):
    _monotonic(name, x)
    if x[-1] < x[0]:
        raise ValueError(f"{name} decreases, it must increase")


def _after(t, t_step):
    # Samples from the step on
    if not np.any(t > t_step):
        raise ValueError(f"no samples after the step at {t_step:g} (record ends at {t[-1]:g})")
    return t >= t_step


# File reader

def read_columns(path, names):
    """Read an ngspice wrdata file, one (x, value) column pair per name, in order."""
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "x" in names:
        raise ValueError(f"vector names must be unique and not 'x': {names}")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Check the column count
    count = len(names)
    columns = len(lines[0].split())
    if columns != 2 * count:
        raise ValueError(f"{path}: {columns} columns in line 1, expected {2 * count} "
                         f"(x and value for each of {', '.join(names)})")

    # Skip a header of names
    first = 0
    if not any(NUMBER.match(field) or NOT_FINITE.match(field) for field in lines[0].split()):
        first = 1

    # Parse every field
    rows = []
    for number, line in enumerate(lines[first:], start=first + 1):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}: blank line {number} inside the data (several data sets in one file?)")
        if len(fields) != columns:
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        for field in fields:
            if NOT_FINITE.match(field):
                raise ValueError(f"{path}: line {number} has a non-finite value {field!r}")
            if not NUMBER.match(field):
                raise ValueError(f"{path}: line {number} has a non-numeric field {field!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    table = np.array(rows)

    # Split into vectors
    result = {"x": table[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], table[:, 0]):
            row = int(np.flatnonzero(table[:, 2 * index] != table[:, 0])[0])
            raise ValueError(f"{path}: the x column of {name} disagrees with the first at data row {row + 1}")
        result[name] = table[:, 2 * index + 1]
    return result


# Level crossings

def _crossings(x, y, level, rising):
    if rising:
        segments = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        segments = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    fraction = (level - y[segments]) / (y[segments + 1] - y[segments])
    return x[segments] + fraction * (x[segments + 1] - x[segments])


def crossing(x, y, level, rising=True, which="first"):
    """x where y crosses level in the given direction, in sample order, linearly interpolated."""
    x, y = _pair("x", x, "y", y)
    level = _finite_scalar("level", level)
    _monotonic("x", x)
    if which not in ("first", "last"):
        raise ValueError(f"which must be 'first' or 'last', got {which!r}")
    found = _crossings(x, y, level, rising)
    if found.size == 0:
        direction = "rises" if rising else "falls"
        raise ValueError(f"y never {direction} through {level:g} (range {y.min():g} to {y.max():g})")
    return float(found[0] if which == "first" else found[-1])


# Transition point of a DC sweep

def trip_current(swept_current, flag_voltage, threshold, falling=False):
    """Swept current where the flag passes threshold once, rising (or falling) in sweep order."""
    current, flag = _pair("swept current", swept_current, "flag voltage", flag_voltage)
    threshold = _finite_scalar("threshold", threshold)
    _monotonic("swept current", current)
    sign = -1.0 if falling else 1.0
    start = "above" if not falling else "below"
    if sign * (flag[0] - threshold) >= 0:
        raise ValueError(f"the flag starts {start} {threshold:g} V ({flag[0]:g} V), widen the sweep")
    if sign * (flag[-1] - threshold) < 0:
        end = "below" if not falling else "above"
        raise ValueError(f"the flag ends {end} {threshold:g} V ({flag[-1]:g} V), widen the sweep")
    found = _crossings(current, flag, threshold, not falling)
    if found.size != 1:
        raise ValueError(f"the flag crosses {threshold:g} V {found.size} times in its direction, "
                         f"at {', '.join(f'{value:g}' for value in found)} A")
    return float(found[0])


def trip_error_pct(swept_current, flag_voltage, held_current, threshold, full_scale=20e-6, falling=False):
    """100 (I_trip - I_held) / full scale, I_trip where the flag passes threshold."""
    held_current = _finite_scalar("held current", held_current)
    full_scale = _finite_scalar("full scale", full_scale)
    if full_scale <= 0:
        raise ValueError(f"full scale must be positive, got {full_scale:g}")
    trip = trip_current(swept_current, flag_voltage, threshold, falling)
    return 100.0 * (trip - held_current) / full_scale


def hysteresis(up_current, up_flag, down_current, down_flag, threshold):
    """Up-trip minus down-trip in amperes; the flag rises in the upward sweep and falls in the downward one."""
    up_current = _finite_array("upward swept current", up_current)
    down_current = _finite_array("downward swept current", down_current)
    if up_current[-1] <= up_current[0]:
        raise ValueError("the upward sweep does not increase")
    if down_current[-1] >= down_current[0]:
        raise ValueError("the downward sweep does not decrease")
    up = trip_current(up_current, up_flag, threshold)
    down = trip_current(down_current, down_flag, threshold, falling=True)
    return up - down


# Step responses

def settled_value(t, y, t_from=None):
    """Mean of the last 1% of the samples from t_from on, at least 3 samples."""
    t, y = _pair("time", t, "waveform", y)
    _increasing("time", t)
    chosen = y if t_from is None else y[_after(t, _finite_scalar("start time", t_from))]
    if chosen.size < 3:
        raise ValueError(f"{chosen.size} samples to average, at least 3 needed")
    count = max(3, math.ceil(0.01 * chosen.size))
    return float(np.mean(chosen[-count:]))


def value_before(t, y, t_step):
    """Mean of the last 1% of the samples before t_step, at least 3 samples."""
    t, y = _pair("time", t, "waveform", y)
    _increasing("time", t)
    chosen = y[t < _finite_scalar("step time", t_step)]
    if chosen.size < 3:
        raise ValueError(f"{chosen.size} samples before the step, at least 3 needed")
    count = max(3, math.ceil(0.01 * chosen.size))
    return float(np.mean(chosen[-count:]))


def settle_time(t, y, t_step, tolerance=0.01, final=None, minimum_hold=0.1):
    """Time from t_step until y enters and stays within tolerance |final| of final.

    The waveform must then stay in the band for at least minimum_hold of the record after the step.
    A shorter hold means the record ends too early to tell a settled value from a slow tail.
    """
    t, y = _pair("time", t, "waveform", y)
    _increasing("time", t)
    t_step = _finite_scalar("step time", t_step)
    tolerance = _finite_scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance:g}")
    after = _after(t, t_step)
    final = settled_value(t, y, t_step) if final is None else _finite_scalar("final value", final)
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("the final value is zero, so a relative band is empty")

    # Find the last sample outside the band
    times, values = t[after], y[after]
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == values.size - 1:
        raise ValueError(f"never settled: {values[-1]:g} at the end is outside {final:g} +- {band:g}")

    # Interpolate the band entry
    edge = final + band if values[last] > final else final - band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    hold = times[-1] - entry
    if hold < minimum_hold * (times[-1] - t_step):
        raise ValueError(f"settles {entry - t_step:g} s after the step but holds only {hold:g} s "
                         f"before the record ends, lengthen the transient")
    return float(entry - t_step)


def overshoot_pct(t, y, t_step, initial, final):
    """100 (peak - final) / (final - initial) after t_step, mirrored for a falling step, never negative."""
    t, y = _pair("time", t, "waveform", y)
    _increasing("time", t)
    t_step = _finite_scalar("step time", t_step)
    initial = _finite_scalar("initial value", initial)
    final = _finite_scalar("final value", final)
    if final == initial:
        raise ValueError(f"initial and final values are equal ({final:g}), no step to measure")
    sign = 1.0 if final > initial else -1.0
    peak = np.max(sign * y[_after(t, t_step)])
    return float(max(0.0, 100.0 * (peak - sign * final) / abs(final - initial)))


def delay_to_half(t, y, t_step, initial, final):
    """Time from t_step until y first passes halfway from initial to final, in the step's direction."""
    t, y = _pair("time", t, "waveform", y)
    _increasing("time", t)
    t_step = _finite_scalar("step time", t_step)
    initial = _finite_scalar("initial value", initial)
    final = _finite_scalar("final value", final)
    if final == initial:
        raise ValueError(f"initial and final values are equal ({final:g}), no step to measure")
    after = _after(t, t_step)
    found = _crossings(t[after], y[after], 0.5 * (initial + final), final > initial)
    if found.size == 0:
        raise ValueError(f"never passes {0.5 * (initial + final):g} after {t_step:g} s")
    return float(found[0] - t_step)


def rise_time_to(t, y, fraction, reference, t_start=0.0):
    """Time after t_start at which y last rises through fraction * reference and stays above it."""
    t, y = _pair("time", t, "waveform", y)
    _increasing("time", t)
    fraction = _finite_scalar("fraction", fraction)
    reference = _finite_scalar("reference", reference)
    t_start = _finite_scalar("start time", t_start)
    if reference <= 0 or fraction <= 0:
        raise ValueError(f"fraction and reference must be positive, got {fraction:g} and {reference:g}")
    level = fraction * reference
    after = _after(t, t_start)
    times, values = t[after], y[after]
    if values.max() < level:
        raise ValueError(f"never reaches {level:g} (peak {values.max():g})")
    if values[-1] < level:
        raise ValueError(f"ends below {level:g} ({values[-1]:g})")
    below = np.flatnonzero(values < level)
    if below.size == 0:
        return 0.0
    last = int(below[-1])
    share = (level - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - t_start)


# Loop stability

def _return_ratio(freq, loop_real, loop_imag):
    # Check a return ratio and give its frequency, magnitude in dB and phase unwrapped from the lowest frequency
    freq, loop_real = _pair("frequency", freq, "real part", loop_real)
    _, loop_imag = _pair("frequency", freq, "imaginary part", loop_imag)
    _increasing("frequency", freq)
    if freq[0] <= 0:
        raise ValueError(f"frequencies must be positive, the first is {freq[0]:g}")
    loop = loop_real + 1j * loop_imag
    if np.any(loop == 0):
        raise ValueError("the loop gain is zero at some frequency")
    magnitude = np.abs(loop)
    if magnitude.max() <= 1:
        raise ValueError(f"the loop gain never exceeds 1 (at most {magnitude.max():g})")
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Check the sign convention
    if abs(phase[0]) >= 90:
        raise ValueError(f"the loop gain has phase {phase[0]:.1f} deg at {freq[0]:g} Hz, near 0 is expected "
                         f"for a return ratio (check the sign of T)")
    gain_db = 20 * np.log10(magnitude)
    if gain_db[-1] >= 0 or not np.any(gain_db < 0):
        raise ValueError(f"|T| never falls through 1 (from {magnitude[0]:g} to {magnitude[-1]:g}), "
                         f"extend the sweep")
    return freq, gain_db, phase


def phase_margin_deg(freq, loop_real, loop_imag):
    """Least of 180 + phase of T where |T| crosses 1, phase unwrapped from the lowest frequency.

    T is the return ratio of a negative-feedback loop, so T is near positive real at low frequency
    and a stable loop has a positive margin. Every crossing counts, because a loop whose gain
    peaks back above 1 can have its least margin at a later crossing.
    """
    freq, gain_db, phase = _return_ratio(freq, loop_real, loop_imag)

    # Find the unity-gain crossings
    log_freq = np.log10(freq)
    crossings = np.concatenate([_crossings(log_freq, gain_db, 0.0, rising=False),
                                _crossings(log_freq, gain_db, 0.0, rising=True)])
    margins = 180.0 + np.interp(crossings, log_freq, phase)
    if np.any(margins > 180):
        raise ValueError(f"phase lead of {margins.max() - 180:.1f} deg at crossover (is T conjugated?)")
    return float(margins.min())


class GainMargin:
    """A gain margin in dB, the frequency where it was read, and whether a -180 deg crossing gave it."""

    def __init__(self, margin_db, freq, phase_crossing):
        self.margin_db = margin_db
        self.freq = freq
        self.phase_crossing = phase_crossing

    def describe(self):
        if self.phase_crossing:
            return f"{self.margin_db:.2f} dB where the phase crosses -180 deg at {self.freq:.4g} Hz"
        return (f"{self.margin_db:.2f} dB, no -180 deg crossing above crossover up to {self.freq:.4g} Hz, "
                f"so this is the least 1/|T| above crossover")


def gain_margin(freq, loop_real, loop_imag):
    """Least 1/|T| in dB where the phase of T crosses -180 deg (mod 360) above the first crossover.

    The phase is unwrapped from the lowest frequency, and a crossing of any odd multiple of 180 deg
    in either direction counts, since T is then negative real. Crossings below crossover are left
    out (conditional stability), except the last one where the phase at crossover is already past
    -180 deg, which gives an unstable loop its negative margin. A loop whose phase never gets there
    within the sweep gets the least 1/|T| from the crossover to the highest frequency swept, which
    is at most 0 dB, so that a sweep cut short never reads as a margin.
    """
    freq, gain_db, phase = _return_ratio(freq, loop_real, loop_imag)
    log_freq = np.log10(freq)
    if gain_db[0] <= 0:
        raise ValueError(f"|T| is {10 ** (gain_db[0] / 20):g} at {freq[0]:g} Hz, the sweep must start below "
                         f"crossover")

    # Start at the first crossover
    first = int(np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0])
    share = gain_db[first] / (gain_db[first] - gain_db[first + 1])
    crossover = log_freq[first] + share * (log_freq[first + 1] - log_freq[first])

    # Find every crossing of an odd multiple of 180 deg
    crossings = []
    for index in range(freq.size - 1):
        start, end = phase[index], phase[index + 1]
        if start == end:
            continue
        low, high = min(start, end), max(start, end)
        for turn in range(math.ceil((low - 180) / 360), math.floor((high - 180) / 360) + 1):
            fraction = (180 + 360 * turn - start) / (end - start)
            crossings.append(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
    crossings = np.array(crossings)

    # Keep those above crossover, and the one before it where the phase there is already past -180 deg
    kept = crossings[crossings > crossover]
    below = crossings[crossings <= crossover]
    if np.interp(crossover, log_freq, phase) < -180 and below.size:
        kept = np.append(kept, below.max())
    if kept.size:
        margins = -np.interp(kept, log_freq, gain_db)
        least = int(np.argmin(margins))
        return GainMargin(float(margins[least]), float(10 ** kept[least]), True)

    # Fall back on the least 1/|T| above crossover
    above = gain_db[log_freq > crossover]
    return GainMargin(min(0.0, -float(above.max())), float(freq[-1]), False)


# Operating point

def read_print(path):
    """Read the 'name = value' lines that ngspice's print writes, as a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name, text = name.strip(), text.strip()
        if not equals or not name or not NUMBER.match(text):
            raise ValueError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        if name in values:
            raise ValueError(f"{path}: {name} appears twice (line {number})")
        values[name] = float(text)
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def rail_violations(values, low, high, margin=0.1):
    """Node voltages further than margin outside low..high, as (name, value); branch currents are skipped."""
    low = _finite_scalar("low rail", low)
    high = _finite_scalar("high rail", high)
    if high <= low:
        raise ValueError(f"the high rail {high:g} V is not above the low rail {low:g} V")
    outside = []
    for name, value in values.items():
        if name.endswith("#branch"):
            continue
        if not math.isfinite(value) or value < low - margin or value > high + margin:
            outside.append((name, value))
    return outside
