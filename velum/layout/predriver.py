import math
from dataclasses import dataclass

import klayout.db as db

import velum.cells

from . import LayoutError, tech
from .draw import (CONT_METAL_HALF, STRAP_SPACE, STRAP_STEP, STRAP_W, box_tuple, bus_width, draw_row, fill,
                   gate_bar_span, head_stack, mirrored, mirrored_y, pcell, pin, place, rect, resistor_pad, runs, snap,
                   stack, strap_width, tap_margins, top_via, um, via_column)
from .rows import shared_row

NAME = "predriver"
SIDES = ("p", "n")

# gate bars on Metal1, and the gap between the follower and sink rows
GATE_METAL_W = 0.5
ROW_GAP = 1.0
# metal3 out bus of each half above the rows, and the substrate tie band above it
BUS_SPACE = 0.4
BAND_SPACE = 0.6
BAND_H = 0.7
# gate stack left of the follower row, outside the coupling capacitor, and the TopMetal1 reaching its top plate
LANDING_W = 0.72
LANDING_H = 1.8
LANDING_SPACE = 0.3
BRIDGE_OVERLAP = 0.5
BRIDGE_MARGIN = 0.2
# gate resistors upright left of the gate stacks, P's and N's in columns of their own with vdd's between
RESISTOR_SPACE = 1.0
# metal4 columns joining both halves: vdd between the resistors and vb4 right of the sink row
COLUMN_W = 1.0
COLUMN_SPACE = 0.5
PIN = 0.5


@dataclass(frozen=True)
class PCells:
    """Extents of the kit's PCells in um, each box as (left, bottom, right, top) in the PCell's own frame."""
    m3: tuple
    m4: tuple
    tap_margins: tuple
    plate: tuple
    top_plate: tuple
    mim: tuple
    resistor: tuple
    resistor_heads: tuple


@dataclass(frozen=True)
class Plan:
    """Every part of the cell in um, centred on the axis y = 0. The P half lies above the axis and the N half
    is its mirror image, so each mirrored part is planned for P and drawn twice."""
    m3_row: object
    m4_row: object
    m3_left: float
    m4_left: float
    m3_bottom: float
    m4_bottom: float
    m3_bars: tuple
    m4_bars: tuple
    m3_tie_y: float
    m4_tie_y: float
    turn_x: float
    gate_run: db.DBox
    vb4_bar: db.DBox
    vb4_stack: db.DBox
    vdd_bus: db.DBox
    vss_bus: db.DBox
    out_bus: db.DBox
    band: db.DBox
    vss_straps: list
    straps: dict
    landing: db.DBox
    bridge: db.DBox
    capacitor: db.DVector
    plate: db.DBox
    top_plate: db.DBox
    mim: db.DBox
    resistors: dict
    gate_landings: dict
    vdd_pads: dict
    head_pads: dict
    vdd_links: dict
    vdd_column: db.DBox
    vb4_column: db.DBox
    pins: dict
    outline: db.DBox

    def side(self, box, side):
        """A box planned for the P side, on the given side."""
        return box if side == "p" else mirrored(box, 0)


def design_point(design):
    return velum.cells.point(design, NAME)


def _rows(point, pcells):
    """The follower row, M3P and M3N paired on their out strips with vdd between the pairs, and the sink row
    likewise with vss, from the PCells' pitch."""
    m3, m4 = db.DBox(*pcells.m3), db.DBox(*pcells.m4)
    m3_pitch = (m3.width() - tech.STRIP_W) / (2 * point["m3_fingers"] + 2)
    m4_pitch = (m4.width() - tech.STRIP_W) / (2 * point["m4_fingers"] + 2)
    out = {"p": "outp", "n": "outn"}
    m3_row = shared_row(point["m3_fingers"], "vdd", out, {"p": "g3p", "n": "g3n"}, m3_pitch)
    m4_row = shared_row(point["m4_fingers"], "vss", out, {"p": "vb4", "n": "vb4"}, m4_pitch)
    return m3_row, m4_row


def plan(point, pcells):
    w3, w4 = point["m3_finger_w_um"], point["m4_finger_w_um"]
    m3_row, m4_row = _rows(point, pcells)
    current = point["drain_current_ma"]

    # an out strip carries the current of its pair of fingers on its Metal2 strap, widened for it up to Mn.b from
    # the rail straps beside it; the followers' first out strip stands beside the gate run, which is wide (Mn.e)
    run_reach = tech.VIA_SIZE / 2 + tech.VIA_ENCLOSURE
    straps = {}
    for device, row in (("m3", m3_row), ("m4", m4_row)):
        strip_ma = 2 * current / point[f"{device}_fingers"]
        widest = 2 * (row.pitch - STRAP_SPACE) - STRAP_W
        if device == "m3":
            widest = min(widest, 2 * (row.pitch - run_reach - tech.WIDE_SPACE))
        widest = math.floor(widest / STRAP_STEP + 1e-6) * STRAP_STEP
        straps[device] = strap_width(strip_ma, widest)
        if straps[device] is None:
            raise LayoutError(f"an out strip would carry {strip_ma:.3f} mA, more than the {widest:.2f} um Metal2 "
                              f"strap that {device}'s pitch leaves room for takes "
                              f"({widest * tech.CURRENT_DENSITY[2]:.2f} mA): use more {device}_fingers")

    # rows side by side on the axis, the followers from x = 0
    m3_bottom, m4_bottom = snap(-w3 / 2), snap(-w4 / 2)
    m3_top, m4_top = m3_bottom + w3, m4_bottom + w4
    m3_left = 0.0
    m4_left = snap(m3_row.width + ROW_GAP)
    m4_right = m4_left + m4_row.width

    # gate bars: g3p above the followers and g3n below, vb4 above the sinks
    metal_gap = tech.METAL1_WIDE_SPACE
    m3_bars = (m3_top + metal_gap, m3_top + metal_gap + GATE_METAL_W)
    m4_bars = (m4_top + metal_gap, m4_top + metal_gap + GATE_METAL_W)
    m3_tie_y = m3_bars[1] + tech.WIDE_SPACE + CONT_METAL_HALF
    m4_tie_y = -(m4_bars[1] + tech.WIDE_SPACE + CONT_METAL_HALF)

    # g3p leaves the row on Metal2 at its first vdd strip, left to the gate stack
    turn_x = m3_row.strip_x[1]
    landing_right = m3_left - LANDING_SPACE
    landing_middle = (m3_bars[0] + m3_bars[1]) / 2 + LANDING_H / 2
    landing = db.DBox(landing_right - LANDING_W, landing_middle - LANDING_H / 2, landing_right,
                      landing_middle + LANDING_H / 2)
    gate_run = db.DBox(landing.left, m3_bars[0], turn_x + run_reach, max(m3_bars[1], landing.top))

    # vb4: the bar runs past the row's right end onto a stack up to Metal4
    stack_left = m4_right + COLUMN_SPACE
    vb4_bar = db.DBox(m4_left + m4_row.gate_x[1] - CONT_METAL_HALF, m4_bars[0], stack_left + COLUMN_W, m4_bars[1])
    vb4_stack = db.DBox(stack_left, m4_bars[0], stack_left + COLUMN_W, m4_bars[0] + COLUMN_W)

    # the out bus for the half's current, the vdd and vss buses on the axis for both halves
    bus_w = bus_width(current, 3)
    rail_w = bus_width(2 * current, 3)
    low = max(m3_tie_y + CONT_METAL_HALF, vb4_stack.top) + BUS_SPACE
    out_bus = db.DBox(m3_left, low, vb4_stack.right + COLUMN_SPACE, low + bus_w)
    band = db.DBox(m3_left, out_bus.top + BAND_SPACE, m4_right, out_bus.top + BAND_SPACE + BAND_H)
    vss_bus = db.DBox(m4_left, -rail_w / 2, vb4_stack.right + COLUMN_SPACE, rail_w / 2)
    vss_straps = m4_row.strips("vss")

    # coupling capacitor right of the gate stack, its bottom plate above the axis
    plate, top_plate, mim = (db.DBox(*box) for box in (pcells.plate, pcells.top_plate, pcells.mim))
    capacitor = db.DVector(landing.right + tech.WIDE_SPACE - plate.left, tech.PLATE_SPACE / 2 - plate.bottom)
    plate, top_plate, mim = (box.moved(capacitor) for box in (plate, top_plate, mim))
    bridge = db.DBox(landing.left - BRIDGE_OVERLAP, landing.bottom - BRIDGE_MARGIN, top_plate.left + BRIDGE_OVERLAP,
                     landing.top + BRIDGE_MARGIN)

    # P's gate resistor upright left of vdd's column and N's mirrored right of it. The g3p head stands 0.41 um
    # under the top of the mim, so that the TopMetal1 pad over its TopVia1 ends 0.6 um past the mim's edge
    # (MIM.e) where the plate ends
    heads = sorted((db.DBox(*head) for head in pcells.resistor_heads), key=lambda box: box.bottom)
    resistor_box = db.DBox(*pcells.resistor)
    vdd_w = bus_width(2 * current, 4)
    reach = tech.TOP_VIA_SIZE / 2 + tech.TOP_METAL_VIA_ENCLOSURE
    head_y = mim.top + tech.MIM_SPACE + reach - tech.TOP_METAL_WIDTH
    n_x = snap(bridge.left - RESISTOR_SPACE - resistor_box.right)
    vdd_x = snap(n_x + resistor_box.left - RESISTOR_SPACE - vdd_w / 2)
    p_x = snap(vdd_x - vdd_w / 2 - RESISTOR_SPACE - resistor_box.right)
    resistors = {"p": db.DTrans(db.DVector(p_x, snap(head_y - heads[1].center().y)))}
    resistors["n"] = db.DTrans(db.DVector(n_x - p_x, 0)) * db.DTrans(db.DTrans.M0) * resistors["p"]
    gate_landings, vdd_pads, head_pads, vdd_links = {}, {}, {}, {}
    for side, resistor in resistors.items():
        gate_head, vdd_head = resistor * heads[1], resistor * heads[0]
        middle = gate_head.center()
        landing_half = tech.TOP_VIA_SIZE / 2 + tech.TOP_VIA_ENCLOSURE + tech.VIA_ENDCAP
        gate_landings[side] = db.DBox(middle.x - landing_half, middle.y - landing_half, middle.x + landing_half,
                                      middle.y + landing_half)
        # the pad stands above the top plate, so it overlaps the plate by a whole TopMetal1 width each way
        pad = db.DBox(middle.x - reach, min(head_y - reach, top_plate.top - tech.TOP_METAL_WIDTH),
                      top_plate.left + tech.TOP_METAL_WIDTH, mim.top + tech.MIM_SPACE)
        head_pads[side] = pad if side == "p" else mirrored(pad, 0)
        vdd_pads[side] = resistor_pad(vdd_head, COLUMN_W)
        vdd_links[side] = db.DBox(min(vdd_pads[side].left, vdd_x), vdd_pads[side].bottom,
                                  max(vdd_pads[side].right, vdd_x), vdd_pads[side].top)
    vdd_column = db.DBox(vdd_x - vdd_w / 2, vdd_pads["p"].bottom, vdd_x + vdd_w / 2, vdd_pads["n"].top)
    vdd_bus = db.DBox(vdd_column.left, -rail_w / 2, m3_left + m3_row.width, rail_w / 2)
    vb4_column = db.DBox(vb4_stack.left, -out_bus.top, vb4_stack.right, vb4_stack.top)

    # ports
    out_pin = db.DBox(out_bus.right - PIN, out_bus.bottom, out_bus.right, out_bus.top)
    in_pin = db.DBox(plate.left, plate.top - PIN, plate.left + PIN, plate.top)
    pins = {
        "inp": (5, in_pin), "inn": (5, mirrored(in_pin, 0)),
        "outp": (3, out_pin), "outn": (3, mirrored(out_pin, 0)),
        "vss": (3, db.DBox(vss_bus.right - PIN, vss_bus.bottom, vss_bus.right, vss_bus.top)),
        "vdd": (4, db.DBox(vdd_column.left, vdd_column.bottom, vdd_column.right, vdd_column.bottom + PIN)),
        "vb4": (4, db.DBox(vb4_column.left, vb4_column.bottom, vb4_column.right, vb4_column.bottom + PIN)),
    }

    # outline
    margins = pcells.tap_margins
    boxes = [db.DBox(m3_left, m3_bottom, m3_left + m3_row.width, m3_top),
             db.DBox(m4_left, m4_bottom, m4_right, m4_top), vss_bus, vdd_bus, vdd_column, vb4_column]
    boxes += [resistor * resistor_box for resistor in resistors.values()]
    boxes += [*head_pads.values(), *vdd_links.values()]
    for box in (plate, landing, bridge, gate_run, out_bus, vb4_bar, vb4_stack,
                band.enlarged(db.DVector(margins[0], margins[1]))):
        boxes += [box, mirrored(box, 0)]
    outline = db.DBox()
    for box in boxes:
        outline += box

    return Plan(
        m3_row=m3_row, m4_row=m4_row, m3_left=m3_left, m4_left=m4_left, m3_bottom=m3_bottom, m4_bottom=m4_bottom,
        m3_bars=m3_bars, m4_bars=m4_bars, m3_tie_y=m3_tie_y, m4_tie_y=m4_tie_y, turn_x=turn_x, gate_run=gate_run,
        vb4_bar=vb4_bar, vb4_stack=vb4_stack, vdd_bus=vdd_bus, vss_bus=vss_bus, out_bus=out_bus, band=band,
        vss_straps=vss_straps, straps=straps, landing=landing, bridge=bridge, capacitor=capacitor, plate=plate,
        top_plate=top_plate, mim=mim, resistors=resistors, gate_landings=gate_landings, vdd_pads=vdd_pads,
        head_pads=head_pads, vdd_links=vdd_links, vdd_column=vdd_column, vb4_column=vb4_column, pins=pins,
        outline=outline)


def _mos(layout, gates, width, length):
    return pcell(layout, "nmos", {"w": um(width * gates), "l": um(length), "ng": str(gates)})


def _create(layout, point):
    cells = {"capacitor": pcell(layout, "cmim", {"w": um(point["cc_w_um"]), "l": um(point["cc_l_um"])}),
             "resistor": pcell(layout, "rppd", {"w": um(point["rb_w_um"]), "l": um(point["rb_l_um"]), "b": "0"})}
    for name in ("m3", "m4"):
        gates = 2 * point[f"{name}_fingers"] + 2
        cells[name] = {gates: _mos(layout, gates, point[f"{name}_finger_w_um"], point[f"{name}_l_um"])}
    return cells


def _extents(cells):
    layout = cells["capacitor"].layout()
    capacitor = cells["capacitor"]
    plate = next(capacitor.each_shape(layout.layer(*tech.METAL[5]))).dbbox()
    top_plate = next(capacitor.each_shape(layout.layer(*tech.METAL[6]))).dbbox()
    mim = next(capacitor.each_shape(layout.layer(*tech.MIM))).dbbox()
    heads = tuple(box_tuple(shape.dbbox()) for shape in cells["resistor"].each_shape(layout.layer(*tech.METAL[1])))
    m3, = cells["m3"].values()
    m4, = cells["m4"].values()
    return PCells(m3=box_tuple(m3.dbbox()), m4=box_tuple(m4.dbbox()), tap_margins=tap_margins(),
                  plate=box_tuple(plate), top_plate=box_tuple(top_plate), mim=box_tuple(mim),
                  resistor=box_tuple(cells["resistor"].dbbox()), resistor_heads=heads)


def measure(layout, point):
    return _extents(_create(layout, point))


def draw(layout, point):
    cell = layout.create_cell(NAME)
    cells = _create(layout, point)
    geometry = plan(point, _extents(cells))
    metal = tech.METAL

    def both(box):
        return [box, mirrored(box, 0)]

    # rows
    m3_poly, m4_poly = gate_bar_span(point["m3_finger_w_um"] / 2), gate_bar_span(point["m4_finger_w_um"] / 2)
    buses = {"outp": geometry.out_bus, "outn": mirrored(geometry.out_bus, 0)}
    straps = {device: {"outp": width, "outn": width} for device, width in geometry.straps.items()}
    draw_row(cell, cells["m3"], geometry.m3_row, geometry.m3_left, geometry.m3_bottom, point["m3_finger_w_um"],
             point["m3_l_um"], buses, {"g3p": m3_poly, "g3n": mirrored_y(m3_poly)},
             (geometry.m3_tie_y, -geometry.m3_tie_y), ("vdd", geometry.vdd_bus), straps=straps["m3"])
    draw_row(cell, cells["m4"], geometry.m4_row, geometry.m4_left, geometry.m4_bottom, point["m4_finger_w_um"],
             point["m4_l_um"], buses, {"vb4": m4_poly}, (geometry.m4_tie_y,), ("vss", geometry.vss_bus),
             geometry.band, [geometry.m4_left + x for x in geometry.vss_straps], straps["m4"])

    # metal gate bars: g3p above and g3n below, leaving to the gate stacks on Metal2; vb4 above to its stack
    m3_gates = [geometry.m3_left + x for x in geometry.m3_row.gate_x]
    for side in SIDES:
        last = max(run[-1] for run in runs(m3_gates, geometry.m3_row.gate_net, f"g3{side}"))
        bar = geometry.side(db.DBox(geometry.turn_x - tech.VIA_SIZE / 2 - tech.VIA1_ENCLOSURE, geometry.m3_bars[0],
                                    last + CONT_METAL_HALF, geometry.m3_bars[1]), side)
        fill(cell, metal[1], bar)
        via_column(cell, 1, geometry.turn_x, bar.bottom, bar.top)
        fill(cell, metal[2], geometry.side(geometry.gate_run, side))
        landing = geometry.side(geometry.landing, side)
        stack(cell, landing, 1, 5)
        top_via(cell, landing)
        fill(cell, metal[6], geometry.side(geometry.bridge, side))
    fill(cell, metal[1], geometry.vb4_bar)
    stack(cell, geometry.vb4_stack, 1, 4)
    fill(cell, metal[4], geometry.vb4_column)

    # buses and the substrate tie bands
    fill(cell, metal[3], geometry.vss_bus)
    fill(cell, metal[3], geometry.vdd_bus)
    for box in both(geometry.out_bus):
        fill(cell, metal[3], box)
    for box in both(geometry.band):
        place(cell, pcell(layout, "ptap1", {"w": um(box.width()), "l": um(box.height())}), box.left, box.bottom)

    # capacitors and gate resistors; each resistor's far head reaches its top plate on TopMetal1 and its near
    # head joins the vdd column, which meets the vdd bus on the axis
    for side in SIDES:
        flip = db.DTrans(db.DTrans.M0) if side == "n" else db.DTrans()
        cell.insert(db.DCellInstArray(cells["capacitor"].cell_index(), flip * db.DTrans(geometry.capacitor)))
        resistor = geometry.resistors[side]
        cell.insert(db.DCellInstArray(cells["resistor"].cell_index(), resistor))
        landing = geometry.gate_landings[side]
        head_stack(cell, cells["resistor"], resistor, landing, 5)
        top_via(cell, landing)
        fill(cell, metal[6], geometry.head_pads[side])
        head_stack(cell, cells["resistor"], resistor, geometry.vdd_pads[side], 4)
        fill(cell, metal[4], geometry.vdd_links[side])
    fill(cell, metal[4], geometry.vdd_column)
    stack(cell, db.DBox(geometry.vdd_column.left, geometry.vdd_bus.bottom, geometry.vdd_column.right,
                        geometry.vdd_bus.top), 3, 4, space=tech.VIA_ARRAY_SPACE)

    for port, (level, box) in geometry.pins.items():
        pin(cell, level, box, port)
    return geometry.pins
