# Verilog-A model: gain and DAC slopes and the refok threshold

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "firmax.osdi"

DECK = """\
model check: site 4 alone at {current}, code 16
.model firmax_va firmax_core
Vdd vdd 0 1.8
Vhigh high 0 1.8
Vlow low 0 0
Vload load 0 0.6
I1 0 s1 1u
I2 0 s2 1u
I3 0 s3 1u
I4 0 s4 {current}
Iref 0 iref 10u
Vpin iout load 0
Ndut vdd 0 s1 s2 s3 s4 iref iout low low low low high low low cmp refok h1 h2 h3 h4 firmax_va
+ gain1=1 gain2=1 gain3=1 gain4=1 base=0.92 step0=0 step1=0 step2=0 seg1=0.04 seg2=0.04 seg3=0.5 slice=0
+ kout=0 wres=1e-9 gslope={gslope} dslope={dslope} irefok={irefok}
.control
pre_osdi {osdi}
set num_threads=1
op
print i(vpin) v(refok)
.endc
.end
"""


def run_model(tmp_path, current, gslope, dslope, irefok):
    """Return the pin current and refok of the model with code 16 (ratio 1) and the given slopes."""
    if not OSDI.is_file():
        pytest.fail(f"missing {OSDI}, run make model first")
    # load a copy by its name, as the benches do, so a checkout path with a space still works
    shutil.copyfile(OSDI, tmp_path / OSDI.name)
    deck = tmp_path / "model.sp"
    deck.write_text(DECK.format(current=current, gslope=gslope, dslope=dslope, irefok=irefok, osdi=OSDI.name))
    print("running", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in ("i(vpin)", "v(refok)"):
            values[fields[0].strip()] = float(fields[1])
    assert set(values) == {"i(vpin)", "v(refok)"}, result.stdout
    return values["i(vpin)"], values["v(refok)"]


@pytest.mark.parametrize("current, gslope, dslope", [
    (20e-6, 0.0, 0.0), (20e-6, -1000.0, 500.0), (5e-6, -1000.0, 500.0), (20e-6, 500.0, -1000.0)])
def test_pin_follows_both_slopes(tmp_path, current, gslope, dslope):
    pin, _ = run_model(tmp_path, current, gslope, dslope, 5e-6)
    inom = 10e-6
    core = (1 + gslope * (current - inom)) * current
    expected = core * (1 + dslope * (core - inom))
    assert pin == pytest.approx(expected, rel=2e-5)


@pytest.mark.parametrize("irefok, high", [(8e-6, True), (12e-6, False)])
def test_refok_at_its_threshold(tmp_path, irefok, high):
    _, refok = run_model(tmp_path, 10e-6, 0.0, 0.0, irefok)
    assert refok == pytest.approx(1.8 if high else 0.0, abs=1e-3)
