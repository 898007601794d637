from collections.abc import Callable
from dataclasses import dataclass, field

from .design import DesignError, abba_row, checked_table


@dataclass(frozen=True)
class Cell:
    name: str
    # keys of the cell's table of the design and their types, none for a cell without a table
    keys: dict = field(default_factory=dict)
    # name of that table in the templates
    short: str | None = None
    # cells that its netlist carries ahead of its own
    subcells: tuple = ()
    # benches that run on the cell alone, with the figures each prints
    benches: dict = field(default_factory=dict)
    # module under velum.layout that draws it
    layout: str | None = None
    # ports of its wiring subcircuit, in order
    nets: tuple = ()
    # check of the table beyond its keys, given the design and the table
    check: Callable | None = None

    @property
    def template(self):
        return f"cells/{self.name}.spice.j2"


def check_main_driver(design, found):
    if found["fingers_per_group"] % 2:
        raise DesignError(f"[main_driver] fingers_per_group = {found['fingers_per_group']} must be even, "
                          "so that neighbouring groups share a source strip")
    abba_row(found["groups_per_side"])


def check_bias(design, found):
    vga = point(design, "vga")
    # the replica stack is the VGA's M1 and M2 scaled down by whole fingers
    for device in ("m1", "m2"):
        if vga[f"{device}_fingers"] % found["replica_ratio"]:
            raise DesignError(f"[vga] {device}_fingers = {vga[f'{device}_fingers']} is no multiple of "
                              f"[bias] replica_ratio = {found['replica_ratio']}")


CELLS = {cell.name: cell for cell in (
    Cell(
        "main_driver",
        keys={
            "finger_w_um": float, "l_um": float, "fingers_per_group": int, "groups_per_side": int,
            "replica_fingers": int, "replica_finger_w_um": float, "ibias_ua": float, "drain_current_ma": float,
            "dummy_fingers": int, "cc_w_um": float, "cc_l_um": float, "rb_w_um": float, "rb_l_um": float,
            "cn_w_um": float, "cn_l_um": float,
        },
        short="d",
        # figures printed by each bench, meas results included
        # device probes (names starting with @) are left out, since the op bench prints one set per M5P group
        benches={
            "main_driver_ac": ("gain_db", "bw_hz", "top_db", "low_hz", "bw_ghz", "peaking_db", "low_mhz"),
            "main_driver_dc": ("idp_ma", "idn_ma"),
            "main_driver_tran": ("high", "low", "swing_vppd"),
            "main_driver_op": ("gain",),
            "main_driver_offset": ("vos_mv", "idp_ma", "idn_ma"),
        },
        layout="main_driver",
        nets=("inp", "inn", "gp", "gn", "outp", "outn", "ibias"),
        check=check_main_driver,
    ),
    # a device of the rest of the chain is fingers of finger_w_um each
    Cell(
        "vga",
        keys={
            "m1_finger_w_um": float, "m1_fingers": int, "m1_l_um": float,
            "m2_finger_w_um": float, "m2_fingers": int, "m2_l_um": float,
            "load_w_um": float, "load_l_um": float, "cin_w_um": float, "cin_l_um": float,
            "rb_w_um": float, "rb_l_um": float, "drain_current_ma": float,
        },
        short="v",
        layout="vga",
        nets=("inp", "inn", "g1p", "g1n", "d1p", "d1n", "outp", "outn", "vb1", "vcas"),
    ),
    Cell(
        "predriver",
        keys={
            "m3_finger_w_um": float, "m3_fingers": int, "m3_l_um": float,
            "m4_finger_w_um": float, "m4_fingers": int, "m4_l_um": float,
            "cc_w_um": float, "cc_l_um": float, "rb_w_um": float, "rb_l_um": float, "drain_current_ma": float,
        },
        short="p",
        layout="predriver",
        nets=("inp", "inn", "g3p", "g3n", "outp", "outn", "vb4"),
    ),
    Cell(
        "bias",
        keys={
            "iref_ua": float, "l_um": float,
            "nref_finger_w_um": float, "nref_fingers": int, "nmirror_fingers": int,
            "punit_w_um": float, "pref_units": int, "dac_unit_w_um": float, "dac_base_units": int,
            "m1b_units": int, "m1b_finger_w_um": float, "m1b_fingers": int,
            "m4b_units": int, "m4b_finger_w_um": float, "m4b_fingers": int,
            "m5_units": int, "replica_ratio": int,
            "switch_w_um": float, "inverter_n_w_um": float, "inverter_p_w_um": float, "logic_l_um": float,
        },
        short="b",
        nets=("iref", "pref", "dac0", "dac1", "dac2", "gainb0", "gainb1", "gainb2", "gain[0]", "gain[1]", "gain[2]",
              "sr", "vb1", "vcas", "vb4", "ib5"),
        check=check_bias,
    ),
    Cell(
        "linear_driver",
        subcells=("vga", "predriver", "main_driver", "bias"),
        nets=("vgap", "vgan", "prep", "pren", "vb1", "vcas", "vb4", "ib5"),
    ),
)}
# the cell of the whole chain
TOP = "linear_driver"


def entry(name):
    if name not in CELLS:
        raise DesignError(f"no cell {name}; cells are {', '.join(CELLS)}")
    return CELLS[name]


def point(design, name):
    """The cell's table of the design, its keys and values checked."""
    cell = entry(name)
    if not cell.keys:
        raise DesignError(f"{name} has no table of the design")
    found = checked_table(design, name, cell.keys)
    if cell.check:
        cell.check(design, found)
    return found


def tabled():
    """Names of the cells that have a table of the design."""
    return [name for name, cell in CELLS.items() if cell.keys]


def check_design(design):
    """Every cell's table of the design by name, each checked."""
    return {name: point(design, name) for name in tabled()}


def bench_cell(bench):
    """The cell that a bench runs on: the cell that lists it as its own, else the top cell."""
    for name, cell in CELLS.items():
        if bench in cell.benches:
            return name
    return TOP
