# Model parameter table for the datasheet

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_table  # noqa: E402

LOG = """\
model: corner tt, 1.8 V, 27 C, seed none
model: block parameter {name} = {value}
model: mismatch spread of gain = 0.0093 over 8 samples
"""


def write_logs(folder, names):
    for corner in model_table.CORNERS:
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        text = "".join(LOG.format(name=name, value=value) for name, value in names.items())
        (path / "command.log").write_text(text)


def test_known_values(tmp_path):
    names = {"gain": 0.9939, "transition": -6.8e-9, "base": 0.9272, "step0": 0.005, "seg2": 0.042,
             "slice": 0.0025, "kref1": 1.0005, "ksink": 0.9999, "cmpos": 1.11e-9, "vcmp": 0.658,
             "vsite": 0.689}
    write_logs(tmp_path, names)
    (tmp_path / "spec" / "model" / "tt" / "command.log").write_text(
        "".join(LOG.format(name=name, value=value) for name, value in names.items())
        + "model: mismatch spread of transition = 1.255e-07 over 8 samples\n")
    # the spread of the transition is missing at the other corners
    with pytest.raises(model_table.TableError):
        model_table.table(tmp_path)
    for corner in model_table.CORNERS:
        path = tmp_path / "spec" / "model" / corner / "command.log"
        path.write_text(path.read_text().replace("seed none", "seed none\nmodel: mismatch spread of "
                                                 "transition = 1.255e-07 over 8 samples"))
    text = model_table.table(tmp_path)
    assert "| Core gain, sum over winning input | 0.9939 |" in text
    assert "| Transition spread, one sigma (nA) | 125.5 |" in text
    assert "| DAC segment 2 over 8 bit-0 steps | 1.050 |" in text
    assert "| Calibration comparator offset (nA) | 1.11 |" in text


def test_missing_and_garbled(tmp_path):
    with pytest.raises(model_table.TableError):
        model_table.table(tmp_path)
    path = tmp_path / "bad.log"
    path.write_text("model: block parameter gain = abc\nmodel: mismatch spread of gain = 1\n")
    with pytest.raises(model_table.TableError):
        model_table.read_log(path)
    path.write_text("model: corner tt\n")
    with pytest.raises(model_table.TableError):
        model_table.read_log(path)
