# Bench post-processing tests

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import post
from test_measure import first_order, loop_response, second_order, second_order_settle, write_pairs

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "post.py"
CASES = Path(__file__).parent / "cases"


def run(capsys, *arguments):
    code = post.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    if code != 0:
        assert "post: error" in captured.err
    return code, figures


# Transition point

def sweep_file(path, current, trip, vdd, width=20e-9):
    # The flag is linear near its trip, so a wrong threshold moves the answer
    flag = np.clip(vdd / 2 + (current - trip) * vdd / (8 * width), 0, vdd)
    return write_pairs(path, np.arange(current.size) * 1e-9, current, flag)


def test_xsel_trip_and_hysteresis(tmp_path, capsys):
    up = np.linspace(9e-6, 11e-6, 2001)
    up_file = sweep_file(tmp_path / "up.txt", up, 10.3e-6, 1.6)
    down_file = sweep_file(tmp_path / "down.txt", up[::-1], 10.25e-6, 1.6)
    code, figures = run(capsys, "xsel", up_file, "--held", 9.9993e-6, "--vdd", 1.6, "--down", down_file)
    assert code == 0
    assert figures["trip_error_pct"] == pytest.approx(100 * (10.3e-6 - 9.9993e-6) / 20e-6, abs=1e-4)
    assert figures["hysteresis_na"] == pytest.approx(50, abs=0.1)


def test_xsel_rejects_swapped_files(tmp_path, capsys):
    up = np.linspace(9e-6, 11e-6, 201)
    up_file = sweep_file(tmp_path / "up.txt", up, 10.3e-6, 1.8)
    down_file = sweep_file(tmp_path / "down.txt", up[::-1], 10.25e-6, 1.8)
    code, _ = run(capsys, "xsel", down_file, "--held", 10e-6, "--vdd", 1.8, "--down", up_file)
    assert code != 0


# Step responses

STEP = ["--t-step", 1e-6, "--initial", 10e-6, "--final", 15e-6]


def test_step_settling(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 3001)
    tau = 0.15e-6
    path = write_pairs(tmp_path / "step.txt", t, first_order(t, 1e-6, 10e-6, 15e-6, tau))
    code, figures = run(capsys, "step", path, *STEP)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(tau * math.log(5 / 0.15) * 1e6, rel=2e-3)


@pytest.mark.parametrize("bench, final", [("step", 15e-6), ("allstep", 20e-6)])
def test_step_flat_record_fails(tmp_path, capsys, bench, final):
    # The stepped site never wins, so I_MAX stays at the held site's current
    t = np.linspace(0, 5e-6, 2501)
    path = write_pairs(tmp_path / "step.txt", t, np.full_like(t, 10.1e-6))
    code, figures = run(capsys, bench, path, "--t-step", 1e-6, "--initial", 10e-6, "--final", final)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("initial, final", [(15e-6, 15e-6), (5e-6, 15e-6), (10e-6, 12e-6), (10e-6, 18e-6)])
def test_step_rejects_wrong_levels(tmp_path, capsys, initial, final):
    t = np.linspace(0, 3e-6, 3001)
    path = write_pairs(tmp_path / "step.txt", t, first_order(t, 1e-6, initial, final, 0.1e-6))
    code, figures = run(capsys, "step", path, *STEP)
    assert code != 0
    assert figures == {}


def rise_and_fall(t, tau_rise, tau_fall, dip=0.0, t_dip=0.3e-6):
    # Site 1 steps 5 to 15 uA at 1 us and back at 4 us, site 2 holds 10 uA
    y = np.where(t < 4e-6, first_order(t, 1e-6, 10e-6, 15e-6, tau_rise),
                 first_order(t, 4e-6, 15e-6, 10e-6, tau_fall))
    # I_MAX follows the falling site below the held one for a while
    late = (t >= 4e-6) & (t < 4e-6 + t_dip)
    return y - np.where(late, dip * np.sin(np.pi * (t - 4e-6) / t_dip), 0.0)


def test_step_rise_and_fall(tmp_path, capsys):
    t = np.linspace(0, 8e-6, 16001)
    path = write_pairs(tmp_path / "step.txt", t, rise_and_fall(t, 0.15e-6, 0.1e-6))
    code, figures = run(capsys, "step", path, *STEP, "--t-fall", 4e-6)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(0.15 * math.log(5 / 0.15), rel=2e-3)
    assert figures["delay_rise_ns"] == pytest.approx(150 * math.log(2), rel=2e-3)
    assert figures["delay_fall_ns"] == pytest.approx(100 * math.log(2), rel=2e-3)
    assert figures["settle_fall_us"] == pytest.approx(0.1 * math.log(5 / 0.1), rel=2e-3)
    assert figures["undershoot_pct"] == pytest.approx(0, abs=1e-3)


def test_step_fall_with_undershoot(tmp_path, capsys):
    t = np.linspace(0, 8e-6, 16001)
    y = rise_and_fall(t, 0.1e-6, 0.05e-6, dip=4e-6, t_dip=0.6e-6)
    path = write_pairs(tmp_path / "step.txt", t, y)
    code, figures = run(capsys, "step", path, *STEP, "--t-fall", 4e-6)
    assert code == 0
    lowest = y[t >= 4e-6].min()
    assert lowest < 7e-6
    assert figures["undershoot_pct"] == pytest.approx(100 * (10e-6 - lowest) / 5e-6, rel=1e-3)
    assert figures["fall_lowest_ua"] == pytest.approx(lowest * 1e6, rel=1e-6)
    assert figures["settle_fall_us"] > 0.5


def test_step_fall_that_never_returns_fails(tmp_path, capsys):
    # The held site never takes over after the fall, so I_MAX follows site 1 down to 5 uA
    t = np.linspace(0, 8e-6, 16001)
    y = np.where(t < 4e-6, first_order(t, 1e-6, 10e-6, 15e-6, 0.1e-6), first_order(t, 4e-6, 15e-6, 5e-6, 0.1e-6))
    path = write_pairs(tmp_path / "step.txt", t, y)
    code, figures = run(capsys, "step", path, *STEP, "--t-fall", 4e-6)
    assert code != 0


def test_step_fall_before_rise_fails(tmp_path, capsys):
    t = np.linspace(0, 8e-6, 8001)
    path = write_pairs(tmp_path / "step.txt", t, rise_and_fall(t, 0.1e-6, 0.1e-6))
    code, figures = run(capsys, "step", path, *STEP, "--t-fall", 0.5e-6)
    assert code != 0
    assert figures == {}


def test_allstep_overshoot_and_settling(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 12001)
    zeta, natural = 0.5, 2 * math.pi * 3e6
    y = second_order(t, 1e-6, 10e-6, 20e-6, zeta, natural)
    path = write_pairs(tmp_path / "allstep.txt", t, y)
    code, figures = run(capsys, "allstep", path, "--t-step", 1e-6, "--initial", 10e-6, "--final", 20e-6)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)),
                                                     abs=0.01)
    assert figures["settle_us"] == pytest.approx(second_order_settle(zeta, natural, 0.02, 2e-6) * 1e6, rel=1e-3)


def test_allstep_rejects_a_step_of_the_wrong_sign(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 3001)
    path = write_pairs(tmp_path / "allstep.txt", t, -first_order(t, 1e-6, 10e-6, 20e-6, 0.1e-6))
    code, _ = run(capsys, "allstep", path, "--t-step", 1e-6, "--initial", 10e-6, "--final", 20e-6)
    assert code != 0


# Start-up

@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_startup_slowest_site(tmp_path, capsys, order):
    t = np.linspace(0, 30e-6, 6001)
    taus = np.array([1e-6, 2e-6, 1.5e-6, 4e-6])[order]
    running = np.array([8e-6, 10e-6, 12e-6, 14e-6])[order]
    sites = [first_order(t, 1e-6, 0, current, tau) for current, tau in zip(running, taus)]
    path = write_pairs(tmp_path / "startup.txt", t, *sites)
    code, figures = run(capsys, "startup", path, "--running", ",".join(f"{value:g}" for value in running))
    assert code == 0
    assert figures["t95_us"] == pytest.approx(1 + 4 * math.log(20), rel=1e-3)
    assert figures["site_current_min_ua"] == pytest.approx(8, rel=1e-4)
    assert figures["site_current_max_ua"] == pytest.approx(14 * (1 - math.exp(-29 / 4)), rel=1e-4)


def test_startup_rejects_a_site_below_its_running_current(tmp_path, capsys):
    t = np.linspace(0, 30e-6, 3001)
    sites = [first_order(t, 1e-6, 0, 10e-6, 1e-6) for _ in range(4)]
    path = write_pairs(tmp_path / "startup.txt", t, *sites)
    code, _ = run(capsys, "startup", path, "--running", "10e-6,10e-6,12e-6,10e-6")
    assert code != 0
    code, _ = run(capsys, "startup", path, "--running", "10e-6,10e-6,10e-6")
    assert code != 0


# Loop stability

def loop_folder(folder, margins, vdd=1.8, low_gain=None, node=None):
    # One return ratio of two poles for each current, and an operating point within the rails
    freq = np.logspace(0, 9, 901)
    first = 2 * math.pi * 10
    expected = {}
    for label, second_hz in margins.items():
        second = 2 * math.pi * second_hz
        gain = 1e5 if low_gain is None else low_gain
        loop = loop_response(freq, gain, [first, second])
        write_pairs(folder / f"loop_{label}.txt", freq, loop.real, loop.imag)
        a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
        if c < 0:
            crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
            expected[label] = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
        voltages = {"vdd": vdd, "sumc": 0.6, "fb1": 0.8, "lbreak#branch": -4e-5}
        if node is not None:
            voltages[node[0]] = node[1]
        (folder / f"loop_op_{label}.txt").write_text("".join(f"{name} = {value:.10e}\n"
                                                             for name, value in voltages.items()))
    return expected


LOOP = ["--currents", "5u,10u,20u", "--extra", "1u"]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_loop_least_margin(tmp_path, capsys, order):
    poles = np.array([0.3e6, 3e6, 1e6, 2e6])[order]
    expected = loop_folder(tmp_path, dict(zip(["1u", "5u", "10u", "20u"], poles)))
    code, figures = run(capsys, "loop", tmp_path, *LOOP)
    assert code == 0
    for label in expected:
        assert figures[f"pm_{label}a_deg"] == pytest.approx(expected[label], abs=0.2)
    # the 1 uA margin is reported but not gated
    gated = min(expected[label] for label in ["5u", "10u", "20u"])
    assert figures["phase_margin_deg"] == pytest.approx(gated, abs=0.2)


def test_loop_gain_below_one_fails(tmp_path, capsys):
    loop_folder(tmp_path, {"1u": 1e6, "5u": 1e6, "10u": 1e6, "20u": 1e6}, low_gain=0.8)
    code, figures = run(capsys, "loop", tmp_path, *LOOP)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("value", [-7.7e7, 2.1, -0.5, float("nan")])
def test_loop_node_off_the_rails_fails(tmp_path, capsys, value):
    loop_folder(tmp_path, {"1u": 1e6, "5u": 1e6, "10u": 1e6, "20u": 1e6}, node=("xmirror.a0", value))
    code, figures = run(capsys, "loop", tmp_path, *LOOP)
    assert code != 0
    assert figures == {}


def test_loop_missing_current_fails(tmp_path, capsys):
    loop_folder(tmp_path, {"1u": 1e6, "5u": 1e6, "10u": 1e6})
    code, figures = run(capsys, "loop", tmp_path, *LOOP)
    assert code != 0
    assert figures == {}


def three_pole_folder(folder, gains):
    # Three equal poles at 1 MHz for each current: gain margin 20 log10(8 / A)
    freq = np.logspace(2, 9, 1401)
    pole = 2 * math.pi * 1e6
    for label, gain in gains.items():
        loop = loop_response(freq, gain, [pole, pole, pole])
        write_pairs(folder / f"loop_{label}.txt", freq, loop.real, loop.imag)
        (folder / f"loop_op_{label}.txt").write_text("vdd = 1.8\nsumc = 0.6\n")
    return {label: 20 * math.log10(8 / gain) for label, gain in gains.items()}


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_loop_least_gain_margin(tmp_path, capsys, order):
    gains = np.array([3.5, 1.6, 2.4, 2.0])[order]
    expected = three_pole_folder(tmp_path, dict(zip(["1u", "5u", "10u", "20u"], gains)))
    code, figures = run(capsys, "loop", tmp_path, *LOOP)
    assert code == 0
    for label, margin in expected.items():
        assert figures[f"gm_{label}a_db"] == pytest.approx(margin, abs=0.05)
    # the 1 uA margin is reported but not gated
    assert figures["gain_margin_db"] == pytest.approx(min(expected[label] for label in ["5u", "10u", "20u"]),
                                                      abs=0.05)
    worst_gated = 2.4 if order[0] == 0 else 3.5
    assert figures["gain_margin_db"] == pytest.approx(20 * math.log10(8 / worst_gated), abs=0.05)


def test_loop_without_phase_crossing_reads_no_margin(tmp_path, capsys):
    # Two-pole loops never reach -180 deg, so the least gain margin is at most 0 dB
    loop_folder(tmp_path, {"1u": 1e6, "5u": 3e6, "10u": 1e6, "20u": 2e6})
    code = post.main(["loop", str(tmp_path), *LOOP])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert code == 0
    assert float(figures["gain_margin_db"]) <= 0
    assert "never crosses -180 deg" in captured.err


@pytest.mark.parametrize("damage", ["garbled", "empty", "missing"])
def test_loop_bad_return_ratio_fails(tmp_path, capsys, damage):
    three_pole_folder(tmp_path, {"1u": 2.0, "5u": 2.0, "10u": 2.0, "20u": 2.0})
    path = tmp_path / "loop_10u.txt"
    if damage == "garbled":
        lines = path.read_text().splitlines()
        lines[700] = lines[700].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "empty":
        path.write_text("")
    else:
        path.unlink()
    code, figures = run(capsys, "loop", tmp_path, *LOOP)
    assert code != 0
    assert figures == {}


# Bad inputs

@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_one_row.txt",
                                  "no_such_file.txt"])
def test_bad_files_fail(capsys, name):
    code, figures = run(capsys, "xsel", CASES / name, "--held", 10e-6, "--vdd", 1.8)
    assert code != 0
    assert figures == {}


def test_command_line_exit_codes(tmp_path):
    t = np.linspace(0, 3e-6, 3001)
    path = write_pairs(tmp_path / "step.txt", t, first_order(t, 1e-6, 10e-6, 15e-6, 0.1e-6))
    good = subprocess.run([sys.executable, SCRIPT, "step", path] + [str(value) for value in STEP],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.startswith("settle_us = ")
    bad = subprocess.run([sys.executable, SCRIPT, "xsel", CASES / "wrdata_garbled.txt", "--held", "1e-5",
                          "--vdd", "1.8"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "non-numeric" in bad.stderr
