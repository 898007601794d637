import importlib
import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from velum import netlist
from velum.layout import CELLS, tech

DESIGN = ROOT / "designs" / "linear_driver.toml"


def kit_technology():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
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


@pytest.mark.parametrize("cell", CELLS)
def test_layout_against_netlist_and_plan(cell, design, tmp_path, klayout_present):
    out = tmp_path / f"{cell}.gds"
    result = draw(cell, out, kit_technology())
    assert result.returncode == 0, result.stderr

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
    record = json.loads(out.with_suffix(".json").read_text())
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
