# Crossing report tests

import crossings


def test_targets():
    print("checking figures against under, at least and range targets")
    assert crossings.outside_target("9.99", "at least 10")
    assert not crossings.outside_target("10", "at least 10")
    assert not crossings.outside_target("-3", "datasheet figure")
    assert crossings.outside_target("10", "under 10")
    assert not crossings.outside_target("9.5", "under 10")
    assert crossings.outside_target("-1.2", "-1 to 1")
    assert not crossings.outside_target("0.4", "-1 to 1")

