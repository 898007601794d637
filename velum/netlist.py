from pathlib import Path

import jinja2

from . import cells
from .cells import CELLS
from .design import DesignError, abba_row, um

TEMPLATES = Path(__file__).parent / "templates"

# figures printed by each stage bench, from the cell that the bench runs on
STAGE_BENCHES = {bench: figures for cell in CELLS.values() for bench, figures in cell.benches.items()}

# figures of the chain's benches, once for each gain code; the ac figures come from velum.measure
CHAIN_BENCHES = {
    "ac": ("gain_top_db", "gain_bottom_db", "gain_step_db", "bw_ghz", "peaking_db", "low_mhz"),
    "dc": ("idd_ma",),
    "thd": ("thd_pct", "swing_vppd", "drive_mvpp", "tries"),
    "offset": ("vos_mv", *(f"vos_code{code}_mv" for code in range(8))),
    "noise": ("vn_out_mv",),
    "cmrr": ("cmrr_db",),
}
STAGES = ("input", "vga", "coupling", "follower", "driver_coupling", "driver", "chain")
CHAIN_BENCHES["chain_stages"] = tuple(f"{stage}_{kind}_{code}" for code in (0, 7) for stage in STAGES
                                      for kind in ("db", "high", "fall_db"))
# differential nodes of the thd_stages bench, from the chain's input to its output
STAGE_NODES = (("input", ("inp", "inn")), ("vga", ("xdut.vgap", "xdut.vgan")), ("predriver", ("xdut.prep", "xdut.pren")),
               ("output", ("outp", "outn")))
CHAIN_BENCHES["thd_stages"] = ("drive_mvpp_0", "drive_mvpp_7")

# devices of the margins bench: name, instance under the chain, type, role and the gain bit that turns it on
# A triode device is printed with its mark and never judged, and a switched unit is off at a code without its bit.
MARGIN_DEVICES = (
    ("mnref", "xbias.xmnref", "nmos", "diode", None),
    ("mnmir", "xbias.xmnmir", "nmos", "source", None),
    ("mpref", "xbias.xmpref", "pmos", "diode", None),
    ("mpbase", "xbias.xmpbase", "pmos", "source", None),
    *((f"mpdac{bit}", f"xbias.xmpdac{bit}", "pmos", "source", bit) for bit in range(3)),
    *((f"msw{bit}", f"xbias.xmsw{bit}", "pmos", "triode", bit) for bit in range(3)),
    ("m2r", "xbias.xm2r", "nmos", "diode", None),
    ("m1r", "xbias.xm1r", "nmos", "triode", None),
    ("mp1b", "xbias.xmp1b", "pmos", "source", None),
    ("m1b", "xbias.xm1b", "nmos", "diode", None),
    ("mp4b", "xbias.xmp4b", "pmos", "source", None),
    ("m4b", "xbias.xm4b", "nmos", "diode", None),
    ("mp5", "xbias.xmp5", "pmos", "source", None),
    ("m1", "xvga.xm1p", "nmos", "triode", None),
    ("m2", "xvga.xm2p", "nmos", "cascode", None),
    ("m4", "xpre.xm4p", "nmos", "source", None),
    ("m5r", "xdrv.xm5r", "nmos", "diode", None),
)
MARGIN_CODES = (0, 7)
MARGIN_QUANTITIES = ("vds", "vdsat", "margin", "ids", "gm")
MARGIN_NODES = (("vdd", "vdd"), ("vcas", "xdut.vcas"))
CHAIN_BENCHES["margins"] = tuple(
    name for code in MARGIN_CODES
    for name in (*(f"{node}_{code}" for node, _ in MARGIN_NODES),
                 *(f"{quantity}_{device[0]}_{code}" for device in MARGIN_DEVICES for quantity in MARGIN_QUANTITIES)))
BENCHES = STAGE_BENCHES | CHAIN_BENCHES

# off-chip side of every stage bench
# the transient drive was aimed at 0.41 V pp out from the extracted 100 MHz gain of 6.3 dB at tt, before the
# neutralising capacitors raised it to 8.1 dB; it is kept so that the swing compares with the earlier runs
HARNESS = {"rsource_ohm": 50, "rload_ohm": 50, "cpad_ff": 100, "ac_v": 1, "tran_mvpp": 198}

# the chain's thd runs: 1 GHz, 2 ns of settling and 4 periods on a 1 ps grid, aimed at 0.41 V pp
# and corrected into 0.40 to 0.42 V, with the top code's drive capped at 80 mV pp differential
THD = {"hz": 1e9, "step": "5p", "settle": "2n", "stop": "6n", "aim_vpp": 0.41, "low_vpp": 0.40, "high_vpp": 0.42,
       "top_cap_vpp": 0.08}

# ac sweep of the chain's ac bench, and the coarser one of its short form for the batch benchmark
AC = {"points": 100, "start": "1e6", "stop": "20e9"}
SHORT_AC = AC | {"points": 10}

# noise integrated over 10 MHz to 10 GHz at the top code, cmrr over 100 MHz to 3 GHz at each code
NOISE = {"points": 20, "start_hz": 10e6, "stop_hz": 10e9}
CMRR = {"points": 20, "start_hz": 100e6, "stop_hz": 3e9}


class Sized:
    """A number of the design that the batch form renders as an ngspice expression of .param names."""

    def __init__(self, value, text):
        self.value, self.text = value, text

    @classmethod
    def parameter(cls, key, value):
        return cls(value, parameter_name(key))

    def _apply(self, other, symbol, function, reverse=False):
        other_value, other_text = (other.value, other.text) if isinstance(other, Sized) else (other, f"{other!r}")
        if isinstance(other_value, bool) or not isinstance(other_value, (int, float)):
            return NotImplemented
        left, right = (other_text, self.text) if reverse else (self.text, other_text)
        values = (other_value, self.value) if reverse else (self.value, other_value)
        if symbol == "//":
            return Sized(function(*values), f"floor({left} / {right})")
        return Sized(function(*values), f"({left} {symbol} {right})")

    def __mul__(self, other):
        return self._apply(other, "*", lambda a, b: a * b)

    def __rmul__(self, other):
        return self._apply(other, "*", lambda a, b: a * b, reverse=True)

    def __add__(self, other):
        return self._apply(other, "+", lambda a, b: a + b)

    def __radd__(self, other):
        return self._apply(other, "+", lambda a, b: a + b, reverse=True)

    def __sub__(self, other):
        return self._apply(other, "-", lambda a, b: a - b)

    def __rsub__(self, other):
        return self._apply(other, "-", lambda a, b: a - b, reverse=True)

    def __truediv__(self, other):
        return self._apply(other, "/", lambda a, b: a / b)

    def __rtruediv__(self, other):
        return self._apply(other, "/", lambda a, b: a / b, reverse=True)

    def __floordiv__(self, other):
        return self._apply(other, "//", lambda a, b: a // b)

    def __rfloordiv__(self, other):
        return self._apply(other, "//", lambda a, b: a // b, reverse=True)

    def expression(self, scale=1):
        return f"{{{self.text} * {scale!r}}}" if scale != 1 else f"{{{self.text}}}"

    def __str__(self):
        return self.expression()

    def __format__(self, spec):
        raise TypeError(f"{self.text} is a batch parameter and has no fixed format")

    def _steer(self, *_):
        raise TypeError(f"{self.text} is a batch parameter and cannot steer the netlist")

    __bool__ = __lt__ = __le__ = __gt__ = __ge__ = __mod__ = __rmod__ = __index__ = __int__ = _steer


def parameter_name(key):
    """The .param name of a design key such as vga.m1_fingers."""
    table, _, name = key.partition(".")
    if not table or not name or not all(part.isidentifier() for part in (table, name)):
        raise DesignError(f"{key!r} is not a table and key of the design, such as vga.m1_fingers")
    return f"{table}_{name}"


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def design_tables(design, batch=()):
    """The checked tables of the design by name, with the keys named in batch as Sized parameters."""
    # a design of the main driver alone has no table of the rest of the chain
    rest = [name for name in cells.tabled() if name != "main_driver"]
    tables = {"main_driver": cells.point(design, "main_driver")}
    if any(name in design for name in rest):
        tables |= {name: cells.point(design, name) for name in rest}

    # batch form: each key named becomes its .param, which alterparam can change
    for key in batch:
        parameter_name(key)
        table, name = key.split(".")
        if table not in tables or name not in tables[table]:
            raise DesignError(f"{key} is not a number of the design")
        tables[table] = dict(tables[table]) | {name: Sized.parameter(key, tables[table][name])}
    return tables


def _values(design, batch=(), wiring=()):
    values = {CELLS[table].short: point for table, point in design_tables(design, batch).items()}
    values |= {"harness": HARNESS, "thd": THD, "noise": NOISE, "cmrr": CMRR, "stage_nodes": STAGE_NODES,
               "margin_devices": MARGIN_DEVICES, "margin_codes": MARGIN_CODES, "margin_nodes": MARGIN_NODES}

    # the row's instance count follows the group count, which therefore cannot be a batch parameter
    values["row"] = [{"side": side, "index": index} for side, index in abba_row(values["d"]["groups_per_side"])]

    # nets of each cell's estimated wiring instance, for the cells named in wiring
    unknown = sorted(set(wiring) - set(CELLS))
    if unknown:
        raise DesignError(f"no wiring estimate for {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    values["wiring"] = {cell: CELLS[cell].nets for cell in wiring}
    return values


def parameter_lines(design, batch):
    """The .param line that sets each batch key to its value in design."""
    lines = []
    for key in batch:
        table, name = key.split(".")
        lines.append(f".param {parameter_name(key)}={design[table][name]!r}")
    return "\n".join(lines) + "\n"


def render_cell(name, design, batch=(), wiring=(), replaced=None):
    """A cell's netlist, with sizes as numbers, or with the keys named in batch as .param expressions.

    Each cell named in wiring, the cell itself or one of its subcells, gains an instance of its estimated
    wiring (CELL_wiring, written by velum.estimate.write_include), which the deck must include. replaced maps a
    subcell to a netlist of its own, such as its extraction, which stands in place of its template.
    """
    if name not in CELLS:
        raise DesignError(f"no template for cell {name}")
    replaced = replaced or {}
    stray = sorted(set(replaced) - set(CELLS[name].subcells))
    if stray:
        raise DesignError(f"{stray[0]} is not a subcell of {name} and cannot be replaced")
    both = sorted(set(replaced) & set(wiring))
    if both:
        raise DesignError(f"{both[0]} is replaced and cannot also carry the wiring estimate")
    values = _values(design, batch, wiring)
    parts = [replaced[cell].rstrip("\n") + "\n" if cell in replaced else
             environment().get_template(CELLS[cell].template).render(**values)
             for cell in (*CELLS[name].subcells, name)]
    return "\n".join(parts)


def render_bench(name, design, batch=(), short=False):
    """A bench deck; short gives the ac bench its coarse sweep."""
    if name not in BENCHES:
        raise DesignError(f"no bench {name}")
    values = _values(design, batch) | {"ac": SHORT_AC if short else AC}
    return environment().get_template(f"benches/{name}.sp.j2").render(**values)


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
