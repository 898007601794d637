from pathlib import Path

from . import equations, ngspice, netlist
from . import cells


def run_bench(name, design, corner, folder, bench=None, cell=None, seed=None):
    """One bench on the main driver's schematic, or on the netlist given as cell."""
    folder = Path(folder)
    if cell is None:
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "main_driver.spice"
        cell.write_text(netlist.render_cell("main_driver", design))
    text = netlist.render_bench(name, design) if bench is None else bench
    return ngspice.run(ngspice.deck(name, corner, text, [cell], seed), folder / "run")


def main_driver_check(design, corner, folder):
    """Schematic gain of one side at 100 MHz against the hand calculation from its own operating point."""
    point = cells.point(design, "main_driver")
    values, _ = run_bench("main_driver_op", design, corner, folder)

    groups = point["groups_per_side"]
    side = {}
    for key in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol"):
        found = [number for name, numbers in values.items() if name.endswith(f"[{key}]") and "xm5p_" in name
                 for number in numbers]
        if len(found) != groups:
            raise ngspice.SimulationError(f"{len(found)} values of {key} for {groups} groups of M5P")
        side[key] = sum(found)
    cc = values.get("@c.xdut.xccp.c1[capacitance]")
    cn = values.get("@c.xdut.xcnp.c1[capacitance]")
    gain = values.get("gain")
    if not cc or not cn or not gain:
        raise ngspice.SimulationError("the coupling or neutralising capacitance or the gain was not printed")

    rload = netlist.HARNESS["rload_ohm"]
    ro = 1 / side["gds"]
    load = rload * ro / (rload + ro)
    cgate = equations.gate_capacitance_f(side["cgg"], side["cgsol"], side["cgdol"], side["gm"] * load, cn[0])
    hand = equations.open_drain_gain(cc[0], cgate, side["gm"], ro, rload)
    return {"id_ma": side["ids"] * 1e3, "gm_ms": side["gm"] * 1e3, "ro_ohm": ro, "cc_pf": cc[0] * 1e12,
            "cn_ff": cn[0] * 1e15, "cgg_ff": side["cgg"] * 1e15, "cgate_ff": cgate * 1e15, "hand_gain": hand,
            "sim_gain": gain[0]}
