from dataclasses import dataclass

from . import LayoutError, tech

SIDES = ("p", "n")


@dataclass(frozen=True)
class Row:
    """Fingers of a row from left to right, in um from the row's left end. Each diffusion is one PCell of
    gates fingers at x; a dummy gate is tied to the strip at its diffusion's end (dummies holds that strip's x
    and the dummy's gate x). Every strip and gate carries its net, a dummy gate the net of its end strip."""
    diffusions: list
    strip_x: list
    strip_net: list
    gate_x: list
    gate_net: list
    dummies: list
    width: float
    pitch: float

    def strips(self, net):
        return [x for x, name in zip(self.strip_x, self.strip_net) if name == net]

    def gates(self, net):
        return [x for x, name in zip(self.gate_x, self.gate_net) if name == net]


class _Builder:
    def __init__(self, pitch, space):
        self.pitch, self.space = pitch, space
        self.diffusions, self.strip_x, self.strip_net, self.gate_x, self.gate_net, self.dummies = [], [], [], [], [], []
        self.left = 0.0

    def diffusion(self, strips, gates):
        """One diffusion of the given strip and gate nets, a dummy added at both ends."""
        strips = [strips[0], *strips, strips[-1]]
        gates = [strips[0], *gates, strips[-1]]
        pitch = self.pitch
        x = [self.left + index * pitch + tech.STRIP_W / 2 for index in range(len(strips))]
        gate_x = [self.left + index * pitch + (tech.STRIP_W + pitch) / 2 for index in range(len(gates))]
        self.diffusions.append((self.left, len(gates)))
        self.strip_x += x
        self.strip_net += strips
        self.gate_x += gate_x
        self.gate_net += gates
        self.dummies += [(x[0], [gate_x[0]]), (x[-1], [gate_x[-1]])]
        self.left += len(gates) * pitch + tech.STRIP_W + self.space

    def row(self):
        return Row(self.diffusions, self.strip_x, self.strip_net, self.gate_x, self.gate_net, self.dummies,
                   self.left - self.space, self.pitch)


def _chain(pieces):
    """Strip and gate nets of fingers given as (left strip, gate, right strip), each sharing its left strip
    with the one before."""
    strips, gates = [pieces[0][0]], []
    for left, gate, right in pieces:
        if strips[-1] != left:
            raise LayoutError(f"a finger on {left} cannot follow a strip on {strips[-1]}")
        gates.append(gate)
        strips.append(right)
    return strips, gates


def abba(count):
    """The side of each of count pairs of fingers, P and N in turn as ABBA, each side count / 2 of them."""
    return [("p", "n", "n", "p")[index % 4] for index in range(count)]


def shared_row(fingers, rail, middle, gate, pitch):
    """One diffusion of two devices of fingers each, paired ABBA on a middle strip of their own with rail
    strips between the pairs, a dummy at both ends. middle and gate give each side's net, such as
    {"p": "outp", "n": "outn"}."""
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"a device of {fingers} fingers: a shared row pairs them, so it needs an even count")
    pieces = []
    for side in abba(fingers):
        pieces += [(rail, gate[side], middle[side]), (middle[side], gate[side], rail)]
    builder = _Builder(pitch, 0.0)
    builder.diffusion(*_chain(pieces))
    return builder.row()


def split_row(fingers, source, drain, gate, pitch, space):
    """Two devices whose sources differ, in four groups P N N P, each group a diffusion of its own with a dummy
    at both ends. A group's fingers alternate from a source strip on its outer side, so that a group of an odd
    count ends on a drain toward the row's middle. P's larger group stands left and N's right."""
    if fingers < 2:
        raise LayoutError(f"a device of {fingers} fingers cannot be split into two groups")
    large, small = (fingers + 1) // 2, fingers // 2
    builder = _Builder(pitch, space)
    for position, (side, count) in enumerate((("p", large), ("n", small), ("n", large), ("p", small))):
        pieces = []
        strip = source[side]
        for _ in range(count):
            other = drain[side] if strip == source[side] else source[side]
            pieces.append((strip, gate[side], other))
            strip = other
        strips, gates = _chain(pieces)
        if position >= 2:
            strips, gates = strips[::-1], gates[::-1]
        builder.diffusion(strips, gates)
    return builder.row()
