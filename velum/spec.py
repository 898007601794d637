import tomllib
from dataclasses import dataclass
from pathlib import Path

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
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: {error}") from None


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
