# Model bench: the block and check decks that it writes

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CORE = """\
.subckt wta_core vdd vss in1 in2 in3 in4 ibias pg pc hot1 hot2 hot3 hot4
X1 vdd vss in1 fb1 sum ibias hot1 wta_cell
X2 vdd vss in2 fb2 sum ibias hot2 wta_cell
X3 vdd vss in3 fb3 sum ibias hot3 wta_cell
X4 vdd vss in4 fb4 sum ibias hot4 wta_cell
Xmirror vdd vss sum fb1 fb2 fb3 fb4 ibias pg pc pmirror
.ends
"""


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """The block decks of one die, written from stand-in header and netlist."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n" + CORE)
    core_open = model.open_core(model.subcircuit(CORE, "wta_core"))
    folder = tmp_path / "blocks"
    model.write_block_decks(folder, header, netlist, core_open, 1.8)
    return folder, header, netlist


def echoes(text, tag):
    return re.findall(rf'^\s*echo "{tag} (.*)"$', text, re.MULTILINE)


def test_core_deck_sweeps_site_4_with_the_dac_sensed(decks):
    folder, _, _ = decks
    text = (folder / "core.sp").read_text()
    print("checking", folder / "core.sp")
    assert re.search(r"^Vidac ", text, re.MULTILINE)
    points = echoes(text, "core_point")
    assert [point.split()[1] for point in points] == ["5e-06", "8e-06", "1.2e-05", "1.7e-05"]
    # the losers sit at half of site 4 at each point
    assert "alter iin1 dc = 2.5u" in text and "alter iin4 dc = 17u" in text
    assert len(echoes(text, "core_trip")) == 1


def test_dac_deck_holds_every_code_once(decks):
    folder, _, _ = decks
    text = (folder / "dac.sp").read_text()
    print("checking", folder / "dac.sp")
    assert re.search(r"^Vidac ", text, re.MULTILINE)
    points = [point.split() for point in echoes(text, "dac_point")]
    swept = [int(point[1]) for point in points if point[3] == "0" and point[5] == "0.6"]
    assert sorted(swept[:32]) == list(range(32))
    extra = [(point[1], point[3], point[5]) for point in points[32:]]
    assert extra == [("16", "1", "0.6"), ("16", "0", "0.4"), ("16", "0", "0.8"),
                     ("16", "0", "0.6"), ("16", "0", "0.6")]
    assert "alterparam iin=5u" in text and "alterparam iin=17u" in text
    # code 19 sets bits 0, 1 and 4
    block = text.split('echo "dac_point code 18 ')[1].split('echo "dac_point code 19 ')[0]
    levels = [float(value) for value in re.findall(r"alter vbit\d dc = (\S+)", block)]
    assert levels == [1.8, 1.8, 0.0, 0.0, 1.8]


def test_check_deck_holds_both_views(decks, tmp_path):
    folder, header, netlist = decks
    deck = model.write_check_deck(tmp_path, header, netlist, {"base": 0.9225}, 17)
    text = deck.read_text()
    print("checking", deck)
    assert re.search(r"^Xdut_t vdd 0 tsite1 .* firmax_core$", text, re.MULTILINE)
    assert re.search(r"^Ndut_m vdd 0 msite1 .* firmax_va base=0.9225$", text, re.MULTILINE)
    points = echoes(text, "check_point")
    assert len(points) == len(model.CHECK_SITES) + len(model.CHECK_LOADS) + 32
    # the calibrated code at every site and load point, and once more in the sweep
    assert text.count("alterparam code=17\nalterparam selref=0\n") == len(model.CHECK_SITES) + len(model.CHECK_LOADS) + 1
    assert text.count("let tin = i(vsense4_t)") == len(model.CHECK_SITES) + len(model.CHECK_LOADS) + 32
    assert text.count("alterparam vload=1.1\nalterparam i1=2u\nalterparam i2=3u\nalterparam i3=4u\n"
                      "alterparam i4=17u\n") == 32


def test_currents_in_microamperes():
    assert model.amps("17u") == pytest.approx(17e-6)
    assert model.amps("0") == 0.0
    assert model.half("5u") == "2.5u"
    with pytest.raises(ValueError):
        model.amps("5uA")
