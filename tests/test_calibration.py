# Calibration measurement tests

from pathlib import Path

import numpy as np
import pytest

from calibration import (
    CalibrationError, count_cycles, crossings, decode_code, gain_error_pct, is_monotonic,
    nearest_code, read_sweep, read_wrdata, supply_uw, value_at, window_mean)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def clock_waveform(stop, period=2e-6, edge=10e-9):
    """Return time and a 0 to VDD clock whose rising edges start at every multiple of period."""
    corners = []
    for start in np.arange(0, stop, period):
        corners += [(start, 0), (start + edge, VDD), (start + period / 2, VDD),
                    (start + period / 2 + edge, 0)]
    time, level = zip(*corners)
    return np.array(time), np.array(level, dtype=float)


def step(time, moment, edge=1e-9):
    return np.interp(time, [moment, moment + edge], [0, VDD])


def search_waveforms(enable_at=5e-6, done_at=24.005e-6, stop=30e-6):
    clock_time, clock_level = clock_waveform(stop)
    time = np.union1d(clock_time, np.linspace(0, stop, 30001))
    clock = np.interp(time, clock_time, clock_level)
    return time, clock, step(time, enable_at), step(time, done_at)


# Edge counting

def test_crossings_interpolate_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert crossings(time, values, 0.5) == pytest.approx([0.25])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([2.75])


def test_cycles_count_edges_up_to_and_including_done():
    # rising edges at 6, 8, ..., 24 us follow en at 5 us, and done rises 5 ns after 24 us
    time, clock, enable, done = search_waveforms()
    cycles, enable_at, done_at = count_cycles(time, clock, enable, done, VDD)
    assert cycles == 10
    assert enable_at == pytest.approx(5e-6, abs=2e-9)
    assert done_at == pytest.approx(24.005e-6, abs=2e-9)


def test_cycles_use_rising_edges_only():
    # en at 5.5 us: rising edges at 6, 8, ..., 24 us give 10, falling ones at 7, ..., 23 us 9
    time, clock, enable, done = search_waveforms(enable_at=5.5e-6)
    assert count_cycles(time, clock, enable, done, VDD)[0] == 10
    inverted = VDD - clock
    assert count_cycles(time, inverted, enable, done, VDD)[0] == 9


def test_cycles_end_at_done_not_later():
    time, clock, enable, done = search_waveforms(done_at=18.005e-6)
    assert count_cycles(time, clock, enable, done, VDD)[0] == 7


def test_cycles_fail_without_done():
    time, clock, enable, _ = search_waveforms()
    with pytest.raises(CalibrationError, match="done never rises"):
        count_cycles(time, clock, enable, np.zeros_like(time), VDD)


def test_cycles_fail_without_enable():
    time, clock, _, done = search_waveforms()
    with pytest.raises(CalibrationError, match="enable never rises"):
        count_cycles(time, clock, np.zeros_like(time), done, VDD)


def test_cycles_fail_when_done_is_already_high():
    time, clock, enable, _ = search_waveforms()
    with pytest.raises(CalibrationError, match="already high"):
        count_cycles(time, clock, enable, np.full_like(time, VDD), VDD)


# Code decoding

def test_code_reads_trim0_as_least_significant():
    assert decode_code([VDD, VDD, 0, 0, 0], VDD) == 3
    assert decode_code([0, 0, 0, VDD, VDD], VDD) == 24
    assert decode_code([0.1, 1.7, 0.2, 1.75, 0.0], VDD) == 10


def test_code_fails_on_a_mid_rail_bit():
    with pytest.raises(CalibrationError, match="trim2 sits mid-rail"):
        decode_code([0, 0, 0.95, 0, VDD], VDD)


@pytest.mark.parametrize("voltages", [[0, 0, 0, 0], [0, 0, float("nan"), 0, 0], [0, 0, 0, 0, 3.0]])
def test_code_fails_on_garbled_voltages(voltages):
    with pytest.raises(CalibrationError):
        decode_code(voltages, VDD)


# Gain and power

def test_gain_error_known_answers():
    assert gain_error_pct(10.05e-6, 10e-6) == pytest.approx(0.5)
    assert gain_error_pct(9.95e-6, 10e-6) == pytest.approx(0.5)
    assert gain_error_pct(20e-6, 10e-6) == pytest.approx(100)
    assert gain_error_pct(10e-6, 9.93e-6) == pytest.approx(0.7049, abs=1e-4)


@pytest.mark.parametrize("pin, reference", [(-10e-6, 10e-6), (10e-6, -10e-6), (10e-6, 0.0),
                                            (float("nan"), 10e-6)])
def test_gain_error_fails_on_a_reversed_or_missing_current(pin, reference):
    with pytest.raises(CalibrationError):
        gain_error_pct(pin, reference)


def test_supply_power_known_answer_and_sign():
    assert supply_uw(1.8, 190e-6) == pytest.approx(342)
    with pytest.raises(CalibrationError):
        supply_uw(1.8, -190e-6)


def test_window_mean_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 0.6, 1.0])
    assert window_mean(time, time, 0.0, 1.0) == pytest.approx(0.5)
    assert window_mean(time, time, 0.5, 1.0) == pytest.approx(0.75)
    assert window_mean(time, 2 - time, 0.5, 1.0) == pytest.approx(1.25)


def test_window_mean_and_value_fail_outside_the_waveform():
    time = np.array([0.0, 1.0])
    with pytest.raises(CalibrationError):
        window_mean(time, time, 0.5, 1.5)
    with pytest.raises(CalibrationError):
        window_mean(time, time, 0.8, 0.2)
    with pytest.raises(CalibrationError):
        value_at(time, time, 2.0)


# Sweep

def sweep_lines(name):
    return (CASES / name).read_text().splitlines()


def test_sweep_picks_the_nearest_code():
    # the pin gives (0.9225 + 0.005 code) x 10 uA against 9.99 uA entering iref
    points = read_sweep(sweep_lines("cal_sweep.log"))
    assert len(points) == 32
    assert points[16][0] == pytest.approx(10.025e-6)
    assert nearest_code(points) == 15
    assert gain_error_pct(*points[16]) == pytest.approx(0.3504, abs=1e-4)
    assert is_monotonic(points)


def test_nearest_code_in_both_orders():
    above = {3: (10.02e-6, 10e-6), 4: (10.03e-6, 10e-6), 2: (9.97e-6, 10e-6)}
    below = {3: (10.03e-6, 10e-6), 4: (10.02e-6, 10e-6), 2: (9.96e-6, 10e-6)}
    assert nearest_code(above) == 3
    assert nearest_code(dict(reversed(list(above.items())))) == 3
    assert nearest_code(below) == 4
    assert nearest_code(dict(reversed(list(below.items())))) == 4


def test_nearest_code_tie_goes_to_the_lower_code_in_both_orders():
    tie = {7: (3.0, 2.0), 6: (1.0, 2.0), 8: (3.5, 2.0)}
    assert nearest_code(tie) == 6
    assert nearest_code(dict(reversed(list(tie.items())))) == 6


def test_monotonic_check_sees_a_step_back():
    points = {0: (1.0, 0.0), 1: (3.0, 0.0), 2: (2.0, 0.0)}
    assert not is_monotonic(points)


@pytest.mark.parametrize("name", ["cal_sweep_missing_code.log", "cal_sweep_garbled.log"])
def test_sweep_fails_on_a_missing_or_garbled_point(name):
    with pytest.raises(CalibrationError):
        read_sweep(sweep_lines(name))


def test_sweep_fails_on_a_repeated_code_or_none():
    lines = sweep_lines("cal_sweep.log")
    with pytest.raises(CalibrationError, match="twice"):
        read_sweep(lines + ["sweep_point 4 1e-05 1e-05"])
    with pytest.raises(CalibrationError):
        read_sweep([])
    with pytest.raises(CalibrationError):
        read_sweep([line.replace("9.99000E-06", "nan") for line in lines])


# Waveform files

def test_wrdata_reads_named_columns():
    data = read_wrdata(CASES / "cal_wrdata_good.txt", ["i(vdd)", "v(xdut.trim0)"])
    assert list(data["time"]) == pytest.approx([0, 1e-6, 3e-6])
    assert list(data["i(vdd)"]) == pytest.approx([-1e-4, -1.2e-4, -1.4e-4])
    assert list(data["v(xdut.trim0)"]) == pytest.approx([0, 1.8, 1.8])


@pytest.mark.parametrize("name", ["cal_wrdata_garbled.txt", "cal_wrdata_short_row.txt",
                                  "cal_wrdata_two_sets.txt", "cal_wrdata_nan.txt",
                                  "cal_wrdata_empty.txt", "cal_wrdata_absent.txt"])
def test_wrdata_fails_on_bad_files(name):
    with pytest.raises(CalibrationError):
        read_wrdata(CASES / name, ["i(vdd)"])


def test_wrdata_fails_on_a_missing_column():
    with pytest.raises(CalibrationError, match="lacks"):
        read_wrdata(CASES / "cal_wrdata_good.txt", ["v(done)"])
