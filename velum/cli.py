import argparse
import dataclasses
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from . import area, batch, benchmark, bias_options, chain, design, equations, estimate, layout, margins, measure, netlist, ngspice, journal, optimise, options, report, search, spec, stage, worst
from .cells import CELLS
from .extracted import ExtractionError


def render(arguments):
    point = design.load_design(arguments.design)
    for path in netlist.write_cells(point, Path(arguments.build) / "netlist") + \
            netlist.write_benches(point, Path(arguments.build) / "benches"):
        print(f"wrote {path}")


# size's figures and the stretch rows of main_driver that judge them
SIZE_FIGURES = [
    ("drain current of M5P", "id_ma", "mA", ".2f", "driver_current_p"),
    ("gm of M5P", "gm_ms", "mS", ".1f", None),
    ("ro of M5P", "ro_ohm", "ohm", ".0f", None),
    ("coupling capacitor", "cc_pf", "pF", ".3f", None),
    ("neutralising capacitor", "cn_ff", "fF", ".0f", None),
    ("gate capacitance with Miller", "cgate_ff", "fF", ".0f", None),
    ("gain, hand calculation", "hand_db", "dB", ".2f", None),
    ("gain, ngspice", "sim_db", "dB", ".2f", "driver_gain"),
]


def main_driver_report(arguments):
    point = design.load_design(arguments.design)
    rows = spec.rows()
    result = stage.main_driver_check(point, spec.corner("tt"), Path(arguments.build) / "size" / "main_driver")
    result |= {"hand_db": equations.db(result["hand_gain"]), "sim_db": equations.db(result["sim_gain"])}
    print(f"Schematic of main_driver at tt, from {arguments.design}:")
    for label, key, unit, form, row in SIZE_FIGURES:
        if row is None:
            verdict = "no row"
        else:
            if row not in rows:
                raise spec.SpecError(f"no row named {row} in {spec.CONFIG}")
            status, words = spec.judge(rows[row], result[key])
            verdict = f"{status} {words}"
        print(f"  {label:30s} {format(result[key], form):>8s} {unit:4s} {verdict}")
    print("Sign-off judges these rows on the extracted netlist at every corner: "
          "signoff run signoff/linear_driver.toml")


def time_tran(arguments):
    """Times the stage transient on the schematic and on sign-off's extracted netlist, and one chain thd transient."""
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
    swing, seconds = chain.time_thd_transient(point, corner, Path(arguments.build) / "timing" / "thd")
    print(f"one thd transient of linear_driver at {corner.name}, code 0, on the schematic netlist: {seconds:.2f} s, "
          f"{swing:.3f} V pp out")


def estimate_wiring(arguments):
    point = design.load_design(arguments.design)
    found = estimate.estimate(point)
    compared = []
    for extraction in arguments.compare:
        cell = estimate.extracted_cell(extraction)
        compared.append((cell, extraction, estimate.compare(point, cell, extraction)))
    path = estimate.write_include(point, arguments.out, list(CELLS), source=arguments.design)
    print(f"wrote {path}")
    print(f"estimated wiring capacitance to vss from the floorplans, {arguments.design}")
    for cell in CELLS:
        print(f"  {cell}")
        for net, value in found[cell].items():
            print(f"    {net:10s} {value:7.2f} fF")
    for cell, extraction, table in compared:
        print(f"{cell}, estimate against {extraction}")
        print(f"  {'net':8s} {'estimate':>9s} {'extracted':>10s} {'ratio':>6s}")
        for net, (ours, theirs, ratio) in table.items():
            print(f"  {net:8s} {ours:6.2f} fF {theirs:7.2f} fF {ratio:6.3f}")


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


def chain_table(arguments):
    found = chain.table(arguments.runs)
    text = chain.rst(found, arguments.source)
    if arguments.output:
        Path(arguments.output).write_text(text)
        print(f"wrote {arguments.output}")
    else:
        print(text, end="")


def chain_check(arguments):
    point = design.load_design(arguments.design)
    # signoff extract writes each drawn cell into build/extracted
    cells = {cell: Path(arguments.build) / "extracted" / f"{cell}.spice" for cell in layout.DRAWN}
    for entry in arguments.extracted or []:
        cell, separator, path = entry.partition("=")
        if not separator or cell not in CELLS["linear_driver"].subcells:
            raise chain.ChainError(f"--extracted {entry}: give CELL=PATH for a cell of linear_driver")
        cells[cell] = path
    extracted = chain.read_extracted(point, cells)
    corners = [spec.corner(name) for name in arguments.corners]
    workers = min(arguments.workers, os.cpu_count() or 1)
    outcomes = chain.check(point, extracted, corners, Path(arguments.build) / "chain_check", workers)
    rows = chain.check_rows()
    picks, short = chain.judge_check(outcomes, rows)
    print(f"chain check of {arguments.design}: {', '.join(sorted(extracted))} extracted, the rest on its schematic "
          f"with the wiring estimate")
    print(chain.check_text(outcomes, rows, picks, short), end="")
    if arguments.rst:
        Path(arguments.rst).write_text(chain.check_rst(outcomes, rows, picks, arguments.source, arguments.columns))
        print(f"wrote {arguments.rst}")
    if short:
        raise chain.ChainError(f"the chain falls short on {', '.join(short)}")


def stage_gains(arguments):
    point = design.load_design(arguments.design)
    for name in arguments.corners:
        found = chain.stages(point, spec.corner(name), Path(arguments.build) / "stages" / name)
        print(f"{name}, schematic: gain at 100 MHz and its fall at 3 GHz, in dB")
        print(f"  {'stage':16s} {'code 0':>7s} {'fall':>6s} {'code 7':>7s} {'fall':>6s}")
        for stage in netlist.STAGES:
            (low, low_fall), (top, top_fall) = found[0][stage], found[7][stage]
            print(f"  {stage:16s} {low:7.2f} {low_fall:6.2f} {top:7.2f} {top_fall:6.2f}")


def stage_distortion(arguments):
    point = design.load_design(arguments.design)
    for name in arguments.corners:
        found = chain.thd_stages(point, spec.corner(name), Path(arguments.build) / "thd_stages" / name)
        for code in (0, 7):
            print(f"{name}, code {code}, schematic, {found[code]['drive_mvpp']:.1f} mV pp in at the sources")
            print(f"  {'node':10s} {'V pp':>6s} {'THD %':>6s} {'HD3 %':>7s} {'share %':>8s}")
            for node, _ in netlist.STAGE_NODES:
                figures = found[code][node]
                share = f"{figures['share_pct']:8.3f}" if "share_pct" in figures else f"{'':8s}"
                print(f"  {node:10s} {figures['vppd']:6.3f} {figures['thd_pct']:6.3f} {figures['hd3_pct']:7.3f} {share}")


def saturation_margins(arguments):
    point = design.load_design(arguments.design)
    for name in arguments.corners:
        found = margins.corner_margins(point, spec.corner(name), Path(arguments.build) / "margins" / name)
        nodes = found["nodes"]
        print(f"{name}, schematic: vds - vdsat at codes {' and '.join(str(code) for code in netlist.MARGIN_CODES)}, "
              f"least first, in V (vsd for pmos); vcas {nodes['vcas_0']:.3f} V and {nodes['vcas_7']:.3f} V")
        for line in margins.table_lines(found["entries"]):
            print(line)
        worst = margins.least(found["entries"])
        below = sum(entry["mark"] == "below zero" for entry in found["entries"])
        print(f"  least judged margin {worst['margin']:+.3f} V ({worst['device']}, code {worst['code']}), "
              f"{below} below zero")


def compare_bias(arguments):
    point = design.load_design(arguments.design)
    _, variants = bias_options.load_variants(arguments.variants, point)
    workers = min(arguments.workers, os.cpu_count() or 1)
    results = bias_options.evaluate(variants, Path(arguments.build) / "bias_options", workers)
    corner, code = bias_options.HEADROOM_CORNER, bias_options.HEADROOM_CODE
    gain_corners = bias_options.GAIN_CORNERS
    print(f"bias variants of {arguments.variants} on the schematic; margins in mV at {corner}, code {code}, "
          "supply the most over corners and codes")
    print(f"{'variant':30s} {'dac':>13s} {'cascode':>8s} {'dac, worst corner':>18s} {'supply':>17s} "
          + " ".join(f"{'step ' + name:>17s}" for name in gain_corners) + f" {'bias area':>10s}")
    for name, _ in variants:
        found = bias_options.summary(results[name])
        print(f"{name:30s} {found['dac_mv']:+6.0f} {found['dac_device']:6s} {found['cascode_mv']:+8.0f} "
              f"{found['worst_dac_mv']:+6.0f} {found['worst_dac_corner']:11s} "
              f"{found['supply_ma']:6.2f} mA {found['supply_corner']:5s} {found['supply_code']} "
              + " ".join(f"{found['steps_db'][name]:14.2f} dB" for name in gain_corners)
              + f" {found['bias_um2']:6.0f} um2")
    print("\ngain at 100 MHz by code in dB, and the least bandwidth over the codes")
    print(f"{'variant':30s} {'corner':13s} " + " ".join(f"{code:>6d}" for code in measure.CODES) + f" {'bw':>9s}")
    for name, _ in variants:
        for corner in gain_corners:
            figures = results[name]["ac"][corner]
            print(f"{name:30s} {corner:13s} " + " ".join(f"{gain:6.2f}" for gain in figures["gains_db"])
                  + f" {figures['bw_ghz']:5.2f} GHz")


def benchmark_batches(arguments):
    found = benchmark.run(arguments.search, arguments.count, arguments.seed, arguments.workers,
                          Path(arguments.build) / "benchmark")
    print(f"benchmark: {found['candidates']} candidates (seed {arguments.seed}) at {found['corners']} corners, "
          f"short ac and dc benches, {arguments.workers} workers")
    for label, key in (("once a point", "per_point_s"), ("in batches", "batch_s")):
        print(f"  {label:13s} {found[key]:8.1f} s  {found['evaluations'] / found[key]:6.2f} evaluations/s")
    print(f"  ratio of evaluation rates {found['ratio']:.2f}")
    print(f"  largest relative difference between the two sets of figures {found['difference']:.3g}")
    print(f"  runs that failed in batches {found['failed_runs']} of {found['runs']}, failed the same way once a point")
    if found["difference"] >= 1e-6:
        raise batch.BatchError(f"the figures differ by {found['difference']:.3g}, not below 1e-6")
    if arguments.memory:
        used = benchmark.memory(arguments.search, arguments.memory, arguments.seed, Path(arguments.build) / "benchmark")
        print(f"  one ngspice process over {used['candidates']} candidates of the dc bench at tt: resident "
              f"{used['first_kb']} kB after the first, {used['last_kb']} kB after the last "
              f"({used['failed']} failed)")


def progress_line(trials, settings):
    feasible = [trial for trial in trials if trial.feasible]
    best = min((optimise.objective(trial) for trial in feasible), default=None)
    best_text = f"{best:.0f} um2" if best is not None else "none yet"
    filled = round(30 * len(trials) / settings.budget)
    line = (f"[{'#' * filled}{'.' * (30 - filled)}] {len(trials)}/{settings.budget} evaluations, "
            f"{len(feasible)} feasible, best {best_text}")
    if sys.stderr.isatty():
        print(f"\r{line}", end="", file=sys.stderr, flush=True)
    else:
        print(line, file=sys.stderr, flush=True)


def size_search(arguments):
    space = search.load(arguments.search)
    settings = optimise.load_settings(arguments.search)
    if arguments.engine:
        settings = dataclasses.replace(settings, engine=arguments.engine)
    base = design.load_design(space.design)
    hand_um2 = area.design_area(base, settings.cell)[0]
    folder = Path(arguments.build) / "size"
    journal_path = Path(arguments.journal) if arguments.journal else folder / f"journal-{settings.engine}.jsonl"
    result = optimise.run(space, settings, folder / "runs", arguments.workers, journal_path, progress_line)
    if sys.stderr.isatty():
        print(file=sys.stderr)

    feasible = sum(1 for trial in result.trials if trial.feasible)
    print(f"size: {len(result.trials)} evaluations (budget {settings.budget}, seed {settings.seed}, {settings.engine}) "
          f"at {len(settings.corners)} corners, {feasible} feasible; journal {journal_path}")
    print(f"  hand sizing ({space.design}): {hand_um2:.0f} um2")
    chosen = result.best or result.least_violating
    if result.best:
        print(f"  best: {result.best.area_um2:.0f} um2, trial {result.best.number}; first feasible after "
              f"{result.first_feasible} evaluations, best after {result.best_found}")
    else:
        print(f"  no trial meets every row; the least violating, trial {chosen.number}, is infeasible: {chosen.reason}")
    for key, value in chosen.candidate.items():
        print(f"    {key} = {value}")
    for row in settings.rows:
        pick = chosen.picks.get(row["name"])
        if pick:
            code = f", code {pick.code}" if pick.code is not None else ""
            print(f"    {row['name']:16s} {pick.value:9.4g} {row.get('unit', ''):4s} at {pick.corner}{code}, "
                  f"margin {pick.margin:.3g} (guard {settings.guards[row['name']]:g})")
    # results beside the journal, and the report as a chapter of the manual when asked for
    label = arguments.label or f"velum-sizer size {arguments.search} on {source_revision()}"
    outputs = [(folder, "report.rst", "trials.csv", "search.png")]
    if arguments.report:
        outputs.append((Path(arguments.report), "sizing.rst", "search_trials.csv", "search.png"))
    for where, rst_name, csv_name, png_name in outputs:
        where.mkdir(parents=True, exist_ok=True)
        report.write_csv(result.trials, settings, where / csv_name)
        report.plot(where / csv_name, where / png_name, settings)
        report.write_rst(result, settings, arguments.search, label, where / rst_name, csv_name, png_name)
    (folder / "best.toml").write_text(report.best_point_toml(chosen.candidate, arguments.search))
    print(f"  wrote {folder / 'best.toml'}, {folder / 'trials.csv'}, {folder / 'search.png'} and {folder / 'report.rst'}"
          + (f", and the report into {arguments.report}" if arguments.report else ""))
    if not result.best:
        raise optimise.OptimiseError("the search ended with no feasible point")


def source_revision():
    """The commit of the working tree, marked when files differ from it, or 'an unversioned tree'."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unversioned tree"
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if status.stdout.strip() else "")


def adopt_point(arguments):
    try:
        table = tomllib.loads(Path(arguments.point).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise report.ReportError(f"{arguments.point}: {error}") from None
    candidate = {f"{name}.{key}": value for name, values in table.items() if isinstance(values, dict)
                 for key, value in values.items()}
    if not candidate:
        raise report.ReportError(f"{arguments.point}: no table of the design point")
    report.adopt(arguments.design, candidate)
    print(f"adopted {len(candidate)} values of {arguments.point} into {arguments.design}")


def list_cells(arguments):
    for name, cell in CELLS.items():
        if cell.layout or not arguments.drawn:
            print(name)


def build_parser():
    corners = [corner.name for corner in spec.corners(spec.load())]
    epilog = f"corners of the specification: {', '.join(corners)}"
    parser = argparse.ArgumentParser(prog="velum-sizer", epilog=epilog)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("render", help="write cell netlists and benches from a design point",
                                  epilog=epilog)
    command.add_argument("design", help="design point, a TOML file such as designs/linear_driver.toml")
    command.add_argument("build", nargs="?", default="build",
                         help="folder that receives netlist/ and benches/ (default: build)")
    command.set_defaults(run=render)

    command = commands.add_parser("cells", help="list the cells of the chain, one a line", epilog=epilog)
    command.add_argument("--drawn", action="store_true", help="only the cells that have a layout")
    command.set_defaults(run=list_cells)

    command = commands.add_parser("main-driver", help="report the hand-sized main driver at tt against its rows",
                                  epilog=epilog)
    command.add_argument("design", help="design point, a TOML file such as designs/linear_driver.toml")
    command.add_argument("--build", default="build", help="folder for the ngspice runs (default: build)")
    command.set_defaults(run=main_driver_report)

    command = commands.add_parser("time-tran", help="time one stage transient, schematic against extracted, and one thd transient of the chain",
                                  epilog=epilog)
    command.add_argument("design", help="design point, a TOML file such as designs/linear_driver.toml")
    command.add_argument("--extracted", default="build/signoff/linear_driver/netlists/main_driver.spice",
                         help="extracted netlist of main_driver that sign-off wrote (default: %(default)s)")
    command.add_argument("--corner", default="tt", choices=corners, help="corner to run at (default: tt)")
    command.add_argument("--build", default="build", help="folder for the ngspice runs (default: build)")
    command.set_defaults(run=time_tran)

    command = commands.add_parser("estimate", help="write the wiring include of every cell and print each net's "
                                  "estimated capacitance", epilog=epilog)
    command.add_argument("design", help="design point, a TOML file such as designs/linear_driver.toml")
    command.add_argument("--out", default="build/estimate/wiring.spice",
                         help="SPICE include to write (default: %(default)s)")
    command.add_argument("--compare", metavar="EXTRACTED", action="append", default=[],
                         help="extracted netlist of a drawn cell, such as build/extracted/vga.spice, to print beside "
                              "the estimate net by net, for the cell that its .subckt names; repeatable")
    command.set_defaults(run=estimate_wiring)

    command = commands.add_parser("options", help="compare what-if variants of the main driver on its schematic",
                                  epilog=epilog)
    command.add_argument("variants", help="TOML file of [[variant]] tables, each a name and changes to [main_driver]")
    command.add_argument("--design", default="designs/linear_driver.toml",
                         help="design point that the variants change (default: %(default)s)")
    command.add_argument("--samples", type=int, default=0,
                         help="mismatch samples at tt, seeds 1 to N (default: 0, none)")
    command.add_argument("--workers", type=int, default=1,
                         help="ngspice runs at once, at most the core count (default: 1)")
    command.add_argument("--build", default="build", help="folder for the ngspice runs (default: build)")
    command.set_defaults(run=compare_options)

    command = commands.add_parser("chain-table", help="tabulate the chain's ac and dc runs that sign-off left",
                                  epilog=epilog)
    command.add_argument("--runs", default="build/signoff/linear_driver/spec",
                         help="sign-off's spec folder, holding ac/CORNER and dc/CORNER (default: %(default)s)")
    command.add_argument("--source", required=True, help="the run that made the folder, named in the table")
    command.add_argument("--output", help="file to write (default: standard output)")
    command.set_defaults(run=chain_table)

    command = commands.add_parser("chain-check", help="run the ac, dc and thd benches on the schematic and on the chain "
                                  "assembled from the extracted cells and the wiring estimate", epilog=epilog)
    command.add_argument("design", help="design point, a TOML file such as designs/linear_driver.toml")
    command.add_argument("--extracted", action="append", metavar="CELL=PATH",
                         help="extracted netlist of a cell in place of BUILD/extracted/CELL.spice (repeatable)")
    command.add_argument("--corners", nargs="+", default=corners, choices=corners,
                         help="corners to run at (default: all of the specification)")
    command.add_argument("--workers", type=int, default=1, help="ngspice runs at once (default: 1)")
    command.add_argument("--build", default="build", help="folder of extracted/ and of the runs (default: build)")
    command.add_argument("--rst", help="also write the tables as reStructuredText into this file")
    command.add_argument("--source", default="velum-sizer chain-check", help="the run named in the written tables")
    command.add_argument("--columns", nargs="+", choices=("schematic", "estimated", "assembled"),
                         help="netlists whose figures the written tables hold (default: all three)")
    command.set_defaults(run=chain_check)

    for name, words, run in (("stages", "gain of each stage of the chain's schematic at codes 0 and 7", stage_gains),
                             ("thd-stages", "distortion at each stage of the chain's schematic, codes 0 and 7",
                              stage_distortion),
                             ("margins", "saturation margin of every bias, VGA and sink device of the chain's "
                                         "schematic at codes 0 and 7", saturation_margins)):
        command = commands.add_parser(name, help=words, epilog=epilog)
        command.add_argument("design", help="design point, a TOML file such as designs/linear_driver.toml")
        command.add_argument("--corners", nargs="+", default=["tt"], choices=corners,
                             help="corners to run at (default: tt)")
        command.add_argument("--build", default="build", help="folder for the ngspice runs (default: build)")
        command.set_defaults(run=run)

    command = commands.add_parser("bias-options", help="compare what-if variants of the bias cell by saturation "
                                                       "margin, supply current, gain step and area", epilog=epilog)
    command.add_argument("variants", help="TOML file of [base] tables and [[variant]] tables, each a name and "
                                          "changes to [bias]")
    command.add_argument("--design", default="designs/linear_driver.toml",
                         help="design point that [base] and the variants change (default: %(default)s)")
    command.add_argument("--workers", type=int, default=1,
                         help="ngspice runs at once, at most the core count (default: 1)")
    command.add_argument("--build", default="build", help="folder for the ngspice runs (default: build)")
    command.set_defaults(run=compare_bias)

    command = commands.add_parser("benchmark", help="time the batch runner against one process a point",
                                  epilog=epilog)
    command.add_argument("--search", default="designs/linear_driver.search.toml",
                         help="search file whose space the candidates are drawn from")
    command.add_argument("--count", type=int, default=40, help="candidates drawn (default: 40)")
    command.add_argument("--seed", type=int, default=1, help="seed of the draw (default: 1)")
    command.add_argument("--workers", type=int, default=1,
                         help="ngspice processes at once, at most the cores this process may use (default: 1)")
    command.add_argument("--memory", type=int, default=0,
                         help="also run this many candidates in one process and print its resident size (default: 0)")
    command.add_argument("--build", default="build", help="folder for the ngspice runs (default: build)")
    command.set_defaults(run=benchmark_batches)

    command = commands.add_parser("size", help="search the smallest area that meets every row of the search file",
                                  epilog=epilog)
    command.add_argument("search", nargs="?", default="designs/linear_driver.search.toml",
                         help="search file with its [optimiser] table (default: designs/linear_driver.search.toml)")
    command.add_argument("--engine", choices=optimise.ENGINES, help="engine in place of the search file's own")
    command.add_argument("--journal", help="journal of trials, read first and appended to "
                                           "(default: BUILD/size/journal-ENGINE.jsonl)")
    command.add_argument("--workers", type=int, default=1,
                         help="ngspice processes at once, at most the cores this process may use (default: 1)")
    command.add_argument("--build", default="build", help="folder for the ngspice runs and the results (default: build)")
    command.add_argument("--report", help="also write the report, its CSV and its plot into this folder, "
                                          "as sizing.rst, search_trials.csv and search.png (for example doc)")
    command.add_argument("--label", help="the run named in the report (default: the command and the commit)")
    command.set_defaults(run=size_search)

    command = commands.add_parser("adopt", help="copy a point of the search into the design point", epilog=epilog)
    command.add_argument("point", help="TOML of the point by table, such as build/size/best.toml")
    command.add_argument("--design", default="designs/linear_driver.toml",
                         help="design point to change (default: designs/linear_driver.toml)")
    command.set_defaults(run=adopt_point)
    return parser


def main(argv=None):
    try:
        parser = build_parser()
    except spec.SpecError as error:
        print(f"velum-sizer: {error}", file=sys.stderr)
        return 1
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design.DesignError, spec.SpecError, ngspice.SimulationError, chain.ChainError,
            measure.MeasureError, batch.BatchError, search.SearchError, optimise.OptimiseError, area.AreaError,
            worst.WorstError, report.ReportError, journal.JournalError, estimate.EstimateError, margins.MarginError,
            ExtractionError) as error:
        print(f"velum-sizer: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"velum-sizer: {error.filename or ''}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
