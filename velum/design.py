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


MAIN_DRIVER_KEYS = {
    "finger_w_um": float, "l_um": float, "fingers_per_group": int, "groups_per_side": int,
    "replica_fingers": int, "replica_finger_w_um": float, "ibias_ua": float, "drain_current_ma": float, "dummy_fingers": int,
    "cc_w_um": float, "cc_l_um": float, "rb_w_um": float, "rb_l_um": float, "cn_w_um": float, "cn_l_um": float,
}


def main_driver_point(design):
    point = _point(design, "main_driver", MAIN_DRIVER_KEYS)
    if point["fingers_per_group"] % 2:
        raise DesignError(f"[main_driver] fingers_per_group = {point['fingers_per_group']} must be even, "
                          "so that neighbouring groups share a source strip")
    abba_row(point["groups_per_side"])
    return point

# sizes of the rest of the chain; a device is fingers of finger_w_um each
VGA_KEYS = {
    "m1_finger_w_um": float, "m1_fingers": int, "m1_l_um": float,
    "m2_finger_w_um": float, "m2_fingers": int, "m2_l_um": float,
    "load_w_um": float, "load_l_um": float, "cin_w_um": float, "cin_l_um": float,
    "rb_w_um": float, "rb_l_um": float, "drain_current_ma": float,
}
PREDRIVER_KEYS = {
    "m3_finger_w_um": float, "m3_fingers": int, "m3_l_um": float,
    "m4_finger_w_um": float, "m4_fingers": int, "m4_l_um": float,
    "cc_w_um": float, "cc_l_um": float, "rb_w_um": float, "rb_l_um": float, "drain_current_ma": float,
}
BIAS_KEYS = {
    "iref_ua": float, "l_um": float,
    "nref_finger_w_um": float, "nref_fingers": int, "nmirror_fingers": int,
    "punit_w_um": float, "pref_units": int, "dac_unit_w_um": float, "dac_base_units": int,
    "m1b_units": int, "m1b_finger_w_um": float, "m1b_fingers": int,
    "m4b_units": int, "m4b_finger_w_um": float, "m4b_fingers": int,
    "m5_units": int, "replica_ratio": int,
    "switch_w_um": float, "inverter_n_w_um": float, "inverter_p_w_um": float, "logic_l_um": float,
}


def _point(design, table, keys):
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


def vga_point(design):
    return _point(design, "vga", VGA_KEYS)


def predriver_point(design):
    return _point(design, "predriver", PREDRIVER_KEYS)


def bias_point(design):
    point = _point(design, "bias", BIAS_KEYS)
    vga = vga_point(design)
    # the replica stack is the VGA's M1 and M2 scaled down by whole fingers
    for device in ("m1", "m2"):
        if vga[f"{device}_fingers"] % point["replica_ratio"]:
            raise DesignError(f"[vga] {device}_fingers = {vga[f'{device}_fingers']} is no multiple of "
                              f"[bias] replica_ratio = {point['replica_ratio']}")
    return point
