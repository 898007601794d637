import functools
import importlib
import math
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from .cells import TOP
from .design import read_toml
from .extracted import spice_value
from .layout import DRAWN, LayoutError, draw, kit
from .netlist import render_cell

TABLE = Path(__file__).parent / "data" / "pcell_boxes.toml"

# netlist model of each kit device, by the name of its PCell
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rsil": "rsil", "rppd": "rppd", "cap_cmim": "cmim"}
NODES = {"nmos": 4, "pmos": 4, "rsil": 3, "rppd": 3, "cmim": 2}
PARAMETERS = {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "rsil": ("w", "l", "b"), "rppd": ("w", "l", "b"),
              "cmim": ("w", "l")}
# the subcircuit multiplier, which every instance line may carry
MULTIPLIER = "m"


def _mos_width(point):
    return (1, point["ng"], point["ng"] * point["l"])


def _mos_height(point):
    return (1, point["w"] / point["ng"])


def _across(point):
    return (1, point["w"])


def _along(point):
    return (1, point["l"])


# terms of the linear model of bounding-box width and height
TERMS = {"nmos": (_mos_width, _mos_height), "pmos": (_mos_width, _mos_height), "rsil": (_across, _along),
         "rppd": (_across, _along), "cmim": (_across, _along)}


# quantities whose span in the table bounds the model
def _spans(point):
    if "ng" in point:
        return {"l": point["l"], "ng": point["ng"], "w/ng": point["w"] / point["ng"]}
    return {"w": point["w"], "l": point["l"]}


class AreaError(ValueError):
    pass


class Model:
    def __init__(self, kind, points, boxes):
        self.kind = kind
        width_terms, height_terms = TERMS[kind]
        self.width = self._fit(np.array([width_terms(point) for point in points], float), boxes[:, 0], "width")
        self.height = self._fit(np.array([height_terms(point) for point in points], float), boxes[:, 1], "height")

        spans = [_spans(point) for point in points]
        self.ranges = {name: (min(span[name] for span in spans), max(span[name] for span in spans))
                       for name in spans[0]}
        predicted = np.array([self.box(point) for point in points])
        self.worst_error_um = float(np.max(np.abs(predicted - boxes)))

    def _fit(self, terms, values, what):
        if np.linalg.matrix_rank(terms) < terms.shape[1]:
            raise AreaError(f"the {self.kind} points of the PCell table cannot fix a model of {what}")
        coefficients, *_ = np.linalg.lstsq(terms, values, rcond=None)
        return tuple(float(value) for value in coefficients)

    def box(self, point):
        width_terms, height_terms = TERMS[self.kind]
        width = sum(c * t for c, t in zip(self.width, width_terms(point)))
        height = sum(c * t for c, t in zip(self.height, height_terms(point)))
        return width, height

    def check(self, point):
        # a thousandth of a nanometre of slack for values read from a netlist
        for name, value in _spans(point).items():
            low, high = self.ranges[name]
            if not low - 1e-6 <= value <= high + 1e-6:
                raise AreaError(f"{self.kind} {name} = {value:g} is outside the PCell table's range of "
                                f"{low:g} to {high:g}")


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _models(table, path):
    if not isinstance(table, dict):
        raise AreaError(f"{path}: not a table")
    models = {}
    for kind, names in PARAMETERS.items():
        rows = table.get(kind)
        if not isinstance(rows, list) or not rows:
            raise AreaError(f"{path}: no [[{kind}]] rows")
        points, boxes = [], []
        for row in rows:
            fields = set(names) | {"width", "height"}
            if not isinstance(row, dict) or set(row) != fields:
                raise AreaError(f"{path}: a [[{kind}]] row needs exactly {', '.join(sorted(fields))}")
            if not all(_number(value) for value in row.values()):
                raise AreaError(f"{path}: a [[{kind}]] row holds a value that is not a finite number: {row}")
            point = {name: row[name] for name in names}
            _validate(kind, point)
            points.append(point)
            boxes.append((row["width"], row["height"]))
        models[kind] = Model(kind, points, np.array(boxes, float))
    return models


def load(path=TABLE):
    """A fitted footprint model of each kind from the PCell table, by kind."""
    path = Path(path)
    return _models(read_toml(path, AreaError), path)


@functools.cache
def _installed():
    return load()


def _validate(kind, point):
    if kind not in PARAMETERS:
        raise AreaError(f"no footprint for device kind {kind!r}, only for {', '.join(PARAMETERS)}")
    names = PARAMETERS[kind]
    missing = [name for name in names if name not in point]
    if missing:
        raise AreaError(f"{kind} is missing {', '.join(missing)}")
    extra = sorted(set(point) - set(names))
    if extra:
        raise AreaError(f"{kind} takes {', '.join(names)}, not {', '.join(extra)}")
    for name in names:
        value = point[name]
        if not _number(value):
            raise AreaError(f"{kind} {name} = {value!r} is not a finite number")
    for name in ("w", "l"):
        if point[name] <= 0:
            raise AreaError(f"{kind} {name} = {point[name]:g} um is not positive")
    if "ng" in point and (point["ng"] < 1 or point["ng"] != int(point["ng"])):
        raise AreaError(f"{kind} ng = {point['ng']:g} is not a whole count of gates")

    # the table holds straight resistors only
    if "b" in point and point["b"] != 0:
        raise AreaError(f"{kind} b = {point['b']:g}: only straight resistors (b = 0) are in the PCell table")


def box(kind, point, models=None):
    """Bounding-box width and height in um of one PCell instance, lengths of point in um."""
    _validate(kind, point)
    model = (_installed() if models is None else models)[kind]
    model.check(point)
    return model.box(point)


def footprint(kind, point, models=None):
    """Bounding-box area in um2 of one PCell instance (nmos, pmos, rsil, rppd or cmim), lengths in um."""
    width, height = box(kind, point, models)
    return width * height


# spice netlists
NAME = re.compile(r"[a-z_][\w\[\]<>.:-]*$", re.I)


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    where: str


def _instance(line, where):
    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    pairs = [word for word in words[1:] if "=" in word]

    # parameters must close the line, each a name and a number
    if len(positional) < 2 or words[1:len(positional) + 1] != positional:
        raise AreaError(f"{where}: cannot read the instance line {line!r}")
    model = positional[-1].lower()
    if not NAME.match(model):
        raise AreaError(f"{where}: cannot read the instance line {line!r}")
    parameters = {}
    for pair in pairs:
        key, _, text = pair.partition("=")
        key = key.lower()
        if not key.isidentifier() or key in parameters:
            raise AreaError(f"{where}: cannot read the parameter {pair!r} of {name}")
        try:
            parameters[key] = spice_value(text)
        except ValueError:
            raise AreaError(f"{where}: {name} has {key} = {text!r}, which is not a number") from None
    return Instance(name, positional[:-1], model, parameters, where)


def _lines(text, source):
    """Logical lines with their line numbers, continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise AreaError(f"{source}:{number}: continuation line with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((f"{source}:{number}", line))
    return joined


def read_netlist(text, source="netlist"):
    """The subcircuits of a plain spice netlist, each as its port count and instances, by lower-case name."""
    cells, current = {}, None
    for where, line in _lines(text, source):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise AreaError(f"{where}: .subckt inside subcircuit {current}")
            header = line.split()
            if len(header) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            current = header[1].lower()
            if current in cells:
                raise AreaError(f"{where}: subcircuit {current} is defined twice")
            ports = [word for word in header[2:] if "=" not in word]
            cells[current] = (len(ports), [])
        elif word == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends outside a subcircuit")
            current = None
        elif word == ".end":
            break
        elif word.startswith("."):
            raise AreaError(f"{where}: {word} is not handled by the area reader")
        elif current is None:
            raise AreaError(f"{where}: instance outside a subcircuit: {line!r}")
        elif word.startswith("x"):
            cells[current][1].append(_instance(line, where))
        else:
            raise AreaError(f"{where}: {line.split()[0]} is a plain spice element, not a kit device: {line!r}")
    if current is not None:
        raise AreaError(f"{source}: subcircuit {current} has no .ends")
    return cells


def _multiplier(instance):
    """The instance's multiplier and its other parameters."""
    parameters = dict(instance.parameters)
    value = parameters.pop(MULTIPLIER, 1)
    if value < 1 or value != int(value):
        raise AreaError(f"{instance.where}: {instance.name} has m = {value:g}, which is not a whole count")
    return int(value), parameters


def _device_area(kind, instance, parameters, models):
    if len(instance.nodes) != NODES[kind]:
        raise AreaError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                        f"{instance.model} takes {NODES[kind]}")
    point = {key: value * 1e6 if key in ("w", "l") else value for key, value in parameters.items()}
    try:
        return footprint(kind, point, models)
    except AreaError as error:
        raise AreaError(f"{instance.where}: {instance.name}: {error}") from None


def netlist_area(text, top=TOP, source="netlist", models=None):
    """Summed footprint in um2 of every kit device under the subcircuit top, and the sum of each kind."""
    cells = read_netlist(text, source)
    if top.lower() not in cells:
        raise AreaError(f"{source}: no subcircuit {top}")
    done, open_cells = {}, []

    def cell_area(name):
        if name in done:
            return done[name]
        open_cells.append(name)
        by_kind = dict.fromkeys(PARAMETERS, 0.0)
        for instance in cells[name][1]:
            count, parameters = _multiplier(instance)
            if instance.model in MODELS:
                kind = MODELS[instance.model]
                by_kind[kind] += count * _device_area(kind, instance, parameters, models)
                continue

            if instance.model not in cells:
                raise AreaError(f"{instance.where}: {instance.name} calls {instance.model}, which is neither a kit "
                                f"device ({', '.join(MODELS)}) nor a subcircuit of the netlist")
            if instance.model in open_cells:
                raise AreaError(f"{instance.where}: {instance.name} calls {instance.model} inside itself")
            if parameters:
                raise AreaError(f"{instance.where}: {instance.name} passes {', '.join(parameters)} to "
                                f"{instance.model}, which the area reader does not evaluate")
            ports = cells[instance.model][0]
            if len(instance.nodes) != ports:
                raise AreaError(f"{instance.where}: {instance.name} has {len(instance.nodes)} nodes, "
                                f"{instance.model} has {ports} ports")
            for kind, area in cell_area(instance.model).items():
                by_kind[kind] += count * area
        open_cells.pop()
        done[name] = by_kind
        return by_kind

    by_kind = dict(cell_area(top.lower()))
    return sum(by_kind.values()), by_kind


def netlist_file_area(path, top=TOP, models=None):
    """netlist_area of a netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"{path}: {error}") from None
    return netlist_area(text, top=top, source=str(path), models=models)


def design_area(design, cell=TOP, models=None):
    """Summed device and resistor footprint in um2 of a design point's cell, and the sum of each kind."""
    return netlist_area(render_cell(cell, design), top=cell, source=f"{cell} netlist", models=models)


# boxes of the drawn cells

def planned_box(design, cell):
    """Width and height in um of a drawn cell's outline, planned by its layout module from the kit's PCells."""
    if cell not in DRAWN:
        raise AreaError(f"{cell} has no layout; drawn cells are {', '.join(DRAWN)}")
    module = importlib.import_module(f"velum.layout.{DRAWN[cell]}")
    try:
        kit.load_library()
        point = module.design_point(design)
        outline = module.plan(point, module.measure(draw.new_layout(), point)).outline
    except LayoutError as error:
        raise AreaError(f"{cell}: {error}") from None
    return outline.width(), outline.height()


def gds_box(path, cell):
    """Width and height in um of a cell's bounding box in a GDS file, read with gdstk."""
    path = Path(path)
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise AreaError(f"{path}: {error}") from None
    found = [top for top in library.top_level() if top.name == cell]
    if not found:
        raise AreaError(f"{path}: no top cell {cell}")
    box = found[0].bounding_box()
    if box is None:
        raise AreaError(f"{path}: cell {cell} is empty")
    (left, bottom), (right, top) = box
    return right - left, top - bottom
