import math
from dataclasses import dataclass, fields
from pathlib import Path

from . import devices, equations, spec
from . import cells
from .design import DesignError, load_design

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
    entry = load_design(path).get("vga")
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
    lines = load_design(path).get("line")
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


def overdrive_v(corner, current_a_per_um):
    """Overdrive at which sg13_lv_nmos at L = 0.13 um carries a current per um, from the device table.

    The square root of the current is interpolated linearly between the table's overdrives, and a
    current outside the table is refused rather than extrapolated.
    """
    overdrives = devices.sizing_overdrives_v(corner)
    roots = [math.sqrt(devices.id_a_per_um(corner, value)) for value in overdrives]
    target = math.sqrt(current_a_per_um)
    for index in range(len(overdrives) - 1):
        if roots[index] <= target <= roots[index + 1]:
            share = (target - roots[index]) / (roots[index + 1] - roots[index])
            return overdrives[index] + share * (overdrives[index + 1] - overdrives[index])
    raise ValueError(f"{current_a_per_um * 1e6:.1f} uA/um is outside the device table's overdrives "
                     f"({overdrives[0]:g} to {overdrives[-1]:g} V)")


def current_a_per_um(corner, overdrive):
    """Current per um of sg13_lv_nmos at L = 0.13 um at an overdrive, the square root of the table's currents
    interpolated linearly between its overdrives, as overdrive_v does the other way; outside the table is refused."""
    overdrives = devices.sizing_overdrives_v(corner)
    for index in range(len(overdrives) - 1):
        low, high = overdrives[index], overdrives[index + 1]
        if low <= overdrive <= high:
            roots = [math.sqrt(devices.id_a_per_um(corner, value)) for value in (low, high)]
            return (roots[0] + (overdrive - low) / (high - low) * (roots[1] - roots[0])) ** 2
    raise ValueError(f"an overdrive of {overdrive:g} V is outside the device table's overdrives "
                     f"({overdrives[0]:g} to {overdrives[-1]:g} V)")


def vga_at(candidate, corner, code_current_ma):
    """Gain, M1's drain voltage and the stack's headroom of one half at one corner and one code.

    M1's gate comes from a saturated replica at a fixed current, so M1's current at the table's
    drain voltage is the same at every corner. The square law of M1 is fitted through its
    current at the edge of triode, which is that current less what the output conductance adds
    between the edge and the table's drain voltage. The table's strong-inversion beta would
    understate the current near 0.15 V, and without the output conductance a device at 95 % of
    its current at 0.6 V is still saturated.
    """
    if candidate.m1_l_um != 0.13 or candidate.m2_l_um != 0.13:
        raise ValueError("the screen's device table holds sg13_lv_nmos at L = 0.13 um only")
    measured1 = current_a_per_um("tt", candidate.m1_overdrive_v) * candidate.m1_w_um
    overdrive1 = overdrive_v(corner.name, measured1 / candidate.m1_w_um)
    conductance = devices.gds_per_a(NMOS, corner.name, candidate.m1_l_um)
    edge1 = measured1 / (1 + conductance * (devices.MEASURED_VDS_V - overdrive1))
    beta1 = 2 * edge1 / overdrive1 ** 2

    current = code_current_ma / 1000
    vds1 = equations.triode_vds_v(current, beta1, overdrive1)
    overdrive2 = overdrive_v(corner.name, current / candidate.m2_w_um)
    gm2 = 2 * current / overdrive2
    load = candidate.load_squares * devices.sheet_ohm("rsil", corner.name)
    gain = equations.cascode_triode_gm_s(beta1, overdrive1, vds1, gm2) * load
    drop = current * load
    return {"gain_db": equations.db(gain), "vds1_v": vds1, "vdsat2_v": overdrive2, "vout_v": corner.vdd - drop,
            "headroom_v": equations.stack_headroom_v(corner.vdd, drop, vds1, overdrive2), "load_ohm": load,
            "gain": gain, "beta1_a_per_v2": beta1, "overdrive1_v": overdrive1}


def hd3_percent(point, amplitude_v):
    """HD3 of one half at the operating point that vga_at gives, for a sine of amplitude_v on M1's gate.

    The triode model takes M1's fitted square law without a mobility term, and M2's square law through its
    overdrive at the point's current. Voltages are taken from each device's threshold, which the model
    leaves out of the result. Raises ValueError where M1 leaves triode or turns off within the swing.
    """
    current = point["beta1_a_per_v2"] * (point["overdrive1_v"] * point["vds1_v"] - point["vds1_v"] ** 2 / 2)
    return equations.triode_cascode_hd3_percent(
        amplitude_v, gate_v=point["overdrive1_v"], cascode_gate_v=point["vds1_v"] + point["vdsat2_v"],
        beta1_a_per_v2=point["beta1_a_per_v2"], vt1_v=0.0, beta2_a_per_v2=2 * current / point["vdsat2_v"] ** 2,
        vt2_v=0.0)


def screen(candidate, budget_db, margin_db=1.0, corners=None, strict=True):
    """The candidate at every corner and at codes 0 and 7, with the reason for each rejection.

    A gain row is missed here only by more than margin_db, since the screen drops candidates that
    simulation would reject anyway. The bottom code's HD3 is estimated at the input that gives the
    thd_swing row's swing at the chain's output, 0.1 V peak on each side for 0.4 V pp differential. The
    estimate is reported but rejects nothing, since the triode model overestimates HD3 several times at
    the VGA's overdrive; only an input peak that turns M1 off for part of each period is a rejection.
    Where the model cannot estimate HD3, the figure is None and hd3_bottom_note says why. A corner where
    the models cannot place the candidate at all is a rejection, or with strict off a note under that corner.
    """
    rows = spec.rows()
    top_min, bottom_max = rows["gain_top"]["min"], rows["gain_bottom"]["max"]
    output_peak_v = rows["thd_swing"]["min"] / 4
    corners = corners or spec.corners(spec.load())
    figures, rejections = {}, []
    for corner in corners:
        try:
            top = vga_at(candidate, corner, candidate.current_top_ma)
            bottom = vga_at(candidate, corner, candidate.current_bottom_ma)
        except ValueError as error:
            # outside the models' range; with strict off this is a note and leaves the candidate to simulation
            if strict:
                rejections.append(f"{corner.name}: {error}")
            else:
                figures[corner.name] = {"note": f"not estimated: {error}"}
            continue
        gain_top = top["gain_db"] + budget_db[corner.name]
        gain_bottom = bottom["gain_db"] + budget_db[corner.name]
        input_v = output_peak_v / 10 ** (gain_bottom / 20)
        values = {"gain_top_db": gain_top, "gain_bottom_db": gain_bottom, "headroom_v": top["headroom_v"],
                  "vout_v": top["vout_v"], "vds1_top_v": top["vds1_v"], "vga_top_db": top["gain_db"],
                  "input_bottom_v": input_v, "hd3_bottom_pct": None, "hd3_bottom_note": ""}
        figures[corner.name] = values
        if top["headroom_v"] < 0:
            rejections.append(f"{corner.name}: headroom, the VGA output sits at {top['vout_v']:.2f} V and the "
                              f"stack needs {top['vds1_v'] + top['vdsat2_v']:.2f} V at the top code")
        if gain_top < top_min - margin_db:
            rejections.append(f"{corner.name}: gain_top, {gain_top:.1f} dB against at least {top_min:g} dB")
        if gain_bottom > bottom_max + margin_db:
            rejections.append(f"{corner.name}: gain_bottom, {gain_bottom:.1f} dB against at most {bottom_max:g} dB")
        if gain_bottom >= gain_top:
            rejections.append(f"{corner.name}: the gain does not rise from code 0 to code 7")
        if input_v >= bottom["overdrive1_v"]:
            rejections.append(f"{corner.name}: thd, the bottom code needs {input_v * 1e3:.0f} mV peak on M1's gate "
                              f"for the thd_swing row, which turns M1 off below its overdrive of "
                              f"{bottom['overdrive1_v'] * 1e3:.0f} mV")
        else:
            try:
                values["hd3_bottom_pct"] = hd3_percent(bottom, input_v)
            except ValueError as error:
                values["hd3_bottom_note"] = f"not estimated: with {input_v * 1e3:.0f} mV peak on M1's gate {error}"
    return figures, rejections


# M1's overdrive at tt, set in simulation, with the M1B diode of the first hand sizing; other replicas scale from it
REFERENCE_OVERDRIVE_V = 0.15
REFERENCE_M1B = {"m1b_units": 4, "m1b_finger_w_um": 2.83, "m1b_fingers": 1, "punit_w_um": 3}


def candidate_of_design(design):
    """The VGA half of a design point as a screen candidate, with currents from the bias cell's ratios.

    The reference reaches the pmos diode through the iref mirror, and each DAC unit and each M1B unit
    mirrors that diode by width. M1's overdrive scales with the square root of M1B's current over its
    width, from 0.15 V at the first hand sizing's M1B.
    """
    vga, bias = cells.point(design, "vga"), cells.point(design, "bias")
    diode_ua = bias["iref_ua"] * bias["nmirror_fingers"] / bias["nref_fingers"]
    per_um_ua = diode_ua / (bias["punit_w_um"] * bias["pref_units"])
    unit_ma = per_um_ua * bias["dac_unit_w_um"] * bias["replica_ratio"] / 1000

    def m1b_density(point):
        return point["m1b_units"] * point["punit_w_um"] / (point["m1b_finger_w_um"] * point["m1b_fingers"])

    overdrive = REFERENCE_OVERDRIVE_V * math.sqrt(m1b_density(bias) / m1b_density(REFERENCE_M1B))
    return VgaCandidate(current_top_ma=unit_ma * (bias["dac_base_units"] + 7),
                        current_bottom_ma=unit_ma * bias["dac_base_units"],
                        m1_w_um=vga["m1_finger_w_um"] * vga["m1_fingers"], m1_l_um=vga["m1_l_um"],
                        m2_w_um=vga["m2_finger_w_um"] * vga["m2_fingers"], m2_l_um=vga["m2_l_um"],
                        m1_overdrive_v=overdrive, load_squares=vga["load_l_um"] / vga["load_w_um"])
