import importlib
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from velum import netlist, ngspice, report
from velum.design import load_design, read_toml
from velum.layout import DRAWN, LayoutError, tech
from velum.layout import main_driver
from velum.layout.draw import box_tuple, bus_width, mirrored

DESIGN = ROOT / "designs" / "linear_driver.toml"
SEARCH = ROOT / "designs" / "linear_driver.search.toml"


def kit_technology():
    path = ngspice.kit_root() / ngspice.KIT / "libs.tech" / "klayout"
    if not path.is_dir():
        pytest.fail(f"{path} is missing")
    return path


def draw(cell, out, technology, design=DESIGN):
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "draw.py"), "-rd", f"design={design}",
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
    for cell in DRAWN:
        out = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
        result = draw(cell, out, kit_technology())
        assert result.returncode == 0, result.stderr
        found[cell] = (out, json.loads(out.with_suffix(".json").read_text()))
    return found


@pytest.mark.parametrize("cell", list(DRAWN))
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
    module = importlib.import_module(f"velum.layout.{DRAWN[cell]}")
    outline = module.plan(module.design_point(design), module.PCells(**record["pcells"])).outline
    assert [outline.left, outline.bottom, outline.right, outline.top] == record["outline"]


@pytest.mark.parametrize("cell", list(DRAWN))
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
    assert bus_width(13, 3) == 6.6
    assert bus_width(6.5, 3) == 3.4
    assert bus_width(6.4, 3) == 3.2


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


# the plan over the search space

GROWN = {"cc_l_um": ("capacitor", "plate", "top_plate", "mim"),
         "cn_l_um": ("neutraliser", "neutraliser_plate", "neutraliser_top_plate", "neutraliser_mim")}


def stretched(drawn, **lengths):
    """The plan with a capacitor of another length, its PCell's extents grown upwards from the lower left corner
    as the kit's cmim grows."""
    point = load_design(DESIGN)
    pcells = dict(drawn["main_driver"][1]["pcells"])
    for key, length in lengths.items():
        growth = length - point["main_driver"][key]
        for name in GROWN[key]:
            left, bottom, right, top = pcells[name]
            pcells[name] = (left, bottom, right, top + growth)
    point["main_driver"].update(lengths)
    return main_driver.plan(main_driver.design_point(point), main_driver.PCells(**pcells))


@pytest.mark.parametrize("finger_w", [4.0, 6.75, 8.0])
def test_tie_columns_keep_to_the_row(drawn, finger_w):
    plan = planned(drawn, finger_w_um=finger_w)
    for tap, column in zip(plan.taps, plan.tie_columns):
        assert tap.bottom <= column.bottom and column.top <= tap.top
        assert plan.vss_bus[0] <= column.bottom and column.top <= plan.vss_bus[1]
        assert column.top < plan.gate_run.bottom


@pytest.mark.parametrize("cc_l", [25, 36, 37, 38, 39, 45])
def test_far_head_reaches_the_coupling_capacitor(drawn, cc_l):
    plan = stretched(drawn, cc_l_um=cc_l)
    top_plate, mim, pad, strap = plan.top_plates["cc"], plan.mims["cc"], plan.head_pad, plan.head_strap
    assert (strap & top_plate).height() >= tech.TOP_METAL_WIDTH
    assert (strap & top_plate).width() >= tech.TOP_METAL_WIDTH
    assert strap.top == pad.top and pad.left <= strap.left and strap.right <= pad.right
    assert pad.contains(plan.head_via.p1) and pad.contains(plan.head_via.p2)
    assert abs(pad.bottom - mim.top) >= tech.MIM_SPACE - 1e-9


def neutraliser_limits(drawn):
    """cn_l_um at which the out stack meets the top of the neutraliser's plate, and at which the neutraliser
    comes within Metal5's spacing of the gate resistor's far head or within the MIM's spacing of its pad."""
    plan = planned(drawn)
    cn_l = load_design(DESIGN)["main_driver"]["cn_l_um"]
    plate, mim = plan.plates["cn"], plan.mims["cn"]
    room = min(plan.head_landing.bottom - tech.WIDE_SPACE - plate.top, plan.head_pad.bottom - tech.MIM_SPACE - mim.top)
    return cn_l - (plate.top - plan.out_stack.top), cn_l + room


@pytest.mark.parametrize("end, past, message", [
    (0, -0.01, "too small for the outn bus"), (0, 0.01, None),
    (1, 0.01, "meets the neutralising capacitor"), (1, -0.01, None)])
def test_neutraliser_length_limits(drawn, end, past, message):
    cn_l = round(neutraliser_limits(drawn)[end] + past, 3)
    if message:
        with pytest.raises(LayoutError, match=message) as refused:
            stretched(drawn, cn_l_um=cn_l)
        assert f"cn_l_um = {cn_l:g}" in str(refused.value)
    else:
        stretched(drawn, cn_l_um=cn_l)


def search_ends():
    """Low and high end of each variable of the main driver in the search file."""
    return {entry["key"].partition(".")[2]: (entry["low"], entry["high"]) for entry in read_toml(SEARCH)["variable"]
            if entry["key"].startswith("main_driver.")}


def spanning_points():
    """Each variable of the main driver at its low and its high end, the others at the design point, and two
    opposite corners with the variables at alternate ends, so that both capacitors have unequal sides."""
    ends = search_ends()
    points = [{key: value} for key, pair in ends.items() for value in pair]
    for first in (0, 1):
        points.append({key: pair[(index + first) % 2] for index, (key, pair) in enumerate(ends.items())})
    return points


def test_spanning_points_cover_the_search():
    assert list(search_ends()) == ["finger_w_um", "cc_w_um", "cc_l_um", "cn_w_um", "cn_l_um"]
    corners = spanning_points()[-2:]
    assert corners[0]["finger_w_um"] != corners[1]["finger_w_um"]
    for corner in corners:
        assert corner["cc_w_um"] != corner["cc_l_um"] and corner["cn_w_um"] != corner["cn_l_um"]


# drawn cell, schematic and extraction of a point, where signoff extract reads them
BUILT = [Path("build", "netlist", "main_driver.spice"), Path("build", "gds", "main_driver.gds"),
         Path("build", "gds", "main_driver.json"), Path("build", "extracted", "main_driver.spice")]


@pytest.fixture(scope="module")
def build_kept(tmp_path_factory):
    """The design point's build of the main driver, put back after the points of the search are drawn over it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    saved = tmp_path_factory.mktemp("build_kept")
    for path in BUILT:
        if (ROOT / path).exists():
            shutil.copy2(ROOT / path, saved / "_".join(path.parts))
    yield
    for path in BUILT:
        kept = saved / "_".join(path.parts)
        if kept.exists():
            shutil.copy2(kept, ROOT / path)
        else:
            (ROOT / path).unlink(missing_ok=True)


@pytest.mark.parametrize("changes", spanning_points(),
                         ids=lambda changes: ",".join(f"{key}={value:g}" for key, value in changes.items()))
def test_drawn_over_the_search_matches_the_schematic(changes, build_kept, tmp_path, klayout_present):
    design = tmp_path / "linear_driver.toml"
    report.adopt(DESIGN, {f"main_driver.{key}": value for key, value in changes.items()}, design)
    for path in BUILT:
        (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / path).unlink(missing_ok=True)
    (ROOT / BUILT[0]).write_text(netlist.render_cell("main_driver", load_design(design)))

    result = draw("main_driver", ROOT / BUILT[1], kit_technology(), design)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(ROOT / BUILT[1]))
    box = layout.cell("main_driver").bbox()
    outline = json.loads((ROOT / BUILT[2]).read_text())["outline"]
    assert [box.left, box.bottom, box.right, box.top] == [round(value / layout.dbu) for value in outline]

    result = subprocess.run(["signoff", "extract", "signoff/linear_driver.toml", "main_driver"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / BUILT[3]).is_file(), result.stdout + result.stderr
