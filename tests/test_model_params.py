# Model bench: parameters from block runs, drawn dies and the yield

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from command_bench import BenchError  # noqa: E402
from model_params import (  # noqa: E402
    ModelError, calcmp_parameters, check_figures, core_parameters, corebias_parameters, dac_parameters,
    draw_dies, draw_joint, instance_parameters, read_points, refdist_parameters, spreads, transition_points, yield_bound_pct,
    yield_pct)

CORE_CURRENTS = [5e-6, 8e-6, 12e-6, 17e-6]


def core_lines(gain=0.98, slope=-2e3, vsite=0.73, rsite=12e3, idd=8e-5, currents=CORE_CURRENTS):
    """Lines that the core deck would print for a core of known gain, slope and input."""
    lines = []
    for current in currents:
        ratio = gain * (1 + slope * (current - 10e-6))
        lines.append(f"core_point i4 {current!r} i4in {current!r} i1 {0.5 * current!r} "
                     f"in4 {vsite + rsite * (current - 10e-6)!r} in1 0.6 idac {ratio * current!r} "
                     f"idd {-(idd + 2 * (current - 10e-6))!r}")
    lines.append("core_trip low 1.0e-05 high 1.0002e-05 i1 1e-05 i2 1.0001e-05")
    return lines


def dac_lines(base=0.92, steps=(0.005, 0.0101, 0.0199), segments=(0.0398, 0.0405, 0.0401), slice_=0.0025,
              kout=-0.01, slope=1e3, iin=10e-6):
    """Lines that the DAC deck would print for a DAC of known, unequal bit and segment weights.

    trim[4:3] turns on segment 1 for 01, segments 1 and 2 for 10, and all three for 11.
    """

    def ratio(code, current):
        level = base + sum(step for bit, step in enumerate(steps) if code >> bit & 1)
        level += sum(segments[:code >> 3])
        return level * (1 + slope * (current - 10e-6))

    lines = [f"dac_point code {code} sel_cmp 0 vload 0.6 iin {iin!r} pin {ratio(code, iin) * iin!r} icmp 0"
             for code in range(32)]
    middle = ratio(16, iin)
    lines.append(f"dac_point code 16 sel_cmp 1 vload 0.6 iin {iin!r} pin 0 icmp {(middle - slice_) * iin!r}")
    for vload in (0.4, 0.8):
        pin = middle * iin * (1 + kout * (vload - 0.6))
        lines.append(f"dac_point code 16 sel_cmp 0 vload {vload} iin {iin!r} pin {pin!r} icmp 0")
    for current in (5e-6, 17e-6):
        lines.append(f"dac_point code 16 sel_cmp 0 vload 0.6 iin {current!r} "
                     f"pin {ratio(16, current) * current!r} icmp 0")
    return lines


def test_read_points_known_and_garbled():
    points = read_points(["x", "cmp_trip delta 1e-9 vin 0.7 idd -1e-6", "other 1 2"], "cmp_trip")
    assert points == [{"delta": 1e-9, "vin": 0.7, "idd": -1e-6}]
    for line in ["cmp_trip delta", "cmp_trip delta abc", "cmp_trip delta nan", "cmp_trip"]:
        with pytest.raises(ModelError):
            read_points([line], "cmp_trip")


def test_core_parameters_known_answer():
    found = core_parameters(core_lines())
    assert found["gain"] == pytest.approx(0.98)
    assert found["gslope"] == pytest.approx(-2e3)
    assert found["vsite"] == pytest.approx(0.73)
    assert found["rsite"] == pytest.approx(12e3)
    assert found["idd_core"] == pytest.approx(8e-5)
    assert found["transition"] == pytest.approx(0.0001e-5)
    # the points in reverse order give the same fit
    assert core_parameters(core_lines()[-2::-1] + core_lines()[-1:]) == pytest.approx(found)


def test_core_parameters_missing_point_fails():
    with pytest.raises(ModelError):
        core_parameters(core_lines(currents=CORE_CURRENTS[:2]))
    with pytest.raises(ModelError):
        core_parameters([line for line in core_lines() if not line.startswith("core_trip")])
    with pytest.raises(ModelError):
        core_parameters([])
    # a core that sends nothing into the DAC
    with pytest.raises(ModelError):
        core_parameters(core_lines(gain=0.0))


def test_dac_parameters_known_answer():
    found = dac_parameters(dac_lines())
    assert found["base"] == pytest.approx(0.92)
    for bit, step in enumerate((0.005, 0.0101, 0.0199)):
        assert found[f"step{bit}"] == pytest.approx(step)
    for segment, step in enumerate((0.0398, 0.0405, 0.0401), start=1):
        assert found[f"seg{segment}"] == pytest.approx(step)
    assert found["slice"] == pytest.approx(0.0025)
    assert found["kout"] == pytest.approx(-0.01)
    assert found["dslope"] == pytest.approx(1e3)
    assert dac_parameters(dac_lines()[::-1]) == pytest.approx(found)


def test_dac_parameters_need_every_code():
    lines = dac_lines()
    with pytest.raises(ModelError):
        dac_parameters([line for line in lines if not line.startswith("dac_point code 7 ")])
    with pytest.raises(ModelError):
        dac_parameters(lines + [lines[3]])
    with pytest.raises(ModelError):
        dac_parameters([line for line in lines if "iin 1.7e-05" not in line and "iin 5e-06" not in line])


def test_corebias_parameters():
    assert corebias_parameters(["bias_point idd -3e-06"]) == {"idd_bias": pytest.approx(3e-6)}
    for lines in ([], ["bias_point idd 1e-9"], ["bias_point idd -3e-06"] * 2):
        with pytest.raises(ModelError):
            corebias_parameters(lines)


def test_calcmp_parameters_shunts():
    # at vin = vdd / 2 the shunts cancel; at 0.6 V of 1.8 V they add 0.6 nA
    found = calcmp_parameters(["cmp_trip delta 2e-9 vin 0.9 idd -1.5e-6"], vdd=1.8)
    assert found["cmpos"] == pytest.approx(2e-9)
    assert found["idd_calcmp"] == pytest.approx(1.5e-6)
    found = calcmp_parameters(["cmp_trip delta 2e-9 vin 0.6 idd -1.5e-6"], vdd=1.8)
    assert found["cmpos"] == pytest.approx(2.6e-9)
    with pytest.raises(ModelError):
        calcmp_parameters(["cmp_trip delta 2e-9 vin 0.6 idd -1e-6"] * 2, vdd=1.8)


REF_LINES = [
    "ref_point sel_ref 1 iref 9e-06 viref 0.75 ical1 9e-06 ical2 9e-07 ical3 9e-07 ical4 9e-07 icmp -9e-06 idd -1e-5",
    "ref_point sel_ref 1 iref 1e-05 viref 0.76 ical1 1.01e-05 ical2 1e-06 ical3 1.02e-06 ical4 9.9e-07 icmp -9.9e-06 idd -2e-5",
    "ref_point sel_ref 0 iref 1e-05 viref 0.76 ical1 0 ical2 0 ical3 0 ical4 0 icmp 0 idd -2e-6",
    "refok_trip iin 5.2e-06",
]


@pytest.mark.parametrize("order", [1, -1])
def test_refdist_parameters_in_both_orders(order):
    found = refdist_parameters(REF_LINES[::order])
    assert found["kref1"] == pytest.approx(1.01)
    assert found["kref3"] == pytest.approx(0.102)
    assert found["ksink"] == pytest.approx(0.99)
    assert found["rref"] == pytest.approx(0.01 / 1e-6)
    assert found["idd_refdist"] == pytest.approx(2e-6)
    assert found["irefok"] == pytest.approx(5.2e-6)


def test_refdist_parameters_missing_point_fails():
    with pytest.raises(ModelError):
        refdist_parameters(REF_LINES[:2] + REF_LINES[3:])
    with pytest.raises(ModelError):
        refdist_parameters(REF_LINES[:3])
    with pytest.raises(ModelError):
        refdist_parameters(REF_LINES[:3] + ["refok_trip iin 2e-05"])


def test_transition_enters_as_offset_of_site_2():
    block = {**core_parameters(core_lines()), **dac_parameters(dac_lines()), "cmpos": 0.0, "vcmp": 0.7,
             "idd_calcmp": 1e-6, **refdist_parameters(REF_LINES), "idd_bias": 1e-6}
    block["transition"] = 0.2e-6
    parameters = instance_parameters(block)
    assert parameters["os2"] == pytest.approx(-0.2e-6)
    assert parameters["os1"] == 0.0


def test_spreads_and_draws():
    samples = [{"gain": value, "transition": 0.0} for value in (0.99, 1.0, 1.01)]
    sigma = spreads(samples, ["gain", "transition"])
    assert sigma["gain"] == pytest.approx(0.01)
    with pytest.raises(ModelError):
        spreads(samples[:2], ["gain"])
    dies = draw_dies({"gain": 1.0, "transition": 0.1e-6}, {"gain": 0.01, "transition": 0.2e-6},
                     4000, seed=1)
    differences = np.array([die["os1"] - die["os2"] for die in dies])
    assert np.std(differences) == pytest.approx(0.2e-6, rel=0.05)
    assert np.std([die["gain3"] for die in dies]) == pytest.approx(0.01, rel=0.05)
    assert all(die["transition"] == 0.1e-6 for die in dies)
    assert draw_dies({"gain": 1.0}, {"gain": 0.01}, 3, seed=7) == draw_dies({"gain": 1.0}, {"gain": 0.01}, 3, seed=7)


def test_joint_draws_keep_the_correlation():
    rng = np.random.default_rng(3)
    common = rng.standard_normal(30)
    samples = [{"seg1": 0.04 + 1e-4 * (a + 0.1 * b), "seg2": 0.04 + 1e-4 * (a - 0.1 * b), "gain": 1.0}
               for a, b in zip(common, rng.standard_normal(30))]
    dies = draw_joint(samples, 5000, seed=11)
    drawn = np.array([[die["seg1"], die["seg2"]] for die in dies])
    sampled = np.array([[sample["seg1"], sample["seg2"]] for sample in samples])
    assert np.corrcoef(drawn.T)[0, 1] == pytest.approx(np.corrcoef(sampled.T)[0, 1], abs=0.03)
    assert np.corrcoef(drawn.T)[0, 1] > 0.9
    assert drawn.std(axis=0, ddof=1) == pytest.approx(sampled.std(axis=0, ddof=1), rel=0.05)
    assert drawn.mean(axis=0) == pytest.approx(sampled.mean(axis=0), abs=1e-5)
    assert all(die["gain"] == pytest.approx(1.0) for die in dies)
    assert draw_joint(samples, 3, seed=7) == draw_joint(samples, 3, seed=7)
    with pytest.raises(ModelError):
        draw_joint(samples[:2], 3, seed=7)
    with pytest.raises(ModelError):
        draw_joint(samples[:5] + [{"seg1": math.nan, "seg2": 0.04, "gain": 1.0}], 3, seed=7)


def test_transition_points_known_crossing():
    swept = np.linspace(9e-6, 11e-6, 201)
    rising = np.where(swept > 10.3e-6, 1.8, 0.0)
    falling = 1.8 - rising
    high = np.full_like(swept, 1.8)
    points = transition_points(swept, [rising, falling, high], 0.9)
    assert points[0] == pytest.approx(10.305e-6, abs=6e-9)
    assert math.isnan(points[1]) and math.isnan(points[2])
    with pytest.raises(ModelError):
        transition_points(swept, [rising[:-1]], 0.9)
    with pytest.raises(ModelError):
        transition_points(swept[::-1], [rising], 0.9)


def test_yield_counts_window_in_both_orders():
    points = np.array([10e-6, 10.49e-6, 9.4e-6, math.nan, 10.6e-6])
    assert yield_pct(points) == pytest.approx(40.0)
    assert yield_pct(points[::-1]) == pytest.approx(40.0)
    with pytest.raises(ModelError):
        yield_pct([])


def test_mismatch_header(tmp_path):
    header = tmp_path / "run_header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n")
    folder = tmp_path / "sample"
    folder.mkdir()
    text = model.mismatch_header(header, 1005, folder).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=1005 reltol=1e-4" in text
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(BenchError):
        model.mismatch_header(header, 1005, folder)


def test_yield_bound_known_answers():
    # with many samples the bound tends to the plain normal share: 2 sigma gives 95.45%
    assert yield_bound_pct(0.0, 0.25e-6, 10**7) == pytest.approx(95.45, abs=0.05)
    # 30 samples: each half of the joint region holds with sqrt(0.95) = 0.97468, which
    # widens sigma by sqrt(29 / chi2(0.02532, 29)) = 1.3432 and moves the mean by
    # z(0.98734) = 2.2365 of the widened sigma over sqrt(30)
    upper = 0.25 * 1.3432
    shift = 2.2365 * upper / math.sqrt(30)
    expected = 0.5 * (math.erf((0.5 - shift) / upper / math.sqrt(2)) + math.erf((0.5 + shift) / upper / math.sqrt(2)))
    assert yield_bound_pct(0.0, 0.25e-6, 30) == pytest.approx(100 * expected, abs=0.02)
    assert yield_bound_pct(0.0, 0.25e-6, 30) == pytest.approx(83.12, abs=0.02)
    # an offset mean lowers it, in either direction
    assert yield_bound_pct(0.1e-6, 0.2e-6, 30) == pytest.approx(yield_bound_pct(-0.1e-6, 0.2e-6, 30))
    assert yield_bound_pct(0.1e-6, 0.2e-6, 30) < yield_bound_pct(0.0, 0.2e-6, 30)
    for sigma in (0.0, -1e-7, math.nan):
        with pytest.raises(ModelError):
            yield_bound_pct(0.0, sigma, 30)
    with pytest.raises(ModelError):
        yield_bound_pct(0.0, 1e-7, 1)


def check_lines(site_errors=(0.1, -0.2, 0.4), load_errors=(0.05, -0.3), code_errors=None):
    """Lines that the check deck would print, the model's gain off the transistors' by known percentages."""
    code_errors = code_errors if code_errors is not None else [0.01 * (code % 7) for code in range(32)]

    def line(part, i4, vload, code, error, tin):
        tpin = 1.01 * tin
        mpin = tpin * (1 + error / 100)
        return (f"check_point part {part} i4 {i4!r} vload {vload} sel_ref 0 code {code} "
                f"tpin {tpin!r} tin {tin!r} mpin {mpin!r} min {tin!r}")

    lines = [line(0, i4, 0.6, 17, error, i4) for i4, error in zip((6e-6, 15e-6, 20e-6), site_errors)]
    lines += [line(1, 10e-6, vload, 17, error, 10e-6) for vload, error in zip((0, 1.1), load_errors)]
    lines += [line(2, 17e-6, 1.1, code, error, 16.9993e-6) for code, error in enumerate(code_errors)]
    return lines


def test_check_figures_known_answer():
    found = check_figures(check_lines())
    assert list(found) == ["imax_error_6ua_pct", "imax_error_15ua_pct", "imax_error_20ua_pct",
                           "imax_error_0v_pct", "imax_error_1v1_pct", "code_sweep_error_max_pct"]
    assert found["imax_error_6ua_pct"] == pytest.approx(0.1)
    assert found["imax_error_15ua_pct"] == pytest.approx(0.2)
    assert found["imax_error_20ua_pct"] == pytest.approx(0.4)
    assert found["imax_error_0v_pct"] == pytest.approx(0.05)
    assert found["imax_error_1v1_pct"] == pytest.approx(0.3)
    assert found["code_sweep_error_max_pct"] == pytest.approx(0.06)
    # the worst code is found wherever it lies, and the order of the lines does not matter
    errors = [0.0] * 32
    errors[0], errors[31] = -0.5, 0.2
    assert check_figures(check_lines(code_errors=errors))["code_sweep_error_max_pct"] == pytest.approx(0.5)
    assert check_figures(check_lines()[::-1]) == pytest.approx(found)


def test_check_figures_use_the_entering_currents():
    # a model pin that follows its own, lower input current agrees exactly
    lines = [line.replace("min 6e-06", "min 5.9e-06").replace(
        f"mpin {1.01 * 6e-6 * 1.001!r}", f"mpin {1.01 * 5.9e-6!r}") for line in check_lines()]
    assert check_figures(lines)["imax_error_6ua_pct"] == pytest.approx(0.0, abs=1e-9)


def test_check_figures_missing_or_garbled_fail():
    lines = check_lines()
    with pytest.raises(ModelError):
        check_figures([line for line in lines if " code 12 " not in line])
    with pytest.raises(ModelError):
        check_figures(lines + [lines[-1]])
    with pytest.raises(ModelError):
        check_figures([line for line in lines if " part 2 " in line])
    with pytest.raises(ModelError):
        check_figures([line.replace(" part 2 ", " part 3 ") for line in lines])
    with pytest.raises(ModelError):
        check_figures([line for line in lines if "vload 0.6" in line])
    with pytest.raises(ModelError):
        check_figures([lines[0].replace("tpin", "tpim")] + lines[1:])
    with pytest.raises(ModelError):
        check_figures([lines[0].split(" mpin ")[0] + " mpin 0 min 6e-06"] + lines[1:])
    with pytest.raises(ModelError):
        check_figures(lines[:1] + lines)
    with pytest.raises(ModelError):
        check_figures([])


def full_block():
    return {**core_parameters(core_lines()), **dac_parameters(dac_lines()), "cmpos": 0.0, "vcmp": 0.7,
            "idd_calcmp": 1e-6, **refdist_parameters(REF_LINES), "idd_bias": 1e-6}


def test_instance_parameters_carry_the_slopes_and_the_refok_threshold():
    parameters = instance_parameters(full_block())
    assert parameters["gslope"] == pytest.approx(-2e3)
    assert parameters["dslope"] == pytest.approx(1e3)
    assert parameters["irefok"] == pytest.approx(5.2e-6)


def test_model_declares_every_instance_parameter():
    import importlib.util
    spec = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
    rtl_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rtl_bench)
    names = list(instance_parameters(full_block()))
    print("checking", len(names), "parameters against model/firmax.va")
    assert set(rtl_bench.read_model(ROOT / "model" / "firmax.va", names)) == set(names)
