import argparse
import sys
from pathlib import Path

import os

from . import design, equations, netlist, ngspice, options, spec, stage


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
        values, seconds = stage.run_bench("main_driver_tran", point, corner, Path(arguments.build) / "timing" / label,
                                          cell=cell)
        print(f"main_driver_tran at {corner.name} on the {label} netlist: {seconds:.2f} s, "
              f"swing {values['swing_vppd'][0]:.3f} V pp")


def compare_options(arguments):
    point = design.load_design(arguments.design)
    variants = options.load_variants(arguments.variants, point)
    workers = min(arguments.workers, os.cpu_count() or 1)
    results = options.evaluate(variants, Path(arguments.build) / "options", arguments.samples, workers)
    print("schematic figures at tt and slow_lowres")
    print("variant                     current tt   gain tt  slow_lowres     bw tt  slow_lowres  low cutoff tt")
    for name, _ in variants:
        tt, slow = results[name]["tt"], results[name]["slow_lowres"]
        print(f"{name:28s} {tt['id_ma']:6.2f} mA {tt['gain_db']:6.2f} dB {slow['gain_db']:7.2f} dB "
              f"{tt['bw_ghz']:6.2f} GHz {slow['bw_ghz']:6.2f} GHz {tt['low_mhz']:9.2f} MHz")
    if arguments.samples:
        print(f"\nmismatch at tt, seeds 1 to {arguments.samples}, schematic")
        print("variant                      offset 3 sigma  current per side      sigma")
        for name, _ in variants:
            drawn = results[name]["mismatch"]
            print(f"{name:28s} {drawn['vos_3sigma_mv']:8.2f} mV   {drawn['id_low_ma']:.3f} to {drawn['id_high_ma']:.3f} mA"
                  f"  {drawn['id_sigma_ma']:.3f} mA")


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
    command = commands.add_parser("options", help="compare what-if variants of the main driver on its schematic")
    command.add_argument("variants", help="TOML file of [[variant]] tables, each a name and changes to [main_driver]")
    command.add_argument("--design", default="designs/linear_driver.toml")
    command.add_argument("--samples", type=int, default=0, help="mismatch samples at tt, seeds 1 to N")
    command.add_argument("--workers", type=int, default=1, help="ngspice runs at once, at most the core count")
    command.add_argument("--build", default="build")
    command.set_defaults(run=compare_options)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, spec.SpecError, ngspice.SimulationError) as error:
        print(f"velum-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
