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

def test_step_settling(tmp_path, capsys):
    t = np.linspace(0, 3e-6, 3001)
    tau = 0.15e-6
    path = write_pairs(tmp_path / "step.txt", t, first_order(t, 1e-6, 5e-6, 15e-6, tau))
    code, figures = run(capsys, "step", path, "--t-step", 1e-6)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(tau * math.log(10 / 0.15) * 1e6, rel=2e-3)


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

def test_loop_phase_margin(tmp_path, capsys):
    freq = np.logspace(0, 9, 901)
    first, second = 2 * math.pi * 10, 2 * math.pi * 1e6
    loop = loop_response(freq, 1e5, [first, second])
    path = write_pairs(tmp_path / "loop.txt", freq, loop.real, loop.imag)
    code, figures = run(capsys, "loop", path)
    assert code == 0
    # the crossover sits near the geometric mean of gain-bandwidth and the second pole
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - 1e10
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.2)


# Bad inputs

@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_one_row.txt",
                                  "no_such_file.txt"])
def test_bad_files_fail(capsys, name):
    code, figures = run(capsys, "xsel", CASES / name, "--held", 10e-6, "--vdd", 1.8)
    assert code != 0
    assert figures == {}


def test_command_line_exit_codes(tmp_path):
    t = np.linspace(0, 3e-6, 3001)
    path = write_pairs(tmp_path / "step.txt", t, first_order(t, 1e-6, 5e-6, 15e-6, 0.1e-6))
    good = subprocess.run([sys.executable, SCRIPT, "step", path, "--t-step", "1e-6"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.startswith("settle_us = ")
    bad = subprocess.run([sys.executable, SCRIPT, "xsel", CASES / "wrdata_garbled.txt", "--held", "1e-5",
                          "--vdd", "1.8"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "non-numeric" in bad.stderr
