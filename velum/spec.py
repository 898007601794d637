import math
from dataclasses import dataclass
from pathlib import Path

from .design import read_toml

LIMITS = Path(__file__).parent.parent / "signoff" / "linear_driver.limits.toml"
PASSIVE_CORNERS = ("typ", "bcs", "wcs")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def load(path=LIMITS):
    return read_toml(path, SpecError)


def corners(table):
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"corner {entry.get('name', '?')}: {error!r}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SpecError(f"corner {corner.name}: process {corner.process} is not one of tt ss ff sf fs")
        if corner.res not in PASSIVE_CORNERS or corner.cap not in PASSIVE_CORNERS:
            raise SpecError(f"corner {corner.name}: res and cap are each one of {' '.join(PASSIVE_CORNERS)}")
        found.append(corner)
    if not found:
        raise SpecError("the specification names no corner")
    return found


def corner(name, table=None):
    for entry in corners(table if table is not None else load()):
        if entry.name == name:
            return entry
    raise SpecError(f"no corner named {name}")


CONFIG = LIMITS.parent / "linear_driver.toml"


def rows(path=CONFIG):
    """Every [[spec]] row of a sign-off configuration and the limits file it includes, by name."""
    path = Path(path)
    table = load(path)
    found = {}
    included = table.get("include")
    if included:
        found |= rows(path.parent.parent / included)
    for entry in table.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise SpecError(f"{path}: a [[spec]] row without a name or a figure")
        found[entry["name"]] = entry
    return found


def judge(row, value):
    """Whether a value meets a row: meets, misses or measured (no limit), and the row in words."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"row {row.get('name', '?')}: {value!r} is not a finite number")
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    if not bounds:
        status = "measured"
    elif ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]):
        status = "misses"
    else:
        status = "meets"
    limits = " ".join(part for part in (", ".join(bounds), row.get("unit", "")) if part) if bounds else "no limit"
    return status, f"{row['name']} ({limits}{', stretch' if row.get('stretch') else ''})"
