import argparse
import sys
from pathlib import Path

from . import design, equations, netlist, ngspice, spec, stage


def render(arguments):
    point = design.load_design(arguments.design)
    for path in netlist.write_cells(point, Path(arguments.build) / "netlist") + \
            netlist.write_benches(point, Path(arguments.build) / "benches"):
        print(f"wrote {path}")


def size(arguments):
    point = design.load_design(arguments.design)
    result = stage.main_driver_check(point, spec.corner("tt"), Path(arguments.build) / "size" / "main_driver")
    print("The search is not built yet, so this reports the hand-sized main driver at tt.")
    print(f"  drain current per side  {result['id_ma']:.2f} mA")
    print(f"  gm per side             {result['gm_ms']:.1f} mS")
    print(f"  ro per side             {result['ro_ohm']:.0f} ohm")
    print(f"  coupling capacitor      {result['cc_pf']:.3f} pF")
    print(f"  gate capacitance        {result['cgate_ff']:.0f} fF (Miller included)")
    print(f"  gain, hand calculation  {equations.db(result['hand_gain']):.2f} dB")
    print(f"  gain, ngspice           {equations.db(result['sim_gain']):.2f} dB")


def time_tran(arguments):
    """Times the stage transient on the schematic and on sign-off's extracted netlist."""
    extracted = Path(arguments.extracted)
    if not extracted.is_file():
        raise ngspice.SimulationError(f"{extracted} does not exist; run signoff first")
    point = design.load_design(arguments.design)
    corner = spec.corner(arguments.corner)
    for label, cell in (("schematic", None), ("extracted", extracted)):
        values, seconds = stage.run_bench("driver_tran", point, corner, Path(arguments.build) / "timing" / label,
                                          cell=cell)
        print(f"driver_tran at {corner.name} on the {label} netlist: {seconds:.2f} s, "
              f"swing {values['swing_vppd'][0]:.3f} V pp")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="velum-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("render", help="write cell netlists and benches from a design point")
    command.add_argument("design")
    command.add_argument("build", nargs="?", default="build")
    command.set_defaults(run=render)
    command = commands.add_parser("size", help="size the chain (for now, report the hand-sized main driver)")
    command.add_argument("design")
    command.add_argument("--build", default="build")
    command.set_defaults(run=size)
    command = commands.add_parser("time-tran", help="time one stage transient, schematic against extracted")
    command.add_argument("design")
    command.add_argument("--extracted", default="build/signoff/linear_driver/netlists/main_driver.spice")
    command.add_argument("--corner", default="tt")
    command.add_argument("--build", default="build")
    command.set_defaults(run=time_tran)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, spec.SpecError, ngspice.SimulationError) as error:
        print(f"velum-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
