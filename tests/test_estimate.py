import copy
import json
import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from velum import cli, estimate, netlist, ngspice, search, spec
from velum.cells import CELLS
from velum.design import DesignError
from velum.estimate import EstimateError, Gap, Overlap, Piece
from velum.layout import DRAWN

KIT = CASES / "estimate_kit"
MAGIC = KIT / "ihp-sg13g2" / "libs.tech" / "magic"
DESIGN = ROOT / "designs" / "linear_driver.toml"
SEARCH = ROOT / "designs" / "linear_driver.search.toml"


def kit_copy(tmp_path, file=None, old=None, new=None):
    """The reduced kit in tmp_path, with old replaced by new in one of its files."""
    root = tmp_path / "kit"
    shutil.copytree(KIT, root)
    if file:
        path = root / "ihp-sg13g2" / "libs.tech" / "magic" / file
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return root


# technology files

def test_kit_layers_come_from_magic_nominal_style():
    layers = estimate.read_layers()
    assert list(layers) == list(estimate.LAYERS)
    top = layers["TopMetal1"]
    assert (top.magic, top.area, top.perimeter, top.sidewall, top.offset) == ("metal6", 5.649, 37.383, 162.172, 0.343)
    metal1 = layers["Metal1"]
    assert (metal1.area, metal1.perimeter, metal1.sidewall, metal1.offset) == (35.015, 39.585, 28.735, -0.057)
    assert layers["Metal5"].area == 7.136
    assert layers["Metal5"].overlap == {"Metal1": 10.0, "Metal2": 13.962, "Metal3": 23.122, "Metal4": 67.225}
    assert layers["TopMetal1"].overlap["Metal5"] == 42.708
    assert layers["Metal1"].overlap == {}


def test_reduced_kit_skips_other_styles_and_the_mim_estimate():
    layers = estimate.read_layers(KIT)
    assert {name: (layer.area, layer.perimeter) for name, layer in layers.items()} == {
        "Metal1": (30.0, 40.0), "Metal2": (31.0, 41.0), "Metal3": (32.0, 42.0), "Metal4": (33.0, 43.0),
        "Metal5": (34.0, 44.0), "TopMetal1": (35.0, 45.0)}
    assert (layers["TopMetal1"].magic, layers["TopMetal1"].sidewall) == ("metal6", 25.0)
    assert (layers["Metal3"].sidewall, layers["Metal3"].offset) == (22.0, 0.0)
    assert layers["Metal1"].offset == -0.05
    # each metal over each metal below it, without the well, metal7 and hrhc lines
    assert {name: layer.overlap for name, layer in layers.items()} == {
        "Metal1": {}, "Metal2": {"Metal1": 21.5}, "Metal3": {"Metal1": 31.5, "Metal2": 32.5},
        "Metal4": {"Metal1": 41.5, "Metal2": 42.5, "Metal3": 43.5},
        "Metal5": {"Metal1": 51.5, "Metal2": 52.5, "Metal3": 53.5, "Metal4": 54.5},
        "TopMetal1": {"Metal1": 61.5, "Metal2": 62.5, "Metal3": 63.5, "Metal4": 64.5, "Metal5": 65.5}}


@pytest.mark.parametrize("file", ["ihp-sg13g2.tech", "ihp-sg13g2-extract.tech"])
def test_missing_technology_file_fails(tmp_path, file):
    root = kit_copy(tmp_path)
    (root / "ihp-sg13g2" / "libs.tech" / "magic" / file).unlink()
    with pytest.raises(EstimateError, match=re.escape(file)):
        estimate.read_layers(root)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(EstimateError, match="ihp-sg13g2.tech"):
        estimate.read_layers(tmp_path / "nokit")


@pytest.mark.parametrize("old, new", [
    (" defaultareacap     allm6 metal6 35.0", " defaultareacap     allm6 metal6 3.5.0"),
    (" defaultperimeter   allm2 metal2 41.0", " defaultperimeter   allm2 metal2 -41.0"),
    (" defaultsidewall    allm1 metal1 20.0 -0.05", " defaultsidewall    allm1 metal1 20.0 nan"),
    (" defaultareacap     allm3 metal3 32.0", " defaultareacap     allm3 metal3 32.0 1.0"),
    (" defaultoverlap     allm5 metal5 allm3 metal3 53.5", " defaultoverlap     allm5 metal5 allm3 metal3 0"),
    (" defaultoverlap     allm6 metal6 allm2 metal2 62.5", " defaultoverlap     allm6 metal6 allm2 metal2 6.2.5"),
    (" defaultoverlap     allm4 metal4 allm1 metal1 41.5", " defaultoverlap     allm4 metal4 allm1 metal1 41.5 2"),
])
def test_garbled_value_fails(tmp_path, old, new):
    root = kit_copy(tmp_path, "ihp-sg13g2-extract.tech", old, new)
    with pytest.raises(EstimateError, match=r"extract\.tech:\d+"):
        estimate.read_layers(root)


def test_layer_without_a_route_fails(tmp_path):
    root = kit_copy(tmp_path, "ihp-sg13g2.tech", "routing m6\tTopMetal1\n", "")
    with pytest.raises(EstimateError, match="no routing layer TopMetal1"):
        estimate.read_layers(root)


@pytest.mark.parametrize("old, new, count", [
    (" defaultareacap     allm6 metal6 35.0\n", "", 0),
    (" defaultperimeter   allm5 metal5 44.0\n", " defaultperimeter   allm5 metal5 44.0\n"
                                               " defaultperimeter   allm5 metal5 45.0\n", 2),
    (" defaultoverlap     allm5 metal5 allm3 metal3 53.5\n", "", 0),
    (" defaultoverlap     allm3 metal3 allm2 metal2 32.5\n", " defaultoverlap     allm3 metal3 allm2 metal2 32.5\n"
                                                         " defaultoverlap     allm3 metal3 allm2 metal2 33.5\n", 2),
])
def test_layer_without_exactly_one_term_fails(tmp_path, old, new, count):
    root = kit_copy(tmp_path, "ihp-sg13g2-extract.tech", old, new)
    with pytest.raises(EstimateError, match=f"{count} default"):
        estimate.read_layers(root)


# capacitance of pieces and nets

def test_wire_is_area_and_perimeter():
    layers = estimate.read_layers()
    # 100 um by 2 um of Metal3: 200 um2 at 11.994 aF/um2 and 204 um at 31.352 aF/um
    assert estimate.net_ff([Piece("Metal3", 100, 2)], layers) == pytest.approx((200 * 11.994 + 204 * 31.352) / 1000)
    assert estimate.net_ff([Piece("Metal3", 100, 2, 3)], layers) == pytest.approx(3 * (200 * 11.994 + 204 * 31.352) / 1000)


def test_gap_is_sidewall_over_space():
    layers = estimate.read_layers()
    # Magic's sidewall term: 40.981 aF/um over the space plus its offset of -0.033 um
    assert estimate.net_ff([Gap("Metal2", 10, 0.25)], layers) == pytest.approx(10 * 40.981 / (0.25 - 0.033) / 1000)
    with pytest.raises(EstimateError, match="not past Metal2's sidewall offset"):
        estimate.net_ff([Gap("Metal2", 10, 0.03)], layers)


def test_overlap_replaces_the_area_above_and_adds_below():
    layers = estimate.read_layers()
    # 10 um by 2 um of Metal5 over Metal3 at 23.122 aF/um2, in place of Metal5's 7.136 aF/um2 to the substrate
    assert estimate.net_ff([Overlap("Metal5", "Metal3", 10, 2)], layers) == pytest.approx(20 * (23.122 - 7.136) / 1000)
    assert estimate.net_ff([Overlap("Metal3", "Metal5", 10, 2, 3)], layers) == pytest.approx(3 * 20 * 23.122 / 1000)
    with pytest.raises(EstimateError, match="another of"):
        estimate.net_ff([Overlap("Metal3", "Metal3", 10, 2)], layers)
    with pytest.raises(EstimateError, match="negative size"):
        estimate.net_ff([Overlap("Metal5", "Metal3", 10, -2)], layers)


def test_hand_value_of_a_main_driver_plate(design):
    # the hand sum below was taken with 14 um neutralisers
    design["main_driver"].update(cn_w_um=14, cn_l_um=14)
    side = design["main_driver"]["cc_w_um"] + 1.2
    assert design["main_driver"]["cc_l_um"] + 1.2 == side
    # inn's Metal5 plate, 0.6 um past the 38 um MIM, in aF: area and perimeter, 0.6 um from inp's plate,
    # 1.2 um from outp's 15.2 um plate past the gate stack, and 0.24 um from the stack's 1.8 um landing
    hand = side * side * 7.136 + 4 * side * 27.527 + side * 53.129 / (0.6 + 0.021)
    hand += (15.2 - 1.8) * 53.129 / (1.2 + 0.021) + 1.8 * 53.129 / (0.24 + 0.021)
    # over outp's 3.25 um bus from 0.87 um to the plate's edge at 37.87 um, and over the vss bus, 6.5 um wide
    # on the axis, from the plate's edge 0.3 um off the axis, along the row and both ties (36.56 um)
    hand += (37.87 - 0.87) * 3.25 * (23.122 - 7.136) + 36.56 * (3.25 - 0.3) * (23.122 - 7.136)
    # over the 16 outp straps between the buses (2.43 um), gn's 30.58 um bar and its Metal2 run
    # (33.2 um to the plate's edge, from the bar's edge to the 1.8 um landing's top 0.3 um past the vss bus)
    hand += 16 * 2.43 * 0.26 * (13.962 - 7.136) + 30.58 * 1.2 * (10.0 - 7.136)
    hand += (37.87 - 33.2) * (3.375 + 3.25 + 0.3 + 1.8 - 6.75 - 0.22) * (13.962 - 7.136)
    # under gn's bridge and head pad, 0.7 um over its border
    hand += 0.7 * (2.2 + 1.8) * 42.708
    assert hand / 1000 == pytest.approx(23.58, abs=0.01)
    assert estimate.estimate(design, ["main_driver"])["main_driver"]["inn"] == pytest.approx(hand / 1000, rel=1e-9)


def test_chain_run_crosses_the_predriver_resistor_columns(design):
    # the vga pair runs from the vga's right edge across the gap and the pre-driver's resistor columns, left of
    # its coupling capacitors; 3 mA a side widens the pre-driver's vdd column on Metal4 from 2.6 to 3.0 um
    wider = copy.deepcopy(design)
    wider["predriver"]["drain_current_ma"] = 3.0
    per_um = (1.0 * 8.948 + 2 * 29.083 + 49.526 / (1.0 + 0.004)) / 1000
    grown = estimate.estimate(wider)["linear_driver"]["vgap"] - estimate.estimate(design)["linear_driver"]["vgap"]
    assert grown == pytest.approx(0.4 * per_um, rel=1e-6)


def test_hand_value_of_a_vga_output(design):
    # outp's ten drain strips of M2, five in each P group, 2.8 um fingers at a 0.51 um pitch: Metal1 strips,
    # their 20 sides 0.26 um from d1p's strips, and their ends 0.22 um under the vcas bar
    hand = 10 * (2.8 * 0.25 * 35.015 + 2 * 3.05 * 39.585) + 20 * 2.8 * 28.735 / (0.26 - 0.057)
    hand += 10 * 0.25 * 28.735 / (0.22 - 0.057)
    # straps from the row's bottom at -1.4 um to the bus's top at 5.63 um, 0.25 um from d1p's straps up to
    # the d1 bus's top at 4.23 um, under the d1 bus, over the vcas bar, and under the plate from 0.3 um to the
    # out bus at 4.63 um less the d1 bus, for the 18.42 um of M2's 26.31 um row that the plate covers
    hand += 10 * (7.03 * 0.26 * 18.18 + 2 * 7.29 * 34.798) + 20 * 5.63 * 40.981 / (0.25 - 0.033)
    hand += 10 * 0.26 * (1.0 * 67.225 + 0.5 * (67.225 - 18.18)) + 10 * 18.42 / 26.31 * 3.33 * 0.26 * 13.962
    # the 1 um bus from 22.72 um to 51.03 um, 0.4 um above the d1 bus along M2's row, under the plate to its
    # edge at 41.14 um but for vb1's column, and the link up to the load's head at 9.39 um with its pads
    hand += 28.31 * 11.994 + 2 * 29.31 * 31.352 + 26.31 * 37.679 / (0.4 - 0.045)
    hand += 17.42 * 23.122 + 1.0 * 67.225
    hand += 3.76 * 11.994 + 2 * 4.76 * 31.352
    hand += 1.46 * 18.18 + 2 * 2.46 * 34.798 + 0.26 * 1.46 * 35.015 + 2 * 1.72 * 39.585
    assert hand / 1000 == pytest.approx(44.15, abs=0.01)
    assert estimate.estimate(design, ["vga"])["vga"]["outp"] == pytest.approx(hand / 1000, rel=1e-9)


def test_hand_value_of_a_predriver_plate(design):
    # inp's Metal5 plate, 0.6 um past the 30 um MIM, in aF: area and perimeter, 0.6 um from inn's plate and
    # 0.24 um from the gate stack's 1.8 um landing
    hand = 31.2 * 31.2 * 7.136 + 4 * 31.2 * 27.527 + 31.2 * 53.129 / (0.6 + 0.021)
    hand += 1.8 * 53.129 / (0.24 + 0.021)
    # over outp's 1.4 um bus from 0 to 26.04 um, and over the rails from the plate's edge 0.3 um off the axis
    # to 1.3 um, vdd's from -0.06 um to 11.52 um and vss's from 12.52 um to 26.04 um
    hand += (26.04 * 1.4 + (11.58 + 13.52) * 1.0) * (23.122 - 7.136)
    # over the tie band from 0 to 24.04 um, the gate bars of g3p (9.16 um) and vb4 (12.235 um), and vb4's
    # column from 0.3 um to its stack's top at 4.77 um
    hand += (24.04 * 0.7 + (9.16 + 12.235) * 0.5) * (10.0 - 7.136) + 4.47 * (67.225 - 7.136)
    # over the straps from the rail's edge: ten out straps to the bus at 5.17 um, 13 vss straps to the band's
    # top at 7.87 um less the bus, and 13 vdd straps to the followers' edge at 3 um
    hand += 0.26 * (10 * 3.87 + 13 * 5.17 + 13 * 1.7) * (13.962 - 7.136)
    # under g3p's bridge and head pad along the 1.11 um border, and the pad above the top plate
    hand += (1.11 * (2.2 + 2.75) + 1.64 * 1.11) * 42.708
    assert hand / 1000 == pytest.approx(15.29, abs=0.01)
    assert estimate.estimate(design, ["predriver"])["predriver"]["inp"] == pytest.approx(hand / 1000, rel=1e-9)


@pytest.mark.parametrize("cell", DRAWN)
def test_floorplan_is_as_large_as_the_drawn_cell(design, cell):
    record = ROOT / "build" / "gds" / f"{cell}.json"
    if not record.is_file():
        pytest.fail(f"{record} is missing; make build draws it")
    left, bottom, right, top = json.loads(record.read_text())["outline"]
    found = estimate.floorplans(design)[cell]
    assert (found.width, found.height) == pytest.approx((right - left, top - bottom), abs=0.01)


@pytest.mark.parametrize("table, key, cell, net", [
    ("main_driver", "cc_l_um", "main_driver", "gp"),
    ("main_driver", "finger_w_um", "main_driver", "outp"),
    ("vga", "m1_fingers", "vga", "d1p"),
    ("vga", "m2_fingers", "vga", "outn"),
    ("predriver", "m3_finger_w_um", "predriver", "outp"),
    ("predriver", "cc_w_um", "predriver", "inn"),
    ("bias", "m5_units", "bias", "ib5"),
])
def test_net_grows_with_its_sizing(design, table, key, cell, net):
    larger = copy.deepcopy(design)
    larger[table][key] *= 2
    before = estimate.estimate(design, [cell])[cell][net]
    assert estimate.estimate(larger, [cell])[cell][net] > 1.05 * before


def test_every_net_is_planned_and_positive(design):
    found = estimate.estimate(design)
    assert list(found) == list(CELLS)
    for cell, nets in found.items():
        assert tuple(nets) == CELLS[cell].nets
        assert all(value > 0 for value in nets.values()), cell


def test_unknown_cell_fails(design):
    with pytest.raises(EstimateError, match="no floorplan for nokit"):
        estimate.estimate(design, ["nokit"])


def test_design_without_the_chain_fails(design):
    with pytest.raises(EstimateError, match=r"lacks \[bias\], \[predriver\], \[vga\]$"):
        estimate.estimate({"main_driver": design["main_driver"]}, ["main_driver"])


# batch form

def batch_keys():
    return search.load(SEARCH).keys


def evaluate(text, parameters):
    """A batch expression's value, with ngspice's floor."""
    return eval(text, {"__builtins__": {}, "floor": math.floor}, parameters)


def test_batch_form_gives_the_number_form(design):
    keys = batch_keys()
    numbers, batch = estimate.estimate(design), estimate.estimate(design, batch=keys)
    parameters = {netlist.parameter_name(key): design[key.split(".")[0]][key.split(".")[1]] for key in keys}
    sized = 0
    for cell, nets in numbers.items():
        for net, value in nets.items():
            found = batch[cell][net]
            if isinstance(found, netlist.Sized):
                sized += 1
                assert found.value == pytest.approx(value, rel=1e-12), (cell, net)
                # the rendered expression holds only names, numbers, + - * /, floor and parentheses
                assert re.fullmatch(r"[\w.+\-*/() ]+", found.text)
                assert evaluate(found.text, parameters) == pytest.approx(value, rel=1e-12)
            else:
                assert found == pytest.approx(value, rel=1e-12), (cell, net)
    assert sized >= 20


def test_batch_form_follows_the_finger_counts(design):
    # other counts change which side's gate bar is the longer and make M2's groups odd, which the batch form
    # follows through floor, on the design point's branch of every larger and smaller extent
    keys = batch_keys()
    batch = estimate.estimate(design, ["vga", "predriver"], batch=keys)
    moved = copy.deepcopy(design)
    moved["vga"].update(m1_fingers=30, m2_fingers=30)
    moved["predriver"]["m3_fingers"] = 12
    parameters = {netlist.parameter_name(key): moved[key.split(".")[0]][key.split(".")[1]] for key in keys}
    for cell, nets in estimate.estimate(moved, ["vga", "predriver"]).items():
        for net, value in nets.items():
            assert evaluate(batch[cell][net].text, parameters) == pytest.approx(value, rel=1e-12), (cell, net)


def test_batch_include_follows_alterparam(design, tmp_path, ngspice_present):
    keys = ["main_driver.cc_w_um", "vga.m1_fingers"]
    (tmp_path / "wiring.spice").write_text(estimate.include_text(design, ["main_driver", "vga"], keys))
    lines = ["wiring in batch form", netlist.parameter_lines(design, keys).rstrip(), ".include wiring.spice",
             f"xdrv {' '.join(CELLS['main_driver'].nets)} 0 main_driver_wiring",
             f"xvga {' '.join('v' + net for net in CELLS['vga'].nets)} 0 vga_wiring"]
    lines += [f"r{net} {net} 0 1k" for net in CELLS["main_driver"].nets]
    lines += [f"rv{net} v{net} 0 1k" for net in CELLS["vga"].nets]
    probe = "print @c.xdrv.cgp[capacitance] @c.xvga.cd1p[capacitance]"
    lines += [".control", "op", probe, "alterparam main_driver_cc_w_um = 40", "alterparam vga_m1_fingers = 30",
              "reset", "op", probe, ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = ngspice.parse(result.stdout)

    changed = copy.deepcopy(design)
    changed["main_driver"]["cc_w_um"], changed["vga"]["m1_fingers"] = 40, 30
    for index, point in enumerate((design, changed)):
        found = estimate.estimate(point, ["main_driver", "vga"])
        assert printed["@c.xdrv.cgp[capacitance]"][index] == pytest.approx(found["main_driver"]["gp"] * 1e-15, rel=1e-6)
        assert printed["@c.xvga.cd1p[capacitance]"][index] == pytest.approx(found["vga"]["d1p"] * 1e-15, rel=1e-6)


# include and netlists

def test_include_names_its_design_point_and_holds_every_net(design, tmp_path):
    path = estimate.write_include(design, tmp_path / "wiring.spice", list(CELLS), source="designs/linear_driver.toml")
    text = path.read_text()
    first = text.splitlines()[0]
    assert re.fullmatch(r"\* generated by velum\.estimate from the design point designs/linear_driver\.toml "
                        r"\(sha256 [0-9a-f]{12}\)", first)
    for cell in CELLS:
        block = re.search(rf"^\.subckt {cell}_wiring (.*)\n((?:.*\n)*?)\.ends {cell}_wiring$", text, re.M)
        assert block and block[1].split() == [*CELLS[cell].nets, "vss"]
        elements = [line.split() for line in block[2].splitlines()]
        assert [words[1:3] for words in elements] == [[net, "vss"] for net in CELLS[cell].nets]
        assert all(re.fullmatch(r"\d+(\.\d+)?(e-?\d+)?f", words[3]) for words in elements)

    changed = copy.deepcopy(design)
    changed["vga"]["cin_w_um"] += 1
    assert estimate.include_text(changed, ["vga"]).splitlines()[0] != estimate.include_text(design, ["vga"]).splitlines()[0]


def test_signoff_form_carries_no_wiring(design):
    for cell in CELLS:
        plain = netlist.render_cell(cell, design)
        assert plain == netlist.render_cell(cell, design, wiring=())
        assert "wiring" not in plain


@pytest.mark.parametrize("wiring", [list(CELLS), ["vga", "predriver", "bias", "linear_driver"], ["main_driver"]])
def test_wiring_only_adds_its_instances(design, wiring):
    block = re.compile(r"\n\* estimated wiring\nxwiring (.*) vss (\w+)_wiring\n")
    for cell in CELLS:
        wired = netlist.render_cell(cell, design, wiring=wiring)
        found = block.findall(wired)
        cells = [*CELLS[cell].subcells, cell]
        assert sorted(name for _, name in found) == sorted(name for name in cells if name in wiring)
        assert all(nets.split() == list(CELLS[name].nets) for nets, name in found)
        assert block.sub("", wired) == netlist.render_cell(cell, design)


def test_unknown_wiring_cell_fails(design):
    with pytest.raises(DesignError, match="no wiring estimate for nokit"):
        netlist.render_cell("vga", design, wiring={"nokit"})


def test_wired_chain_keeps_its_operating_point(design, tmp_path, ngspice_present):
    corner = spec.corner("tt")
    currents = {}
    for label, wiring in (("plain", ()), ("wired", list(CELLS))):
        folder = tmp_path / label
        folder.mkdir()
        cell = folder / "linear_driver.spice"
        cell.write_text(netlist.render_cell("linear_driver", design, wiring=wiring))
        files = [estimate.write_include(design, folder / "wiring.spice", wiring), cell] if wiring else [cell]
        values, _ = ngspice.run(ngspice.deck("dc", corner, netlist.render_bench("dc", design), files), folder / "run",
                                repeated=True)
        currents[label] = values["idd_ma"]
    assert len(currents["wired"]) == 8
    assert currents["wired"] == pytest.approx(currents["plain"], rel=1e-6)


# extraction

def test_compare_divides_the_estimate_by_the_extraction(design):
    found = estimate.compare(design, "main_driver", CASES / "extracted_small.spice")
    ours = estimate.estimate(design, ["main_driver"])["main_driver"]
    assert list(found) == list(estimate.COMPARED["main_driver"])
    assert found["outn"] == pytest.approx((ours["outn"], 31, ours["outn"] / 31))
    assert found["ibias"] == pytest.approx((ours["ibias"], 3.25, ours["ibias"] / 3.25))

    found = estimate.compare(design, "vga", CASES / "extracted_vga_small.spice")
    ours = estimate.estimate(design, ["vga"])["vga"]
    assert list(found) == list(estimate.COMPARED["vga"])
    assert found["d1p"] == pytest.approx((ours["d1p"], 69.5, ours["d1p"] / 69.5))


def test_compare_refuses_a_net_without_capacitance(design, tmp_path):
    path = tmp_path / "main_driver.spice"
    path.write_text((CASES / "extracted_small.spice").read_text().replace("C10 ibias__q vss 3e-15", "C10 ibias__q vss 0")
                    .replace("C11 ibias__q net_1 0.25e-15", "C11 ibias__q net_1 0"))
    with pytest.raises(EstimateError, match="no capacitance on ibias"):
        estimate.compare(design, "main_driver", path)


@pytest.mark.parametrize("cell, case, message", [
    ("vga", "extracted_vga_missing_net.spice", "no capacitor on d1n"),
    ("predriver", "extracted_predriver_garbled.spice", "cannot read the capacitor line"),
    ("predriver", "extracted_vga_small.spice", "holds vga, not predriver"),
    ("bias", "extracted_vga_small.spice", "no extraction to compare for bias"),
    ("vga", "extracted_none.spice", "No such file"),
])
def test_compare_refuses_an_extraction_it_cannot_read(design, cell, case, message):
    with pytest.raises(EstimateError, match=message):
        estimate.compare(design, cell, CASES / case)


@pytest.mark.parametrize("cell", estimate.COMPARED)
def test_estimate_against_extraction(design, cell):
    """Each compared net of a drawn cell within a factor that a doubled or halved wire breaks."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; make build draws it")
    result = subprocess.run(["signoff", "extract", "signoff/linear_driver.toml", cell], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    found = estimate.compare(design, cell, ROOT / "build" / "extracted" / f"{cell}.spice")
    print(f"\n{cell}\n{'net':8s} {'estimate':>9s} {'extracted':>10s} {'ratio':>6s}")
    for net, (ours, theirs, ratio) in found.items():
        print(f"{net:8s} {ours:6.2f} fF {theirs:7.2f} fF {ratio:6.3f}")
    ratios = {net: ratio for net, (_, _, ratio) in found.items()}
    assert all(0.67 <= ratio <= 1.5 for ratio in ratios.values()), ratios


def test_estimate_command_writes_and_compares(tmp_path, capsys):
    out = tmp_path / "wiring.spice"
    arguments = ["estimate", str(DESIGN), "--out", str(out), "--compare", str(CASES / "extracted_small.spice"),
                 "--compare", str(CASES / "extracted_vga_small.spice")]
    assert cli.main(arguments) == 0
    printed = capsys.readouterr().out
    assert out.read_text().startswith("* generated by velum.estimate from the design point ")
    assert re.search(r"^  vga\n    inp +\d+\.\d\d fF$", printed, re.M)
    assert re.findall(r"^(\w+), estimate against .*(extracted_\w+)\.spice$", printed, re.M) == [
        ("main_driver", "extracted_small"), ("vga", "extracted_vga_small")]
    compared = re.findall(r"^  (\w+) +[\d.]+ fF +([\d.]+) fF +[\d.]+$", printed, re.M)
    assert compared == [("gp", "12.00"), ("gn", "6.00"), ("outp", "21.00"), ("outn", "31.00"), ("inp", "7.50"),
                        ("inn", "6.50"), ("ibias", "3.25"),
                        ("inp", "18.50"), ("inn", "18.50"), ("g1p", "14.50"), ("g1n", "14.00"), ("d1p", "69.50"),
                        ("d1n", "69.50"), ("outp", "35.00"), ("outn", "35.50")]


def test_estimate_command_refuses_a_garbled_extraction(tmp_path, capsys):
    arguments = ["estimate", str(DESIGN), "--out", str(tmp_path / "wiring.spice"),
                 "--compare", str(CASES / "extracted_cut_short.spice")]
    assert cli.main(arguments) == 1
    assert "cannot read the capacitor line" in capsys.readouterr().err
    assert not (tmp_path / "wiring.spice").exists()


def test_include_text_is_the_same_whatever_the_order_of_its_cells(design):
    cells = ["vga", "bias", "linear_driver", "predriver", "main_driver"]
    assert estimate.include_text(design, cells) == estimate.include_text(design, list(reversed(cells)))
