import copy
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, spec, stage
from .design import DesignError, load_design

STAGE_CORNERS = ("tt", "slow_lowres")
STAGE_FIGURES = ("gain_db", "bw_ghz", "low_mhz")


def variants_of(path, entries, base, table, checks):
    """Each [[variant]] of a file as a copy of base with its changes to one table, checked as a design point."""
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{path}: no [[variant]] entries")
    variants = []
    for entry in entries:
        entry = dict(entry)
        name = entry.pop("name", None)
        if not isinstance(name, str) or not name:
            raise DesignError(f"{path}: a variant has no name")
        if name in (known for known, _ in variants):
            raise DesignError(f"{path}: variant {name} is named twice")
        point = copy.deepcopy(base)
        point[table] = point.get(table, {}) | entry
        try:
            for check in checks:
                check(point)
        except DesignError as error:
            raise DesignError(f"{path}: variant {name}: {error}") from None
        variants.append((name, point))
    return variants


def load_variants(path, design):
    """Named what-if changes to [main_driver], each checked as a whole design point."""
    path = Path(path)
    return variants_of(path, load_design(path).get("variant"), design, "main_driver",
                       [lambda point: cells.point(point, "main_driver")])


def offset_summary(samples):
    """3-sigma offset about the mean, as sign-off states it, and the spread of the current per side."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} samples are too few for a sigma")
    for sample in samples:
        for key in ("vos_mv", "idp_ma", "idn_ma"):
            value = sample.get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"sample without a finite {key}: {sample}")
    offsets = [sample["vos_mv"] for sample in samples]
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    currents = [sample[key] for sample in samples for key in ("idp_ma", "idn_ma")]
    return {"vos_3sigma_mv": max(abs(mean + 3 * sigma), abs(mean - 3 * sigma)),
            "id_low_ma": min(currents), "id_high_ma": max(currents),
            "id_sigma_ma": statistics.stdev(currents)}


def _stage(job):
    name, point, corner, folder = job
    values, _ = stage.run_bench("main_driver_ac", point, spec.corner(corner), folder / "ac")
    figures = {figure: values[figure][0] for figure in STAGE_FIGURES}
    values, _ = stage.run_bench("main_driver_offset", point, spec.corner(corner), folder / "dc")
    figures["id_ma"] = (values["idp_ma"][0] + values["idn_ma"][0]) / 2
    return figures


def _sample(job):
    point, seed, folder = job
    values, _ = stage.run_bench("main_driver_offset", point, spec.corner("tt"), folder, seed=seed)
    return {key: values[key][0] for key in ("vos_mv", "idp_ma", "idn_ma")}


def evaluate(variants, folder, samples=0, workers=1):
    """Stage figures of each variant on its schematic, and with samples its mismatch summary."""
    # folders by index, since ngspice's .include takes no spaces
    folder = Path(folder)
    jobs = [(name, point, corner, folder / f"variant_{index}" / corner)
            for index, (name, point) in enumerate(variants) for corner in STAGE_CORNERS]
    seeds = range(1, samples + 1)
    draws = [(point, seed, folder / f"variant_{index}" / f"seed_{seed}")
             for index, (_, point) in enumerate(variants) for seed in seeds]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        figures = list(pool.map(_stage, jobs))
        drawn = list(pool.map(_sample, draws))
    results = {}
    for (name, _, corner, _), values in zip(jobs, figures):
        results.setdefault(name, {})[corner] = values
    for index, (name, _) in enumerate(variants):
        if samples:
            results[name]["mismatch"] = offset_summary(drawn[index * samples:(index + 1) * samples])
    return results
