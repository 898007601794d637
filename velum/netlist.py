from pathlib import Path

import jinja2

from .design import DesignError, abba_row, main_driver_point, um

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ["main_driver"]

# figures printed by each bench, meas results included
# device probes (names starting with @) are left out, since the op bench prints one set per M5P group
BENCHES = {
    "main_driver_ac": ("gain_db", "bw_hz", "top_db", "low_hz", "bw_ghz", "peaking_db", "low_mhz"),
    "main_driver_dc": ("idp_ma", "idn_ma"),
    "main_driver_tran": ("high", "low", "swing_vppd"),
    "main_driver_op": ("gain",),
    "main_driver_offset": ("vos_mv", "idp_ma", "idn_ma"),
}

# off-chip side of every stage bench
# the transient drive aims at 0.41 V pp out from the extracted 100 MHz gain of 6.3 dB at tt
HARNESS = {"rsource_ohm": 50, "rload_ohm": 50, "cpad_ff": 100, "ac_v": 1, "tran_mvpp": 198}


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def _values(design):
    point = main_driver_point(design)
    row = [{"side": side, "index": index} for side, index in abba_row(point["groups_per_side"])]
    return {"d": point, "row": row, "harness": HARNESS}


def render_cell(name, design):
    if name not in CELLS:
        raise DesignError(f"no template for cell {name}")
    return environment().get_template(f"cells/{name}.spice.j2").render(**_values(design))


def render_bench(name, design):
    if name not in BENCHES:
        raise DesignError(f"no bench {name}")
    return environment().get_template(f"benches/{name}.sp.j2").render(**_values(design))


def _write(folder, names, suffix, render, design):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in names:
        path = folder / f"{name}{suffix}"
        path.write_text(render(name, design))
        written.append(path)
    return written


def write_cells(design, folder):
    return _write(folder, CELLS, ".spice", render_cell, design)


def write_benches(design, folder):
    return _write(folder, BENCHES, ".sp", render_bench, design)
