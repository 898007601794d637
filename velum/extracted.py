import math
import re
from pathlib import Path


class ExtractionError(ValueError):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


def spice_value(word):
    """A SPICE number with an optional scale suffix, such as 1.5e-15 or 2.2f."""
    found = VALUE.fullmatch(word)
    if not found:
        raise ExtractionError(f"{word!r} is not a SPICE number")
    number, scale = found.groups()
    return float(number) * (SCALE[scale.lower()] if scale else 1.0)


def net_of(node):
    """The net that a node of an RC extraction belongs to: Magic names the pieces of NET as NET__*.
    SPICE names are case-insensitive, so the net is given in lower case."""
    return node.split("__", 1)[0].lower()


def net_capacitance_ff(text, nets=None, source=None):
    """Total capacitance of each net in fF, summed over every C element that touches any piece of the net.

    A capacitor between two nets counts for both, and one between two pieces of the same net loads nothing and
    is left out. With nets given, only those are returned, and a net that no capacitor touches fails, since a
    renamed or missing net would otherwise read as zero. Errors name the line, in source (a file) when given.
    """
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line))

    totals = {}
    for number, line in lines:
        where = f"{source}:{number}" if source else f"line {number}"
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise ExtractionError(f"{where}: cannot read the capacitor line {line.strip()!r}, which needs a name, "
                                  "two nodes and a value")
        try:
            farad = spice_value(words[3])
        except ExtractionError:
            raise ExtractionError(f"{where}: {words[3]!r} is not a capacitance") from None
        if not math.isfinite(farad) or farad < 0:
            raise ExtractionError(f"{where}: {words[3]!r} is not a capacitance")
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farad * 1e15

    if nets is None:
        return totals
    missing = [net for net in nets if net.lower() not in totals]
    if missing:
        raise ExtractionError(f"{source + ': ' if source else ''}no capacitor on {', '.join(missing)}")
    return {net: totals[net.lower()] for net in nets}


def read_capacitance_ff(path, nets=None):
    """net_capacitance_ff of an extracted netlist file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    return net_capacitance_ff(text, nets, str(path))


def imbalance(first, second):
    """Difference of two figures as a fraction of the larger."""
    larger = max(first, second)
    if not larger > 0:
        raise ExtractionError(f"cannot compare {first} with {second}")
    return abs(first - second) / larger


def unbalanced(figures, pairs, bound):
    """The pairs of nets whose figures differ by more than bound, as a fraction of the larger, with that fraction."""
    return [(first, second, imbalance(figures[first], figures[second])) for first, second in pairs
            if imbalance(figures[first], figures[second]) > bound]
