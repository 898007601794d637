import copy
import importlib.util

import pytest

from velum import cells, netlist
from velum.design import DesignError


def test_cells_are_the_templates():
    found = {path.name.removesuffix(".spice.j2") for path in (netlist.TEMPLATES / "cells").glob("*.spice.j2")}
    assert found == set(cells.CELLS)
    assert all((netlist.TEMPLATES / cell.template).is_file() for cell in cells.CELLS.values())


def test_names_point_at_cells():
    assert cells.TOP in cells.CELLS
    for cell in cells.CELLS.values():
        assert set(cell.subcells) <= set(cells.CELLS) - {cell.name}
        assert cell.nets and (cell.short is None) == (not cell.keys)


@pytest.mark.parametrize("name", [name for name, cell in cells.CELLS.items() if cell.layout])
def test_layout_modules_exist(name):
    assert importlib.util.find_spec(f"velum.layout.{cells.CELLS[name].layout}") is not None


@pytest.mark.parametrize("bench", [bench for cell in cells.CELLS.values() for bench in cell.benches])
def test_stage_benches_have_templates(bench):
    assert (netlist.TEMPLATES / "benches" / f"{bench}.sp.j2").is_file()


def test_bench_runs_on_its_cell():
    assert cells.bench_cell("main_driver_dc") == "main_driver"
    assert cells.bench_cell("ac") == cells.TOP


def test_every_table_of_the_design_is_read(design):
    assert cells.check_design(design) == {name: design[name] for name in cells.tabled()}


@pytest.mark.parametrize("name", ["vga", "bias"])
def test_missing_table_fails(design, name):
    point = copy.deepcopy(design)
    del point[name]
    with pytest.raises(DesignError, match=rf"\[{name}\]"):
        cells.check_design(point)


@pytest.mark.parametrize("name", ["nokit", cells.TOP])
def test_unknown_cell_or_one_without_a_table_fails(design, name):
    with pytest.raises(DesignError, match=name):
        cells.point(design, name)
