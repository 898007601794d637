from dataclasses import dataclass

import klayout.db as db

import velum.cells

from . import LayoutError, tech
from .draw import (box_tuple, bus_width, draw_row, fill, gate_bar_span, head_stack, mirrored, mirrored_y, pcell, pin,
                   rect, resistor_pad, snap, stack, tap_margins, top_via, um)
from .rows import shared_row, split_row
from .pair import (BRIDGE_OVERLAP, BUS_SPACE, COLUMN_SPACE, COLUMN_W, PIN, SIDES, axis_rows, band_above, buses_low,
                    column_pin, coupling, draw_bands, draw_gates, mirror_pins, plates)

NAME = "vga"

# rsil carries 2 mA and rppd 1.2 mA per um of width (the PCells' Imax)
RSIL_DENSITY = 2.0

# diffusions of M2's groups apart (Act.b)
DIFFUSION_BREAK = 0.21
# the load above the band and the gate resistor above the load, both lying along the rows
RESISTOR_SPACE = 0.8
# the gate resistor's far head: its stack outside the coupling capacitor and its TopMetal1 pad
HEAD_PAD = 1.0
HEAD_PAD_H = 2.0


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
    rows: object
    vcas_bar: db.DBox
    vcas_stack: db.DBox
    vss_bus: db.DBox
    d1_bus: db.DBox
    out_bus: db.DBox
    band: db.DBox
    vss_straps: list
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

    # M1's row on the left, its gates fed from the coupling capacitor, M2's on the right
    rows = axis_rows(m1_row, m2_row, w1, w2)
    landing, m2_right = rows.landing, rows.second_right

    # the gate resistor's g1p head stands over the gate stack, which fixes where the vb1 column falls
    turn = db.DTrans(db.DTrans.R90)
    resistor_heads = [turn * db.DBox(*head) for head in pcells.resistor_heads]
    gate_head, bias_head = sorted(resistor_heads, key=lambda box: box.center().x)
    resistor_x = snap(landing.center().x - gate_head.center().x)
    vb1_x = resistor_x + bias_head.center().x
    vb1_span = (vb1_x - COLUMN_W / 2, vb1_x + COLUMN_W / 2)

    # vcas: the bar runs past the row's right end onto a stack up to Metal4, right of the vb1 column where the
    # row ends under it
    vcas_bar, vcas_stack = rows.bias_bar(_clear(m2_right + COLUMN_SPACE, COLUMN_W, [vb1_span]))

    # load along the rows, turned a quarter, its out head over the M2 row's right end unless its vdd column
    # would then stand left of the M1 row, where the gate stack is, or on the vb1 or vcas column
    vdd_w = bus_width(2 * current, 4)
    load_heads = [db.DBox(*head) for head in pcells.load_heads]
    turned = [turn * head for head in load_heads]
    out_head, vdd_head = sorted(turned, key=lambda box: -box.center().x)
    load_box = turn * db.DBox(*pcells.load)
    out_x = snap(max(m2_right - out_head.right, vdd_w / 2 + COLUMN_SPACE - vdd_head.center().x))
    vdd_left = out_x + vdd_head.center().x - vdd_w / 2
    out_x = snap(out_x + _clear(vdd_left, vdd_w, [vb1_span, (vcas_stack.left, vcas_stack.right)]) - vdd_left)

    # buses on Metal3 for the half's current, and the vss bus on the axis over the M1 row for both halves; the out
    # bus runs on to the load's out head where that stands past the row's end
    bus_w = bus_width(current, 3)
    vss_w = bus_width(2 * current, 3)
    low = buses_low(rows, vcas_stack)
    d1_bus = db.DBox(0, low, m2_right, low + bus_w)
    out_head_right = out_x + out_head.center().x + max(bus_w, out_head.width()) / 2
    out_bus = db.DBox(rows.second_left, d1_bus.top + BUS_SPACE, max(vcas_stack.right + COLUMN_SPACE, out_head_right),
                      d1_bus.top + BUS_SPACE + bus_w)
    vss_bus = db.DBox(landing.left, -vss_w / 2, m1_row.width, vss_w / 2)
    band = band_above(rows, out_bus)
    # every source strip of M1 but the one the gate run leaves from rises to the band
    vss_straps = [x for x in m1_row.strips("vss")[2:]]

    # coupling capacitor right of the gate stack
    capacitor, plate, top_plate, mim, bridge = coupling(pcells, landing)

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
    head_pad = db.DBox(landing.left - BRIDGE_OVERLAP, head_y - HEAD_PAD_H / 2, top_plate.left + BRIDGE_OVERLAP,
                       head_y + HEAD_PAD_H / 2)

    # columns of both halves on Metal4
    vdd_x = load_heads[1].center().x
    vdd_column = db.DBox(vdd_x - vdd_w / 2, -load_heads[1].top, vdd_x + vdd_w / 2, load_heads[1].top)
    vb1_column = db.DBox(vb1_span[0], -resistor_heads[1].top, vb1_span[1], resistor_heads[1].top)
    vcas_column = db.DBox(vcas_stack.left, -out_bus.top, vcas_stack.right, vcas_stack.top)

    # ports
    out_pin = db.DBox(out_bus.right - PIN, out_bus.bottom, out_bus.right, out_bus.top)
    in_pin = db.DBox(plate.left, plate.top - PIN, plate.left + PIN, plate.top)
    pins = mirror_pins({"inp": (5, in_pin), "outp": (3, out_pin)})
    pins |= {"vss": (3, db.DBox(vss_bus.left, vss_bus.bottom, vss_bus.left + PIN, vss_bus.top)),
             "vdd": column_pin(vdd_column), "vb1": column_pin(vb1_column), "vcas": column_pin(vcas_column)}

    # outline
    margins = pcells.tap_margins
    boxes = [*rows.diffusions(), vss_bus, vcas_column, vdd_column, vb1_column]
    for box in (plate, landing, bridge, rows.gate_run, d1_bus, out_bus, vcas_bar, vcas_stack, head_pad, head_landing,
                load_box.moved(load.disp), resistor_box.moved(resistor.disp),
                band.enlarged(db.DVector(margins[0], margins[1]))):
        boxes += [box, mirrored(box, 0)]
    outline = db.DBox()
    for box in boxes:
        outline += box

    return Plan(
        rows=rows, vcas_bar=vcas_bar, vcas_stack=vcas_stack, vss_bus=vss_bus, d1_bus=d1_bus, out_bus=out_bus,
        band=band, vss_straps=vss_straps, bridge=bridge, capacitor=capacitor, plate=plate,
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
    plate, top_plate, mim = plates(cells["capacitor"])
    sample = _pitch_sample(layout, point)
    return PCells(m1=sample.m1, m2=sample.m2, tap_margins=tap_margins(),
                  capacitor=box_tuple(cells["capacitor"].dbbox()), plate=plate, top_plate=top_plate, mim=mim,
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
    rows = geometry.rows
    m1_poly, m2_poly = gate_bar_span(point["m1_finger_w_um"] / 2), gate_bar_span(point["m2_finger_w_um"] / 2)
    buses = {"d1p": geometry.d1_bus, "d1n": mirrored(geometry.d1_bus, 0), "outp": geometry.out_bus,
             "outn": mirrored(geometry.out_bus, 0)}
    draw_row(cell, cells["m1"], rows.first, 0, rows.first_bottom, point["m1_finger_w_um"], point["m1_l_um"], buses,
             {"g1p": m1_poly, "g1n": mirrored_y(m1_poly)}, (rows.first_tie_y, -rows.first_tie_y),
             ("vss", geometry.vss_bus), geometry.band, geometry.vss_straps)
    draw_row(cell, cells["m2"], rows.second, rows.second_left, rows.second_bottom, point["m2_finger_w_um"],
             point["m2_l_um"], buses, {"vcas": m2_poly}, (rows.second_tie_y,))

    # g1p above and g1n below to the gate stacks; vcas above to its column
    draw_gates(cell, rows, {"p": "g1p", "n": "g1n"}, geometry.bridge,
               (geometry.vcas_bar, geometry.vcas_stack, geometry.vcas_column))

    # buses and the substrate tie bands
    fill(cell, metal[3], geometry.vss_bus)
    for box in (geometry.d1_bus, geometry.out_bus):
        for drawn in both(box):
            fill(cell, metal[3], drawn)
    draw_bands(cell, geometry.band)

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


