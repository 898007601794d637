import functools
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import area, extracted, ngspice
from .cells import CELLS
from .layout import pair, predriver as predriver_layout, tech, vga as vga_layout
from .layout.draw import CONT_METAL_HALF, POLY_OVERHANG, STRAP_W, bus_width
from .netlist import Sized, design_tables


class EstimateError(ValueError):
    pass


# kit layers that carry wiring, by the kit's name
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
MAGIC = Path(ngspice.KIT, "libs.tech", "magic")
TECH = f"{ngspice.KIT}.tech"
EXTRACT = f"{ngspice.KIT}-extract.tech"

# terms of the extraction that the estimate takes, each with the count of numbers it needs
TERMS = {"defaultareacap": 1, "defaultperimeter": 1, "defaultsidewall": 2}
# a metal over another: its types and plane, the other's types and plane, and the area term
OVERLAP = "defaultoverlap"


@dataclass(frozen=True)
class Layer:
    """Capacitance terms of one metal in Magic's nominal extraction style, in aF/um2 and aF/um; overlap holds
    the area term to each metal below, by its name."""
    name: str
    magic: str
    area: float
    perimeter: float
    sidewall: float
    offset: float
    overlap: dict


# technology files

def _lines(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if line.strip():
            yield number, line


def _sections(path):
    """Lines of each top-level section of a Magic technology file, by section name."""
    sections, current = {}, None
    for number, line in _lines(path):
        word = line.split()[0]
        if current is None:
            # an include names another file and opens no section
            if not line[0].isspace() and word != "include":
                current = word
                sections.setdefault(current, [])
        elif word == "end" and not line[0].isspace():
            current = None
        else:
            sections[current].append((number, line))
    return sections


def _types(path, sections):
    """Plane and every name of each tile type, by each of its names."""
    found = {}
    for number, line in sections.get("types", []):
        words = line.split()
        if len(words) != 2:
            raise EstimateError(f"{path}:{number}: cannot read the type line {line.strip()!r}")
        plane, names = words[0].lstrip("-"), words[1].split(",")
        for name in names:
            found[name] = (plane, set(names))
    return found


def _aliases(sections):
    return {line.split()[0]: line.split()[1].split(",") for _, line in sections.get("aliases", [])
            if len(line.split()) == 2}


def _expand(names, aliases, seen=()):
    """Type names of a comma list, aliases resolved, without Magic's * and /plane marks."""
    found = set()
    for name in names:
        name = name.lstrip("*").split("/")[0]
        if name in aliases and name not in seen:
            found |= _expand(aliases[name], aliases, seen + (name,))
        else:
            found.add(name)
    return found


def _nominal_terms(path):
    """The capacitance lines of the nominal variant: (keyword, types, plane, numbers, line number)."""
    sections = _sections(path)
    if "extract" not in sections:
        raise EstimateError(f"{path}: no extract section")
    nominal, found = True, []
    for number, line in sections["extract"]:
        words = line.split()
        if words[0] == "variants":
            variants = "".join(words[1:]).split(",")
            nominal = "()" in variants or "*" in variants
        elif (words[0] in TERMS or words[0] == OVERLAP) and nominal:
            found.append((words[0], words[1].split(","), words[2] if len(words) > 2 else "", words[3:], number))
    return found


def _number(text, where, positive=True):
    try:
        value = float(text)
    except ValueError:
        raise EstimateError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise EstimateError(f"{where}: {text!r} is not a {'positive ' if positive else ''}finite number")
    return value


def read_layers(root=None):
    """Capacitance terms of each wiring layer from Magic's technology files of the kit under root (PDK_ROOT)."""
    folder = Path(root or ngspice.kit_root()) / MAGIC
    tech_path, extract_path = folder / TECH, folder / EXTRACT
    sections = _sections(tech_path)
    types, aliases = _types(tech_path, sections), _aliases(sections)

    # the LEF section names the Magic type of each kit layer, such as m6 for TopMetal1
    routing = {}
    for _, line in sections.get("lef", []):
        words = line.split()
        if words[0] == "routing" and len(words) >= 3:
            for name in words[2:]:
                routing[name] = words[1]
    terms = _nominal_terms(extract_path)

    layers = {}
    for name in LAYERS:
        if name not in routing:
            raise EstimateError(f"{tech_path}: no routing layer {name} in the lef section")
        if routing[name] not in types:
            raise EstimateError(f"{tech_path}: {name} is routed on {routing[name]}, which is no tile type")
        plane, names = types[routing[name]]
        values = {}
        for keyword, count in TERMS.items():
            matches = [(words, number) for word, listed, on, words, number in terms
                       if word == keyword and on == plane and _expand(listed, aliases) & names]
            if len(matches) != 1:
                raise EstimateError(f"{extract_path}: {len(matches)} {keyword} lines of the nominal style for "
                                    f"{name} ({plane}), not one")
            words, number = matches[0]
            where = f"{extract_path}:{number}"
            if not 1 <= len(words) <= count:
                raise EstimateError(f"{where}: {keyword} of {name} takes {count} number(s), not {len(words)}")
            values[keyword] = [_number(words[0], where)] + [_number(word, where, False) for word in words[1:]]
        sidewall = values["defaultsidewall"] + [0.0]

        # a metal over each metal below it, which shields the substrate there
        overlap = {}
        for lower in layers.values():
            lower_names = types[routing[lower.name]][1]
            matches = [(words, number) for word, listed, on, words, number in terms
                       if word == OVERLAP and on == plane and _expand(listed, aliases) & names
                       and words[1:2] == [lower.magic] and _expand(words[0].split(","), aliases) & lower_names]
            if len(matches) != 1:
                raise EstimateError(f"{extract_path}: {len(matches)} {OVERLAP} lines of the nominal style for "
                                    f"{name} over {lower.name}, not one")
            words, number = matches[0]
            if len(words) != 3:
                raise EstimateError(f"{extract_path}:{number}: {OVERLAP} of {name} over {lower.name} takes one number, "
                                    f"not {len(words) - 2}")
            overlap[lower.name] = _number(words[2], f"{extract_path}:{number}")
        layers[name] = Layer(name, plane, values["defaultareacap"][0], values["defaultperimeter"][0],
                             sidewall[0], sidewall[1], overlap)
    return layers


@functools.cache
def _kit_layers(root):
    return read_layers(root)


# pieces of a net

@dataclass(frozen=True)
class Piece:
    """count rectangles of a layer, length by width in um: a wire, strip, bus or plate."""
    layer: str
    length: object
    width: object
    count: object = 1


@dataclass(frozen=True)
class Gap:
    """count runs of length um where the net faces another net on the same layer, space um apart."""
    layer: str
    length: object
    space: object
    count: object = 1


@dataclass(frozen=True)
class Overlap:
    """count areas, length by width in um, where a wire of the net on layer crosses a wire of another net on
    other. Over a lower wire it takes the place of the area term of the net's own Piece there; under a higher
    wire it adds to it."""
    layer: str
    other: str
    length: object
    width: object
    count: object = 1


@dataclass(frozen=True)
class Floorplan:
    """Pieces of each net of a cell, and the cell's width and height in um."""
    nets: dict
    width: object
    height: object


def _value(number):
    return number.value if isinstance(number, Sized) else number


def piece_af(piece, layers):
    """Capacitance of a piece to vss in aF: area and fringe of a Piece, sidewall coupling of a Gap, and the
    area term between two metals of an Overlap."""
    if piece.layer not in layers:
        raise EstimateError(f"no layer {piece.layer}; layers are {', '.join(layers)}")
    layer = layers[piece.layer]
    if isinstance(piece, Overlap):
        order = list(layers)
        if piece.other not in layers or piece.other == piece.layer:
            raise EstimateError(f"{piece}: the other layer must be another of {', '.join(layers)}")
        if min(_value(piece.length), _value(piece.width), _value(piece.count)) < 0:
            raise EstimateError(f"{piece} has a negative size")
        if order.index(piece.other) < order.index(piece.layer):
            term = layer.overlap[piece.other] - layer.area
        else:
            term = layers[piece.other].overlap[piece.layer]
        return _times(piece.count, piece.length * piece.width * term)
    if isinstance(piece, Gap):
        if min(_value(piece.length), _value(piece.count)) < 0:
            raise EstimateError(f"{piece} has a negative size")
        if _value(piece.space) + layer.offset <= 0:
            raise EstimateError(f"{piece}: the space is not past {piece.layer}'s sidewall offset of {layer.offset} um")
        return _times(piece.count, piece.length * layer.sidewall / (piece.space + layer.offset))
    if min(_value(piece.length), _value(piece.width), _value(piece.count)) < 0:
        raise EstimateError(f"{piece} has a negative size")
    return _times(piece.count, piece.length * piece.width * layer.area
                  + 2 * (piece.length + piece.width) * layer.perimeter)


def _times(count, value):
    return value if not isinstance(count, Sized) and count == 1 else count * value


def net_ff(pieces, layers):
    """Capacitance of a net to vss in fF; a Sized expression when any size is a batch parameter."""
    terms = [piece_af(piece, layers) for piece in pieces]
    fixed = sum(term for term in terms if not isinstance(term, Sized))
    sized = [term for term in terms if isinstance(term, Sized)]
    total = (sized[0] + fixed if fixed else sized[0]) if sized else fixed
    for term in sized[1:]:
        total = total + term
    return total / 1000


# the kit's PCells, from the footprint model of velum.area

@functools.cache
def _fit(kind):
    return tuple(round(value, 4) for value in area.load()[kind].width)


def pitch(kind, length):
    """Gate pitch of a mos PCell in um for a gate length in um."""
    _, per_gate, per_length = _fit(kind)
    return per_gate + per_length * length


def plate(side):
    """Metal5 bottom plate of a cap_cmim in um for its side in um."""
    fixed, per_side = _fit("cmim")[:2]
    return fixed + per_side * side


# the cap_cmim PCell's TopVia1 array: cuts 0.84 um apart, the outer ones at least 0.36 um inside the mim
# (Mim.d), with the PCell's rounding slack
MIM_VIA_SPACE = 0.84
MIM_VIA_ENCLOSURE = 0.36
MIM_VIA_SLACK = 0.001


def top_plate(side):
    """TopMetal1 top plate of a cap_cmim in um for its side in um: as many TopVia1 cuts as fit, each with its
    share of the space between cuts."""
    cut = tech.TOP_VIA_SIZE + MIM_VIA_SPACE
    return cut * ((side - 2 * MIM_VIA_ENCLOSURE + MIM_VIA_SPACE + MIM_VIA_SLACK) // cut)


# drawing of the main driver, as velum.layout.main_driver places it
STRIP_W = 0.3
M1_STRIP = 0.25
M2_STRAP = 0.26
BAR_GAP = 0.22
GATE_BAR = 1.2
TOP_INSET = 0.1
LANDING = 1.8
LANDING_W = 0.72
HEAD_LANDING = 0.8
HEAD_PAD = 1.8
OUT_STACK_W = 3.0
# tap space, tap width and the ptap PCell's margin, from the row's end to the cell's edge
TIE = 1.33
# the gate stack's via cut past the row's last source strip
TURN = tech.VIA_SIZE / 2 + 0.005


def _larger(first, second):
    """The larger of two lengths. A batch parameter is compared at its design value, so the batch form keeps
    the branch of the design point."""
    return first if _value(first) >= _value(second) else second


def _smaller(first, second):
    """The smaller of two lengths, in the batch form the one that is smaller at the design point."""
    return first if _value(first) <= _value(second) else second


def main_driver_plan(point):
    """Wiring of the drawn main driver, taken from the layout's plan: every piece on a signal or bias net.

    The P half is planned and the N half is its mirror image about the row's centre line, so each pair of nets
    carries the same pieces, apart from gn's bar, which starts a group later than gp's. Bus and bar widths are
    left unrounded. Where the layout takes the larger of two extents, the batch form keeps the one that is
    larger at the design point: there the coupling capacitor, not the row and its tie, sets the column of the
    gate stacks, and the vss bus, not the gate bar, sets the stacks' height.
    """
    finger_w, fingers, groups = point["finger_w_um"], point["fingers_per_group"], point["groups_per_side"]
    dummies, replica_fingers, replica_w = point["dummy_fingers"], point["replica_fingers"], point["replica_finger_w_um"]
    gate_pitch = pitch("nmos", point["l_um"])
    gates = 2 * dummies + 2 * groups * fingers
    drains = groups * fingers / 2
    out_w = point["drain_current_ma"] / tech.CURRENT_DENSITY[3]
    vss_w = 2 * out_w
    # each replica bar carries half of ibias
    bias_w = point["ibias_ua"] / 2000 / tech.CURRENT_DENSITY[1]
    plate_w, plate_l = plate(point["cc_w_um"]), plate(point["cc_l_um"])
    neutraliser_w, neutraliser_l = plate(point["cn_w_um"]), plate(point["cn_l_um"])
    enclosure = (plate_w - point["cc_w_um"]) / 2

    # vertical plan of the P half above the axis
    axis = finger_w / 2
    vss_top = axis + vss_w / 2
    landing_top = _larger(finger_w + BAR_GAP + GATE_BAR / 2, vss_top + 0.3 + LANDING / 2) + LANDING / 2
    out_bottom = landing_top + 0.33
    out_top = out_bottom + out_w

    # horizontal plan: the gate stacks stand in the gap right of the coupling capacitor, the neutralising
    # capacitor and the replica under it beyond them, and the gate resistor right of the replica
    row_right = gates * gate_pitch + STRIP_W
    turn = (gates - dummies) * gate_pitch + STRIP_W / 2
    plate_right = plate_w - TIE
    gap_left = _larger(plate_right, row_right + TIE + 0.3)
    neutraliser_left = gap_left + LANDING_W + 2 * tech.WIDE_SPACE
    replica_left = neutraliser_left + 0.4
    column = replica_left + replica_fingers * gate_pitch + STRIP_W + 1.2 + point["rb_w_um"] / 2

    # the P half holds gp, inp and outn, the N half their mirror images gn, inn and outp
    # gn's bar starts a group later, past the first group's outp strips
    gp_bar_left = dummies * gate_pitch + (STRIP_W + gate_pitch) / 2 - 0.13
    bar_right = turn + TURN + 0.005
    halves = {
        "p": ("gp", "inp", "outn", gp_bar_left, 2 * groups * fingers, drains),
        "n": ("gn", "inn", "outp", gp_bar_left + fingers * gate_pitch, 2 * groups * fingers - fingers,
              drains - fingers / 2),
    }
    bus_left = (dummies + 1) * gate_pitch + STRIP_W / 2 - 0.3
    bus = neutraliser_left + 0.4 + OUT_STACK_W - bus_left
    run = (gap_left + tech.WIDE_SPACE + LANDING_W - (turn - TURN), landing_top - finger_w - BAR_GAP)
    between = out_bottom - vss_top

    # what the coupling capacitor covers, which ends short of the row's end where the row sets the column
    vss_covered = _smaller(row_right, plate_right - TIE + 0.03) + 2 * (TIE - 0.03)
    run_covered = _larger(plate_right - (turn - TURN), 0)
    straps_covered = drains * _smaller(1, (plate_right - bus_left) / (turn - bus_left))
    top_w, top_l = point["cc_w_um"] - 2 * TOP_INSET, point["cc_l_um"] - 2 * TOP_INSET
    neutraliser_top = (point["cn_w_um"] - 2 * TOP_INSET, point["cn_l_um"] - 2 * TOP_INSET)
    neutraliser_enclosure = (neutraliser_w - point["cn_w_um"]) / 2
    top_right = plate_right - enclosure - TOP_INSET
    border, neutraliser_border = enclosure + TOP_INSET, neutraliser_enclosure + TOP_INSET
    bridge = neutraliser_left + neutraliser_border - top_right

    nets = {}
    for gate, plate_net, drain, bar_left, facing, crossing in halves.values():
        bar = bar_right - bar_left
        bar_covered = _smaller(bar_right, plate_right) - bar_left
        # drain strips with their Metal2 straps up to the bus, the bus under the coupling capacitor and on
        # through a via stack to the neutralising capacitor, whose bottom plate meets the other half's
        nets[drain] = [
            Piece("Metal1", finger_w, M1_STRIP, drains),
            Gap("Metal1", finger_w, gate_pitch - M1_STRIP, 2 * drains),
            Gap("Metal1", M1_STRIP, BAR_GAP, 2 * drains),
            Piece("Metal2", out_top, M2_STRAP, drains),
            Gap("Metal2", finger_w, gate_pitch - M2_STRAP, 2 * drains),
            Overlap("Metal2", "Metal3", vss_w, M2_STRAP, drains),
            Overlap("Metal2", "Metal1", GATE_BAR, M2_STRAP, crossing),
            Overlap("Metal2", "Metal5", between, M2_STRAP, straps_covered),
            Piece("Metal3", bus, out_w),
            Gap("Metal3", row_right + TIE - 0.03 - bus_left, between),
            Gap("Metal3", LANDING_W, out_bottom - landing_top),
            Overlap("Metal3", "Metal5", plate_right - bus_left, out_w),
            Piece("Metal4", OUT_STACK_W, out_w),
            Piece("Metal5", neutraliser_w, neutraliser_l),
            Gap("Metal5", neutraliser_w, tech.PLATE_SPACE),
            Gap("Metal5", neutraliser_l - LANDING, neutraliser_left - plate_right),
            Gap("Metal5", LANDING, tech.WIDE_SPACE),
            Overlap("Metal5", "Metal3", 0.4 + replica_fingers * gate_pitch + STRIP_W + 0.15,
                    replica_w / 2 - tech.PLATE_SPACE / 2),
            Overlap("Metal5", "TopMetal1", neutraliser_border, LANDING + 0.4),
        ]

        # the coupling capacitor's bottom plate over the buses, the straps between them and the gate's bar and run
        nets[plate_net] = [
            Piece("Metal5", plate_w, plate_l),
            Gap("Metal5", plate_w, tech.PLATE_SPACE),
            Gap("Metal5", neutraliser_l - LANDING, neutraliser_left - plate_right),
            Gap("Metal5", LANDING, gap_left + tech.WIDE_SPACE - plate_right),
            Overlap("Metal5", "Metal3", plate_right - bus_left, out_w),
            Overlap("Metal5", "Metal3", vss_covered, vss_w / 2 - tech.PLATE_SPACE / 2),
            Overlap("Metal5", "Metal2", between, M2_STRAP, straps_covered),
            Overlap("Metal5", "Metal1", bar_covered, GATE_BAR),
            Overlap("Metal5", "Metal2", run_covered, run[1]),
            Overlap("Metal5", "TopMetal1", border, LANDING + 0.4 + HEAD_PAD),
        ]

        # both top plates and the TopMetal1 bridge between them, the via stack down to the Metal2 run from
        # the row's end, the Metal1 bar along the row, and the resistor's far head with its stack and pad
        nets[gate] = [
            Piece("TopMetal1", top_w, top_l),
            Gap("TopMetal1", top_w, 2 * (tech.PLATE_SPACE / 2 + border)),
            Piece("TopMetal1", *neutraliser_top),
            Gap("TopMetal1", neutraliser_top[0], 2 * (tech.PLATE_SPACE / 2 + neutraliser_border)),
            Piece("TopMetal1", bridge, LANDING + 0.4),
            Overlap("TopMetal1", "Metal5", border + neutraliser_border, LANDING + 0.4),
            *[Piece(f"Metal{level}", LANDING_W, LANDING) for level in (1, 3, 4, 5)],
            Gap("Metal5", LANDING, gap_left + tech.WIDE_SPACE - plate_right),
            Gap("Metal5", LANDING, tech.WIDE_SPACE),
            Gap("Metal3", LANDING_W, out_bottom - landing_top),
            Piece("Metal2", *run),
            Overlap("Metal2", "Metal5", run_covered, run[1]),
            Piece("Metal1", bar, GATE_BAR),
            Gap("Metal1", M1_STRIP, BAR_GAP, facing),
            Overlap("Metal1", "Metal2", GATE_BAR, M2_STRAP, crossing),
            Overlap("Metal1", "Metal5", bar_covered, GATE_BAR),
            Piece("Metal1", point["rb_w_um"] - 0.04, 0.3),
            *[Piece(f"Metal{level}", HEAD_LANDING, HEAD_LANDING) for level in (2, 3, 4, 5)],
            Piece("TopMetal1", column + 0.9 - top_right, HEAD_PAD),
            Overlap("TopMetal1", "Metal5", border, HEAD_PAD),
        ]

    # ibias: the replica's bars above and below it, its drain strips between them under the replica's vss
    # bus, the spine through both resistors' near heads and the port on Metal2
    reach = replica_w + 2 * (BAR_GAP + bias_w)
    nets["ibias"] = [
        Piece("Metal1", column + bias_w / 2 - (replica_left + (STRIP_W + gate_pitch) / 2 - 0.13), bias_w, 2),
        Piece("Metal1", reach, M1_STRIP, replica_fingers / 2),
        Gap("Metal1", replica_w, gate_pitch - M1_STRIP, replica_fingers),
        Gap("Metal1", M1_STRIP, BAR_GAP, replica_fingers),
        Overlap("Metal1", "Metal3", replica_w, M1_STRIP, replica_fingers / 2),
        Piece("Metal1", reach, bias_w),
        Piece("Metal2", 0.8, 1.2),
    ]

    # outline: the tie's edge on the left, the neutralising capacitor or the head pad on the right, and the
    # coupling capacitor or the head pad at the top
    head = axis + replica_w / 2 + BAR_GAP + bias_w / 2 + point["rb_l_um"] + 0.56
    width = _larger(neutraliser_left + neutraliser_w, column + 0.9) + TIE
    height = 2 * (_larger(tech.PLATE_SPACE / 2 + plate_l, head + 0.63 - axis))
    return Floorplan(nets, width, height)


# drawing of the vga and the pre-driver, as velum.layout.vga and velum.layout.predriver place them
# the kit's resistor PCells: the box past the body's sides, and each Metal1 head, inset from the body's sides
RSIL_MARGIN = 0.18
RPPD_MARGIN = 0.2
HEAD_INSET = 0.02
RSIL_HEAD = 0.26
RPPD_HEAD = 0.3
# a head's start past the body's end
RSIL_HEAD_END = 0.07
RPPD_HEAD_END = 0.13
# the pre-driver's landing on the gate resistor's far head, which holds one TopVia1 cut
HEAD_LANDING_W = tech.TOP_VIA_SIZE + 2 * (tech.TOP_VIA_ENCLOSURE + tech.VIA_ENDCAP)


class Coupling(NamedTuple):
    """A stage's coupling capacitor right of its gate stack, as velum.layout.pair places it, in um: the plate's
    and top plate's sides, the plate's edges, the top plate's border inside the plate across and along, the gate
    stack's reach left of the row, the bridge's length over the plate and its height, and the gate run's right
    end with its space to the next strap."""
    plate_w: object
    plate_l: object
    top_w: object
    top_l: object
    plate_left: object
    plate_right: object
    plate_bottom: object
    border: object
    border_y: object
    outer: object
    bridge: object
    bridge_h: object
    run_right: object
    run_space: object


def _coupling_plan(w, l, pitch):
    """The Coupling of a w by l um capacitor beside a first row of the given gate pitch."""
    plate_w, plate_l = plate(w), plate(l)
    top_w, top_l = top_plate(w), top_plate(l)
    plate_left = tech.WIDE_SPACE - pair.LANDING_SPACE
    border, border_y = (plate_w - top_w) / 2, (plate_l - top_l) / 2
    outer = pair.LANDING_SPACE + pair.LANDING_W + pair.BRIDGE_OVERLAP
    run_right = pitch + STRIP_W / 2 + tech.VIA_SIZE / 2 + tech.VIA_ENCLOSURE
    return Coupling(plate_w, plate_l, top_w, top_l, plate_left, plate_left + plate_w, tech.PLATE_SPACE / 2, border,
                    border_y, outer, outer + plate_left + border, pair.LANDING_H + 2 * pair.BRIDGE_MARGIN,
                    run_right, 2 * pitch + STRIP_W / 2 - STRAP_W / 2 - run_right)


def _odd(count):
    """1 for an odd count and 0 for an even one; in the batch form a floor expression."""
    return count - 2 * (count // 2)


def _covered(left, right, edge):
    """The share of the span from left to right that lies left of edge; in the batch form the design point's
    branch."""
    return _smaller(1, _larger(0, edge - left) / (right - left))


def _shared(*spans):
    """The length that spans, each (low, high) in um, have in common, none when two are apart; in the batch
    form the design point's branch."""
    low, high = spans[0]
    for other in spans[1:]:
        low, high = _larger(low, other[0]), _smaller(high, other[1])
    return _larger(high - low, 0)


def vga_plan(point):
    """Wiring of the drawn vga, taken from the layout's plan: every piece on a signal or bias net.

    M1's row and M2's stand side by side on the axis under the input capacitors, P's plate above the axis and N's
    its mirror image below, so both halves carry the same pieces but where the drawing differs: the longer of
    g1p's and g1n's bars, the gate run beside the first strip of the row's leading pair, which is P's, and the
    vcas bar above M2's row, which only P's straps cross. M2's strips are counted for groups of either parity,
    and across the breaks between its P and N groups N's d1 strips face P's d1 strips at even groups and P's
    out strips at odd ones. The plate covers M2's straps in proportion to the row's length under it, which
    averages P's groups at the row's ends and N's in its middle. Buses are as wide as drawn, rounded up for the
    current, which is no search key. Where the layout takes the larger of two extents, the batch form keeps the
    design point's: there M1's dummy ties, not the vcas stack, set the d1 bus, the load's out head ends over
    M2's end, the plate ends over M2's row, short of the buses' ends, with both Metal4 columns under it and
    vdd's across the d1 bus alone, the out bus sets the cell's width and the plate its height.
    """
    w1, w2, load_w, rb_w = point["m1_finger_w_um"], point["m2_finger_w_um"], point["load_w_um"], point["rb_w_um"]
    m1, m2 = point["m1_fingers"], point["m2_fingers"]
    pitch1, pitch2 = pitch("nmos", point["m1_l_um"]), pitch("nmos", point["m2_l_um"])
    current = point["drain_current_ma"]
    bus_w, vss_w, vdd_w = bus_width(current, 3), bus_width(2 * current, 3), bus_width(2 * current, 4)
    column_w, bar_w = pair.COLUMN_W, pair.GATE_METAL_W
    lead = {"p": 1, "n": 0}

    # rows: M1 from x = 0, then M2's groups P N N P
    # each group alternates from a d1 strip, with a dummy at both ends tied below the row
    row1 = (2 * m1 + 2) * pitch1 + STRIP_W
    row2 = (2 * m2 + 8) * pitch2 + 4 * STRIP_W + 3 * vga_layout.DIFFUSION_BREAK
    m2_left = row1 + pair.ROW_GAP
    m2_right = m2_left + row2
    large, small = (m2 + 1) // 2, m2 // 2
    d1_strips = large // 2 + small // 2 + 6 - _odd(large) - _odd(small)
    out_strips = large // 2 + small // 2 + 2 * (_odd(large) + _odd(small))
    out_ties = _odd(large) + _odd(small)
    d1_ties = 4 - out_ties
    out_breaks = {"p": out_ties, "n": 0}

    # vertical plan of the P half
    bar1, bar2 = w1 / 2 + tech.METAL1_WIDE_SPACE, w2 / 2 + tech.METAL1_WIDE_SPACE
    stack_top = bar2 + column_w
    d1_bottom = _larger(bar1 + bar_w + tech.WIDE_SPACE + 2 * CONT_METAL_HALF, stack_top) + pair.BUS_SPACE
    d1_top = d1_bottom + bus_w
    out_bottom = d1_top + pair.BUS_SPACE
    out_top = out_bottom + bus_w
    band_top = out_top + pair.BAND_SPACE + pair.BAND_H
    load_bottom = band_top + vga_layout.RESISTOR_SPACE + RSIL_MARGIN
    load_top = load_bottom + load_w - HEAD_INSET
    resistor_bottom = load_bottom + load_w + RSIL_MARGIN + vga_layout.RESISTOR_SPACE + RPPD_MARGIN
    resistor_top = resistor_bottom + rb_w - HEAD_INSET
    landing_top = bar1 + bar_w / 2 + pair.LANDING_H
    # gate stack and run beside the d1 bus's end
    beside = _larger(landing_top - d1_bottom, 0)

    # horizontal plan: gate stack, capacitor, bridge
    (plate_w, plate_l, top_w, top_l, plate_left, plate_right, plate_bottom, border, border_y, outer, bridge,
     bridge_h, run_right, run_space) = _coupling_plan(point["cin_w_um"], point["cin_l_um"], pitch1)
    run = (run_right + pair.LANDING_SPACE + pair.LANDING_W, landing_top - bar1)
    vcas_left = m2_left + 1.5 * pitch2 + STRIP_W / 2 - CONT_METAL_HALF
    vcas_right = m2_right + pair.COLUMN_SPACE + column_w
    out_right = vcas_right + pair.COLUMN_SPACE

    # the load's out head ends over M2's end, unless its vdd head would then stand left of M1's row; vdd's
    # column stands on the vdd head, vb1's on the gate resistor's near head
    load_heads = point["load_l_um"] + 2 * RSIL_HEAD_END + RSIL_HEAD
    out_head = _larger(m2_right - RSIL_HEAD / 2, vdd_w / 2 + pair.COLUMN_SPACE + load_heads)
    vdd_x = out_head - load_heads
    vb1_x = point["rb_l_um"] + 2 * RPPD_HEAD_END + RPPD_HEAD - pair.LANDING_SPACE - pair.LANDING_W / 2

    # spans along x
    plate_span = (plate_left, plate_right)
    buses = {"d1": (0, m2_right), "out": (m2_left, out_right)}
    vdd_span, vb1_span = (vdd_x - vdd_w / 2, vdd_x + vdd_w / 2), (vb1_x - column_w / 2, vb1_x + column_w / 2)
    vcas_span = (vcas_left, vcas_right)
    # each bus under the plate but for the Metal4 columns between them, and under the columns
    shielded = {name: _shared(bus, plate_span) - _shared(bus, plate_span, vdd_span)
                - _shared(bus, plate_span, vb1_span) for name, bus in buses.items()}
    crossed = {name: _shared(bus, vdd_span) + _shared(bus, vb1_span) for name, bus in buses.items()}
    m1_covered = _covered(0, row1, plate_right)
    m2_covered = _covered(m2_left, m2_right, plate_right)

    # the side whose pair ends M1's row has the longer gate bar, two gates past the other's: P's for an even
    # count of pairs a side
    bar_left = pitch1 + STRIP_W / 2 - tech.VIA_SIZE / 2 - tech.VIA1_ENCLOSURE
    long_bar = (2 * m1 - 0.5) * pitch1 + CONT_METAL_HALF + tech.VIA_SIZE / 2 + tech.VIA1_ENCLOSURE
    short = {"p": _odd(m1 / 2)}
    short["n"] = 1 - short["p"]

    strap1, strap2, out_strap = w1 / 2 + d1_top, w2 / 2 + d1_top, w2 / 2 + out_top
    # M2's dummy ties: strip down past the poly bar, bar to the gate
    tie_stub = tech.METAL1_WIDE_SPACE + bar_w + tech.WIDE_SPACE + CONT_METAL_HALF + POLY_OVERHANG
    tie_bar = pitch2 / 2 + CONT_METAL_HALF - M1_STRIP / 2
    nets = {}
    for side in ("p", "n"):
        bar = long_bar - 2 * pitch1 * short[side]

        # bottom plate over buses, columns, straps, band and bars
        nets[f"in{side}"] = [
            Piece("Metal5", plate_w, plate_l),
            Gap("Metal5", plate_w, tech.PLATE_SPACE),
            Gap("Metal5", pair.LANDING_H + vga_layout.HEAD_PAD, tech.WIDE_SPACE),
            Overlap("Metal5", "Metal3", shielded["d1"], bus_w),
            Overlap("Metal5", "Metal3", shielded["out"], bus_w),
            Overlap("Metal5", "Metal3", _shared((-outer, row1), plate_span), vss_w / 2 - plate_bottom),
            Overlap("Metal5", "Metal4", _shared(vdd_span, plate_span), load_top - plate_bottom),
            Overlap("Metal5", "Metal4", _shared(vb1_span, plate_span), resistor_top - plate_bottom),
            Overlap("Metal5", "Metal2", d1_bottom - vss_w / 2, STRAP_W, m1 / 2 * m1_covered),
            Overlap("Metal5", "Metal2", band_top - vss_w / 2 - bus_w, STRAP_W, (m1 + 1) * m1_covered),
            Overlap("Metal5", "Metal2", d1_bottom - plate_bottom, STRAP_W, d1_strips * m2_covered),
            Overlap("Metal5", "Metal2", out_bottom - plate_bottom - bus_w, STRAP_W, out_strips * m2_covered),
            Overlap("Metal5", "Metal1", _shared(buses["d1"], plate_span), pair.BAND_H),
            Overlap("Metal5", "Metal1", _shared((bar_left, bar_left + bar), plate_span), bar_w),
            Overlap("Metal5", "Metal1", _shared(vcas_span, plate_span), bar_w, lead[side]),
            Overlap("Metal5", "TopMetal1", border, bridge_h + vga_layout.HEAD_PAD_H),
        ]

        # top plate, bridge, head pad, stacks, run and bar
        nets[f"g1{side}"] = [
            Piece("TopMetal1", top_w, top_l),
            Gap("TopMetal1", top_w, 2 * (plate_bottom + border_y)),
            Piece("TopMetal1", bridge, bridge_h),
            Piece("TopMetal1", bridge, vga_layout.HEAD_PAD_H),
            Overlap("TopMetal1", "Metal5", border, bridge_h + vga_layout.HEAD_PAD_H),
            *[Piece(f"Metal{level}", pair.LANDING_W, pair.LANDING_H) for level in (1, 3, 4, 5)],
            *[Piece(f"Metal{level}", pair.LANDING_W, vga_layout.HEAD_PAD) for level in (1, 2, 3, 4, 5)],
            Gap("Metal5", pair.LANDING_H + vga_layout.HEAD_PAD, tech.WIDE_SPACE),
            Gap("Metal3", beside, pair.LANDING_SPACE),
            Piece("Metal2", *run),
            Gap("Metal2", run[1], run_space, lead[side]),
            Overlap("Metal2", "Metal5", run_right - plate_left, run[1]),
            Overlap("Metal2", "Metal3", run_right, beside),
            # bar over the strip ends along it, crossed by the side's d1 straps and the tied vss straps
            Piece("Metal1", bar, bar_w),
            Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, 2 * m1 - 2 * short[side]),
            Overlap("Metal1", "Metal2", bar_w, STRAP_W, 1.5 * m1 - 1 - short[side]),
            Overlap("Metal1", "Metal5", _shared((bar_left, bar_left + bar), plate_span), bar_w),
        ]

        # M1's drains between tied vss straps; the leading strip faces the turn strip over the finger only
        nets[f"d1{side}"] = [
            Piece("Metal1", w1, M1_STRIP, m1 / 2),
            Gap("Metal1", w1, pitch1 - M1_STRIP, m1),
            Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, m1 - 1 + short[side]),
            Piece("Metal2", strap1, STRAP_W, m1 / 2),
            Gap("Metal2", strap1, pitch1 - STRAP_W, m1 - lead[side]),
            Gap("Metal2", w1, pitch1 - STRAP_W, lead[side]),
            Gap("Metal2", run[1], run_space, lead[side]),
            Overlap("Metal2", "Metal3", vss_w, STRAP_W, m1 / 2),
            Overlap("Metal2", "Metal1", bar_w, STRAP_W, m1 / 2),
            Overlap("Metal2", "Metal5", d1_bottom - vss_w / 2, STRAP_W, m1 / 2 * m1_covered),

            # M2's sources beside its drains, and N's across the breaks
            Piece("Metal1", w2, M1_STRIP, d1_strips),
            Gap("Metal1", w2, pitch2 - M1_STRIP, m2 + 2 - out_breaks[side]),
            Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, d1_strips),
            Piece("Metal2", strap2, STRAP_W, d1_strips),
            Gap("Metal2", strap2, pitch2 - STRAP_W, m2),
            Gap("Metal2", w2, pitch2 - STRAP_W, 2 - out_breaks[side]),
            Overlap("Metal2", "Metal1", bar_w, STRAP_W, (d1_strips - 1) * lead[side]),
            Overlap("Metal2", "Metal5", d1_bottom - plate_bottom, STRAP_W, d1_strips * m2_covered),
            Piece("Metal1", tie_stub, M1_STRIP, d1_ties),
            Piece("Metal1", tie_bar, 2 * CONT_METAL_HALF, d1_ties),

            # bus over both rows
            Piece("Metal3", m2_right, bus_w),
            Gap("Metal3", row2, pair.BUS_SPACE),
            Gap("Metal3", beside, pair.LANDING_SPACE),
            Overlap("Metal3", "Metal5", shielded["d1"], bus_w),
            Overlap("Metal3", "Metal4", crossed["d1"], bus_w),
            Overlap("Metal3", "Metal2", STRAP_W, bus_w, m1 + 1 + out_strips),
            Overlap("Metal3", "Metal2", run_right, beside),
        ]

        # M2's drains, their bus past the vcas column and the link up to the load's head
        nets[f"out{side}"] = [
            Piece("Metal1", w2, M1_STRIP, out_strips),
            Gap("Metal1", w2, pitch2 - M1_STRIP, m2 + out_breaks[side]),
            Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, out_strips),
            Piece("Metal2", out_strap, STRAP_W, out_strips),
            Gap("Metal2", strap2, pitch2 - STRAP_W, m2),
            Gap("Metal2", w2, pitch2 - STRAP_W, out_breaks[side]),
            Overlap("Metal2", "Metal3", bus_w, STRAP_W, out_strips),
            Overlap("Metal2", "Metal1", bar_w, STRAP_W, out_strips * lead[side]),
            Overlap("Metal2", "Metal5", out_bottom - plate_bottom - bus_w, STRAP_W, out_strips * m2_covered),
            Piece("Metal1", tie_stub, M1_STRIP, out_ties),
            Piece("Metal1", tie_bar, 2 * CONT_METAL_HALF, out_ties),
            Piece("Metal3", out_right - m2_left, bus_w),
            Gap("Metal3", row2, pair.BUS_SPACE),
            Overlap("Metal3", "Metal5", shielded["out"], bus_w),
            Overlap("Metal3", "Metal4", crossed["out"], bus_w),
            Overlap("Metal3", "Metal4", column_w, bus_w, 1 - lead[side]),
            Piece("Metal3", load_top - out_top, bus_w),
            Piece("Metal2", bus_w, load_w - 2 * HEAD_INSET),
            Piece("Metal1", RSIL_HEAD, load_w - 2 * HEAD_INSET),
        ]

    # vb1: column through both gate resistors' near heads
    nets["vb1"] = [
        Piece("Metal4", column_w, 2 * resistor_top),
        Overlap("Metal4", "Metal5", _shared(vb1_span, plate_span), 2 * (resistor_top - plate_bottom)),
        Overlap("Metal4", "Metal3", _shared(vb1_span, buses["d1"]) + _shared(vb1_span, buses["out"]), bus_w, 2),
        *[Piece(f"Metal{level}", column_w, rb_w - 2 * HEAD_INSET, 2) for level in (2, 3)],
        Piece("Metal1", RPPD_HEAD, rb_w - 2 * HEAD_INSET, 2),
    ]

    # vcas: bar above M2's row, stack past its end, column down across outn's bus
    nets["vcas"] = [
        Piece("Metal1", vcas_right - vcas_left, bar_w),
        # every strip end of M2 but the first
        Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, 2 * m2 + 11),
        Overlap("Metal1", "Metal2", bar_w, STRAP_W, d1_strips + out_strips - 1),
        Overlap("Metal1", "Metal5", _shared(vcas_span, plate_span), bar_w),
        Piece("Metal1", column_w, column_w - bar_w),
        *[Piece(f"Metal{level}", column_w, column_w) for level in (2, 3)],
        Piece("Metal4", column_w, out_top + stack_top),
        Overlap("Metal4", "Metal3", column_w, bus_w),
    ]

    # outline: bridge on the left, out bus or plate on the right, plate or head pad at the top
    width = outer + _larger(out_right, plate_right)
    height = 2 * _larger(plate_bottom + plate_l, resistor_bottom + rb_w / 2 + vga_layout.HEAD_PAD_H / 2)
    return Floorplan(nets, width, height)


def predriver_plan(point):
    """Wiring of the drawn pre-driver, taken from the layout's plan: every piece on a signal or bias net.

    The follower row and the sink row stand side by side on the axis under the coupling capacitors, each pairing
    P's and N's fingers ABBA on their out strips, P's plate above the axis and N's its mirror image below, so both
    halves carry the same pieces but where the drawing differs: the longer of g3p's and g3n's bars, the gate run
    beside the first strip of the row's leading pair, which is P's, the vb4 bar above the sink row, which only
    P's straps cross, the vb4 stack below outp's bus and its column across outn's, and P's gate resistor, which
    stands beyond vdd's column from N's, so that g3p's head pad is the longer. Buses are as wide as drawn,
    rounded up for the current, which is no search key. Where the layout takes the larger of two extents, the
    batch form keeps the design point's: there the vb4 stack, not the followers' dummy ties, sets the out bus,
    and the plate covers both rows, the bus and the vb4 column and sets the cell's width.
    """
    w3, w4, rb_w = point["m3_finger_w_um"], point["m4_finger_w_um"], point["rb_w_um"]
    m3, m4 = point["m3_fingers"], point["m4_fingers"]
    pitch3, pitch4 = pitch("nmos", point["m3_l_um"]), pitch("nmos", point["m4_l_um"])
    current = point["drain_current_ma"]
    bus_w, rail_w, vdd_w = bus_width(current, 3), bus_width(2 * current, 3), bus_width(2 * current, 4)
    column_w, bar_w = pair.COLUMN_W, pair.GATE_METAL_W
    lead = {"p": 1, "n": 0}

    # rows: followers from x = 0, then the sinks and the vb4 stack
    row3 = (2 * m3 + 2) * pitch3 + STRIP_W
    row4 = (2 * m4 + 2) * pitch4 + STRIP_W
    m4_left = row3 + pair.ROW_GAP
    m4_right = m4_left + row4
    stack_left = m4_right + pair.COLUMN_SPACE
    out_right = stack_left + column_w + pair.COLUMN_SPACE

    # vertical plan of the P half
    bar3, bar4 = w3 / 2 + tech.METAL1_WIDE_SPACE, w4 / 2 + tech.METAL1_WIDE_SPACE
    stack_top = bar4 + column_w
    out_bottom = (_larger(bar3 + bar_w + tech.WIDE_SPACE + 2 * CONT_METAL_HALF, stack_top)
                  + pair.BUS_SPACE)
    out_top = out_bottom + bus_w
    band_top = out_top + pair.BAND_SPACE + pair.BAND_H
    landing_top = bar3 + bar_w / 2 + pair.LANDING_H
    # gate stack and run beside the out bus's end
    beside = _larger(landing_top - out_bottom, 0)

    # horizontal plan: gate stack, capacitor, bridge
    (plate_w, plate_l, top_w, top_l, plate_left, plate_right, plate_bottom, border, border_y, outer, bridge,
     bridge_h, run_right, run_space) = _coupling_plan(point["cc_w_um"], point["cc_l_um"], pitch3)
    run = (run_right + pair.LANDING_SPACE + pair.LANDING_W, landing_top - bar3)
    vb4_left = m4_left + 1.5 * pitch4 + STRIP_W / 2 - CONT_METAL_HALF
    vb4_right = stack_left + column_w

    # spans along x under the plate
    plate_span = (plate_left, plate_right)
    bus_covered = _shared((0, out_right), plate_span)
    rails_covered = _shared((-outer, row3), plate_span) + _shared((m4_left, out_right), plate_span)
    vb4_covered = _shared((vb4_left, vb4_right), plate_span)
    column_covered = _shared((stack_left, vb4_right), plate_span)
    straps_covered = _covered(0, m4_right, plate_right)
    # vb4 column's reach each side of the axis
    column_top = {"p": stack_top, "n": out_top}

    # gate resistors upright left of the bridges, N's beside the bridge and P's beyond vdd's column; each far
    # head's TopMetal1 pad runs from the head's TopVia1 to a TopMetal1 width into the top plate, and from that
    # width under the top plate's edge to MIM_SPACE past the mim
    reach = tech.TOP_VIA_SIZE / 2 + tech.TOP_METAL_VIA_ENCLOSURE
    pads = {"n": bridge + predriver_layout.RESISTOR_SPACE + RPPD_MARGIN + rb_w / 2 + reach}
    pads["p"] = pads["n"] + 2 * (RPPD_MARGIN + predriver_layout.RESISTOR_SPACE) + vdd_w + rb_w
    above = tech.MIM_SPACE + (point["cc_l_um"] - top_l) / 2
    pad_h = above + tech.TOP_METAL_WIDTH

    # the side whose pair ends the follower row has the longer gate bar, as in the vga
    bar_left = pitch3 + STRIP_W / 2 - tech.VIA_SIZE / 2 - tech.VIA1_ENCLOSURE
    long_bar = (2 * m3 - 0.5) * pitch3 + CONT_METAL_HALF + tech.VIA_SIZE / 2 + tech.VIA1_ENCLOSURE
    short = {"p": _odd(m3 / 2)}
    short["n"] = 1 - short["p"]

    strap3, strap4 = w3 / 2 + out_top, w4 / 2 + out_top
    nets = {}
    for side in ("p", "n"):
        bar = long_bar - 2 * pitch3 * short[side]
        bar_covered = _shared((bar_left, bar_left + bar), plate_span)

        # bottom plate over buses, rails, column, straps, band and bars
        nets[f"in{side}"] = [
            Piece("Metal5", plate_w, plate_l),
            Gap("Metal5", plate_w, tech.PLATE_SPACE),
            Gap("Metal5", pair.LANDING_H, tech.WIDE_SPACE),
            Overlap("Metal5", "Metal3", bus_covered, bus_w),
            Overlap("Metal5", "Metal3", rails_covered, rail_w / 2 - plate_bottom),
            Overlap("Metal5", "Metal1", _shared((0, m4_right), plate_span), pair.BAND_H),
            Overlap("Metal5", "Metal4", column_covered, column_top[side] - plate_bottom),
            Overlap("Metal5", "Metal2", out_bottom - rail_w / 2, STRAP_W, (m3 + m4) / 2 * straps_covered),
            Overlap("Metal5", "Metal2", band_top - rail_w / 2 - bus_w, STRAP_W, (m4 + 3) * straps_covered),
            Overlap("Metal5", "Metal2", w3 / 2 - rail_w / 2, STRAP_W, (m3 + 3) * straps_covered),
            Overlap("Metal5", "Metal1", bar_covered, bar_w),
            Overlap("Metal5", "Metal1", vb4_covered, bar_w, lead[side]),
            Overlap("Metal5", "TopMetal1", border, bridge_h + pad_h),
            Overlap("Metal5", "TopMetal1", tech.TOP_METAL_WIDTH, above),
        ]

        # top plate, bridge, stack, run and bar
        nets[f"g3{side}"] = [
            Piece("TopMetal1", top_w, top_l),
            Gap("TopMetal1", top_w, 2 * (plate_bottom + border_y)),
            Piece("TopMetal1", bridge, bridge_h),
            Overlap("TopMetal1", "Metal5", border, bridge_h),
            *[Piece(f"Metal{level}", pair.LANDING_W, pair.LANDING_H) for level in (1, 3, 4, 5)],
            Gap("Metal5", pair.LANDING_H, tech.WIDE_SPACE),
            Gap("Metal3", beside, pair.LANDING_SPACE),
            Piece("Metal2", *run),
            Gap("Metal2", run[1], run_space, lead[side]),
            Overlap("Metal2", "Metal5", run_right - plate_left, run[1]),
            Overlap("Metal2", "Metal3", run_right, beside),
            Piece("Metal1", bar, bar_w),
            Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, 2 * m3 - 2 * short[side]),
            Overlap("Metal1", "Metal2", bar_w, STRAP_W, m3 / 2),
            Overlap("Metal1", "Metal5", bar_covered, bar_w),

            # gate resistor's far head
            Piece("Metal1", rb_w - 2 * HEAD_INSET, RPPD_HEAD),
            *[Piece(f"Metal{level}", HEAD_LANDING_W, HEAD_LANDING_W) for level in (2, 3, 4, 5)],
            Piece("TopMetal1", pads[side], pad_h),
            Piece("TopMetal1", tech.TOP_METAL_WIDTH, above),
            Overlap("TopMetal1", "Metal5", border, pad_h),
            Overlap("TopMetal1", "Metal5", tech.TOP_METAL_WIDTH, above),
        ]

        # followers' out strips between vdd strips, which are strapped over the finger only
        nets[f"out{side}"] = [
            Piece("Metal1", w3, M1_STRIP, m3 / 2),
            Gap("Metal1", w3, pitch3 - M1_STRIP, m3),
            Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, m3 - 1 + short[side]),
            Piece("Metal2", strap3, STRAP_W, m3 / 2),
            Gap("Metal2", w3, pitch3 - STRAP_W, m3),
            Gap("Metal2", run[1], run_space, lead[side]),
            Overlap("Metal2", "Metal1", bar_w, STRAP_W, m3 / 2),

            # sinks' out strips between vss straps that run on to the band
            Piece("Metal1", w4, M1_STRIP, m4 / 2),
            Gap("Metal1", w4, pitch4 - M1_STRIP, m4),
            Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, m4 / 2),
            Piece("Metal2", strap4, STRAP_W, m4 / 2),
            Gap("Metal2", strap4, pitch4 - STRAP_W, m4),
            Overlap("Metal2", "Metal1", bar_w, STRAP_W, m4 / 2 * lead[side]),
            Overlap("Metal2", "Metal3", rail_w, STRAP_W, (m3 + m4) / 2),
            Overlap("Metal2", "Metal5", out_bottom - rail_w / 2, STRAP_W, (m3 + m4) / 2 * straps_covered),

            # bus over both rows, above the vb4 stack on P's side and across its column on N's
            Piece("Metal3", out_right, bus_w),
            Gap("Metal3", beside, pair.LANDING_SPACE),
            Gap("Metal3", column_w, pair.BUS_SPACE, lead[side]),
            Overlap("Metal3", "Metal5", bus_covered, bus_w),
            Overlap("Metal3", "Metal4", column_w, bus_w, 1 - lead[side]),
            Overlap("Metal3", "Metal2", STRAP_W, bus_w, m4 + 3),
            Overlap("Metal3", "Metal2", run_right, beside),
        ]

    # vb4: bar above the sink row, stack past its end, column down across the vss and outn buses
    nets["vb4"] = [
        Piece("Metal1", vb4_right - vb4_left, bar_w),
        # every strip end but the first; P's out straps and the vss straps
        Gap("Metal1", M1_STRIP, tech.METAL1_WIDE_SPACE, 2 * m4 + 2),
        Overlap("Metal1", "Metal2", bar_w, STRAP_W, 1.5 * m4 + 2),
        Overlap("Metal1", "Metal5", vb4_covered, bar_w),
        Piece("Metal1", column_w, column_w - bar_w),
        *[Piece(f"Metal{level}", column_w, column_w) for level in (2, 3)],
        Gap("Metal3", column_w, pair.BUS_SPACE),
        Piece("Metal4", column_w, stack_top + out_top),
        Overlap("Metal4", "Metal5", column_covered, stack_top + out_top - 2 * plate_bottom),
        Overlap("Metal4", "Metal3", column_w, bus_w + rail_w),
    ]

    # outline: P's head pad on the left, plate or out bus on the right, plate at the top
    width = pads["p"] - plate_left - border + _larger(out_right, plate_right)
    height = 2 * (plate_bottom + plate_l)
    return Floorplan(nets, width, height)


# the planned cells without a layout, drawn in the main driver's manner
# every pair sits mirror-symmetric, so both halves of a net carry the same pieces
BIAS_BAR = 0.5
ROW_TO_BUS = 0.8
TAP_GAP = 0.5
DIFFUSION_BREAK = 0.6
RUN_W = 0.5
# space between device rows of the bias cell, and between neighbouring cells of the chain's row
ROW_SPACE = 4.0
CELL_GAP = 2.0
# two chain nets side by side on Metal4
PAIR_W = 1.0
PAIR_SPACE = 1.0


def strips(count, finger_w, gate_pitch, faces, reach):
    """Source or drain strips of one net in a device row: Metal1 over the finger, Metal2 to a bus reach um away.

    faces counts strip sides that face a strip of another net, one for each finger of the device.
    """
    return [Piece("Metal1", finger_w, M1_STRIP, count), Gap("Metal1", finger_w, gate_pitch - M1_STRIP, faces),
            Gap("Metal1", M1_STRIP, BAR_GAP, count), Piece("Metal2", reach, M2_STRAP, count)]


def gate_bar(length, bar_w, facing, tap=None):
    """A Metal1 gate bar facing strip ends, and the substrate tie along tap um of it."""
    pieces = [Piece("Metal1", length, bar_w), Gap("Metal1", M1_STRIP, BAR_GAP, facing)]
    return pieces if tap is None else pieces + [Gap("Metal1", tap, TAP_GAP)]


def bias_plan(b, v, p):
    """Bias: one pmos row of every source on pref, each bit's switch beside its source, and under it the shorter
    nmos row of the reference, the gate replicas and the replica stack, with the inverters at its end.

    Every source of the pmos row shares its vdd strips, so a device of n fingers has (n + 1) / 2 drain strips,
    exact for odd n and half a strip over for even n. Each output leaves the rows on a Metal2 run.
    """
    length = b["l_um"]
    pmos_pitch, nmos_pitch = pitch("pmos", length), pitch("nmos", length)
    logic_pitch = pitch("nmos", b["logic_l_um"])
    m1_pitch, m2_pitch, m4_pitch = pitch("nmos", v["m1_l_um"]), pitch("nmos", v["m2_l_um"]), pitch("nmos", p["m4_l_um"])
    units = (b["pref_units"] + b["dac_base_units"] + 7 + b["m1b_units"] + b["m4b_units"] + b["m5_units"])
    pmos_row = (units + 2) * pmos_pitch + 3 * (logic_pitch + DIFFUSION_BREAK) + STRIP_W
    m1r, m2r = v["m1_fingers"] / b["replica_ratio"], v["m2_fingers"] / b["replica_ratio"]
    unit_w, dac_w = b["punit_w_um"], b["dac_unit_w_um"]
    reference = (b["nref_fingers"] + b["nmirror_fingers"]) * nmos_pitch
    m1_gates = (b["m1b_fingers"] + m1r) * m1_pitch + DIFFUSION_BREAK
    across = Piece("Metal2", ROW_SPACE + unit_w, RUN_W)

    def drains(fingers, finger_w, gate_pitch):
        return strips((fingers + 1) / 2, finger_w, gate_pitch, fingers, ROW_TO_BUS)

    nets = {
        "iref": (drains(b["nref_fingers"], b["nref_finger_w_um"], nmos_pitch)
                 + gate_bar(reference, BIAS_BAR, b["nref_fingers"] + b["nmirror_fingers"] + 2, reference)),
        "pref": (drains(b["pref_units"], unit_w, pmos_pitch)
                 + drains(b["nmirror_fingers"], b["nref_finger_w_um"], nmos_pitch)
                 + gate_bar(pmos_row, BIAS_BAR, units + 3, pmos_row) + [across]),
    }
    for bit in range(3):
        nets[f"dac{bit}"] = (drains(2 ** bit, dac_w, pmos_pitch)
                             + [Piece("Metal1", (2 ** bit + 1) * pmos_pitch, M1_STRIP)])
    for bit in range(3):
        nets[f"gainb{bit}"] = (drains(1, b["inverter_n_w_um"], logic_pitch) + drains(1, b["inverter_p_w_um"], logic_pitch)
                               + gate_bar(logic_pitch, BIAS_BAR, 2) + [across])
    for bit in range(3):
        nets[f"gain[{bit}]"] = gate_bar(2 * logic_pitch, BIAS_BAR, 4) + [across]
    nets["sr"] = (strips(m2r / 2 + 1, v["m2_finger_w_um"], m2_pitch, m2r, ROW_TO_BUS)
                  + strips(m1r / 2, v["m1_finger_w_um"], m1_pitch, m1r, ROW_TO_BUS))
    nets["vb1"] = (drains(b["m1b_units"], unit_w, pmos_pitch) + drains(b["m1b_fingers"], b["m1b_finger_w_um"], m1_pitch)
                   + gate_bar(m1_gates, BIAS_BAR, b["m1b_fingers"] + m1r + 2, m1_gates)
                   + [across])
    nets["vcas"] = (drains(b["dac_base_units"], dac_w, pmos_pitch)
                    + [Piece("Metal1", b["switch_w_um"], M1_STRIP, 3),
                       Piece("Metal2", (b["dac_base_units"] + 7) * pmos_pitch + 3 * logic_pitch, RUN_W)]
                    + drains(m2r, v["m2_finger_w_um"], m2_pitch)
                    + gate_bar(m2r * m2_pitch, BIAS_BAR, m2r + 1, m2r * m2_pitch) + [across])
    nets["vb4"] = (drains(b["m4b_units"], unit_w, pmos_pitch) + drains(b["m4b_fingers"], b["m4b_finger_w_um"], m4_pitch)
                   + gate_bar(b["m4b_fingers"] * m4_pitch, BIAS_BAR, b["m4b_fingers"] + 1, b["m4b_fingers"] * m4_pitch)
                   + [across])
    nets["ib5"] = drains(b["m5_units"], unit_w, pmos_pitch) + [Piece("Metal2", b["m5_units"] * pmos_pitch, RUN_W)]
    width = pmos_row
    height = 2 * ROW_SPACE + unit_w + dac_w
    return Floorplan(nets, width, height)


def linear_driver_plan(cells, predriver_cc_w):
    """Chain: one row on the cells' common axis, from the left the bias cell turned a quarter, the vga, the
    pre-driver and the main driver, CELL_GAP apart. The row is as high as its tallest cell.

    Each pair of chain nets leaves a cell's out buses at its right edge on Metal3 and runs on Metal4, its two
    nets side by side, to the next cell's coupling capacitors: across the gap and the pre-driver's resistor
    columns to its bottom plates, and across the gap alone to the main driver's, which reach its left edge. The
    bias nets run on Metal2 along the row from the bias cell to the columns at the right of each stage.
    """
    bias, vga, predriver, driver = (cells[name] for name in ("bias", "vga", "predriver", "main_driver"))
    nets = {}
    for side in ("p", "n"):
        run = CELL_GAP + predriver.width - plate(predriver_cc_w)
        nets[f"vga{side}"] = [Piece("Metal4", run, PAIR_W), Gap("Metal4", run, PAIR_SPACE)]
    for side in ("p", "n"):
        nets[f"pre{side}"] = [Piece("Metal4", CELL_GAP, PAIR_W), Gap("Metal4", CELL_GAP, PAIR_SPACE)]
    to_vga = CELL_GAP + vga.width
    to_predriver = to_vga + CELL_GAP + predriver.width
    nets["vb1"] = [Piece("Metal2", to_vga, RUN_W)]
    nets["vcas"] = [Piece("Metal2", to_vga, RUN_W)]
    nets["vb4"] = [Piece("Metal2", to_predriver, RUN_W)]
    nets["ib5"] = [Piece("Metal2", to_predriver + CELL_GAP + driver.width / 2, RUN_W)]
    width = bias.height + vga.width + predriver.width + driver.width + 3 * CELL_GAP
    height = _larger(_larger(bias.width, vga.height), _larger(predriver.height, driver.height))
    return Floorplan(nets, width, height)


# nets of each drawn cell that the extraction is compared on
COMPARED = {
    "main_driver": ("gp", "gn", "outp", "outn", "inp", "inn", "ibias"),
    "vga": ("inp", "inn", "g1p", "g1n", "d1p", "d1n", "outp", "outn"),
    "predriver": ("inp", "inn", "g3p", "g3n", "outp", "outn"),
}


def floorplans(design, batch=()):
    """The floorplan of every cell, sizes from the design with the keys named in batch as Sized parameters."""
    tables = design_tables(design, batch)
    missing = sorted({"vga", "predriver", "bias"} - set(tables))
    if missing:
        raise EstimateError(f"the design lacks {', '.join(f'[{table}]' for table in missing)}")
    plans = {"main_driver": main_driver_plan(tables["main_driver"]), "vga": vga_plan(tables["vga"]),
             "predriver": predriver_plan(tables["predriver"]),
             "bias": bias_plan(tables["bias"], tables["vga"], tables["predriver"])}
    plans["linear_driver"] = linear_driver_plan(plans, tables["predriver"]["cc_w_um"])
    for cell, found in plans.items():
        nets = CELLS[cell].nets
        if set(found.nets) != set(nets):
            raise EstimateError(f"the floorplan of {cell} plans {', '.join(found.nets)}, not {', '.join(nets)}")
        plans[cell] = Floorplan({net: found.nets[net] for net in nets}, found.width, found.height)
    return plans


def estimate(design, cells=tuple(CELLS), batch=(), layers=None):
    """Wiring capacitance to vss in fF of each net of each cell named, by cell and net."""
    unknown = sorted(set(cells) - set(CELLS))
    if unknown:
        raise EstimateError(f"no floorplan for {', '.join(unknown)}; cells are {', '.join(CELLS)}")
    layers = layers or _kit_layers(str(ngspice.kit_root()))
    plans = floorplans(design, batch)
    return {cell: {net: net_ff(pieces, layers) for net, pieces in plans[cell].nets.items()} for cell in cells}


# the spice include

def design_label(design, source=None):
    """The design point named in the include: its file when given, and a digest of its values."""
    digest = hashlib.sha256(json.dumps(design, sort_keys=True).encode()).hexdigest()[:12]
    return f"{source} (sha256 {digest})" if source else f"sha256 {digest}"


def _element(net):
    return "c" + re.sub(r"\W", "_", net)


def include_text(design, cells, batch=(), source=None, layers=None):
    found = estimate(design, cells, batch, layers)
    lines = [f"* generated by velum.estimate from the design point {design_label(design, source)}"]
    if batch:
        lines.append(f"* batch parameters: {', '.join(batch)}")
    lines.append("* estimated wiring capacitance of each net to vss, from the cells' floorplans")
    # callers name the cells as a set, so they are written in a fixed order
    for cell in sorted(cells):
        lines += ["", f".subckt {cell}_wiring {' '.join(CELLS[cell].nets)} vss"]
        for net, value in found[cell].items():
            text = value.expression(1e-15) if isinstance(value, Sized) else f"{value:.6g}f"
            lines.append(f"{_element(net)} {net} vss {text}")
        lines.append(f".ends {cell}_wiring")
    return "\n".join(lines) + "\n"


def write_include(design, path, cells, batch=(), source=None):
    """Writes one CELL_wiring subcircuit for each cell named, for render_cell(..., wiring=cells)."""
    path = Path(path)
    text = include_text(design, cells, batch, source)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# the extraction

def extracted_cell(path):
    """The cell of an extracted netlist: the name of the one subcircuit it defines, in lower case."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"{path}: {getattr(error, 'strerror', None) or error}") from None
    names = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise EstimateError(f"{path}:{number}: cannot read the subcircuit line {line.strip()!r}")
            names.append(words[1].lower())
    if len(names) != 1:
        raise EstimateError(f"{path}: {len(names)} subcircuits, not the one of an extracted cell")
    return names[0]


def compare(design, cell, path, layers=None):
    """Each compared net of a drawn cell as (estimate, extraction, their ratio) in fF, the extraction from the
    cell's RC netlist at path summed by velum.extracted."""
    if cell not in COMPARED:
        raise EstimateError(f"no extraction to compare for {cell}; compared cells are {', '.join(COMPARED)}")
    held = extracted_cell(path)
    if held != cell:
        raise EstimateError(f"{path} holds {held}, not {cell}")
    nets = COMPARED[cell]
    try:
        found = extracted.read_capacitance_ff(path, nets)
    except extracted.ExtractionError as error:
        raise EstimateError(str(error)) from None
    empty = [net for net in nets if not found[net] > 0]
    if empty:
        raise EstimateError(f"{path}: no capacitance on {', '.join(empty)}")
    ours = estimate(design, [cell], layers=layers)[cell]
    return {net: (ours[net], found[net], ours[net] / found[net]) for net in nets}
