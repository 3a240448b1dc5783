# Crossing report tests

import crossings


def write_log(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


# Figures of the range run
def test_range_figure_read_from_its_own_run_folder(tmp_path):
    write_log(tmp_path, "func", "fs_hot" + crossings.RANGE_SUFFIX, "imax_error_pct = 1.1729992660e+00\n")
    figures = crossings.read_figures(tmp_path, "fs_hot", ["func"], crossings.RANGE_SUFFIX)
    assert figures == {("func", "imax_error_pct"): "1.173"}


def test_range_figure_missing_without_its_suffix(tmp_path):
    write_log(tmp_path, "func", "fs_hot", "imax_error_pct = 0.5\n")
    assert crossings.read_figures(tmp_path, "fs_hot", ["func"], crossings.RANGE_SUFFIX) == {}


def test_garbled_figure_line_is_not_read(tmp_path):
    write_log(tmp_path, "func", "fs_hot" + crossings.RANGE_SUFFIX, "imax_error_pct = nan%\n")
    assert crossings.read_figures(tmp_path, "fs_hot", ["func"], crossings.RANGE_SUFFIX) == {}


# Problems and targets
def test_bench_that_prints_no_figure_is_a_problem():
    log = "func ss_hot isite4=20u vload=1.1: sim_args: there is no file x.vvp\n"
    rows, problems = crossings.parse(log, ["func"])
    assert rows == {}
    assert problems == ["func: sim_args: there is no file x.vvp"]


def test_range_target_both_sides():
    assert crossings.outside_target("1.6", "under 1.5")
    assert not crossings.outside_target("0.75", "under 1.5")
    assert crossings.outside_target("-1.19", "-1 to 1")
    assert not crossings.outside_target("-0.59", "-1 to 1")


def test_ss_hot_is_a_crossing():
    assert "ss_hot" in [corner for corner, _ in crossings.CROSSINGS]


def test_targets():
    print("checking figures against under, at least and range targets")
    assert crossings.outside_target("9.99", "at least 10")
    assert not crossings.outside_target("10", "at least 10")
    assert not crossings.outside_target("-3", "datasheet figure")
    assert crossings.outside_target("10", "under 10")
    assert not crossings.outside_target("9.5", "under 10")
    assert crossings.outside_target("-1.2", "-1 to 1")
    assert not crossings.outside_target("0.4", "-1 to 1")

