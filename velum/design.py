import tomllib
from pathlib import Path


class DesignError(ValueError):
    pass


GRID_NM = 5


def um(value):
    """A length in um as an ngspice value, on the kit's 5 nm grid; a batch parameter renders as an expression."""
    if hasattr(value, "expression"):
        return value.expression(1e-6)
    exact = float(value) * 1000
    nanometres = round(exact)
    if nanometres <= 0 or nanometres % GRID_NM or abs(exact - nanometres) > 1e-6:
        raise DesignError(f"{value} um is not a positive length on the {GRID_NM} nm grid")
    return f"{nanometres / 1000:g}u"


def abba_row(groups_per_side):
    """Finger groups of the pair from left to right, as (side, index), in ABBA order."""
    if groups_per_side < 2 or groups_per_side % 2:
        raise DesignError(f"groups_per_side = {groups_per_side}: an ABBA row needs an even count of 2 or more")
    row = []
    for quad in range(groups_per_side // 2):
        a, b = 2 * quad + 1, 2 * quad + 2
        row += [("p", a), ("n", a), ("n", b), ("p", b)]
    return row


def read_toml(path, error=None):
    """A TOML file as a table; a missing, unreadable or garbled file raises error (DesignError by default)."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as found:
        raise (error or DesignError)(f"{path}: {found}") from None


def load_design(path):
    return read_toml(path)


def checked_table(design, table, keys):
    """The design's table with every key of keys and no other, each value positive and of its type, each length on the grid."""
    point = design.get(table)
    if not isinstance(point, dict):
        raise DesignError(f"the design has no [{table}] table")
    missing = sorted(set(keys) - set(point))
    unknown = sorted(set(point) - set(keys))
    if missing or unknown:
        raise DesignError(f"[{table}]: missing {missing}, unknown {unknown}")
    for key, kind in keys.items():
        value = point[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise DesignError(f"[{table}] {key} = {value!r} is not a {kind.__name__}")
        if value <= 0:
            raise DesignError(f"[{table}] {key} = {value!r} must be positive")
        if key.endswith("_um"):
            try:
                um(value)
            except DesignError as error:
                raise DesignError(f"[{table}] {key}: {error}") from None
    return point

