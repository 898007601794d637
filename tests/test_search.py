import pytest

from conftest import CASES, ROOT
from velum import netlist, search

SEARCH = ROOT / "designs" / "linear_driver.search.toml"


def test_search_file_loads_and_draws_the_same_candidates_from_a_seed(monkeypatch):
    monkeypatch.chdir(ROOT)
    space = search.load(SEARCH)
    first, again, other = search.draw(space, 5, 7), search.draw(space, 5, 7), search.draw(space, 5, 8)
    assert first == again and first != other
    for candidate in first:
        for variable in space.variables:
            value = candidate[variable.key]
            assert variable.low <= value <= variable.high
            steps = (value - variable.low) / variable.step
            assert steps == pytest.approx(round(steps), abs=1e-6)
            assert isinstance(value, int) is variable.integer


def test_candidates_render_in_the_plain_form(monkeypatch):
    monkeypatch.chdir(ROOT)
    space = search.load(SEARCH)
    from velum.design import load_design
    point = search.apply(load_design(space.design), search.draw(space, 1, 3)[0])
    assert "{" not in netlist.render_cell("linear_driver", point)


def write(tmp_path, text):
    path = tmp_path / "search.toml"
    path.write_text(f'design = "{ROOT / "designs" / "linear_driver.toml"}"\n' + text)
    return path


VARIABLE = '[[variable]]\nkey = "vga.m1_fingers"\nlow = 10\nhigh = 40\nstep = 10\n'


@pytest.mark.parametrize("text, match", [
    ("", "no \\[\\[variable\\]\\]"),
    ("[[variable]]\nkey = \"vga.m1_fingers\"\nlow = 10\nhigh = 40\n", "exactly key, low, high and step"),
    ("[[variable]]\nkey = \"vga.nosuch\"\nlow = 1\nhigh = 2\nstep = 1\n", "not a key"),
    ("[[variable]]\nkey = \"vga.m1_fingers\"\nlow = 10.5\nhigh = 40\nstep = 10\n", "whole"),
    ("[[variable]]\nkey = \"vga.m1_fingers\"\nlow = 10\nhigh = 35\nstep = 10\n", "whole number of steps"),
    ("[[variable]]\nkey = \"vga.load_l_um\"\nlow = 40.001\nhigh = 40.001\nstep = 1\n", "grid"),
    ("[[variable]]\nkey = \"vga.load_l_um\"\nlow = 50\nhigh = 40\nstep = 1\n", "low <= high"),
    ("[[variable]]\nkey = \"vga.load_l_um\"\nlow = 40\nhigh = 50\nstep = \"1\"\n", "not a number"),
    ("[[variable]]\nkey = \"main_driver.groups_per_side\"\nlow = 2\nhigh = 8\nstep = 2\n", "cannot take"),
    (VARIABLE + VARIABLE, "listed twice"),
    ("colour = 1\n" + VARIABLE, "unknown keys"),
    (VARIABLE + "[[variable\n", "search.toml"),
])
def test_garbled_search_file_fails(tmp_path, text, match):
    with pytest.raises(search.SearchError, match=match):
        search.load(write(tmp_path, text))


def test_missing_search_file_and_design_fail(tmp_path):
    with pytest.raises(search.SearchError, match="nosuch.toml"):
        search.load(tmp_path / "nosuch.toml")
    path = tmp_path / "search.toml"
    path.write_text('design = "nosuch/design.toml"\n' + VARIABLE)
    with pytest.raises(search.SearchError, match="design.toml"):
        search.load(path)


def test_step_outside_the_range_fails():
    variable = search.Variable("vga.m1_fingers", 10, 40, 10)
    assert [variable.value(index) for index in range(variable.count)] == [10, 20, 30, 40]
    with pytest.raises(search.SearchError):
        variable.value(4)


def test_a_variable_that_a_bench_writes_is_refused(tmp_path):
    # the main driver's benches write their bias current into their own source line
    with pytest.raises(search.SearchError, match="main_driver_ac uses a variable"):
        search.load(write(tmp_path, '[[variable]]\nkey = "main_driver.ibias_ua"\nlow = 500\nhigh = 700\nstep = 10\n'))


def test_a_number_that_is_no_length_keeps_its_steps():
    variable = search.Variable("main_driver.ibias_ua", 500.0, 700.0, 0.1)
    assert variable.value(3) == 500.3 and variable.value(2000) == 700.0


def test_a_garbled_design_file_fails_with_its_name(tmp_path):
    from velum.design import DesignError, load_design
    path = tmp_path / "design.toml"
    path.write_bytes(b"\xff\xfe[vga]\n")
    with pytest.raises(DesignError, match="design.toml"):
        load_design(path)
