import importlib
import json
import os
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
from velum import netlist, ngspice
from velum.design import load_design
from velum.layout import CELLS, LayoutError, tech
from velum.layout import main_driver
from velum.layout.draw import box_tuple, mirrored

DESIGN = ROOT / "designs" / "linear_driver.toml"


def kit_technology():
    path = ngspice.kit_root() / ngspice.KIT / "libs.tech" / "klayout"
    if not path.is_dir():
        pytest.fail(f"{path} is missing")
    return path


def draw(cell, out, technology):
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "draw.py"), "-rd", f"design={DESIGN}",
               "-rd", f"cell={cell}", "-rd", f"out={out}"]
    return subprocess.run(command, env=os.environ | {"KLAYOUT_PATH": str(technology)}, capture_output=True,
                          text=True, timeout=300)


def labels(layout, cell, datatype):
    found = []
    for info in layout.layer_infos():
        if info.datatype == datatype:
            found += [shape.text_string for shape in cell.shapes(layout.find_layer(info)).each(db.Shapes.STexts)]
    return sorted(found)


@pytest.fixture(scope="module")
def drawn(request, tmp_path_factory):
    """Each cell drawn once for the tests of this module: its GDS path and the plan record beside it."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    found = {}
    for cell in CELLS:
        out = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
        result = draw(cell, out, kit_technology())
        assert result.returncode == 0, result.stderr
        found[cell] = (out, json.loads(out.with_suffix(".json").read_text()))
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_layout_against_netlist_and_plan(cell, design, drawn):
    out, record = drawn[cell]

    # the cell draws
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell(cell)
    assert top is not None and not top.bbox().empty()

    # pin labels against the subckt ports
    subckt = next(line for line in netlist.render_cell(cell, design).splitlines() if line.startswith(".subckt"))
    ports = sorted(word for word in subckt.split()[2:] if "=" not in word)
    assert labels(layout, top, tech.PIN_DATATYPE) == ports
    assert labels(layout, top, tech.TEXT_DATATYPE) == ports

    # bounding box against the planned outline
    box = top.bbox()
    assert [box.left, box.bottom, box.right, box.top] == [round(value / layout.dbu) for value in record["outline"]]
    module = importlib.import_module(f"velum.layout.{cell}")
    outline = module.plan(module.design_point(design), module.PCells(**record["pcells"])).outline
    assert [outline.left, outline.bottom, outline.right, outline.top] == record["outline"]


@pytest.mark.parametrize("cell", CELLS)
def test_missing_technology_fails_in_one_line(cell, tmp_path, klayout_present):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    out = tmp_path / f"{cell}.gds"
    result = draw(cell, out, nokit)
    message = (result.stdout + result.stderr).strip()
    assert result.returncode != 0
    assert len(message.splitlines()) == 1 and "Traceback" not in message and "SG13_dev" in message
    assert not out.exists()


def test_unwritable_output_fails_in_one_line(tmp_path, klayout_present):
    blocked = tmp_path / "a_file"
    blocked.write_text("")
    result = draw("main_driver", blocked / "main_driver.gds", kit_technology())
    message = (result.stdout + result.stderr).strip()
    assert result.returncode != 0 and len(message.splitlines()) == 1 and "cannot write" in message


def test_bus_widths_by_hand():
    # 13 mA and 6.5 mA on Metal3 at 2 mA/um, rounded up to 0.2 um
    assert main_driver.bus_width(13, 3) == 6.6
    assert main_driver.bus_width(6.5, 3) == 3.4
    assert main_driver.bus_width(6.4, 3) == 3.2


def planned(drawn, **changes):
    point = load_design(DESIGN)
    point["main_driver"].update(changes)
    return main_driver.plan(main_driver.design_point(point), main_driver.PCells(**drawn["main_driver"][1]["pcells"]))


def test_buses_follow_the_drain_current(drawn):
    plan = planned(drawn, drain_current_ma=8.0)
    assert plan.vss_bus[1] - plan.vss_bus[0] == pytest.approx(8.0)
    assert plan.outn_bus[1] - plan.outn_bus[0] == pytest.approx(4.0)
    assert plan.outp_bus[1] - plan.outp_bus[0] == pytest.approx(4.0)


@pytest.mark.parametrize("current, refused", [(8.32, False), (8.33, True)])
def test_drain_strap_limit(drawn, current, refused):
    # 16 drain strips a side, each on a 0.26 um Metal2 strap of 0.52 mA
    if refused:
        with pytest.raises(LayoutError, match="drain strip"):
            planned(drawn, drain_current_ma=current)
    else:
        planned(drawn, drain_current_ma=current)


def test_halves_mirror_each_other(drawn):
    plan = planned(drawn)
    axis = plan.axis
    assert plan.outline.bottom + plan.outline.top == pytest.approx(2 * axis)
    for first, second in (("outp", "outn"), ("inn", "inp")):
        assert box_tuple(plan.pins[first][1]) == pytest.approx(box_tuple(mirrored(plan.pins[second][1], axis)))
    assert plan.outp_bus == pytest.approx((2 * axis - plan.outn_bus[1], 2 * axis - plan.outn_bus[0]))
