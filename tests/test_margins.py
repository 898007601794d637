import shutil

import pytest

from conftest import ROOT
from velum import cli, design as designs, margins, netlist, spec

CORNERS = [corner.name for corner in spec.corners(spec.load())]
DEVICES = [name for name, *_ in netlist.MARGIN_DEVICES]


# printed output of the bench, made from one set of figures
def printed(values):
    return "".join(f"{name} = {value:.12e}\n" for name, value in values.items())


def figures(margin=0.1):
    values = {}
    for code in netlist.MARGIN_CODES:
        values |= {f"vdd_{code}": 1.2, f"vcas_{code}": 0.6}
        for name in DEVICES:
            values |= {f"vds_{name}_{code}": 0.3 + margin, f"vdsat_{name}_{code}": 0.3,
                       f"margin_{name}_{code}": margin, f"ids_{name}_{code}": 1e-4, f"gm_{name}_{code}": 1e-3}
    return values


def test_parser_reads_every_figure():
    text = "Circuit: margins\nNote: Simulation executed from .control section\n" + printed(figures())
    values = margins.read(text)
    assert set(values) == set(netlist.CHAIN_BENCHES["margins"])
    assert values["margin_mpdac2_7"] == pytest.approx(0.1)


@pytest.mark.parametrize("damage", ["garbled number", "no value", "missing line", "printed twice", "nan",
                                    "margin not vds - vdsat"])
def test_parser_fails_on_a_garbled_or_missing_line(damage):
    lines = printed(figures()).splitlines(keepends=True)
    index = next(number for number, line in enumerate(lines) if line.startswith("margin_mpbase_7 "))
    if damage == "garbled number":
        lines[index] = "margin_mpbase_7 = 1.0000x0e-01\n"
    elif damage == "no value":
        lines[index] = "margin_mpbase_7 =\n"
    elif damage == "missing line":
        del lines[index]
    elif damage == "printed twice":
        lines.append(lines[index])
    elif damage == "nan":
        lines[index] = "margin_mpbase_7 = nan\n"
    else:
        lines[index] = "margin_mpbase_7 = -1.000000000000e-01\n"
    with pytest.raises(margins.MarginError, match="margin_mpbase_7|line"):
        margins.read("".join(lines))


def entry(device, margin, code=7):
    values = figures()
    values |= {f"vds_{device}_{code}": 0.3 + margin, f"margin_{device}_{code}": margin}
    found = margins.entries(values)
    return next(item for item in found if item["device"] == device and item["code"] == code)


@pytest.mark.parametrize("margin, mark", [(-1e-6, "below zero"), (0.0, ""), (1e-6, "")])
def test_a_source_just_below_zero_is_marked(margin, mark):
    assert entry("mpdac2", margin)["mark"] == mark
    assert entry("m2", margin)["mark"] == mark


def test_triode_and_switched_off_devices_are_not_judged():
    values = figures()
    values |= {"margin_msw2_7": -0.4, "vds_msw2_7": -0.1, "margin_m1_7": -0.5, "vds_m1_7": -0.2,
               "margin_mpdac2_0": -0.3, "vds_mpdac2_0": 0.0, "margin_mpdac2_7": 0.05, "vds_mpdac2_7": 0.35}
    found = margins.entries(values)
    marks = {(item["device"], item["code"]): item["mark"] for item in found}
    assert marks[("msw2", 7)] == "triode" and marks[("m1", 7)] == "triode"
    assert marks[("mpdac2", 0)] == "off" and marks[("msw2", 0)] == "off" and marks[("mpdac0", 7)] == ""
    assert (margins.least(found)["device"], margins.least(found)["code"]) == ("mpdac2", 7)
    # judged entries come first, least margin first
    judged = [item for item in found if margins.judged(item)]
    assert found[:len(judged)] == judged
    assert [item["margin"] for item in judged] == sorted(item["margin"] for item in judged)


@pytest.mark.parametrize("order", [("mpdac1", "m2"), ("m2", "mpdac1")])
def test_least_margin_in_either_order(order):
    values = figures()
    for device, margin in zip(order, (-0.03, 0.02)):
        values |= {f"vds_{device}_7": 0.3 + margin, f"margin_{device}_7": margin}
    found = margins.entries(values)
    assert margins.least(found)["device"] == order[0]
    reversed_found = list(reversed(found))
    assert margins.least(reversed_found)["device"] == order[0]
    assert margins.least(found, devices=("mpdac1", "m2"))["margin"] == pytest.approx(-0.03)
    with pytest.raises(margins.MarginError):
        margins.least(found, devices=("msw0",))


@pytest.fixture(scope="module")
def every_corner(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    point = designs.load_design(ROOT / "designs" / "linear_driver.toml")
    folder = tmp_path_factory.mktemp("margins")
    return {corner: margins.corner_margins(point, spec.corner(corner), folder / corner) for corner in CORNERS}


def test_margins_at_every_corner(every_corner):
    for corner, found in every_corner.items():
        print(f"{corner}: vds - vdsat in mV at codes 0 and 7")
        by_device = {(item["device"], item["code"]): item for item in found["entries"]}
        assert set(by_device) == {(name, code) for name in DEVICES for code in netlist.MARGIN_CODES}
        for name in DEVICES:
            low, top = by_device[(name, 0)], by_device[(name, 7)]
            print(f"  {name:8s} {1000 * low['margin']:+8.1f} {low['mark']:10s} {1000 * top['margin']:+8.1f} {top['mark']}")
        # diodes are saturated whatever the sizing
        assert all(item["margin"] > 0 for item in found["entries"] if item["role"] == "diode")


def test_base_unit_against_the_hand_value(every_corner):
    found = every_corner["tt"]
    nodes = found["nodes"]
    base = next(item for item in found["entries"] if item["device"] == "mpbase" and item["code"] == 0)
    # the base unit's source is on vdd and its drain on vcas
    assert base["vds"] == pytest.approx(nodes["vdd_0"] - nodes["vcas_0"], abs=1e-6)
    assert base["vds"] > 0.5
    # saturation voltage near the square-law overdrive 2 Id / gm of the same device
    assert base["vdsat"] == pytest.approx(2 * base["ids"] / base["gm"], rel=0.2)
    assert base["margin"] == pytest.approx(base["vds"] - base["vdsat"], abs=1e-9)


def test_margins_command_prints_every_device(tmp_path, capsys, ngspice_present):
    assert cli.main(["margins", str(ROOT / "designs" / "linear_driver.toml"), "--corners", "tt",
                     "--build", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("tt, schematic")
    rows = [line.split() for line in lines[2:-1]]
    assert sorted((row[0], int(row[2])) for row in rows) == \
        sorted((name, code) for name in DEVICES for code in netlist.MARGIN_CODES)
    assert lines[-1].startswith("  least judged margin")
