import math
from dataclasses import dataclass

import klayout.db as db

import velum.cells

from . import LayoutError, tech
from .draw import (STRAP_SPACE, STRAP_STEP, STRAP_W, box_tuple, bus_width, draw_row, fill, gate_bar_span, head_stack,
                   mirrored, mirrored_y, pcell, pin, resistor_pad, snap, stack, strap_width, tap_margins, top_via, um)
from .rows import shared_row
from .pair import (COLUMN_SPACE, COLUMN_W, PIN, SIDES, axis_rows, band_above, buses_low, column_pin, coupling,
                    draw_bands, draw_gates, mirror_pins, plates)

NAME = "predriver"

# gate resistors upright left of the gate stacks, P's and N's in columns of their own with vdd's between
RESISTOR_SPACE = 1.0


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
    rows: object
    vb4_bar: db.DBox
    vb4_stack: db.DBox
    vdd_bus: db.DBox
    vss_bus: db.DBox
    out_bus: db.DBox
    band: db.DBox
    vss_straps: list
    straps: dict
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

    # the followers' row on the left, their gates fed from the coupling capacitor, the sinks' on the right
    rows = axis_rows(m3_row, m4_row, w3, w4)
    landing, m4_right = rows.landing, rows.second_right
    vb4_bar, vb4_stack = rows.bias_bar(m4_right + COLUMN_SPACE)

    # the out bus for the half's current, the vdd and vss buses on the axis for both halves
    bus_w = bus_width(current, 3)
    rail_w = bus_width(2 * current, 3)
    low = buses_low(rows, vb4_stack)
    out_bus = db.DBox(0, low, vb4_stack.right + COLUMN_SPACE, low + bus_w)
    band = band_above(rows, out_bus)
    vss_bus = db.DBox(rows.second_left, -rail_w / 2, vb4_stack.right + COLUMN_SPACE, rail_w / 2)
    vss_straps = m4_row.strips("vss")

    # coupling capacitor right of the gate stack
    capacitor, plate, top_plate, mim, bridge = coupling(pcells, landing)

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
    vdd_bus = db.DBox(vdd_column.left, -rail_w / 2, m3_row.width, rail_w / 2)
    vb4_column = db.DBox(vb4_stack.left, -out_bus.top, vb4_stack.right, vb4_stack.top)

    # ports
    out_pin = db.DBox(out_bus.right - PIN, out_bus.bottom, out_bus.right, out_bus.top)
    in_pin = db.DBox(plate.left, plate.top - PIN, plate.left + PIN, plate.top)
    pins = mirror_pins({"inp": (5, in_pin), "outp": (3, out_pin)})
    pins |= {"vss": (3, db.DBox(vss_bus.right - PIN, vss_bus.bottom, vss_bus.right, vss_bus.top)),
             "vdd": column_pin(vdd_column), "vb4": column_pin(vb4_column)}

    # outline
    margins = pcells.tap_margins
    boxes = [*rows.diffusions(), vss_bus, vdd_bus, vdd_column, vb4_column]
    boxes += [resistor * resistor_box for resistor in resistors.values()]
    boxes += [*head_pads.values(), *vdd_links.values()]
    for box in (plate, landing, bridge, rows.gate_run, out_bus, vb4_bar, vb4_stack,
                band.enlarged(db.DVector(margins[0], margins[1]))):
        boxes += [box, mirrored(box, 0)]
    outline = db.DBox()
    for box in boxes:
        outline += box

    return Plan(
        rows=rows, vb4_bar=vb4_bar, vb4_stack=vb4_stack, vdd_bus=vdd_bus, vss_bus=vss_bus, out_bus=out_bus, band=band,
        vss_straps=vss_straps, straps=straps, bridge=bridge, capacitor=capacitor, plate=plate,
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
    plate, top_plate, mim = plates(cells["capacitor"])
    heads = tuple(box_tuple(shape.dbbox()) for shape in cells["resistor"].each_shape(layout.layer(*tech.METAL[1])))
    m3, = cells["m3"].values()
    m4, = cells["m4"].values()
    return PCells(m3=box_tuple(m3.dbbox()), m4=box_tuple(m4.dbbox()), tap_margins=tap_margins(),
                  plate=plate, top_plate=top_plate, mim=mim,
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
    rows = geometry.rows
    m3_poly, m4_poly = gate_bar_span(point["m3_finger_w_um"] / 2), gate_bar_span(point["m4_finger_w_um"] / 2)
    buses = {"outp": geometry.out_bus, "outn": mirrored(geometry.out_bus, 0)}
    straps = {device: {"outp": width, "outn": width} for device, width in geometry.straps.items()}
    draw_row(cell, cells["m3"], rows.first, 0, rows.first_bottom, point["m3_finger_w_um"], point["m3_l_um"], buses,
             {"g3p": m3_poly, "g3n": mirrored_y(m3_poly)}, (rows.first_tie_y, -rows.first_tie_y),
             ("vdd", geometry.vdd_bus), straps=straps["m3"])
    draw_row(cell, cells["m4"], rows.second, rows.second_left, rows.second_bottom, point["m4_finger_w_um"],
             point["m4_l_um"], buses, {"vb4": m4_poly}, (rows.second_tie_y,), ("vss", geometry.vss_bus),
             geometry.band, [rows.second_left + x for x in geometry.vss_straps], straps["m4"])

    # g3p above and g3n below to the gate stacks; vb4 above to its column
    draw_gates(cell, rows, {"p": "g3p", "n": "g3n"}, geometry.bridge,
               (geometry.vb4_bar, geometry.vb4_stack, geometry.vb4_column))

    # buses and the substrate tie bands
    fill(cell, metal[3], geometry.vss_bus)
    fill(cell, metal[3], geometry.vdd_bus)
    for box in both(geometry.out_bus):
        fill(cell, metal[3], box)
    draw_bands(cell, geometry.band)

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
