import math
import re
from pathlib import Path

from . import chain, netlist

# roles whose margin is judged; a device in triode is only printed
JUDGED = ("source", "cascode", "diode")
LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.I)
# largest difference between the printed margin and the printed vds less vdsat, against a rounded print
CONSISTENT_V = 1e-9


class MarginError(ValueError):
    pass


def _prefixes():
    devices = "|".join(name for name, *_ in netlist.MARGIN_DEVICES)
    quantities = "|".join(netlist.MARGIN_QUANTITIES)
    nodes = "|".join(node for node, _ in netlist.MARGIN_NODES)
    codes = "|".join(str(code) for code in netlist.MARGIN_CODES)
    return re.compile(rf"^\s*(?:(?:{quantities})_(?:{devices})|{nodes})_(?:{codes})\b", re.I)


def read(output):
    """The margins bench's printed figures by name; an unreadable, repeated, missing or inconsistent one fails."""
    ours = _prefixes()
    values = {}
    for number, line in enumerate(output.splitlines(), 1):
        if not ours.match(line):
            continue
        match = LINE.match(line)
        if not match or not NUMBER.fullmatch(match[2]):
            raise MarginError(f"line {number} cannot be read: {line.strip()!r}")
        name, value = match[1].lower(), float(match[2])
        if name in values:
            raise MarginError(f"{name} is printed twice")
        if not math.isfinite(value):
            raise MarginError(f"{name} = {value} is not finite")
        values[name] = value
    missing = [name for name in netlist.CHAIN_BENCHES["margins"] if name not in values]
    if missing:
        raise MarginError(f"{len(missing)} figures missing, the first {missing[0]}")
    for name, *_ in netlist.MARGIN_DEVICES:
        for code in netlist.MARGIN_CODES:
            vds, vdsat, margin = (values[f"{quantity}_{name}_{code}"] for quantity in ("vds", "vdsat", "margin"))
            if abs(margin - (vds - vdsat)) > CONSISTENT_V:
                raise MarginError(f"margin_{name}_{code} = {margin} is not vds - vdsat = {vds - vdsat}")
    return values


def entries(values):
    """One entry a device and code: its figures, its role and its mark, judged ones by least margin first."""
    found = []
    for name, path, kind, role, bit in netlist.MARGIN_DEVICES:
        for code in netlist.MARGIN_CODES:
            entry = {"device": name, "instance": path, "type": kind, "role": role, "code": code}
            entry |= {quantity: values[f"{quantity}_{name}_{code}"] for quantity in netlist.MARGIN_QUANTITIES}
            if bit is not None and not code >> bit & 1:
                entry["mark"] = "off"
            elif role not in JUDGED:
                entry["mark"] = role
            else:
                entry["mark"] = "below zero" if entry["margin"] < 0 else ""
            found.append(entry)
    return sorted(found, key=lambda entry: (not judged(entry), entry["margin"]))


def judged(entry):
    return entry["mark"] in ("", "below zero")


def least(found, devices=None):
    """The judged entry of least margin, among the named devices when given."""
    picked = [entry for entry in found if judged(entry) and (devices is None or entry["device"] in devices)]
    if not picked:
        raise MarginError("no judged device" + (f" among {', '.join(devices)}" if devices else ""))
    return min(picked, key=lambda entry: entry["margin"])


def corner_margins(design, corner, folder):
    """Entries of one corner from one operating-point run at codes 0 and 7 on the chain's schematic."""
    folder = Path(folder)
    chain.run_on_schematic("margins", design, corner, folder)
    figures = read((folder / "run" / "run.out").read_text())
    nodes = {f"{node}_{code}": figures[f"{node}_{code}"] for node, _ in netlist.MARGIN_NODES
             for code in netlist.MARGIN_CODES}
    return {"nodes": nodes, "entries": entries(figures)}


def table_lines(found):
    lines = [f"  {'device':8s} {'role':8s} {'code':>4s} {'vds':>8s} {'vdsat':>8s} {'margin':>8s}"]
    for entry in found:
        lines.append(f"  {entry['device']:8s} {entry['role']:8s} {entry['code']:4d} {entry['vds']:8.3f} "
                     f"{entry['vdsat']:8.3f} {entry['margin']:+8.3f}  {entry['mark']}".rstrip())
    return lines
