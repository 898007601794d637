import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from velum import ngspice, spec  # noqa: E402

TABLE = ROOT / "velum" / "data" / "devices.toml"
COMMAND = ".venv/bin/python scripts/device_table.py"

WIDTH_UM = 10
LENGTHS_UM = (0.13, 0.5)
VDS_V = 0.6
DEVICES = {"sg13_lv_nmos": ("n", 1), "sg13_lv_pmos": ("p", -1)}
REFERENCE_OVERDRIVE_V = 0.15
BETA_OVERDRIVES_V = (0.2, 0.3)
SIZING_OVERDRIVES_V = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5)
SIZING_DEVICE = ("sg13_lv_nmos", 0.13)
PROBES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "cjd")

RESISTORS = ("rsil", "rppd")
RESISTOR_W_UM = 1
RESISTOR_LENGTHS_UM = (20, 10)
TEST_CURRENT_A = 10e-6
CMIM_SIDES_UM = (20, 40)
AC_HZ = 1e6

# five passes settle the threshold to well under a microvolt, which measure() checks
THRESHOLD_PASSES = 5

METHOD = {
    "bias": f"W = {WIDTH_UM} um drawn, ng = 1, |vds| = {VDS_V} V, vbs = 0",
    "vth_v": f"the model's vth operating-point value, magnitude, at |vgs| = vth + {REFERENCE_OVERDRIVE_V} V",
    "beta_a_per_v2": "2 (L / W) (delta sqrt(Id) / delta vgs)^2 between overdrives "
                     f"{BETA_OVERDRIVES_V[0]} and {BETA_OVERDRIVES_V[1]} V, drawn W and L",
    "gds_per_a": f"gds / Id at an overdrive of {REFERENCE_OVERDRIVE_V} V",
    "capacitance": f"cgg, cgsol, cgdol and cjd (drain junction) per um of drawn width at an overdrive of "
                   f"{REFERENCE_OVERDRIVE_V} V",
    "sizing": "gm / Id and Id per um of drawn width of sg13_lv_nmos at L = 0.13 um",
    "sheet_ohm": f"R w / l of a straight resistor, w = {RESISTOR_W_UM} um, l = {RESISTOR_LENGTHS_UM[0]} um, "
                 f"{TEST_CURRENT_A * 1e6:g} uA, with both heads included",
    "head_ohm": f"both heads together at w = {RESISTOR_W_UM} um, extrapolated to zero length from "
                f"l = {RESISTOR_LENGTHS_UM[0]} and {RESISTOR_LENGTHS_UM[1]} um",
    "cmim": f"area and perimeter terms from {CMIM_SIDES_UM[0]} and {CMIM_SIDES_UM[1]} um squares, "
            f"1 V ac at {AC_HZ / 1e6:g} MHz",
}


def tag(device, length_um):
    return f"{DEVICES[device][0]}{round(length_um * 100):03d}"


def overdrive_tag(overdrive_v):
    return f"{round(overdrive_v * 1000):03d}"


def instance(device, length_um):
    return f"@n.x{tag(device, length_um)}.n{device}"


def transistors():
    return [(device, length) for device in DEVICES for length in LENGTHS_UM]


def bench(corner):
    lines = [f"device constants at {corner.name}"]

    # transistors
    for device, length in transistors():
        name, sign = tag(device, length), DEVICES[device][1]
        lines += [f"vd_{name} d_{name} 0 {sign * VDS_V:g}",
                  f"vg_{name} g_{name} 0 {sign * 0.4:g}",
                  f"x{name} d_{name} g_{name} 0 0 {device} w={WIDTH_UM}u l={length:g}u ng=1"]

    # resistors, bodies tied to ground
    for resistor in RESISTORS:
        for length in RESISTOR_LENGTHS_UM:
            name = f"{resistor}_{length}"
            lines += [f"i_{name} 0 {name} {TEST_CURRENT_A:g}",
                      f"x_{name} {name} 0 0 {resistor} w={RESISTOR_W_UM}u l={length}u"]

    # capacitors
    for side in CMIM_SIDES_UM:
        lines += [f"v_cmim_{side} cmim_{side} 0 dc 0 ac 1", f"x_cmim_{side} cmim_{side} 0 cap_cmim w={side}u l={side}u"]

    lines.append(".control")
    for device, length in transistors():
        lines.append(f"let vt_{tag(device, length)} = 0.4")

    def set_gates(overdrive):
        for device, length in transistors():
            name, sign = tag(device, length), DEVICES[device][1]
            lines.extend([f"let vgs = {sign} * (vt_{name} + {overdrive:g})", f"alter vg_{name} dc = $&vgs"])

    # threshold at the reference overdrive, found by repeated operating points
    lines.append(f"repeat {THRESHOLD_PASSES}")
    set_gates(REFERENCE_OVERDRIVE_V)
    lines.append("op")
    for device, length in transistors():
        lines.append(f"let vt_{tag(device, length)} = {instance(device, length)}[vth]")
    lines.append("end")

    reference = overdrive_tag(REFERENCE_OVERDRIVE_V)
    for device, length in transistors():
        name, probe = tag(device, length), instance(device, length)
        lines += [f"let {name}_vth = vt_{name}", f"let {name}_vgs = abs({probe}[vgs])"]
        lines += [f"let {name}_{key}_{reference} = abs({probe}[{key}])" for key in PROBES]
        lines.append(f"print {name}_vth {name}_vgs " + " ".join(f"{name}_{key}_{reference}" for key in PROBES))

    for resistor in RESISTORS:
        for length in RESISTOR_LENGTHS_UM:
            name = f"{resistor}_{length}"
            lines += [f"let {name}_ohm = v({name}) / {TEST_CURRENT_A:g}", f"print {name}_ohm"]

    # other overdrives around the same threshold
    for overdrive in sorted(set(SIZING_OVERDRIVES_V + BETA_OVERDRIVES_V) - {REFERENCE_OVERDRIVE_V}):
        set_gates(overdrive)
        lines.append("op")
        for device, length in transistors():
            name, probe = tag(device, length), instance(device, length)
            suffix = f"{name}_{{}}_{overdrive_tag(overdrive)}"
            current, transconductance = suffix.format("ids"), suffix.format("gm")
            lines += [f"let {current} = abs({probe}[ids])", f"let {transconductance} = abs({probe}[gm])",
                      f"print {current} {transconductance}"]

    lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
    for side in CMIM_SIDES_UM:
        lines += [f"let cmim_{side}_f = imag(-i(v_cmim_{side})) / (2 * pi * {AC_HZ:g})", f"print cmim_{side}_f"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure(values, name):
    numbers = values.get(name)
    if not numbers:
        raise ngspice.SimulationError(f"{name} was not printed")
    return numbers[0]


def measure(corner, folder):
    """Every constant of one corner from one deck run in the given folder."""
    values, _ = ngspice.run(ngspice.deck(f"device constants at {corner.name}", corner, bench(corner)), folder)
    found = {"corner": {"name": corner.name, "process": corner.process, "res": corner.res, "cap": corner.cap,
                        "temp": corner.temp},
             "mos": [], "sizing": [], "resistor": [], "cmim": []}
    reference = overdrive_tag(REFERENCE_OVERDRIVE_V)

    for device, length in transistors():
        name = tag(device, length)

        def get(key, overdrive=reference):
            return figure(values, f"{name}_{key}_{overdrive}")

        vth = figure(values, f"{name}_vth")
        miss = figure(values, f"{name}_vgs") - vth - REFERENCE_OVERDRIVE_V
        if abs(miss) > 1e-4:
            raise ngspice.SimulationError(f"{name}: threshold not settled, overdrive off by {miss * 1e3:.3f} mV")
        low, high = (math.sqrt(get("ids", overdrive_tag(overdrive))) for overdrive in BETA_OVERDRIVES_V)
        beta = 2 * length / WIDTH_UM * ((high - low) / (BETA_OVERDRIVES_V[1] - BETA_OVERDRIVES_V[0])) ** 2
        found["mos"].append({
            "device": device, "l_um": length, "vth_v": vth, "beta_a_per_v2": beta,
            "gds_per_a": get("gds") / get("ids"),
            "cgg_f_per_um": get("cgg") / WIDTH_UM, "cgsol_f_per_um": get("cgsol") / WIDTH_UM,
            "cgdol_f_per_um": get("cgdol") / WIDTH_UM, "cjd_f_per_um": get("cjd") / WIDTH_UM})

        if (device, length) == SIZING_DEVICE:
            for overdrive in SIZING_OVERDRIVES_V:
                label = overdrive_tag(overdrive)
                current = get("ids", label)
                found["sizing"].append({"overdrive_v": overdrive, "gm_over_id_per_v": get("gm", label) / current,
                                        "id_a_per_um": current / WIDTH_UM})

    # straight line through the two lengths
    for resistor in RESISTORS:
        long, short = (figure(values, f"{resistor}_{length}_ohm") for length in RESISTOR_LENGTHS_UM)
        slope = (long - short) / (RESISTOR_LENGTHS_UM[0] - RESISTOR_LENGTHS_UM[1])
        found["resistor"].append({"resistor": resistor, "sheet_ohm": long * RESISTOR_W_UM / RESISTOR_LENGTHS_UM[0],
                                  "head_ohm": long - slope * RESISTOR_LENGTHS_UM[0]})

    # C = area term * side^2 + perimeter term * 4 side
    small, large = CMIM_SIDES_UM
    c_small, c_large = (figure(values, f"cmim_{side}_f") for side in CMIM_SIDES_UM)
    perimeter = (c_large - c_small * (large / small) ** 2) / (4 * large - 4 * small * (large / small) ** 2)
    area = (c_small - 4 * small * perimeter) / small ** 2
    found["cmim"].append({"area_f_per_um2": area, "perimeter_f_per_um": perimeter})
    return found


def number(value):
    if isinstance(value, str):
        return json.dumps(value)
    return repr(float(f"{value:.6g}"))


def render(measured):
    lines = [f"# generated by scripts/device_table.py with: {COMMAND}", "", f'kit = "{ngspice.KIT}"', "", "[method]"]
    lines += [f"{key} = {number(text)}" for key, text in METHOD.items()]
    for kind in ("corner", "mos", "sizing", "resistor", "cmim"):
        for corner in measured:
            rows = corner[kind] if kind != "corner" else [corner[kind]]
            for row in rows:
                lines += ["", f"[[{kind}]]"]
                if kind != "corner":
                    lines.append(f'corner = "{corner["corner"]["name"]}"')
                lines += [f"{key} = {number(value)}" for key, value in row.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=f"writes {TABLE.relative_to(ROOT)} from ngspice runs at every "
                                                 "corner of the specification")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "device_table",
                        help="folder for the run folders, one per corner")
    arguments = parser.parse_args()

    measured = []
    for corner in spec.corners(spec.load()):
        measured.append(measure(corner, arguments.runs / corner.name))
        print(f"{corner.name}: measured")
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(render(measured))
    print(f"wrote {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
