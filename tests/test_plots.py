# Datasheet plot reader tests

from pathlib import Path

import pytest

import plots

CASES = Path(__file__).resolve().parent / "cases"


# Transition curve

def test_transition_above_the_held_site():
    # hot2 rises between 10.0 and 10.25 uA, the held site is at 10.0 uA
    trip, error = plots.transition(plots.read_curve(CASES / "xcurve_above.txt"))
    assert trip == pytest.approx(10.125, abs=1e-9)
    assert error == pytest.approx(0.625, abs=1e-9)


def test_transition_below_the_held_site():
    # hot2 rises between 9.75 and 10.0 uA, the held site is at 10.1 uA
    trip, error = plots.transition(plots.read_curve(CASES / "xcurve_below.txt"))
    assert trip == pytest.approx(9.875, abs=1e-9)
    assert error == pytest.approx(-1.125, abs=1e-9)


def test_transition_needs_a_rising_flag():
    with pytest.raises(ValueError, match="ends below"):
        plots.transition(plots.read_curve(CASES / "xcurve_flat.txt"))


@pytest.mark.parametrize("name, message", [
    ("xcurve_garbled.txt", "non-numeric"),
    ("xcurve_no_supply.txt", "columns in line 1"),
    ("no_such_file.txt", "no such file"),
])
def test_curve_rejects_bad_files(name, message):
    with pytest.raises(ValueError, match=message):
        plots.read_curve(CASES / name)


# Site current over temperature

def test_site_current_at_room_temperature():
    temperature, current = plots.read_site_current(CASES / "ptat_temp_linear.txt")
    assert plots.current_at(temperature, current, 27.0) == pytest.approx(9.01, abs=1e-9)
    assert plots.current_at(temperature, current, -40.0) == pytest.approx(7.0, abs=1e-9)
    with pytest.raises(ValueError, match="outside the record"):
        plots.current_at(temperature, current, 130.0)


def test_site_current_rejects_a_cell_that_did_not_start():
    with pytest.raises(ValueError, match="did not start"):
        plots.read_site_current(CASES / "ptat_temp_not_started.txt")


def test_site_current_rejects_a_missing_file():
    with pytest.raises(ValueError, match="no such file"):
        plots.read_site_current(CASES / "no_such_file.txt")


# Calibration record

def test_calibration_shares():
    # offsets 0, 1, -1, 2, -2, 0 LSB and one gain beyond 1%
    record = plots.read_calibration(CASES / "calibration_record.csv")
    assert record["die"].size == 6
    within_code, within_gain = plots.calibration_shares(record)
    assert within_code == pytest.approx(4 / 6)
    assert within_gain == pytest.approx(5 / 6)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.csv", "make records"),
    ("calibration_garbled.csv", "not a number"),
    ("calibration_no_nearest.csv", "nearest_code"),
    ("calibration_bad_code.csv", "not a code"),
    ("calibration_empty.csv", "no dies"),
])
def test_calibration_rejects_bad_records(name, message):
    with pytest.raises(ValueError, match=message):
        plots.read_calibration(CASES / name)
