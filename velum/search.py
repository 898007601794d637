import copy
import math
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import cells, netlist
from .design import DesignError, GRID_NM, load_design, read_toml


class SearchError(ValueError):
    pass


def _kind(table, name):
    """The type of a key of the design, None where no cell has it."""
    return cells.CELLS[table].keys.get(name) if table in cells.CELLS else None


@dataclass(frozen=True)
class Variable:
    key: str
    low: float
    high: float
    step: float

    @property
    def integer(self):
        table, name = self.key.split(".")
        return _kind(table, name) is int

    @property
    def count(self):
        """Number of values from low to high."""
        return round((self.high - self.low) / self.step) + 1

    def value(self, index):
        if not 0 <= index < self.count:
            raise SearchError(f"{self.key}: step {index} lies outside 0 to {self.count - 1}")
        if self.integer:
            return self.low + index * self.step
        if self.key.endswith("_um"):
            return round((self.low + index * self.step) * 1000 / GRID_NM) * GRID_NM / 1000
        # other numbers are cleared of the sum's rounding only
        return float(f"{self.low + index * self.step:.12g}")


@dataclass(frozen=True)
class Space:
    path: Path
    design: Path
    variables: tuple

    @property
    def keys(self):
        return [variable.key for variable in self.variables]


def load(path):
    """The search file: the design point it starts from and its variables, each checked against that point."""
    path = Path(path)
    table = read_toml(path, SearchError)
    unknown = sorted(set(table) - {"design", "variable", "optimiser"})
    if unknown:
        raise SearchError(f"{path}: unknown keys {unknown}")
    if not isinstance(table.get("design"), str):
        raise SearchError(f"{path}: design must name the design point, a TOML file")
    design_path = Path(table["design"])
    try:
        design = load_design(design_path)
    except DesignError as error:
        raise SearchError(f"{path}: {error}") from None

    entries = table.get("variable")
    if not isinstance(entries, list) or not entries:
        raise SearchError(f"{path}: no [[variable]]")
    variables = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}, variable {number}"
        if not isinstance(entry, dict) or set(entry) != {"key", "low", "high", "step"}:
            raise SearchError(f"{where}: needs exactly key, low, high and step")
        key, low, high, step = (entry[name] for name in ("key", "low", "high", "step"))
        if not isinstance(key, str):
            raise SearchError(f"{where}: key must be text such as vga.m1_fingers")
        for name, value in (("low", low), ("high", high), ("step", step)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SearchError(f"{where} ({key}): {name} = {value!r} is not a number")
        table_name, _, name = key.partition(".")
        if not isinstance(design.get(table_name), dict) or name not in design[table_name]:
            raise SearchError(f"{where}: {key} is not a key of {design_path}")
        if _kind(table_name, name) is int and not all(isinstance(value, int) for value in (low, high, step)):
            raise SearchError(f"{where} ({key}): a count needs whole low, high and step")
        if not (step > 0 and low <= high):
            raise SearchError(f"{where} ({key}): needs low <= high and a step above zero")
        spans = (high - low) / step
        if abs(spans - round(spans)) > 1e-9:
            raise SearchError(f"{where} ({key}): {high} - {low} is not a whole number of steps of {step}")
        if key.endswith("_um") and any(abs(value * 1000 / GRID_NM - round(value * 1000 / GRID_NM)) > 1e-6
                                       for value in (low, step)):
            raise SearchError(f"{where} ({key}): low and step must lie on the {GRID_NM} nm grid")
        variables.append(Variable(key, low, high, step))
    keys = [variable.key for variable in variables]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise SearchError(f"{path}: {repeated[0]} is listed twice")
    try:
        netlist.render_cell("linear_driver", design, keys)
        # a bench that writes a size into its own lines would not follow alterparam
        for bench in netlist.BENCHES:
            if netlist.render_bench(bench, design, keys) != netlist.render_bench(bench, design):
                raise SearchError(f"{path}: the bench {bench} uses a variable in its own lines, so the batch form "
                                  "cannot change it")
    except (DesignError, TypeError) as error:
        raise SearchError(f"{path}: the netlist cannot take these variables as parameters ({error})") from None
    return Space(path, design_path, tuple(variables))


def draw(space, count, seed):
    """count candidates, each variable at a step drawn uniformly from a generator of the given seed."""
    generator = numpy.random.default_rng(seed)
    return [{variable.key: variable.value(int(generator.integers(variable.count))) for variable in space.variables}
            for _ in range(count)]


def steps_of(space, design):
    """The step of each variable at which the design point stands; a value off its variable's grid fails."""
    found = []
    for variable in space.variables:
        table, name = variable.key.split(".")
        value = design.get(table, {}).get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SearchError(f"{variable.key}: the design point has no number here")
        step = round((value - variable.low) / variable.step)
        if not 0 <= step < variable.count or abs(variable.value(step) - value) > 1e-9:
            raise SearchError(f"{variable.key} = {value:g} is not a step of {variable.low:g} to {variable.high:g} "
                              f"by {variable.step:g}")
        found.append(step)
    return tuple(found)


def apply(design, candidate):
    """A copy of the design point with the candidate's values, checked as the design point is."""
    point = copy.deepcopy(design)
    for key, value in candidate.items():
        table, name = key.split(".")
        point[table][name] = value
    cells.check_design(point)
    return point
