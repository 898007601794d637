import copy
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import area, chain, margins, measure, netlist, ngspice, options, spec
from .cells import check_design
from .design import DesignError, load_design

DAC = ("mpbase", "mpdac0", "mpdac1", "mpdac2")
CASCODE = ("m2",)
# corner and code at which the DAC and the cascode must stay saturated
HEADROOM_CORNER, HEADROOM_CODE = "slow", 7
GAIN_CORNERS = ("slow_lowres", "fast_highres")


def load_variants(path, design):
    """The base point ([base] tables over the design point) and each [[variant]], a set of changes to [bias]."""
    path = Path(path)
    table = load_design(path)
    base = copy.deepcopy(design)
    changes = table.get("base", {})
    if not isinstance(changes, dict):
        raise DesignError(f"{path}: [base] is not a table of design tables")
    for name, values in changes.items():
        if name not in base or not isinstance(values, dict):
            raise DesignError(f"{path}: [base.{name}] is not a table of the design point")
        base[name] = base[name] | values
    variants = options.variants_of(path, table.get("variant"), base, "bias", [check_design])
    return base, variants


def _run(folder, design, corner, bench):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "linear_driver.spice"
    cell.write_text(netlist.render_cell("linear_driver", design))
    text = netlist.render_bench(bench, design)
    values, _ = ngspice.run(ngspice.deck(bench, spec.corner(corner), text, [cell]), folder / "run", repeated=True,
                            files_only=bench == "ac")
    return values


def _job(job):
    kind, design, corner, folder = job
    if kind == "margins":
        return margins.corner_margins(design, spec.corner(corner), folder)["entries"]
    if kind == "dc":
        supply = _run(folder, design, corner, "dc").get("idd_ma", [])
        if len(supply) != len(measure.CODES):
            raise chain.ChainError(f"{folder}: {len(supply)} values of idd_ma for {len(measure.CODES)} gain codes")
        return supply
    _run(folder, design, corner, "ac")
    sweeps = {code: measure.read_sweep(measure.sweep_file(Path(folder) / "run", code)) for code in measure.CODES}
    return {"gains_db": [measure.gain_at_db(*sweeps[code], measure.REFERENCE_HZ) for code in measure.CODES],
            "bw_ghz": min(measure.bandwidth_hz(*sweeps[code]) for code in measure.CODES) / 1e9}


def evaluate(variants, folder, workers=1):
    """Margins and supply current at every corner, and the ac gain at the gain corners, of each variant."""
    corners = [corner.name for corner in spec.corners(spec.load())]
    missing = [name for name in (HEADROOM_CORNER, *GAIN_CORNERS) if name not in corners]
    if missing:
        raise spec.SpecError(f"the specification has no corner {missing[0]}")
    # folders by index, since ngspice's .include takes no spaces
    jobs = [(name, kind, point, corner, Path(folder) / f"variant_{index}" / kind / corner)
            for index, (name, point) in enumerate(variants)
            for kind, names in (("margins", corners), ("dc", corners), ("ac", GAIN_CORNERS)) for corner in names]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        found = list(pool.map(_job, [job[1:] for job in jobs]))
    results = {name: {"margins": {}, "dc": {}, "ac": {}} for name, _ in variants}
    for (name, kind, _, corner, _), values in zip(jobs, found):
        results[name][kind][corner] = values
    for name, point in variants:
        results[name]["bias_um2"] = area.design_area(point, "bias")[0]
    return results


def summary(found):
    """The figures that judge one variant."""
    missing = [f"{kind} at {corner}" for kind, corners in (("margins", (HEADROOM_CORNER,)), ("ac", GAIN_CORNERS))
               for corner in corners if corner not in found[kind]]
    if missing or not found["dc"]:
        raise margins.MarginError(f"no {missing[0] if missing else 'supply current'} for the variant")
    top = {corner: [entry for entry in entries if entry["code"] == HEADROOM_CODE]
           for corner, entries in found["margins"].items()}
    dac = margins.least(top[HEADROOM_CORNER], DAC)
    cascode = margins.least(top[HEADROOM_CORNER], CASCODE)
    worst_dac = min(((corner, margins.least(entries, DAC)) for corner, entries in top.items()),
                    key=lambda pair: pair[1]["margin"])
    supply = max(((corner, code, value) for corner, values in found["dc"].items()
                  for code, value in enumerate(values)), key=lambda pick: pick[2])
    steps = {corner: min(high - low for low, high in zip(values["gains_db"], values["gains_db"][1:]))
             for corner, values in found["ac"].items()}
    return {"dac_mv": 1000 * dac["margin"], "dac_device": dac["device"], "cascode_mv": 1000 * cascode["margin"],
            "worst_dac_mv": 1000 * worst_dac[1]["margin"], "worst_dac_corner": worst_dac[0],
            "supply_ma": supply[2], "supply_corner": supply[0], "supply_code": supply[1],
            "steps_db": steps, "bias_um2": found["bias_um2"]}
