import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from . import devices, equations, spec
from .design import DesignError

NMOS = "sg13_lv_nmos"


@dataclass(frozen=True)
class VgaCandidate:
    """One half of the VGA: M1 in triode under the cascode M2, into an rsil load."""
    current_top_ma: float
    current_bottom_ma: float
    m1_w_um: float
    m1_l_um: float
    m2_w_um: float
    m2_l_um: float
    m1_overdrive_v: float
    load_squares: float


def load_candidate(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    entry = table.get("vga")
    names = {field.name for field in fields(VgaCandidate)}
    if not isinstance(entry, dict) or set(entry) != names:
        found = sorted(entry) if isinstance(entry, dict) else None
        raise DesignError(f"{path}: [vga] must hold exactly {sorted(names)}, not {found}")
    for name, value in entry.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"{path}: [vga] {name} = {value!r} must be a positive number")
    if entry["current_bottom_ma"] >= entry["current_top_ma"]:
        raise DesignError(f"{path}: the bottom code must carry less current than the top code")
    return VgaCandidate(**{name: float(value) for name, value in entry.items()})


def load_budget(path):
    """Gain of the stages after the VGA at each corner, in dB, with the source of each line."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from None
    lines = table.get("line")
    if not isinstance(lines, list) or not lines:
        raise DesignError(f"{path}: no [[line]] entries")
    names = [corner.name for corner in spec.corners(spec.load())]
    total = dict.fromkeys(names, 0.0)
    for line in lines:
        missing = [name for name in names if not isinstance(line.get(name), (int, float))]
        if missing or not line.get("name") or not line.get("source"):
            raise DesignError(f"{path}: line {line.get('name', '?')} needs a name, a source and a value "
                              f"at every corner (missing {missing})")
        for name in names:
            total[name] += line[name]
    return total


def vga_at(candidate, corner, code_current_ma):
    """Gain, M1's drain voltage and the stack's headroom of one half at one corner and one code."""
    beta1_tt = devices.beta_a_per_v2(NMOS, "tt", candidate.m1_l_um) * candidate.m1_w_um / candidate.m1_l_um
    beta1 = devices.beta_a_per_v2(NMOS, corner.name, candidate.m1_l_um) * candidate.m1_w_um / candidate.m1_l_um
    beta2 = devices.beta_a_per_v2(NMOS, corner.name, candidate.m2_l_um) * candidate.m2_w_um / candidate.m2_l_um

    # M1's gate comes from a saturated replica at a fixed current, so its overdrive follows 1 / sqrt(beta)
    overdrive1 = candidate.m1_overdrive_v * math.sqrt(beta1_tt / beta1)
    current = code_current_ma / 1000
    vds1 = equations.triode_vds_v(current, beta1, overdrive1)
    gm2 = math.sqrt(2 * beta2 * current)
    load = candidate.load_squares * devices.sheet_ohm("rsil", corner.name)
    gain = equations.cascode_triode_gm_s(beta1, overdrive1, vds1, gm2) * load
    vdsat2 = math.sqrt(2 * current / beta2)
    drop = current * load
    return {"gain_db": equations.db(gain), "vds1_v": vds1, "vdsat2_v": vdsat2, "vout_v": corner.vdd - drop,
            "headroom_v": equations.stack_headroom_v(corner.vdd, drop, vds1, vdsat2), "load_ohm": load}


def screen(candidate, budget_db, margin_db=1.0, corners=None):
    """The candidate at every corner and at codes 0 and 7, with the reason for each rejection.

    A row is missed here only by more than margin_db, since the screen drops candidates that
    simulation would reject anyway.
    """
    rows = spec.rows()
    top_min, bottom_max = rows["gain_top"]["min"], rows["gain_bottom"]["max"]
    corners = corners or spec.corners(spec.load())
    figures, rejections = {}, []
    for corner in corners:
        try:
            top = vga_at(candidate, corner, candidate.current_top_ma)
            bottom = vga_at(candidate, corner, candidate.current_bottom_ma)
        except ValueError as error:
            rejections.append(f"{corner.name}: {error}")
            continue
        gain_top = top["gain_db"] + budget_db[corner.name]
        gain_bottom = bottom["gain_db"] + budget_db[corner.name]
        figures[corner.name] = {"gain_top_db": gain_top, "gain_bottom_db": gain_bottom,
                                "headroom_v": top["headroom_v"], "vout_v": top["vout_v"],
                                "vds1_top_v": top["vds1_v"], "vga_top_db": top["gain_db"]}
        if top["headroom_v"] < 0:
            rejections.append(f"{corner.name}: headroom, the VGA output sits at {top['vout_v']:.2f} V and the "
                              f"stack needs {top['vds1_v'] + top['vdsat2_v']:.2f} V at the top code")
        if gain_top < top_min - margin_db:
            rejections.append(f"{corner.name}: gain_top, {gain_top:.1f} dB against at least {top_min:g} dB")
        if gain_bottom > bottom_max + margin_db:
            rejections.append(f"{corner.name}: gain_bottom, {gain_bottom:.1f} dB against at most {bottom_max:g} dB")
        if gain_bottom >= gain_top:
            rejections.append(f"{corner.name}: the gain does not rise from code 0 to code 7")
    return figures, rejections
