"""Trim DAC linearity and calibration of drawn dies"""

import math

import numpy as np

from calibration import CODES, CalibrationError, nearest_code


class LinearityError(Exception):
    pass


def _transfer(currents):
    values = np.asarray(currents, dtype=float)
    if values.shape != (CODES,):
        raise LinearityError(f"a transfer needs {CODES} currents, one a code, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise LinearityError("a transfer holds a current that is not finite")
    return values


def end_point_lsb(currents):
    """Return the LSB of one transfer from its end points, (I31 - I0) / 31."""
    values = _transfer(currents)
    lsb = (values[-1] - values[0]) / (CODES - 1)
    if lsb <= 0:
        raise LinearityError(f"the transfer falls from code 0 to code {CODES - 1}")
    return lsb


def dnl_inl(currents):
    """Return (DNL, INL) of one transfer in LSB, against the line through its end points.

    DNL has one value for each step from code 1 up, INL one for every code.
    """
    values = _transfer(currents)
    lsb = end_point_lsb(values)
    dnl = np.diff(values) / lsb - 1
    inl = (values - values[0]) / lsb - np.arange(CODES)
    return dnl, inl


def worst(values):
    """Return the value of largest magnitude, with its sign; the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values to pick the worst from")
    return float(values[int(np.argmax(np.abs(values)))])


def is_monotonic(currents):
    """Tell whether the current rises with every code."""
    return bool(np.all(np.diff(_transfer(currents)) > 0))


def die_linearity(currents):
    """Return the worst DNL and INL (LSB, signed) and monotonicity of one die."""
    dnl, inl = dnl_inl(currents)
    return {"dnl": worst(dnl), "inl": worst(inl), "monotonic": is_monotonic(currents)}


def spread_summary(values):
    """Return the worst magnitude and its 99th percentile over dies."""
    magnitudes = np.abs(np.asarray(values, dtype=float))
    if magnitudes.size == 0 or not np.all(np.isfinite(magnitudes)):
        raise LinearityError("no finite values over the dies")
    return {"worst": float(magnitudes.max()), "p99": float(np.percentile(magnitudes, 99))}


def die_nearest_code(pins, references):
    """Return the code whose pin current lies nearest the current entering iref at that code."""
    pins, references = _transfer(pins), _transfer(references)
    if np.any(references <= 0):
        raise LinearityError("a reference current does not enter iref")
    try:
        return nearest_code({code: (pins[code], references[code]) for code in range(CODES)})
    except CalibrationError as error:
        raise LinearityError(str(error)) from error


def transfer_columns(data, pin_name, reference_name):
    """Return the pin and reference columns of one die from a sweep of the code.

    The sweep's scale must hold the codes 0 to 31 in order.
    """
    scale = np.asarray(data[next(iter(data))], dtype=float)
    if scale.shape != (CODES,) or np.any(np.abs(scale - np.arange(CODES)) > 1e-6):
        raise LinearityError(f"the sweep's scale is not the codes 0 to {CODES - 1}")
    for name in (pin_name, reference_name):
        if name not in data:
            raise LinearityError(f"the sweep lacks {name}")
    return _transfer(data[pin_name]), _transfer(data[reference_name])


def calibration_shares(rows, lsb_limit=1, gain_limit=1.0):
    """Return the shares in percent within lsb_limit of the nearest code and within gain_limit.

    Each row holds code, nearest_code and gain_error_pct. A die whose run failed
    has None for code and gain and counts outside both.
    """
    if not rows:
        raise LinearityError("no dies to count")
    within_code = within_gain = 0
    for row in rows:
        code, nearest, gain = row["code"], row["nearest_code"], row["gain_error_pct"]
        if code is not None and nearest is not None and abs(code - nearest) <= lsb_limit:
            within_code += 1
        if gain is not None:
            if not math.isfinite(gain):
                raise LinearityError("a gain error is not finite")
            if abs(gain) <= gain_limit:
                within_gain += 1
    return {"code": 100.0 * within_code / len(rows), "gain": 100.0 * within_gain / len(rows)}
