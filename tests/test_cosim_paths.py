# Logic image paths in the command benches' decks

import re
import sys
from pathlib import Path, PurePosixPath

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import cal  # noqa: E402
import model  # noqa: E402
import records  # noqa: E402

SIM_ARGS = re.compile(r"\bsim_args\s*=\s*\[\s*\"([^\"]*)\"", re.IGNORECASE)
COSIM = re.compile(r"^\s*\.model\s+\S+\s+d_cosim\b", re.IGNORECASE | re.MULTILINE)
IMAGE = b"#! firmax_cal image stand-in\n"


def check_image_paths(deck):
    """Fail unless every d_cosim image of the deck is a relative name of a file in its folder.

    ngspice lowercases an absolute sim_args path, so such a deck loses its
    image in a checkout whose path holds a capital letter.
    """
    text = Path(deck).read_text()
    models = len(COSIM.findall(text))
    paths = SIM_ARGS.findall(text)
    assert models > 0, f"{deck} has no d_cosim model"
    assert len(paths) == models, f"{deck} has {models} d_cosim models and {len(paths)} image paths"
    for path in paths:
        pure = PurePosixPath(path)
        assert path and not path.startswith(("/", "~", "$")), f"{deck} names its image as {path}"
        assert not pure.is_absolute() and ".." not in pure.parts, f"{deck} reaches outside its folder: {path}"
        image = Path(deck).parent / path
        assert image.is_file(), f"{deck} names {path}, which is not in its folder"
    return paths


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder with a header, a netlist and an image, all stand-ins, under a path with capitals."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    work = tmp_path / "Run Folder" / "Cal"
    work.mkdir(parents=True)
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* cells\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    image = tmp_path / "Build" / "firmax_cal.vvp"
    image.parent.mkdir()
    image.write_bytes(IMAGE)
    return work, header, netlist, image


def test_cal_decks_name_a_copy_in_the_run_folder(run):
    work, header, netlist, image = run
    search, sweep, _ = cal.write_decks(work, header, netlist, image=image)
    print("checking", search)
    assert check_image_paths(search) == ["firmax_cal.vvp"]
    assert (work / "firmax_cal.vvp").read_bytes() == IMAGE
    assert "d_cosim" not in sweep.read_text()


def test_model_decks_name_a_copy_in_each_folder(run):
    work, header, netlist, image = run
    decks = model.write_agreement_decks(work, header, netlist, {"base": 0.9225}, image=image)
    assert set(decks) == {"transistors", "model"}
    for view, deck in decks.items():
        print("checking", view, deck)
        assert check_image_paths(deck) == ["firmax_cal.vvp"]
        assert (deck.parent / "firmax_cal.vvp").read_bytes() == IMAGE
        for line in deck.read_text().splitlines():
            if line.strip().lower().startswith("pre_osdi"):
                name = line.split(None, 1)[1].strip()
                assert not PurePosixPath(name).is_absolute() and "/" not in name, f"{deck} loads {name}"
                assert (deck.parent / name).is_file(), f"{deck} loads {name}, which is not in its folder"
            if line.strip().lower().startswith(".include"):
                path = line.split(None, 1)[1].strip()
                assert " " not in path or path.startswith('"'), f"{deck} includes {path} unquoted"


def test_records_search_names_a_copy_in_its_folder(run):
    work, _, _, image = run
    folder = work / "calibration"
    name = records.calibration_folder(folder, image=image)
    deck = records.search_deck(folder, 7, {"base": 0.9225}, 1.8, name)
    print("checking", deck)
    assert check_image_paths(deck) == ["firmax_cal.vvp"]


def test_missing_image_fails(run):
    work, header, netlist, image = run
    image.unlink()
    with pytest.raises(cal.BenchError, match="run make rtl"):
        cal.write_decks(work, header, netlist, image=image)


# planted decks that the check must refuse
@pytest.mark.parametrize("case", ["cosim_absolute_image.sp", "cosim_outside_image.sp",
                                  "cosim_root_image.sp", "cosim_no_image.sp"])
def test_planted_decks_fail(tmp_path, case):
    deck = tmp_path / case
    deck.write_text((CASES / case).read_text())
    (tmp_path / "firmax_cal.vvp").write_bytes(IMAGE)
    print("checking", CASES / case)
    with pytest.raises(AssertionError):
        check_image_paths(deck)


def test_relative_name_without_its_file_fails(tmp_path):
    deck = tmp_path / "search.sp"
    deck.write_text('.model firmax_cal_cosim d_cosim simulation="ivlng" sim_args=["firmax_cal.vvp"]\n')
    with pytest.raises(AssertionError, match="not in its folder"):
        check_image_paths(deck)
