import copy

import pytest

from conftest import CASES
from velum import cells, netlist
from velum.design import DesignError, abba_row, load_design, um


def test_lengths_on_the_grid():
    assert um(4.8) == "4.8u"
    assert um(3.375) == "3.375u"
    assert um(0.13) == "0.13u"
    assert um(86.4) == "86.4u"


@pytest.mark.parametrize("value", [0.1234, 0, -0.5, 4.8003])
def test_lengths_off_the_grid_or_not_positive_fail(value):
    with pytest.raises(DesignError):
        um(value)


def test_abba_order():
    assert abba_row(2) == [("p", 1), ("n", 1), ("n", 2), ("p", 2)]
    row = abba_row(4)
    assert [side for side, _ in row] == list("pnnppnnp")
    assert sorted(index for side, index in row if side == "p") == [1, 2, 3, 4]


@pytest.mark.parametrize("groups", [0, 1, 3])
def test_abba_needs_an_even_count(groups):
    with pytest.raises(DesignError):
        abba_row(groups)


def test_garbled_design_fails():
    with pytest.raises(DesignError):
        load_design(CASES / "garbled_design.toml")


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError):
        load_design(tmp_path / "none.toml")


@pytest.mark.parametrize("key, value", [("fingers_per_group", 18.5), ("cc_w_um", "30"), ("ibias_ua", True),
                                        ("rb_l_um", -36), ("l_um", 0), ("fingers_per_group", 5),
                                        ("groups_per_side", 3), ("finger_w_um", 6.752), ("finger_w_um", 6.7503),
                                        ("replica_finger_w_um", 3.372)])
def test_bad_values_fail(design, key, value):
    broken = copy.deepcopy(design)
    broken["main_driver"][key] = value
    with pytest.raises(DesignError):
        cells.point(broken, "main_driver")


def test_missing_and_unknown_keys_fail(design):
    broken = copy.deepcopy(design)
    del broken["main_driver"]["cc_w_um"]
    with pytest.raises(DesignError, match="cc_w_um"):
        cells.point(broken, "main_driver")
    broken = copy.deepcopy(design)
    broken["main_driver"]["cc_area_um2"] = 900
    with pytest.raises(DesignError, match="cc_area_um2"):
        cells.point(broken, "main_driver")
    with pytest.raises(DesignError):
        cells.point({}, "main_driver")


def test_cell_netlist(design):
    text = netlist.render_cell("main_driver", design)
    assert text.splitlines()[1] == ".subckt main_driver inp inn outp outn ibias vss"
    devices = [line.split() for line in text.splitlines() if line.startswith("xm5")]
    groups = [words for words in devices if words[0] != "xm5r"]
    assert [words[0] for words in groups] == [f"xm5{side}_{index}" for side, index in abba_row(8)]
    assert all("w=27u" in words and "ng=4" in words for words in groups)
    assert {words[1] for words in groups if words[0].startswith("xm5p")} == {"outp"}
    assert {words[2] for words in groups if words[0].startswith("xm5n")} == {"gn"}
    replica = next(words for words in devices if words[0] == "xm5r")
    assert replica[1:5] == ["ibias", "ibias", "vss", "vss"]
    assert "w=27u" in replica and "ng=8" in replica
    # a MIM's top plate (first pin) is on the gate
    assert "xccp gp inp cap_cmim" in text and "xccn gn inn cap_cmim" in text
