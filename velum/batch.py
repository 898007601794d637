import math
import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, estimate, measure, netlist, ngspice

BEGIN = "velum_candidate"
END = "velum_candidate_end"

# figures each bench prints for one candidate, with the count of each (one a gain code)
PRINTED = {"ac": {}, "dc": {"idd_ma": 8}, "thd": {"drive_mvpp": 8, "tries": 8},
           "main_driver_ac": dict.fromkeys(netlist.STAGE_BENCHES["main_driver_ac"], 1),
           "main_driver_dc": dict.fromkeys(netlist.STAGE_BENCHES["main_driver_dc"], 1)}
# benches whose figures come from the files that the deck writes
POST = {"ac": lambda folder: measure.ac_figures({code: measure.read_sweep(measure.sweep_file(folder, code))
                                                 for code in measure.CODES}),
        "thd": lambda folder: measure.thd_figures({code: measure.read_waveform(measure.waveform_file(folder, code))
                                                   for code in measure.CODES})}


class BatchError(RuntimeError):
    pass


@dataclass
class Outcome:
    """Figures of one candidate at one corner, each name with its values in print order, or why it failed."""
    figures: dict = field(default_factory=dict)
    failed: str = ""


def control_body(bench_text):
    """The lines of a bench between .control and .endc, and the netlist lines ahead of them."""
    lines = bench_text.splitlines()
    try:
        start, end = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise BatchError("the bench has no .control section") from None
    return lines[:start], lines[start + 1:end]


def candidate_block(index, candidate, keys, body):
    """One candidate's lines: its sizes, the bench's own lines writing into its own folder, then a clean slate."""
    lines = [f"echo \"{BEGIN} = {index}\""]
    lines += [f"alterparam {netlist.parameter_name(key)} = {candidate[key]!r}" for key in keys]
    lines.append("reset")
    for line in body:
        if line.startswith("wrdata "):
            line = f"wrdata c{index}/{line.split(maxsplit=1)[1]}"
        lines.append(line)

    # a failed analysis must find no vector of this candidate to print in place of its own
    lines += ["destroy all", f"echo \"{END} = {index}\""]
    return lines


def batch_deck(bench, corner, design, keys, candidates, first, cell, short=False, includes=()):
    """A deck that runs the bench on candidates[first:] one after another, with the models loaded once."""
    head, body = control_body(netlist.render_bench(bench, design, keys, short))
    lines = [f"{bench} batch", ngspice.header(corner).rstrip("\n"), netlist.parameter_lines(design, keys).rstrip("\n"),
             *(f".include {Path(path).resolve()}" for path in (*includes, cell)), *head[1:], ".control"]
    for index in range(first, len(candidates)):
        lines += candidate_block(index, candidates[index], keys, body)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def split_blocks(output):
    """Each candidate's lines by index, and the index of a candidate begun but never ended."""
    blocks, current, open_index = {}, None, None
    for line in output.splitlines():
        stripped = line.strip()
        if stripped.startswith(f"{BEGIN} = "):
            current = int(stripped.split("=")[1])
            open_index, blocks[current] = current, []
        elif stripped.startswith(f"{END} = "):
            if current != int(stripped.split("=")[1]):
                raise BatchError(f"candidate {stripped.split('=')[1].strip()} ended without its start")
            current = open_index = None
        elif current is not None:
            blocks[current].append(line)
        elif ngspice.ERROR.search(line) and not blocks:
            raise BatchError(f"ngspice failed before the first candidate: {line.strip()}")
    return blocks, open_index


def judge_block(bench, lines, folder):
    """The candidate's figures, or why it failed: an error, a missing, repeated or non-finite figure, a bad file."""
    return judge_output(bench, "\n".join(lines), folder)


def judge_output(bench, text, folder):
    found = ngspice.ERROR.search(text)
    if found:
        return Outcome(failed=f"ngspice: {found[0].strip()}")
    printed = ngspice.parse(text)
    for name, count in PRINTED[bench].items():
        values = printed.get(name, [])
        if len(values) != count:
            return Outcome(failed=f"{name} printed {len(values)} times, not {count}")
    figures = {name: printed[name] for name in PRINTED[bench]}
    if bench in POST:
        try:
            for name, value in POST[bench](folder):
                figures.setdefault(name, []).append(value)
        except measure.MeasureError as error:
            return Outcome(failed=f"measure: {error}")
    bad = sorted(name for name, values in figures.items() if not all(math.isfinite(value) for value in values))
    if bad:
        return Outcome(failed=f"not finite: {', '.join(bad)}")
    return Outcome(figures=figures)


def run_corner(bench, corner, design, keys, candidates, folder, short=False, on_line=None, timeout=3600,
               wiring=False):
    """Every candidate at one corner, in as few ngspice processes as crashes allow; one Outcome each.

    on_line, when given, is called with each line of output and the process id while ngspice runs. With wiring,
    every cell of the netlist carries the wiring estimate, whose capacitances follow the batch parameters.
    """
    if bench not in PRINTED:
        raise BatchError(f"the batch runner has no figures listed for the bench {bench}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    name = cells.bench_cell(bench)
    cell = folder / f"{name}.spice"
    includes = []
    if wiring:
        wired = {name, *cells.entry(name).subcells}
        includes.append(folder / "wiring.spice")
        estimate.write_include(design, includes[0], wired, keys)
        cell.write_text(netlist.render_cell(name, design, keys, wiring=wired))
    else:
        cell.write_text(netlist.render_cell(name, design, keys))
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    for index in range(len(candidates)):
        (folder / f"c{index}").mkdir()

    outcomes, first, process = [None] * len(candidates), 0, 0
    while first < len(candidates):
        deck = folder / f"run{process}.sp"
        deck.write_text(batch_deck(bench, corner, design, keys, candidates, first, cell, short, includes))
        output = run_process(deck, folder, timeout, on_line)
        (folder / f"run{process}.out").write_text(output)
        blocks, open_index = split_blocks(output)
        if not blocks:
            raise BatchError(f"ngspice ran no candidate of {deck}")

        # A failed candidate can leave the circuit unparsed for every later one, so the candidates after
        # a failure, or after a process that stopped inside one, run again in a new process.
        for index in sorted(blocks):
            if index == open_index:
                outcomes[index] = Outcome(failed="ngspice stopped inside this candidate")
            else:
                outcomes[index] = judge_block(bench, blocks[index], folder / f"c{index}")
            first = index + 1
            if outcomes[index].failed:
                break
        process += 1
    return outcomes


def run_process(deck, folder, timeout, on_line=None):
    """One ngspice process on one thread, its error lines kept in order with its printed lines."""
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "PDK": ngspice.KIT}
    # ngspice buffers its standard output in a pipe, so it is made line-buffered to keep errors in their block
    if not shutil.which("stdbuf"):
        raise BatchError("stdbuf is not installed, and without it errors cannot be told to their candidate")
    if not shutil.which("ngspice"):
        raise BatchError("ngspice is not installed")
    command = ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name]
    process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    expired = threading.Event()

    def stop():
        expired.set()
        process.kill()

    watchdog = threading.Timer(timeout, stop)
    watchdog.start()
    lines = []
    try:
        for line in process.stdout:
            lines.append(line)
            if on_line:
                on_line(line, process.pid)
        process.wait()
    finally:
        watchdog.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()
    if expired.is_set():
        raise BatchError(f"ngspice ran past {timeout} s in {folder}")
    return "".join(lines)


def usable_cores():
    """Cores this process may run on, which taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


def run(bench, corners, design, keys, candidates, folder, workers=1, short=False, wiring=False):
    """Every candidate at every corner, one process a corner, up to workers corners at once."""
    cores = usable_cores()
    if not 1 <= workers <= cores:
        raise BatchError(f"{workers} workers asked for, this machine has {cores} cores")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=min(workers, len(corners))) as pool:
        futures = {corner.name: pool.submit(run_corner, bench, corner, design, keys, candidates,
                                            folder / bench / corner.name, short, wiring=wiring)
                   for corner in corners}
        return {name: future.result() for name, future in futures.items()}


def resident_kb(pid):
    """Resident size of a running process in kB."""
    try:
        text = Path(f"/proc/{pid}/status").read_text()
    except OSError as error:
        raise BatchError(f"cannot read the status of process {pid}: {error.strerror}") from None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["VmRSS:"] and len(fields) == 3 and fields[2] == "kB" and fields[1].isdigit():
            return int(fields[1])
    raise BatchError(f"process {pid} has no resident size in its status")
