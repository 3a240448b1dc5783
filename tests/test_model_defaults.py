# Verilog-A model defaults against the typical corner's parameter run

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_defaults  # noqa: E402
from model_defaults import DefaultsError, instance_values, read_record, record_text, set_defaults  # noqa: E402

SPEC = importlib.util.spec_from_file_location("rtl_bench", ROOT / "benches" / "rtl.py")
rtl_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rtl_bench)

LOG = """\
model: block parameter base = 0.9
instance line: Ndut vdd 0 site1 site2 iout firmax_va inom=1e-05 base=0.912345678 step0=0.0051 os2=-2.5e-09
imax_error_pct = 0.0100
"""

SOURCE = """\
module firmax_core(vdd);
  (*type="instance"*) parameter real inom = 10e-6;
  // trim DAC
  (*type="instance"*) parameter real base = 0.924512 from (0:inf);
  (*type="instance"*) parameter real step0 = 0.00514545 from [0:inf);
  (*type="instance"*) parameter real os2 = 0.0;
  (*type="instance"*) parameter real kout = -0.000617388;
endmodule
"""


def test_instance_line_known_answer():
    values = instance_values(LOG)
    assert values == {"inom": 1e-05, "base": 0.912345678, "step0": 0.0051, "os2": -2.5e-09}


def test_instance_line_missing_twice_or_garbled_fails():
    with pytest.raises(DefaultsError):
        instance_values("imax_error_pct = 0.01\n")
    with pytest.raises(DefaultsError):
        instance_values(LOG + LOG)
    with pytest.raises(DefaultsError):
        instance_values(LOG.replace("step0=0.0051", "step0=0.00x1"))
    with pytest.raises(DefaultsError):
        instance_values(LOG.replace("os2=-2.5e-09", "base=1"))


def test_defaults_set_and_rounded():
    text = set_defaults(SOURCE, instance_values(LOG))
    print(text)
    assert "parameter real base = 0.912346 from (0:inf);" in text
    assert "parameter real step0 = 0.0051 from [0:inf);" in text
    assert "parameter real os2 = -2.5e-09;" in text
    assert "parameter real inom = 1e-05;" in text
    # a parameter that the line leaves out keeps its default
    assert "parameter real kout = -0.000617388;" in text


def test_defaults_need_every_name_once():
    with pytest.raises(DefaultsError):
        set_defaults(SOURCE, {"base": 0.9, "gain9": 1.0})
    with pytest.raises(DefaultsError):
        set_defaults(SOURCE + SOURCE, {"base": 0.9})


def test_record_reads_back():
    values = instance_values(LOG)
    assert read_record(record_text(values, "a test run")) == values
    with pytest.raises(DefaultsError):
        read_record("# nothing\n")
    with pytest.raises(DefaultsError):
        read_record("base 0.9 1.0\n")
    with pytest.raises(DefaultsError):
        read_record("base zero\n")


def test_model_defaults_agree_with_the_tt_run():
    record = read_record(model_defaults.RECORD.read_text())
    print(f"checking {len(record)} defaults of {model_defaults.MODEL} against {model_defaults.RECORD}")
    defaults = rtl_bench.read_model(model_defaults.MODEL, names=tuple(record))
    for name, value in record.items():
        assert math.isclose(defaults[name], value, rel_tol=1e-5, abs_tol=1e-30), name
