from dataclasses import dataclass

import klayout.db as db

import velum.cells

from . import LayoutError, tech
from .draw import (CONT_METAL_HALF, box_tuple, bus_width, draw_row, fill, gate_bar_span, head_stack, mirrored,
                   mirrored_y, pcell, pin, place, rect, resistor_pad, runs, snap, stack, tap_margins, top_via, um,
                   via_column)
from .rows import shared_row, split_row

NAME = "vga"
SIDES = ("p", "n")

# rsil carries 2 mA and rppd 1.2 mA per um of width (the PCells' Imax)
RSIL_DENSITY = 2.0

# gate bars on Metal1, and the gap between the M1 and M2 rows
GATE_METAL_W = 0.5
ROW_GAP = 1.0
DIFFUSION_BREAK = 0.21
# metal3 buses of each half above the rows: d1, then out; the substrate tie band above them
BUS_SPACE = 0.4
BAND_SPACE = 0.6
BAND_H = 0.7
# the load above the band and the gate resistor above the load, both lying along the rows
RESISTOR_SPACE = 0.8
# gate stack left of the M1 row, outside the coupling capacitor, and the TopMetal1 reaching its top plate
LANDING_W = 0.72
LANDING_H = 1.8
LANDING_SPACE = 0.3
BRIDGE_OVERLAP = 0.5
BRIDGE_MARGIN = 0.2
# metal4 columns joining both halves: vdd at the loads, vb1 at the gate resistors, vcas at the right edge
COLUMN_W = 1.0
COLUMN_SPACE = 0.5
HEAD_PAD = 1.0
PIN = 0.5


@dataclass(frozen=True)
class PCells:
    """Extents of the kit's PCells in um, each box as (left, bottom, right, top) in the PCell's own frame."""
    m1: tuple
    m2: tuple
    tap_margins: tuple
    capacitor: tuple
    plate: tuple
    top_plate: tuple
    mim: tuple
    load: tuple
    load_heads: tuple
    resistor: tuple
    resistor_heads: tuple


@dataclass(frozen=True)
class Plan:
    """Every part of the cell in um, centred on the axis y = 0. The P half lies above the axis and the N half
    is its mirror image, so each mirrored part is planned for P and drawn twice."""
    m1_row: object
    m2_row: object
    m1_left: float
    m2_left: float
    m1_bottom: float
    m2_bottom: float
    m1_bars: tuple
    m2_bars: tuple
    m1_tie_y: float
    m2_tie_y: float
    turn_x: float
    gate_run: db.DBox
    vcas_bar: db.DBox
    vcas_stack: db.DBox
    vss_bus: db.DBox
    d1_bus: db.DBox
    out_bus: db.DBox
    band: db.DBox
    vss_straps: list
    landing: db.DBox
    bridge: db.DBox
    capacitor: db.DVector
    plate: db.DBox
    top_plate: db.DBox
    mim: db.DBox
    load: db.DTrans
    load_heads: tuple
    out_link: db.DBox
    resistor: db.DTrans
    resistor_heads: tuple
    head_landing: db.DBox
    head_pad: db.DBox
    vdd_column: db.DBox
    vb1_column: db.DBox
    vcas_column: db.DBox
    pins: dict
    outline: db.DBox

    def side(self, box, side):
        """A box planned for the P side, on the given side."""
        return box if side == "p" else mirrored(box, 0)


def design_point(design):
    return velum.cells.point(design, NAME)


def _rows(point, pcells):
    """The M1 and M2 rows from the PCells' pitch: M1P and M1N paired on their d1 strips with vss between the
    pairs, M2P and M2N in four groups, each on its own diffusion."""
    m1, m2 = db.DBox(*pcells.m1), db.DBox(*pcells.m2)
    m1_gates, m2_gates = 2 * point["m1_fingers"] + 2, point["m2_fingers"] // 2 + 2
    m1_pitch = (m1.width() - tech.STRIP_W) / m1_gates
    m2_pitch = (m2.width() - tech.STRIP_W) / m2_gates
    m1_row = shared_row(point["m1_fingers"], "vss", {"p": "d1p", "n": "d1n"}, {"p": "g1p", "n": "g1n"}, m1_pitch)
    m2_row = split_row(point["m2_fingers"], {"p": "d1p", "n": "d1n"}, {"p": "outp", "n": "outn"},
                       {"p": "vcas", "n": "vcas"}, m2_pitch, DIFFUSION_BREAK)
    return m1_row, m2_row


def _clear(left, width, columns):
    """The least left edge from left on of a Metal4 column of width that keeps COLUMN_SPACE from each of columns,
    given as (left, right)."""
    for low, high in sorted(columns):
        if left < high + COLUMN_SPACE and low - COLUMN_SPACE < left + width:
            left = high + COLUMN_SPACE
    return left


def plan(point, pcells):
    w1, w2 = point["m1_finger_w_um"], point["m2_finger_w_um"]
    m1_row, m2_row = _rows(point, pcells)
    current = point["drain_current_ma"]
    load_w = point["load_w_um"]
    if current > RSIL_DENSITY * load_w:
        raise LayoutError(f"load_w_um = {load_w:g} carries at most {RSIL_DENSITY * load_w:g} mA in rsil, less than "
                          f"drain_current_ma = {current:g}")

    # rows side by side on the axis, M1 from x = 0
    m1_bottom, m2_bottom = snap(-w1 / 2), snap(-w2 / 2)
    m1_top, m2_top = m1_bottom + w1, m2_bottom + w2
    m1_left = 0.0
    m2_left = snap(m1_row.width + ROW_GAP)
    m2_right = m2_left + m2_row.width

    # gate bars above each row, M1's below too for g1n
    metal_gap = tech.METAL1_WIDE_SPACE
    m1_bars = (m1_top + metal_gap, m1_top + metal_gap + GATE_METAL_W)
    m2_bars = (m2_top + metal_gap, m2_top + metal_gap + GATE_METAL_W)
    m1_tie_y = m1_bars[1] + tech.WIDE_SPACE + CONT_METAL_HALF
    m2_tie_y = -(m2_bars[1] + tech.WIDE_SPACE + CONT_METAL_HALF)

    # g1p leaves the row on Metal2 at its first source strip, left to the gate stack
    turn_x = m1_row.strip_x[1]
    landing_right = m1_left - LANDING_SPACE
    landing_middle = (m1_bars[0] + m1_bars[1]) / 2 + LANDING_H / 2
    landing = db.DBox(landing_right - LANDING_W, landing_middle - LANDING_H / 2, landing_right,
                      landing_middle + LANDING_H / 2)
    gate_run = db.DBox(landing.left, m1_bars[0], turn_x + tech.VIA_SIZE / 2 + tech.VIA_ENCLOSURE,
                       max(m1_bars[1], landing.top))

    # the gate resistor's g1p head stands over the gate stack, which fixes where the vb1 column falls
    turn = db.DTrans(db.DTrans.R90)
    resistor_heads = [turn * db.DBox(*head) for head in pcells.resistor_heads]
    gate_head, bias_head = sorted(resistor_heads, key=lambda box: box.center().x)
    resistor_x = snap(landing.center().x - gate_head.center().x)
    vb1_x = resistor_x + bias_head.center().x
    vb1_span = (vb1_x - COLUMN_W / 2, vb1_x + COLUMN_W / 2)

    # vcas: the bar runs past the row's right end onto a stack up to Metal4, right of the vb1 column where the
    # row ends under it
    stack_left = _clear(m2_right + COLUMN_SPACE, COLUMN_W, [vb1_span])
    vcas_bar = db.DBox(m2_left + m2_row.gate_x[1] - CONT_METAL_HALF, m2_bars[0], stack_left + COLUMN_W, m2_bars[1])
    vcas_stack = db.DBox(stack_left, m2_bars[0], stack_left + COLUMN_W, m2_bars[0] + COLUMN_W)

    # load along the rows, turned a quarter, its out head over the M2 row's right end unless its vdd column
    # would then stand left of the M1 row, where the gate stack is, or on the vb1 or vcas column
    vdd_w = bus_width(2 * current, 4)
    load_heads = [db.DBox(*head) for head in pcells.load_heads]
    turned = [turn * head for head in load_heads]
    out_head, vdd_head = sorted(turned, key=lambda box: -box.center().x)
    load_box = turn * db.DBox(*pcells.load)
    out_x = snap(max(m2_right - out_head.right, m1_left + vdd_w / 2 + COLUMN_SPACE - vdd_head.center().x))
    vdd_left = out_x + vdd_head.center().x - vdd_w / 2
    out_x = snap(out_x + _clear(vdd_left, vdd_w, [vb1_span, (vcas_stack.left, vcas_stack.right)]) - vdd_left)

    # buses on Metal3 for the half's current, and the vss bus on the axis over the M1 row for both halves; the out
    # bus runs on to the load's out head where that stands past the row's end
    bus_w = bus_width(current, 3)
    vss_w = bus_width(2 * current, 3)
    low = max(m1_tie_y + CONT_METAL_HALF, vcas_stack.top) + BUS_SPACE
    d1_bus = db.DBox(m1_left, low, m2_right, low + bus_w)
    out_head_right = out_x + out_head.center().x + max(bus_w, out_head.width()) / 2
    out_bus = db.DBox(m2_left, d1_bus.top + BUS_SPACE, max(vcas_stack.right + COLUMN_SPACE, out_head_right),
                      d1_bus.top + BUS_SPACE + bus_w)
    vss_bus = db.DBox(landing.left, -vss_w / 2, m1_left + m1_row.width, vss_w / 2)
    band = db.DBox(m1_left, out_bus.top + BAND_SPACE, m2_right, out_bus.top + BAND_SPACE + BAND_H)
    # every source strip of M1 but the one the gate run leaves from rises to the band
    vss_straps = [x for x in m1_row.strips("vss")[2:]]

    # coupling capacitor right of the gate stack, its bottom plate above the axis
    plate, top_plate, mim = (db.DBox(*box) for box in (pcells.plate, pcells.top_plate, pcells.mim))
    capacitor = db.DVector(landing.right + tech.WIDE_SPACE - plate.left, tech.PLATE_SPACE / 2 - plate.bottom)
    plate, top_plate, mim = (box.moved(capacitor) for box in (plate, top_plate, mim))
    bridge = db.DBox(landing.left - BRIDGE_OVERLAP, landing.bottom - BRIDGE_MARGIN, top_plate.left + BRIDGE_OVERLAP,
                     landing.top + BRIDGE_MARGIN)

    # load above the band
    shift = db.DVector(out_x, snap(band.top + RESISTOR_SPACE - load_box.bottom))
    load = db.DTrans(db.DTrans.R90, shift)
    load_heads = (resistor_pad(out_head.moved(shift), bus_w), resistor_pad(vdd_head.moved(shift), vdd_w))
    out_link = db.DBox(load_heads[0].left, out_bus.bottom, load_heads[0].right, load_heads[0].top)

    # gate resistor above the load, its vb1 head to the right
    resistor_box = turn * db.DBox(*pcells.resistor)
    load_top = (load_box.moved(shift)).top
    shift = db.DVector(resistor_x, snap(load_top + RESISTOR_SPACE - resistor_box.bottom))
    resistor = db.DTrans(db.DTrans.R90, shift)
    resistor_heads = (gate_head.moved(shift), resistor_pad(bias_head.moved(shift), COLUMN_W))
    head_y = resistor_heads[0].center().y
    head_landing = db.DBox(landing.left, head_y - HEAD_PAD / 2, landing.right, head_y + HEAD_PAD / 2)
    head_pad = db.DBox(landing.left - BRIDGE_OVERLAP, head_y - 1.0, top_plate.left + BRIDGE_OVERLAP, head_y + 1.0)

    # columns of both halves on Metal4
    vdd_x = load_heads[1].center().x
    vdd_column = db.DBox(vdd_x - vdd_w / 2, -load_heads[1].top, vdd_x + vdd_w / 2, load_heads[1].top)
    vb1_column = db.DBox(vb1_span[0], -resistor_heads[1].top, vb1_span[1], resistor_heads[1].top)
    vcas_column = db.DBox(vcas_stack.left, -out_bus.top, vcas_stack.right, vcas_stack.top)

    # ports
    out_pin = db.DBox(out_bus.right - PIN, out_bus.bottom, out_bus.right, out_bus.top)
    in_pin = db.DBox(plate.left, plate.top - PIN, plate.left + PIN, plate.top)
    pins = {
        "inp": (5, in_pin), "inn": (5, mirrored(in_pin, 0)),
        "outp": (3, out_pin), "outn": (3, mirrored(out_pin, 0)),
        "vss": (3, db.DBox(vss_bus.left, vss_bus.bottom, vss_bus.left + PIN, vss_bus.top)),
        "vdd": (4, db.DBox(vdd_column.left, vdd_column.bottom, vdd_column.right, vdd_column.bottom + PIN)),
        "vb1": (4, db.DBox(vb1_column.left, vb1_column.bottom, vb1_column.right, vb1_column.bottom + PIN)),
        "vcas": (4, db.DBox(vcas_column.left, vcas_column.bottom, vcas_column.right, vcas_column.bottom + PIN)),
    }

    # outline
    margins = pcells.tap_margins
    boxes = [db.DBox(m1_left, m1_bottom, m1_left + m1_row.width, m1_top),
             db.DBox(m2_left, m2_bottom, m2_right, m2_top), vss_bus, vcas_column, vdd_column, vb1_column]
    for box in (plate, landing, bridge, gate_run, d1_bus, out_bus, vcas_bar, vcas_stack, head_pad, head_landing,
                load_box.moved(load.disp), resistor_box.moved(resistor.disp),
                band.enlarged(db.DVector(margins[0], margins[1]))):
        boxes += [box, mirrored(box, 0)]
    outline = db.DBox()
    for box in boxes:
        outline += box

    return Plan(
        m1_row=m1_row, m2_row=m2_row, m1_left=m1_left, m2_left=m2_left, m1_bottom=m1_bottom, m2_bottom=m2_bottom,
        m1_bars=m1_bars, m2_bars=m2_bars, m1_tie_y=m1_tie_y, m2_tie_y=m2_tie_y, turn_x=turn_x, gate_run=gate_run,
        vcas_bar=vcas_bar, vcas_stack=vcas_stack, vss_bus=vss_bus, d1_bus=d1_bus, out_bus=out_bus, band=band,
        vss_straps=vss_straps, landing=landing, bridge=bridge, capacitor=capacitor, plate=plate,
        top_plate=top_plate, mim=mim, load=load, load_heads=load_heads, out_link=out_link, resistor=resistor,
        resistor_heads=resistor_heads, head_landing=head_landing, head_pad=head_pad, vdd_column=vdd_column,
        vb1_column=vb1_column, vcas_column=vcas_column, pins=pins, outline=outline)


def _mos(layout, gates, width, length):
    return pcell(layout, "nmos", {"w": um(width * gates), "l": um(length), "ng": str(gates)})


def _create(layout, point):
    """The PCells of the cell, those of each row by their gate count."""
    m1_row, m2_row = _rows(point, _pitch_sample(layout, point))
    cells = {"capacitor": pcell(layout, "cmim", {"w": um(point["cin_w_um"]), "l": um(point["cin_l_um"])}),
             "load": pcell(layout, "rsil", {"w": um(point["load_w_um"]), "l": um(point["load_l_um"]), "b": "0"}),
             "resistor": pcell(layout, "rppd", {"w": um(point["rb_w_um"]), "l": um(point["rb_l_um"]), "b": "0"})}
    for name, row in (("m1", m1_row), ("m2", m2_row)):
        width, length = point[f"{name}_finger_w_um"], point[f"{name}_l_um"]
        cells[name] = {gates: _mos(layout, gates, width, length) for gates in {gates for _, gates in row.diffusions}}
    return cells


def _pitch_sample(layout, point):
    """The PCells that fix each row's pitch, and the rest as empty boxes, for _rows()."""
    m1 = _mos(layout, 2 * point["m1_fingers"] + 2, point["m1_finger_w_um"], point["m1_l_um"])
    m2 = _mos(layout, point["m2_fingers"] // 2 + 2, point["m2_finger_w_um"], point["m2_l_um"])
    empty = (0, 0, 0, 0)
    return PCells(m1=box_tuple(m1.dbbox()), m2=box_tuple(m2.dbbox()), tap_margins=empty, capacitor=empty,
                  plate=empty, top_plate=empty, mim=empty, load=empty, load_heads=(), resistor=empty,
                  resistor_heads=())


def _heads(cell):
    layout = cell.layout()
    return tuple(box_tuple(shape.dbbox()) for shape in sorted(
        cell.each_shape(layout.layer(*tech.METAL[1])), key=lambda shape: shape.dbbox().bottom))


def _extents(layout, point, cells):
    capacitor = cells["capacitor"]
    plate = next(capacitor.each_shape(layout.layer(*tech.METAL[5]))).dbbox()
    top_plate = next(capacitor.each_shape(layout.layer(*tech.METAL[6]))).dbbox()
    mim = next(capacitor.each_shape(layout.layer(*tech.MIM))).dbbox()
    sample = _pitch_sample(layout, point)
    return PCells(m1=sample.m1, m2=sample.m2, tap_margins=tap_margins(), capacitor=box_tuple(capacitor.dbbox()),
                  plate=box_tuple(plate), top_plate=box_tuple(top_plate), mim=box_tuple(mim),
                  load=box_tuple(cells["load"].dbbox()), load_heads=_heads(cells["load"]),
                  resistor=box_tuple(cells["resistor"].dbbox()), resistor_heads=_heads(cells["resistor"]))


def measure(layout, point):
    return _extents(layout, point, _create(layout, point))


def draw(layout, point):
    cell = layout.create_cell(NAME)
    cells = _create(layout, point)
    geometry = plan(point, _extents(layout, point, cells))
    metal = tech.METAL

    def both(box):
        return [box, mirrored(box, 0)]

    # rows
    m1_poly, m2_poly = gate_bar_span(point["m1_finger_w_um"] / 2), gate_bar_span(point["m2_finger_w_um"] / 2)
    buses = {"d1p": geometry.d1_bus, "d1n": mirrored(geometry.d1_bus, 0), "outp": geometry.out_bus,
             "outn": mirrored(geometry.out_bus, 0)}
    draw_row(cell, cells["m1"], geometry.m1_row, geometry.m1_left, geometry.m1_bottom, point["m1_finger_w_um"],
             point["m1_l_um"], buses, {"g1p": m1_poly, "g1n": mirrored_y(m1_poly)},
             (geometry.m1_tie_y, -geometry.m1_tie_y), ("vss", geometry.vss_bus), geometry.band, geometry.vss_straps)
    draw_row(cell, cells["m2"], geometry.m2_row, geometry.m2_left, geometry.m2_bottom, point["m2_finger_w_um"],
             point["m2_l_um"], buses, {"vcas": m2_poly}, (geometry.m2_tie_y,))

    # metal gate bars: g1p above and g1n below, leaving to the gate stacks on Metal2; vcas above to its stack
    m1_gates = [geometry.m1_left + x for x in geometry.m1_row.gate_x]
    for side in SIDES:
        first = runs(m1_gates, geometry.m1_row.gate_net, f"g1{side}")
        last = max(run[-1] for run in first)
        bar = db.DBox(geometry.turn_x - tech.VIA_SIZE / 2 - tech.VIA1_ENCLOSURE, geometry.m1_bars[0],
                      last + CONT_METAL_HALF, geometry.m1_bars[1])
        fill(cell, metal[1], geometry.side(bar, side))
        drawn = geometry.side(bar, side)
        via_column(cell, 1, geometry.turn_x, drawn.bottom, drawn.top)
        fill(cell, metal[2], geometry.side(geometry.gate_run, side))
        landing = geometry.side(geometry.landing, side)
        stack(cell, landing, 1, 5)
        top_via(cell, landing)
        fill(cell, metal[6], geometry.side(geometry.bridge, side))
    fill(cell, metal[1], geometry.vcas_bar)
    stack(cell, geometry.vcas_stack, 1, 4)
    fill(cell, metal[4], geometry.vcas_column)

    # buses and the substrate tie bands
    fill(cell, metal[3], geometry.vss_bus)
    for box in (geometry.d1_bus, geometry.out_bus):
        for drawn in both(box):
            fill(cell, metal[3], drawn)
    for box in both(geometry.band):
        place(cell, pcell(layout, "ptap1", {"w": um(box.width()), "l": um(box.height())}), box.left, box.bottom)

    # capacitors, loads and gate resistors, the N side mirrored
    for side in SIDES:
        flip = db.DTrans(db.DTrans.M0) if side == "n" else db.DTrans()
        cell.insert(db.DCellInstArray(cells["capacitor"].cell_index(), flip * db.DTrans(geometry.capacitor)))
        cell.insert(db.DCellInstArray(cells["load"].cell_index(), flip * geometry.load))
        cell.insert(db.DCellInstArray(cells["resistor"].cell_index(), flip * geometry.resistor))

        for head, upper in zip(geometry.load_heads, (3, 4)):
            head_stack(cell, cells["load"], flip * geometry.load, geometry.side(head, side), upper)
        fill(cell, metal[3], geometry.side(geometry.out_link, side))
        gate_head, bias_head = (geometry.side(head, side) for head in geometry.resistor_heads)
        head_stack(cell, cells["resistor"], flip * geometry.resistor, bias_head, 4)
        head_landing = geometry.side(geometry.head_landing, side)
        rect(cell, metal[1], min(gate_head.left, head_landing.left), gate_head.bottom,
             max(gate_head.right, head_landing.right), gate_head.top)
        stack(cell, head_landing, 1, 5)
        top_via(cell, head_landing)
        fill(cell, metal[6], geometry.side(geometry.head_pad, side))
    fill(cell, metal[4], geometry.vdd_column)
    fill(cell, metal[4], geometry.vb1_column)

    for port, (level, box) in geometry.pins.items():
        pin(cell, level, box, port)
    return geometry.pins


