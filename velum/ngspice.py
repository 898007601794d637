import math
import os
import re
import subprocess
import time
from pathlib import Path

KIT = "ihp-sg13g2"
# the Makefile's default too
DEFAULT_PDK_ROOT = "/opt/pdk"
VALUE = re.compile(r"^\s*([@A-Za-z_][\w.@\[\]()]*)\s*=\s*([-+]?(?:[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf))(?:\s|$)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|could not find|\bmeas(ure)?\b.* failed", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def kit_root():
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT)


def kit_folder():
    root = kit_root()
    folder = Path(root, KIT, "libs.tech", "ngspice")
    if not folder.is_dir():
        raise SimulationError(f"{folder} does not exist; set PDK_ROOT to the folder that holds {KIT}")
    return folder


def header(corner, seed=None):
    """Models of the corner; with a seed, their mismatch sections drawn from that seed."""
    models = kit_folder() / "models"
    end = "" if seed is None else "_mismatch"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{corner.process}{end}",
             f".lib {models}/cornerRES.lib res_{corner.res}{end}",
             f".lib {models}/cornerCAP.lib cap_{corner.cap}{end}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((kit_folder() / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit's compiled device models (osdi) are missing")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n"


def deck(title, corner, bench, netlists=(), seed=None):
    """A whole deck: title, models of the corner, cell netlists, then the bench's own lines."""
    body = bench.split("\n", 1)[1] if "\n" in bench else ""
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    return f"{title}\n{header(corner, seed)}{includes}{body}"


def parse(output):
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values


def figures(output):
    """The printed figures, each name printed exactly once."""
    values = parse(output)
    twice = sorted(name for name, numbers in values.items() if len(numbers) > 1)
    if twice:
        raise SimulationError(f"printed more than once: {', '.join(twice)}")
    return values


def run(text, folder, timeout=600, repeated=False, files_only=False):
    """Runs one deck in its own folder with one thread; returns the printed figures and the wall time.

    A deck that prints a figure once for each gain code passes repeated=True; every other deck must print
    each name once. A deck whose figures all go into files, such as the chain's ac bench, passes files_only=True
    and may print none.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(text)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "PDK": KIT}
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}") from None
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    found = ERROR.search(output)
    if result.returncode or found:
        reason = found[0].strip() if found else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    values = parse(output) if repeated else figures(output)
    bad = [name for name, numbers in values.items() if any(not math.isfinite(number) for number in numbers)]
    if (not values and not files_only) or bad:
        raise SimulationError(f"ngspice printed no figure in {folder}" if not values else f"{', '.join(bad)} not finite")
    return values, seconds
