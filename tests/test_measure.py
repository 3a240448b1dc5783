# Waveform measure tests

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import measure

CASES = Path(__file__).parent / "cases"


# Synthetic waveforms

def first_order(t, t_step, initial, final, tau):
    elapsed = np.clip(t - t_step, 0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


def second_order_unit(elapsed, zeta, natural):
    damped = natural * math.sqrt(1 - zeta**2)
    angle = math.acos(zeta)
    response = 1 - np.exp(-zeta * natural * elapsed) / math.sqrt(1 - zeta**2) * np.sin(damped * elapsed + angle)
    return np.where(elapsed > 0, response, 0.0)


def second_order(t, t_step, initial, final, zeta, natural):
    return initial + (final - initial) * second_order_unit(t - t_step, zeta, natural)


def second_order_settle(zeta, natural, tolerance, horizon):
    # Last exit from the band, bracketed on a fine grid and refined by brentq
    grid = np.linspace(1e-12, horizon, 20001)
    error = np.abs(second_order_unit(grid, zeta, natural) - 1) - tolerance
    last = np.flatnonzero(error > 0)[-1]
    return brentq(lambda x: abs(second_order_unit(np.array([x]), zeta, natural)[0] - 1) - tolerance,
                  grid[last], grid[last + 1], xtol=1e-15)


def write_pairs(path, x, *vectors):
    # Write the way ngspice wrdata does, one x column before each vector
    with open(path, "w") as handle:
        for index in range(len(x)):
            handle.write("".join(f" {x[index]: .8e}  {vector[index]: .8e}" for vector in vectors) + " \n")
    return path


# Reading wrdata files

def test_read_pairs(tmp_path):
    x = np.linspace(0, 1e-6, 11)
    path = write_pairs(tmp_path / "data.txt", x, 2 * x, -3 * x)
    data = measure.read_columns(path, ["a", "b"])
    assert np.allclose(data["x"], x, rtol=1e-8)
    assert np.allclose(data["a"], 2 * x, rtol=1e-8)
    assert np.allclose(data["b"], -3 * x, rtol=1e-8)


def test_read_header_of_names(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" frequency re frequency im \n 1e3 2.0 1e3 -0.5 \n 1e4 1.0 1e4 -1.5 \n")
    data = measure.read_columns(path, ["re", "im"])
    assert data["x"].tolist() == [1e3, 1e4]
    assert data["re"].tolist() == [2.0, 1.0]
    assert data["im"].tolist() == [-0.5, -1.5]


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "non-numeric"),
    ("wrdata_one_row.txt", "at least 2"),
    ("wrdata_short_row.txt", "line 2 has 3 columns"),
    ("wrdata_nan.txt", "non-finite"),
    ("wrdata_two_sets.txt", "blank line"),
    ("wrdata_empty.txt", "empty"),
    ("no_such_file.txt", "no such file"),
])
def test_read_rejects_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_columns(CASES / name, ["iswept", "hot"])


def test_read_rejects_wrong_names_and_disagreeing_x(tmp_path):
    x = np.linspace(0, 1, 5)
    path = write_pairs(tmp_path / "data.txt", x, x, x)
    with pytest.raises(ValueError, match="columns in line 1"):
        measure.read_columns(path, ["a", "b", "c"])
    with pytest.raises(ValueError, match="columns in line 1"):
        measure.read_columns(path, ["a"])
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[2] = "9.0"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="x column of b disagrees"):
        measure.read_columns(path, ["a", "b"])


# Crossings

def test_crossing_directions_and_order():
    x = np.linspace(0, 4, 401)
    y = np.abs(((x + 1) % 2) - 1)  # triangle: 0 at 0, 1 at 1, 0 at 2, 1 at 3, 0 at 4
    assert measure.crossing(x, y, 0.25) == pytest.approx(0.25)
    assert measure.crossing(x, y, 0.25, which="last") == pytest.approx(2.25)
    assert measure.crossing(x, y, 0.25, rising=False) == pytest.approx(1.75)
    assert measure.crossing(x, y, 0.25, rising=False, which="last") == pytest.approx(3.75)


def test_crossing_on_decreasing_x_and_failures():
    x = np.linspace(2, 0, 21)
    assert measure.crossing(x, 2 - x, 0.5) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="never rises"):
        measure.crossing(x, 2 - x, 3.0)
    with pytest.raises(ValueError, match="which"):
        measure.crossing(x, 2 - x, 0.5, which="middle")
    with pytest.raises(ValueError, match="not monotonic"):
        measure.crossing([0, 1, 0.5, 2], [0, 1, 2, 3], 1.5)
    with pytest.raises(ValueError, match="non-finite"):
        measure.crossing([0, 1, 2], [0, np.nan, 2], 1.5)
    with pytest.raises(ValueError, match="samples"):
        measure.crossing([], [], 1.0)


# Transition point

def flag_sweep(current, trip, vdd=1.8, width=20e-9):
    return vdd / (1 + np.exp(-(current - trip) / width))


def test_trip_error_upward():
    current = np.linspace(9e-6, 11e-6, 2001)
    flag = flag_sweep(current, 10.2e-6)
    error = measure.trip_error_pct(current, flag, 9.9993e-6, 0.9)
    assert error == pytest.approx(100 * (10.2e-6 - 9.9993e-6) / 20e-6, abs=1e-4)
    below = measure.trip_error_pct(current, flag_sweep(current, 9.8e-6), 9.9993e-6, 0.9)
    assert below == pytest.approx(100 * (9.8e-6 - 9.9993e-6) / 20e-6, abs=1e-4)


def test_trip_downward_and_hysteresis():
    up = np.linspace(9e-6, 11e-6, 2001)
    down = up[::-1]
    up_flag = flag_sweep(up, 10.2e-6)
    down_flag = flag_sweep(down, 10.1e-6)
    assert measure.trip_error_pct(down, down_flag, 10e-6, 0.9, falling=True) == pytest.approx(0.5, abs=1e-4)
    assert measure.hysteresis(up, up_flag, down, down_flag, 0.9) == pytest.approx(100e-9, abs=0.1e-9)
    assert measure.hysteresis(up, flag_sweep(up, 10.1e-6), down, flag_sweep(down, 10.2e-6), 0.9) \
        == pytest.approx(-100e-9, abs=0.1e-9)
    with pytest.raises(ValueError, match="upward sweep"):
        measure.hysteresis(down, down_flag, up, up_flag, 0.9)


def test_trip_rejects_bad_sweeps():
    current = np.linspace(9e-6, 11e-6, 201)
    flag = flag_sweep(current, 10.2e-6)
    with pytest.raises(ValueError, match="starts above"):
        measure.trip_error_pct(current, flag[::-1], 10e-6, 0.9)
    with pytest.raises(ValueError, match="ends below"):
        measure.trip_error_pct(current, flag * 0.4, 10e-6, 0.9)
    bouncing = flag_sweep(current, 9.5e-6) - flag_sweep(current, 10e-6) + flag_sweep(current, 10.5e-6)
    with pytest.raises(ValueError, match="2 times"):
        measure.trip_error_pct(current, bouncing, 10e-6, 0.9)
    swapped = current.copy()
    swapped[[50, 51]] = swapped[[51, 50]]
    with pytest.raises(ValueError, match="not monotonic"):
        measure.trip_error_pct(swapped, flag, 10e-6, 0.9)


# Settling

def test_settle_first_order_both_directions():
    t = np.linspace(0, 10e-6, 20001)
    tau = 0.2e-6
    # the band is 1% of the final 15 uA against a 10 uA step
    expected = tau * math.log(10 / 0.15)
    rising = first_order(t, 1e-6, 5e-6, 15e-6, tau)
    assert measure.settle_time(t, rising, 1e-6) == pytest.approx(expected, rel=2e-3)
    falling = first_order(t, 1e-6, 25e-6, 15e-6, tau)
    assert measure.settle_time(t, falling, 1e-6) == pytest.approx(expected, rel=2e-3)
    assert measure.settle_time(t, rising, 1e-6, tolerance=0.05) \
        == pytest.approx(tau * math.log(10 / (0.05 * 15)), rel=2e-3)


def test_settle_second_order():
    t = np.linspace(0, 6e-6, 60001)
    zeta, natural = 0.3, 2 * math.pi * 2e6
    y = second_order(t, 1e-6, 10e-6, 20e-6, zeta, natural)
    # the band is 1% of the final 20 uA, i.e. 2% of the 10 uA step
    expected = second_order_settle(zeta, natural, 0.02, 5e-6)
    assert measure.settle_time(t, y, 1e-6, final=20e-6) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(t, y, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_zero_and_failures():
    t = np.linspace(0, 4e-6, 4001)
    flat = np.full_like(t, 10e-6)
    assert measure.settle_time(t, flat, 1e-6) == 0.0
    ramp = 10e-6 + t
    with pytest.raises(ValueError, match="never settled"):
        measure.settle_time(t, ramp, 1e-6, final=10e-6)
    slow = first_order(t, 1e-6, 5e-6, 15e-6, 1.5e-6)
    with pytest.raises(ValueError, match="lengthen the transient"):
        measure.settle_time(t, slow, 1e-6)
    with pytest.raises(ValueError, match="no samples after"):
        measure.settle_time(t, flat, 5e-6)
    swapped = t.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(ValueError, match="not monotonic"):
        measure.settle_time(swapped, flat, 1e-6)
    with pytest.raises(ValueError, match="zero"):
        measure.settle_time(t, flat * 0, 1e-6)
    with pytest.raises(ValueError, match="non-finite"):
        measure.settle_time(t, np.where(t > 3e-6, np.inf, flat), 1e-6)


# Overshoot

def test_overshoot_second_order_both_directions():
    t = np.linspace(0, 6e-6, 60001)
    zeta, natural = 0.5, 2 * math.pi * 2e6
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    rising = second_order(t, 1e-6, 10e-6, 20e-6, zeta, natural)
    assert measure.overshoot_pct(t, rising, 1e-6, 10e-6, 20e-6) == pytest.approx(expected, abs=0.01)
    falling = second_order(t, 1e-6, 20e-6, 10e-6, zeta, natural)
    assert measure.overshoot_pct(t, falling, 1e-6, 20e-6, 10e-6) == pytest.approx(expected, abs=0.01)
    assert measure.overshoot_pct(t, first_order(t, 1e-6, 10e-6, 20e-6, 0.1e-6), 1e-6, 10e-6, 20e-6) == 0.0
    with pytest.raises(ValueError, match="equal"):
        measure.overshoot_pct(t, rising, 1e-6, 20e-6, 20e-6)


# Start-up

def test_rise_time_first_order_and_last_rise():
    t = np.linspace(0, 30e-6, 30001)
    tau = 2e-6
    y = first_order(t, 1e-6, 0, 10e-6, tau)
    assert measure.rise_time_to(t, y, 0.95, 10e-6) == pytest.approx(1e-6 + tau * math.log(20), rel=1e-3)
    assert measure.rise_time_to(t, y, 0.95, 10e-6, t_start=1e-6) == pytest.approx(tau * math.log(20), rel=1e-3)
    # an early spike through the level is not the start-up
    spiky = y + 12e-6 * np.exp(-(((t - 0.5e-6) / 0.1e-6) ** 2))
    assert measure.rise_time_to(t, spiky, 0.95, 10e-6) == pytest.approx(1e-6 + tau * math.log(20), rel=1e-3)


def test_rise_time_failures():
    t = np.linspace(0, 30e-6, 3001)
    y = first_order(t, 1e-6, 0, 10e-6, 2e-6)
    with pytest.raises(ValueError, match="never reaches"):
        measure.rise_time_to(t, y * 0.5, 0.95, 10e-6)
    with pytest.raises(ValueError, match="ends below"):
        measure.rise_time_to(t, np.where(t > 29e-6, 0, y), 0.95, 10e-6)
    with pytest.raises(ValueError, match="positive"):
        measure.rise_time_to(t, -y, 0.95, -10e-6)


# Phase margin

def loop_response(freq, gain, poles):
    s = 2j * math.pi * freq
    loop = np.full(freq.shape, gain, dtype=complex)
    for pole in poles:
        loop /= 1 + s / pole
    return loop


def test_phase_margin_two_poles():
    gain, first, second = 1000.0, 2 * math.pi * 1e3, 2 * math.pi * 2e6
    # |T| = 1 where (1 + w^2/p1^2)(1 + w^2/p2^2) = A0^2, a quadratic in w^2
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    freq = np.logspace(0, 9, 901)
    loop = loop_response(freq, gain, [first, second])
    assert 40 < expected < 70
    assert measure.phase_margin_deg(freq, loop.real, loop.imag) == pytest.approx(expected, abs=0.2)


def test_phase_margin_unstable_three_poles():
    gain, pole = 100.0, 2 * math.pi * 1e5
    crossover = pole * math.sqrt(gain ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossover / pole))
    freq = np.logspace(2, 9, 701)
    loop = loop_response(freq, gain, [pole, pole, pole])
    assert expected < -30
    assert measure.phase_margin_deg(freq, loop.real, loop.imag) == pytest.approx(expected, abs=0.3)


def test_phase_margin_failures():
    freq = np.logspace(0, 9, 901)
    loop = loop_response(freq, 1000.0, [2 * math.pi * 1e3, 2 * math.pi * 2e6])
    with pytest.raises(ValueError, match="sign of T"):
        measure.phase_margin_deg(freq, -loop.real, -loop.imag)
    with pytest.raises(ValueError, match="conjugated"):
        measure.phase_margin_deg(freq, loop.real, -loop.imag)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin_deg(freq[:300], loop.real[:300], loop.imag[:300])
    with pytest.raises(ValueError, match="positive"):
        measure.phase_margin_deg(freq - 1, loop.real, loop.imag)


def test_phase_margin_least_of_several_crossings():
    # A resonant peak lifts |T| above 1 again near 20 MHz, where the phase is worse
    freq = np.logspace(0, 9, 1801)
    s = 2j * math.pi * freq
    resonance, quality = 2 * math.pi * 20e6, 50.0
    base = loop_response(freq, 1e5, [2 * math.pi * 10, 2 * math.pi * 50e6])
    peaked = base * resonance**2 / (s**2 + s * resonance / quality + resonance**2)
    first_only = measure.phase_margin_deg(freq, base.real, base.imag)
    least = measure.phase_margin_deg(freq, peaked.real, peaked.imag)
    gain_db = 20 * np.log10(np.abs(peaked))
    assert np.count_nonzero(np.diff(np.sign(gain_db))) == 3
    assert least < first_only - 30


def test_phase_margin_gain_below_one():
    freq = np.logspace(0, 9, 901)
    loop = loop_response(freq, 0.9, [2 * math.pi * 1e3])
    with pytest.raises(ValueError, match="never exceeds 1"):
        measure.phase_margin_deg(freq, loop.real, loop.imag)


# Gain margin

def bode(log_freq, gain_db, phase_deg):
    # Return ratio with a given Bode plot, as frequency, real and imaginary parts
    loop = 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))
    return 10 ** log_freq, loop.real, loop.imag


def test_gain_margin_three_poles():
    # Three equal poles reach -180 deg at sqrt(3) times the pole, where |T| is A / 8
    pole = 2 * math.pi * 1e5
    freq = np.logspace(2, 9, 1401)
    for gain, expected in ((4.0, 20 * math.log10(2)), (16.0, -20 * math.log10(2))):
        print(f"three poles, low-frequency gain {gain:g}, expected {expected:.3f} dB")
        loop = loop_response(freq, gain, [pole, pole, pole])
        margin = measure.gain_margin(freq, loop.real, loop.imag)
        assert margin.phase_crossing
        assert margin.margin_db == pytest.approx(expected, abs=0.05)
        assert margin.freq == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)


# Phase crossings at log f = 3.857, 4.5 and 5.333, and -540 deg at 8.5
PHASE_POINTS = ([0, 3, 4, 5, 6, 7, 8, 9], [-1, -120, -190, -170, -200, -300, -520, -560])


@pytest.mark.parametrize("bump_at, expected_at", [(None, 3.857), (5.333, 5.333), (8.5, 8.5)])
def test_gain_margin_least_of_several_crossings(bump_at, expected_at):
    print(f"several -180 deg crossings, |T| raised near log f = {bump_at}")
    log_freq = np.linspace(0, 9, 3601)
    phase = np.interp(log_freq, *PHASE_POINTS)
    gain_db = 60 - 20 * log_freq
    if bump_at is not None:
        gain_db = gain_db + (30 + 20 * (bump_at - 5)) * np.exp(-(((log_freq - bump_at) / 0.2) ** 2))
    margin = measure.gain_margin(*bode(log_freq, gain_db, phase))
    expected = -np.interp(expected_at, log_freq, gain_db)
    assert margin.phase_crossing
    assert math.log10(margin.freq) == pytest.approx(expected_at, abs=0.01)
    assert margin.margin_db == pytest.approx(expected, abs=0.2)
    assert 5 < margin.margin_db < 25


def test_gain_margin_ignores_crossings_below_crossover():
    print("a -180 deg crossing where |T| is still above 1 is not a margin")
    log_freq = np.linspace(0, 9, 3601)
    phase = np.interp(log_freq, [0, 0.5, 1, 2, 3, 4, 5, 9], [-1, -150, -200, -100, -120, -190, -170, -200])
    gain_db = 60 - 20 * log_freq
    margin = measure.gain_margin(*bode(log_freq, gain_db, phase))
    assert margin.margin_db == pytest.approx(-np.interp(3.857, log_freq, gain_db), abs=0.2)


def test_gain_margin_without_a_phase_crossing():
    print("a two-pole loop never reaches -180 deg, and must not read as a margin")
    freq = np.logspace(0, 9, 901)
    loop = loop_response(freq, 1000.0, [2 * math.pi * 1e3, 2 * math.pi * 2e6])
    margin = measure.gain_margin(freq, loop.real, loop.imag)
    assert not margin.phase_crossing
    assert margin.margin_db <= 0
    assert margin.freq == pytest.approx(1e9)
    assert "no -180 deg crossing" in margin.describe()


def test_gain_margin_failures():
    print("garbled return ratios must fail")
    pole = 2 * math.pi * 1e5
    freq = np.logspace(2, 9, 1401)
    loop = loop_response(freq, 4.0, [pole, pole, pole])
    with pytest.raises(ValueError, match="sign of T"):
        measure.gain_margin(freq, -loop.real, -loop.imag)
    with pytest.raises(ValueError, match="samples"):
        measure.gain_margin(freq, loop.real[:-1], loop.imag)
    with pytest.raises(ValueError, match="non-finite"):
        measure.gain_margin(freq, np.where(freq > 1e6, np.nan, loop.real), loop.imag)
    with pytest.raises(ValueError, match="never falls"):
        measure.gain_margin(freq[:300], loop.real[:300], loop.imag[:300])
    with pytest.raises(ValueError, match="below crossover"):
        measure.gain_margin(*bode(np.linspace(0, 9, 901), np.interp(np.linspace(0, 9, 901), [0, 3, 9], [-3, 10, -60]),
                                  -10 * np.linspace(0, 9, 901)))


# Step levels and operating points

def test_value_before_step():
    t = np.linspace(0, 3e-6, 3001)
    y = first_order(t, 1e-6, 10e-6, 15e-6, 0.1e-6)
    assert measure.value_before(t, y, 1e-6) == pytest.approx(10e-6)
    assert measure.value_before(t, y[::-1], 1e-6) == pytest.approx(15e-6, rel=1e-3)
    with pytest.raises(ValueError, match="before the step"):
        measure.value_before(t, y, 1e-9)


def test_read_print_and_rails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vdd = 1.6\nsum = 5.0e-01\nxmirror.a0 = -7.7e+07\nvdd#branch = -1.2e-04\n\n"
                    "hot1 = 1.75\n")
    values = measure.read_print(path)
    assert values == {"vdd": 1.6, "sum": 0.5, "xmirror.a0": -7.7e7, "vdd#branch": -1.2e-4, "hot1": 1.75}
    assert measure.rail_violations(values, 0, 1.6) == [("xmirror.a0", -7.7e7), ("hot1", 1.75)]
    assert measure.rail_violations(values, 0, 1.6, margin=0.2) == [("xmirror.a0", -7.7e7)]
    path.write_text("vdd = 1.6\nsum = 0.5 V\n")
    with pytest.raises(ValueError, match="line 2"):
        measure.read_print(path)
    path.write_text("")
    with pytest.raises(ValueError, match="no values"):
        measure.read_print(path)
    with pytest.raises(ValueError, match="no such file"):
        measure.read_print(tmp_path / "missing.txt")


# Delay to half of a step

@pytest.mark.parametrize("initial, final", [(10e-6, 15e-6), (15e-6, 10e-6)])
def test_delay_to_half_first_order(initial, final):
    t = np.linspace(0, 3e-6, 30001)
    tau = 0.2e-6
    y = first_order(t, 1e-6, initial, final, tau)
    assert measure.delay_to_half(t, y, 1e-6, initial, final) == pytest.approx(tau * math.log(2), rel=1e-3)


def test_delay_to_half_needs_the_right_direction():
    t = np.linspace(0, 3e-6, 3001)
    y = first_order(t, 1e-6, 10e-6, 15e-6, 0.1e-6)
    with pytest.raises(ValueError):
        measure.delay_to_half(t, y, 1e-6, 15e-6, 10e-6)
    with pytest.raises(ValueError):
        measure.delay_to_half(t, y, 1e-6, 10e-6, 10e-6)
    with pytest.raises(ValueError):
        measure.delay_to_half(t[:1], y[:1], 1e-6, 10e-6, 15e-6)
