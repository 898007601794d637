from pathlib import Path

import jinja2

from .design import DesignError, abba_row, main_driver_point, um

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ["main_driver"]
BENCHES = ["driver_ac", "driver_dc", "driver_tran"]

# stage transient drive, near 0.41 V pp out at the extracted stage gain of 5.3 dB
DRIVER_TRAN_MVPP = 224


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def render_cell(name, design):
    if name != "main_driver":
        raise DesignError(f"no template for cell {name}")
    point = main_driver_point(design)
    row = [{"side": side, "index": index} for side, index in abba_row(point["groups_per_side"])]
    return environment().get_template(f"cells/{name}.spice.j2").render(d=point, row=row)


def render_bench(name, design):
    point = main_driver_point(design)
    return environment().get_template(f"benches/{name}.sp.j2").render(d=point, vin_mvpp=DRIVER_TRAN_MVPP)


def write_cells(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in CELLS:
        path = folder / f"{name}.spice"
        path.write_text(render_cell(name, design))
        written.append(path)
    return written


def write_benches(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in BENCHES:
        path = folder / f"{name}.sp"
        path.write_text(render_bench(name, design))
        written.append(path)
    return written
