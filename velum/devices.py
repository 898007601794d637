import functools
import math
from pathlib import Path

from .design import read_toml

TABLE = Path(__file__).parent / "data" / "devices.toml"

# columns of each kind of row, after its keys
COLUMNS = {
    "mos": ("vth_v", "beta_a_per_v2", "gds_per_a", "cgg_f_per_um", "cgsol_f_per_um", "cgdol_f_per_um", "cjd_f_per_um"),
    "sizing": ("gm_over_id_per_v", "id_a_per_um"),
    "resistor": ("sheet_ohm", "head_ohm"),
    "cmim": ("area_f_per_um2", "perimeter_f_per_um"),
}
KEYS = {"mos": ("corner", "device", "l_um"), "sizing": ("corner", "overdrive_v"), "resistor": ("corner", "resistor"),
        "cmim": ("corner",)}
CORNER_FIELDS = {"name": str, "process": str, "res": str, "cap": str, "temp": float}


class DeviceError(ValueError):
    pass


def _millis(value, what):
    """A length in um or a voltage in V as an integer count of thousandths, so lookups compare exactly."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DeviceError(f"{what} = {value!r} is not a finite number")
    scaled = value * 1000
    if abs(scaled - round(scaled)) > 1e-6:
        raise DeviceError(f"no {what} of {value:g} in the device table")
    return round(scaled)


def _index(table, path):
    if not isinstance(table, dict):
        raise DeviceError(f"{path}: not a table")
    index = {"corner": {}}
    for entry in table.get("corner", []):
        if not isinstance(entry, dict) or set(entry) != set(CORNER_FIELDS):
            raise DeviceError(f"{path}: a [[corner]] needs exactly {', '.join(CORNER_FIELDS)}")
        for field, kind in CORNER_FIELDS.items():
            if not isinstance(entry[field], kind if kind is str else (int, float)) or isinstance(entry[field], bool):
                raise DeviceError(f"{path}: corner {entry.get('name')!r} has {field} = {entry[field]!r}")
        if entry["name"] in index["corner"]:
            raise DeviceError(f"{path}: corner {entry['name']} is given twice")
        index["corner"][entry["name"]] = entry
    if not index["corner"]:
        raise DeviceError(f"{path}: the device table names no corner")

    for kind, columns in COLUMNS.items():
        rows = table.get(kind)
        if not isinstance(rows, list) or not rows:
            raise DeviceError(f"{path}: no [[{kind}]] rows")
        index[kind] = {}
        for row in rows:
            if not isinstance(row, dict) or set(row) != set(KEYS[kind] + columns):
                raise DeviceError(f"{path}: a [[{kind}]] row needs exactly {', '.join(KEYS[kind] + columns)}")
            if row["corner"] not in index["corner"]:
                raise DeviceError(f"{path}: a [[{kind}]] row names the undefined corner {row['corner']!r}")
            for column in columns:
                value = row[column]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value <= 0:
                    raise DeviceError(f"{path}: {kind} {column} = {value!r} is not a positive number")
            key = tuple(_millis(row[name], name) if name in ("l_um", "overdrive_v") else row[name]
                        for name in KEYS[kind])
            if key in index[kind]:
                raise DeviceError(f"{path}: [[{kind}]] {key} is given twice")
            index[kind][key] = row
    return index


def load(path=TABLE):
    """The device table, checked and indexed by corner, device, length, overdrive and resistor."""
    path = Path(path)
    return _index(read_toml(path, DeviceError), path)


@functools.cache
def _installed():
    return load()


def _row(kind, key, label, table):
    index = _installed() if table is None else table
    corner = getattr(key[0], "name", key[0])
    if not isinstance(corner, str) or corner not in index["corner"]:
        raise DeviceError(f"no corner {corner!r} in the device table, which has {', '.join(index['corner'])}")
    try:
        return index[kind][(corner, *key[1:])]
    except (KeyError, TypeError):
        raise DeviceError(f"no {label} at {corner} in the device table") from None


def _mos(device, corner, l_um, column, table):
    return _row("mos", (corner, device, _millis(l_um, "l_um")), f"{device!r} with L = {l_um:g} um", table)[column]


def _sizing(corner, overdrive_v, column, table):
    label = f"sg13_lv_nmos sizing row at an overdrive of {overdrive_v:g} V"
    return _row("sizing", (corner, _millis(overdrive_v, "overdrive_v")), label, table)[column]


def _resistor(resistor, corner, column, table):
    return _row("resistor", (corner, resistor), f"resistor {resistor!r}", table)[column]


def _cmim(corner, column, table):
    return _row("cmim", (corner,), "cap_cmim row", table)[column]


def corners(table=None):
    """Corner definitions the table was generated for, by name."""
    return dict((_installed() if table is None else table)["corner"])


def threshold_v(device, corner, l_um, table=None):
    """Threshold magnitude, the model's vth at |vds| = 0.6 V and 0.15 V overdrive."""
    return _mos(device, corner, l_um, "vth_v", table)


def beta_a_per_v2(device, corner, l_um, table=None):
    """Current factor per square of drawn W / L in strong inversion."""
    return _mos(device, corner, l_um, "beta_a_per_v2", table)


def gds_per_a(device, corner, l_um, table=None):
    return _mos(device, corner, l_um, "gds_per_a", table)


def cgg_f_per_um(device, corner, l_um, table=None):
    """Intrinsic gate capacitance per um of width, overlaps excluded."""
    return _mos(device, corner, l_um, "cgg_f_per_um", table)


def cgs_overlap_f_per_um(device, corner, l_um, table=None):
    return _mos(device, corner, l_um, "cgsol_f_per_um", table)


def cgd_overlap_f_per_um(device, corner, l_um, table=None):
    return _mos(device, corner, l_um, "cgdol_f_per_um", table)


def cjd_f_per_um(device, corner, l_um, table=None):
    """Drain junction capacitance per um of width, single finger."""
    return _mos(device, corner, l_um, "cjd_f_per_um", table)


def gm_over_id(corner, overdrive_v, table=None):
    """gm / Id in 1/V of sg13_lv_nmos at L = 0.13 um."""
    return _sizing(corner, overdrive_v, "gm_over_id_per_v", table)


# drain voltage of every measured row, the generator's |vds|
MEASURED_VDS_V = 0.6


def sizing_overdrives_v(corner, table=None):
    """Overdrives of the sizing rows at a corner, rising."""
    name = getattr(corner, "name", corner)
    rows = (_installed() if table is None else table).get("sizing", {})
    found = sorted(row["overdrive_v"] for (row_corner, _), row in rows.items() if row_corner == name)
    if not found:
        raise DeviceError(f"no sizing rows at {name} in the device table")
    return found


def id_a_per_um(corner, overdrive_v, table=None):
    """Drain current per um of width of sg13_lv_nmos at L = 0.13 um."""
    return _sizing(corner, overdrive_v, "id_a_per_um", table)


def sheet_ohm(resistor, corner, table=None):
    """Straight resistance per square at w = 1 um, l = 20 um, heads included."""
    return _resistor(resistor, corner, "sheet_ohm", table)


def head_ohm(resistor, corner, table=None):
    """Both heads together at w = 1 um."""
    return _resistor(resistor, corner, "head_ohm", table)


def cmim_f_per_um2(corner, table=None):
    return _cmim(corner, "area_f_per_um2", table)


def cmim_f_per_um(corner, table=None):
    """Perimeter term of cap_cmim."""
    return _cmim(corner, "perimeter_f_per_um", table)
