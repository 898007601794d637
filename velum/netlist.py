from pathlib import Path

import jinja2

from .design import DesignError, abba_row, bias_point, main_driver_point, predriver_point, um, vga_point

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ["main_driver", "vga", "predriver", "bias", "linear_driver"]
# subcircuits that each cell's netlist carries ahead of its own
SUBCELLS = {"linear_driver": ["vga", "predriver", "main_driver", "bias"]}

# figures printed by each stage bench of the main driver, meas results included
# device probes (names starting with @) are left out, since the op bench prints one set per M5P group
STAGE_BENCHES = {
    "main_driver_ac": ("gain_db", "bw_hz", "top_db", "low_hz", "bw_ghz", "peaking_db", "low_mhz"),
    "main_driver_dc": ("idp_ma", "idn_ma"),
    "main_driver_tran": ("high", "low", "swing_vppd"),
    "main_driver_op": ("gain",),
    "main_driver_offset": ("vos_mv", "idp_ma", "idn_ma"),
}

# figures of the chain's benches, once for each gain code; the ac figures come from velum.measure
CHAIN_BENCHES = {
    "ac": ("gain_top_db", "gain_bottom_db", "gain_step_db", "bw_ghz", "peaking_db", "low_mhz"),
    "dc": ("idd_ma",),
    "thd": ("thd_pct", "swing_vppd", "drive_mvpp", "tries"),
    "offset": ("vos_mv", *(f"vos_code{code}_mv" for code in range(8))),
}
STAGES = ("input", "vga", "coupling", "follower", "driver_coupling", "driver", "chain")
CHAIN_BENCHES["chain_stages"] = tuple(f"{stage}_{kind}_{code}" for code in (0, 7) for stage in STAGES
                                      for kind in ("db", "high", "fall_db"))
BENCHES = STAGE_BENCHES | CHAIN_BENCHES

# off-chip side of every stage bench
# the transient drive aims at 0.41 V pp out from the extracted 100 MHz gain of 6.3 dB at tt
HARNESS = {"rsource_ohm": 50, "rload_ohm": 50, "cpad_ff": 100, "ac_v": 1, "tran_mvpp": 198}

# the chain's thd runs: 1 GHz, 2 ns of settling and 4 periods on a 1 ps grid, aimed at 0.41 V pp
# and corrected into 0.40 to 0.42 V, with the top code's drive capped at 80 mV pp differential
THD = {"hz": 1e9, "step": "5p", "settle": "2n", "stop": "6n", "aim_vpp": 0.41, "low_vpp": 0.40, "high_vpp": 0.42,
       "top_cap_vpp": 0.08}


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def _values(design):
    point = main_driver_point(design)
    row = [{"side": side, "index": index} for side, index in abba_row(point["groups_per_side"])]
    values = {"d": point, "row": row, "harness": HARNESS, "thd": THD}
    if "vga" in design or "predriver" in design or "bias" in design:
        values |= {"v": vga_point(design), "p": predriver_point(design), "b": bias_point(design)}
    return values


def render_cell(name, design):
    if name not in CELLS:
        raise DesignError(f"no template for cell {name}")
    values = _values(design)
    parts = [environment().get_template(f"cells/{cell}.spice.j2").render(**values)
             for cell in SUBCELLS.get(name, []) + [name]]
    return "\n".join(parts)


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
