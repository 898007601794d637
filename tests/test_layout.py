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
from velum.layout.rows import shared_row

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


def planned(drawn, cell="main_driver", **changes):
    point = load_design(DESIGN)
    point[cell].update(changes)
    module = importlib.import_module(f"velum.layout.{DRAWN[cell]}")
    return module.plan(module.design_point(point), module.PCells(**drawn[cell][1]["pcells"]))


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


@pytest.mark.parametrize("cell", ["vga", "predriver"])
def test_halves_mirror_about_the_axis(drawn, cell):
    _, record = drawn[cell]
    pins = record["pins"]
    assert record["outline"][1] == pytest.approx(-record["outline"][3])
    for first, second in (("outp", "outn"), ("inp", "inn")):
        assert pins[first][0] == pins[second][0]
        assert box_tuple(mirrored(db.DBox(*pins[first][1]), 0)) == pytest.approx(tuple(pins[second][1]))


@pytest.mark.parametrize("current, refused", [(3.0, False), (3.01, True)])
def test_vga_load_current_limit(drawn, current, refused):
    # each load is rsil 1.5 um wide, 2 mA per um
    if refused:
        with pytest.raises(LayoutError, match="load_w_um = 1.5 carries at most 3 mA"):
            planned(drawn, "vga", drain_current_ma=current)
    else:
        planned(drawn, "vga", drain_current_ma=current)


@pytest.mark.parametrize("current, strap", [(2.6, 0.26), (2.61, 0.27), (3.4, 0.34), (3.41, None)])
def test_predriver_out_strap_limit(drawn, current, strap):
    # ten fingers a side, an out strip for each pair; at a pitch of 0.51 um the rail straps beside it and the
    # gate run leave room for 0.34 um of Metal2, 0.68 mA
    if strap is None:
        with pytest.raises(LayoutError, match="an out strip would carry 0.682 mA, more than the 0.34 um"):
            planned(drawn, "predriver", drain_current_ma=current)
    else:
        assert planned(drawn, "predriver", drain_current_ma=current).straps == {"m3": strap, "m4": strap}


@pytest.mark.parametrize("fingers, refused", [(2, False), (1, True), (10, False), (11, True)])
def test_shared_row_pairs_fingers(fingers, refused):
    arguments = (fingers, "vss", {"p": "d1p", "n": "d1n"}, {"p": "g1p", "n": "g1n"}, 0.51)
    if refused:
        with pytest.raises(LayoutError, match=f"a device of {fingers} fingers"):
            shared_row(*arguments)
    else:
        row = shared_row(*arguments)
        assert len(row.gates("g1p")) == len(row.gates("g1n")) == fingers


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


def search_ends(cell="main_driver"):
    """Low and high end of each variable of the cell in the search file."""
    return {entry["key"].partition(".")[2]: (entry["low"], entry["high"]) for entry in read_toml(SEARCH)["variable"]
            if entry["key"].startswith(f"{cell}.")}


def spanning_points(cell="main_driver"):
    """Each variable of the cell at its low and its high end, the others at the design point, and two opposite
    corners with the variables at alternate ends, so that both capacitors of the main driver have unequal sides."""
    ends = search_ends(cell)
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
    assert list(search_ends("vga")) == ["m1_finger_w_um", "m1_fingers", "m2_finger_w_um", "m2_fingers", "load_l_um"]
    assert list(search_ends("predriver")) == ["m3_finger_w_um", "m3_fingers", "m4_finger_w_um", "cc_w_um"]


def built(cell):
    """Schematic, drawn cell and extraction of a point, where signoff extract reads and writes them."""
    return [Path("build", "netlist", f"{cell}.spice"), Path("build", "gds", f"{cell}.gds"),
            Path("build", "gds", f"{cell}.json"), Path("build", "extracted", f"{cell}.spice")]


@pytest.fixture(scope="module")
def build_kept(tmp_path_factory):
    """The design point's build of the drawn cells, put back after the points of the search are drawn over it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    saved = tmp_path_factory.mktemp("build_kept")
    paths = [path for cell in DRAWN for path in built(cell)]
    for path in paths:
        if (ROOT / path).exists():
            shutil.copy2(ROOT / path, saved / "_".join(path.parts))
    yield
    for path in paths:
        kept = saved / "_".join(path.parts)
        if kept.exists():
            shutil.copy2(kept, ROOT / path)
        else:
            (ROOT / path).unlink(missing_ok=True)


SPANNED = {f"{cell}:" + ",".join(f"{key}={value:g}" for key, value in changes.items()): (cell, changes)
           for cell in DRAWN for changes in spanning_points(cell)}

# every point is drawn by layout/draw.py in one KLayout, since each start spends about 5 s loading the kit's PCells
BATCH = """
import contextlib, io, json, runpy, traceback
results = {}
for name, (design, cell, out) in json.load(open(points)).items():
    error = io.StringIO()
    try:
        with contextlib.redirect_stderr(error):
            runpy.run_path(script, init_globals={"design": design, "cell": cell, "out": out})
        results[name] = [0, ""]
    except SystemExit as stop:
        results[name] = [stop.code, error.getvalue()]
    except Exception:
        results[name] = [1, error.getvalue() + traceback.format_exc()]
json.dump(results, open(report, "w"))
"""


@pytest.fixture(scope="module")
def search_drawn(tmp_path_factory):
    """Each spanning point's design file and drawing, and the exit code and message of its draw."""
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")
    folder = tmp_path_factory.mktemp("search_drawn")
    points = {}
    for index, (name, (cell, changes)) in enumerate(SPANNED.items()):
        design = folder / f"{index}.toml"
        report.adopt(DESIGN, {f"{cell}.{key}": value for key, value in changes.items()}, design)
        points[name] = (str(design), cell, str(folder / f"{index}" / f"{cell}.gds"))
        (folder / f"{index}").mkdir()
    (folder / "points.json").write_text(json.dumps(points))
    (folder / "batch.py").write_text(BATCH)
    command = ["klayout", "-zz", "-r", str(folder / "batch.py"), "-rd", f"points={folder / 'points.json'}",
               "-rd", f"script={ROOT / 'layout' / 'draw.py'}", "-rd", f"report={folder / 'results.json'}"]
    result = subprocess.run(command, env=os.environ | {"KLAYOUT_PATH": str(kit_technology())}, capture_output=True,
                            text=True, timeout=1200)
    assert result.returncode == 0 and (folder / "results.json").is_file(), result.stdout + result.stderr
    results = json.loads((folder / "results.json").read_text())
    return {name: (Path(design), Path(out), *results[name]) for name, (design, _, out) in points.items()}


@pytest.mark.parametrize("name", list(SPANNED))
def test_drawn_over_the_search_matches_the_schematic(name, search_drawn, build_kept):
    cell = SPANNED[name][0]
    design, drawing, code, message = search_drawn[name]
    assert code == 0, message
    schematic, gds, record, extracted = built(cell)
    for path in (schematic, gds, record, extracted):
        (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / path).unlink(missing_ok=True)
    (ROOT / schematic).write_text(netlist.render_cell(cell, load_design(design)))
    shutil.copy2(drawing, ROOT / gds)
    shutil.copy2(drawing.with_suffix(".json"), ROOT / record)

    layout = db.Layout()
    layout.read(str(ROOT / gds))
    box = layout.cell(cell).bbox()
    outline = json.loads((ROOT / record).read_text())["outline"]
    assert [box.left, box.bottom, box.right, box.top] == [round(value / layout.dbu) for value in outline]

    result = subprocess.run(["signoff", "extract", "signoff/linear_driver.toml", cell], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / extracted).is_file(), result.stdout + result.stderr
