import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import batch, cells, design, netlist, ngspice, search, spec

BENCHES = ("ac", "dc")


def per_point(bench, corner, point, folder):
    """One candidate at one corner in a process of its own, on the plain netlist with the models loaded anew."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    name = cells.bench_cell(bench)
    cell = folder / f"{name}.spice"
    cell.write_text(netlist.render_cell(name, point))
    deck = folder / "run.sp"
    deck.write_text(ngspice.deck(bench, corner, netlist.render_bench(bench, point, short=True), [cell]))
    output = batch.run_process(deck, folder, timeout=600)
    (folder / "run.out").write_text(output)
    return batch.judge_output(bench, output, folder)


def relative_difference(first, second):
    """Largest relative difference between two candidates' figures, infinite where only one failed."""
    if bool(first.failed) != bool(second.failed):
        return math.inf
    if first.failed:
        return 0.0
    if set(first.figures) != set(second.figures):
        return math.inf
    largest = 0.0
    for name, values in first.figures.items():
        others = second.figures[name]
        if len(values) != len(others):
            return math.inf
        for value, other in zip(values, others):
            largest = max(largest, abs(value - other) / max(abs(value), abs(other), 1e-30))
    return largest


def run(search_path, count, seed, workers, folder, corners=None):
    """Draws count candidates and runs the short ac and dc benches on each at every corner, once a point and
    once in batches; returns the wall times and the figure differences."""
    space = search.load(search_path)
    base = design.load_design(space.design)
    candidates = search.draw(space, count, seed)
    points = [search.apply(base, candidate) for candidate in candidates]
    corners = corners or spec.corners(spec.load())
    folder = Path(folder)
    if not 1 <= workers <= batch.usable_cores():
        raise batch.BatchError(f"{workers} workers asked for, this process may use {batch.usable_cores()} cores")

    tasks = [(bench, corner, index) for bench in BENCHES for corner in corners for index in range(count)]
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {task: pool.submit(per_point, task[0], task[1], points[task[2]],
                                     folder / "per_point" / task[0] / task[1].name / f"c{task[2]}")
                   for task in tasks}
        single = {task: future.result() for task, future in futures.items()}
    per_point_s = time.monotonic() - start

    start = time.monotonic()
    batched = {bench: batch.run(bench, corners, base, space.keys, candidates, folder / "batch", workers, short=True)
               for bench in BENCHES}
    batch_s = time.monotonic() - start

    differences = [relative_difference(single[(bench, corner, index)], batched[bench][corner.name][index])
                   for bench, corner, index in tasks]
    failed = sum(1 for bench, corner, index in tasks if batched[bench][corner.name][index].failed)
    return {"candidates": count, "corners": len(corners), "evaluations": count * len(corners),
            "per_point_s": per_point_s, "batch_s": batch_s, "ratio": per_point_s / batch_s,
            "difference": max(differences), "failed_runs": failed, "runs": len(tasks)}


def memory(search_path, count, seed, folder, corner_name="tt"):
    """Resident size of one ngspice process after the first and the last of count candidates of the dc bench."""
    space = search.load(search_path)
    base = design.load_design(space.design)
    candidates = search.draw(space, count, seed)
    sizes, processes = {}, set()

    def watch(line, pid):
        processes.add(pid)
        if line.strip() in (f"{batch.END} = 0", f"{batch.END} = {count - 1}"):
            sizes[int(line.split("=")[1])] = batch.resident_kb(pid)

    outcomes = batch.run_corner("dc", spec.corner(corner_name), base, space.keys, candidates,
                                Path(folder) / "memory", on_line=watch)
    if len(processes) != 1 or len(sizes) != 2:
        raise batch.BatchError("ngspice stopped partway and a second process took over, so no one process was measured")
    return {"candidates": count, "first_kb": sizes[0], "last_kb": sizes[count - 1],
            "failed": sum(1 for outcome in outcomes if outcome.failed)}
