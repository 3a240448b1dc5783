# Records: trim DAC linearity, nearest code and the calibration shares

import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import records  # noqa: E402
from calibration import CalibrationError  # noqa: E402
from linearity import (  # noqa: E402
    LinearityError, calibration_shares, die_linearity, die_nearest_code, dnl_inl, end_point_lsb,
    is_monotonic, spread_summary, transfer_columns, worst)
from model_params import ModelError  # noqa: E402

LSB = 50e-9
CODES = np.arange(32)


def missing_code_8():
    """A transfer whose step into code 8 is missing: codes 8 to 31 sit one LSB low."""
    return 9.2e-6 + LSB * (CODES - (CODES >= 8))


def test_ideal_transfer_has_no_error():
    dnl, inl = dnl_inl(9.2e-6 + LSB * CODES)
    assert dnl.shape == (31,) and inl.shape == (32,)
    assert np.allclose(dnl, 0, atol=1e-9) and np.allclose(inl, 0, atol=1e-9)


def test_missing_step_known_answer():
    # end points span 30 LSB over 31 steps, so each die LSB is 30/31 of the unit
    currents = missing_code_8()
    assert end_point_lsb(currents) == pytest.approx(LSB * 30 / 31)
    dnl, inl = dnl_inl(currents)
    assert dnl[7] == pytest.approx(-1.0)
    assert dnl[0] == pytest.approx(1 / 30)
    assert inl[7] == pytest.approx(7 / 30)
    assert inl[8] == pytest.approx(-23 / 30)
    found = die_linearity(currents)
    assert found["dnl"] == pytest.approx(-1.0)
    assert found["inl"] == pytest.approx(-23 / 30)
    assert not found["monotonic"]


def test_wide_step_gives_positive_dnl():
    currents = 9.2e-6 + LSB * (CODES + (CODES >= 16))
    found = die_linearity(currents)
    assert found["dnl"] == pytest.approx(2 * 31 / 32 - 1)
    assert found["monotonic"]


@pytest.mark.parametrize("currents", [
    (9.2e-6 + LSB * CODES)[::-1],
    9.2e-6 + LSB * CODES[:31],
    np.where(CODES == 5, np.nan, 9.2e-6 + LSB * CODES),
    np.full(32, 10e-6),
])
def test_bad_transfers_fail(currents):
    with pytest.raises(LinearityError):
        dnl_inl(currents)


def test_monotonic_sees_a_flat_step_and_a_step_back():
    rising = 9.2e-6 + LSB * CODES
    assert is_monotonic(rising)
    back = rising.copy()
    back[20] = back[19] - 1e-9
    assert not is_monotonic(back)
    assert not is_monotonic(missing_code_8())


def test_worst_keeps_the_sign_in_both_orders():
    assert worst([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert worst([0.2, -0.3, 0.1][::-1]) == pytest.approx(-0.3)
    assert worst([0.4, -0.1]) == pytest.approx(0.4)
    assert worst([-0.1, 0.4]) == pytest.approx(0.4)
    with pytest.raises(LinearityError):
        worst([])
    with pytest.raises(LinearityError):
        worst([0.1, np.nan])


def test_spread_summary_in_both_orders():
    values = np.arange(1, 101) * np.where(np.arange(100) % 2, -1, 1) / 100
    for ordered in (values, values[::-1]):
        summary = spread_summary(ordered)
        assert summary["worst"] == pytest.approx(1.0)
        assert summary["p99"] == pytest.approx(0.9901)
    with pytest.raises(LinearityError):
        spread_summary([])


def test_nearest_code_uses_each_code_own_reference():
    pins = 9.2e-6 + LSB * CODES
    assert die_nearest_code(pins, np.full(32, 10.02e-6)) == 16
    assert die_nearest_code(pins, np.full(32, 10.03e-6)) == 17
    # a reference that moves with the code decides by its own value at each code
    references = np.full(32, 10.02e-6)
    references[17] = 10.05e-6
    assert die_nearest_code(pins, references) == 17


@pytest.mark.parametrize("pins, references", [
    (9.2e-6 + LSB * CODES[:31], np.full(31, 10e-6)),
    (np.where(CODES == 3, np.nan, 9.2e-6 + LSB * CODES), np.full(32, 10e-6)),
    (9.2e-6 + LSB * CODES, np.full(32, -10e-6)),
])
def test_nearest_code_fails_on_bad_input(pins, references):
    with pytest.raises(LinearityError):
        die_nearest_code(pins, references)


def test_transfer_columns_check_the_codes():
    pins, references = 9.2e-6 + LSB * CODES, np.full(32, 10e-6)
    data = {"v-sweep": CODES.astype(float), "i(vpin_0)": pins, "i(vref_0)": references}
    found = transfer_columns(data, "i(vpin_0)", "i(vref_0)")
    assert np.array_equal(found[0], pins) and np.array_equal(found[1], references)
    with pytest.raises(LinearityError):
        transfer_columns(data, "i(vpin_0)", "i(vref_1)")
    with pytest.raises(LinearityError):
        transfer_columns({**data, "v-sweep": CODES[::-1].astype(float)}, "i(vpin_0)", "i(vref_0)")


def test_calibration_shares_count_failures_outside():
    rows = [
        {"code": 16, "nearest_code": 16, "gain_error_pct": 0.5},
        {"code": 15, "nearest_code": 16, "gain_error_pct": -1.0},
        {"code": 18, "nearest_code": 16, "gain_error_pct": 1.5},
        {"code": None, "nearest_code": 16, "gain_error_pct": None},
    ]
    for ordered in (rows, rows[::-1]):
        shares = calibration_shares(ordered)
        assert shares["code"] == pytest.approx(50.0)
        assert shares["gain"] == pytest.approx(50.0)
    with pytest.raises(LinearityError):
        calibration_shares([])
    with pytest.raises(LinearityError):
        calibration_shares([{"code": 16, "nearest_code": 16, "gain_error_pct": float("nan")}])


def search_lines(name):
    return (CASES / name).read_text().splitlines()


def test_search_log_known_answer():
    code, pin, reference = records.measure_search(search_lines("records_search_good.log"), 1.8)
    assert code == 17
    assert pin == pytest.approx(1.0006e-05)
    assert reference == pytest.approx(9.99924e-06)


@pytest.mark.parametrize("name, error", [
    ("records_search_missing.log", ModelError),
    ("records_search_garbled.log", ModelError),
    ("records_search_twice.log", ModelError),
    ("records_search_code_moves.log", CalibrationError),
    ("records_search_late.log", CalibrationError),
    ("records_search_calfail.log", CalibrationError),
])
def test_search_log_fails_on_bad_runs(name, error):
    with pytest.raises(error):
        records.measure_search(search_lines(name), 1.8)
