import math
from dataclasses import dataclass

import klayout.db as db

from velum.design import abba_row, main_driver_point

from . import LayoutError, tech
from .draw import box_tuple, cuts, fill, new_layout, pcell, pin, place, rect, stack, um

NAME = "main_driver"

# source and drain strip of the nmos PCell, and the Metal2 strap drawn on it
STRIP_W = 0.3
STRAP_W = 0.26


def bus_width(current_ma, level, step=0.2):
    """Width of a bus on the given metal for a DC current, rounded up to the step."""
    need = current_ma / tech.CURRENT_DENSITY[level]
    return round(math.ceil(need / step - 1e-9) * step, 3)


@dataclass(frozen=True)
class PCells:
    """Extents of the kit's PCells in um, each box as (left, bottom, right, top) in the PCell's own frame."""
    group: tuple
    dummy: tuple
    replica: tuple
    # how far a ptap1 reaches past its own w x l, per side
    tap_margins: tuple
    capacitor: tuple
    plate: tuple
    top_plate: tuple
    resistor: tuple
    # Metal1 heads, lower first
    heads: tuple


@dataclass(frozen=True)
class Drop:
    x: float
    landing: db.DBox
    strap: db.DBox
    drop: db.DBox
    head: db.DBox
    head_landing: db.DBox
    head_via: db.DBox
    head_pad: db.DBox


@dataclass(frozen=True)
class Plan:
    pitch: float
    row: list
    strip_x: list
    strip_net: list
    gate_x: list
    gate_net: list
    replica_left: float
    replica_pitch: float
    replica_strip_x: list
    replica_gate_x: list
    gate_bar_low: tuple
    gate_bar_high: tuple
    metal_bar_low: tuple
    metal_bar_high: tuple
    tap: db.DBox
    bias_y: float
    bias_half_w: float
    vss_bus: tuple
    outn_bus: tuple
    outp_bus: tuple
    gp_runs: list
    gn_runs: list
    left_dummy: list
    right_dummy: list
    vss_box: db.DBox
    outn_box: db.DBox
    outp_box: db.DBox
    capacitors: dict
    plates: dict
    top_plates: dict
    columns: dict
    resistors: dict
    resistor_heads: dict
    drops: dict
    bias_line: db.DBox
    ibias_pad: db.DBox
    pins: dict
    outline: db.DBox


def design_point(design):
    return main_driver_point(design)


def plan(point, pcells):
    finger_w = point["finger_w_um"]
    fingers = point["fingers_per_group"]
    dummies = point["dummy_fingers"]
    row_groups = abba_row(point["groups_per_side"])

    # driver row
    # groups and dummies abut on their end source strips, so the row is one diffusion
    pitch = (db.DBox(*pcells.group).width() - STRIP_W) / fingers
    gates_total = 2 * dummies + len(row_groups) * fingers
    row = [(0, "dummy")]
    row += [((dummies + position * fingers) * pitch, "group") for position in range(len(row_groups))]
    row += [((gates_total - dummies) * pitch, "dummy")]
    row_right = gates_total * pitch + STRIP_W

    strip_net = ["vss"] * (gates_total + 1)
    gate_net = ["vss"] * gates_total
    for position, (side, _) in enumerate(row_groups):
        first = dummies + position * fingers
        for finger in range(fingers):
            gate_net[first + finger] = f"g{side}"
            if finger % 2:
                strip_net[first + finger] = f"out{side}"
    strip_x = [index * pitch + STRIP_W / 2 for index in range(gates_total + 1)]
    gate_x = [index * pitch + (STRIP_W + pitch) / 2 for index in range(gates_total)]

    # replica beside the row
    replica_fingers = point["replica_fingers"]
    replica_left = row_right + 0.96
    replica_pitch = (db.DBox(*pcells.replica).width() - STRIP_W) / replica_fingers
    replica_strip_x = [replica_left + index * replica_pitch + STRIP_W / 2 for index in range(replica_fingers + 1)]
    replica_gate_x = [replica_left + index * replica_pitch + (STRIP_W + replica_pitch) / 2
                      for index in range(replica_fingers)]

    # vertical plan
    gate_bar_low = (-0.52, -0.18)
    gate_bar_high = (finger_w + 0.18, finger_w + 0.52)
    # gate bars fed from one end, widened to lower the gate's series resistance
    gate_metal_w = 1.2
    metal_bar_low = (-0.22 - gate_metal_w, -0.22)
    metal_bar_high = (finger_w + 0.22, finger_w + 0.22 + gate_metal_w)
    tap_y = (metal_bar_low[0] - 1.1, metal_bar_low[0] - 0.4)
    bias_y = tap_y[0] - 0.6
    # ibias: replica current on Metal1 at 1 mA/um (105 C)
    bias_half_w = max(0.15, round(point["ibias_ua"] / 1000 / tech.CURRENT_DENSITY[1] / 2 + 0.05, 2))
    # buses on Metal3 for the drain current, rounded up to 0.2 um: 6.6 um of vss and 3.4 um each of
    # outn and outp at 6.5 mA a side and 2 mA/um (105 C)
    current = point["drain_current_ma"]
    vss_w = bus_width(2 * current, 3)
    out_w = bus_width(current, 3)
    vss_bus = (bias_y - 0.1, bias_y - 0.1 + vss_w)
    outn_bottom = max(finger_w + 0.8, vss_bus[1] + 1.0)
    outn_bus = (outn_bottom, outn_bottom + out_w)
    outp_bus = (outn_bus[1] + 0.3, outn_bus[1] + 0.3 + out_w)

    # each drain strip takes its share of the side's current on its Metal2 strap
    strip_ma = current / (point["groups_per_side"] * fingers // 2)
    strap_ma = STRAP_W * tech.CURRENT_DENSITY[2]
    if strip_ma > strap_ma:
        raise LayoutError(f"a drain strip would carry {strip_ma:.2f} mA, more than its {STRAP_W} um Metal2 strap "
                          f"takes ({strap_ma:.2f} mA): use more fingers")

    # gate runs
    def runs(net):
        found = []
        for index, name in enumerate(gate_net):
            if name != net:
                continue
            if found and found[-1][-1] == index - 1:
                found[-1].append(index)
            else:
                found.append([index])
        return [[gate_x[index] for index in run] for run in found]

    # substrate tie under the vss bus
    tap_left, tap_right = -0.6, replica_strip_x[-1] + 0.6
    tap = db.DBox(tap_left, tap_y[0], tap_right, tap_y[1])

    # buses
    vss_box = db.DBox(tap_left, vss_bus[0], tap_right, vss_bus[1])
    outn_x = [x for x, net in zip(strip_x, strip_net) if net == "outn"]
    outp_x = [x for x, net in zip(strip_x, strip_net) if net == "outp"]
    outn_box = db.DBox(outn_x[0] - 0.3, outn_bus[0], outn_x[-1] + 0.3, outn_bus[1])
    outp_box = db.DBox(outp_x[0] - 0.3, outp_bus[0], outp_x[-1] + 0.3, outp_bus[1])

    # coupling capacitors, stacked over the row: the N side first, then the P side
    plate = db.DBox(*pcells.plate)
    top_plate = db.DBox(*pcells.top_plate)
    cap_bottom = outp_bus[1] + 0.8
    capacitors, plates, top_plates = {}, {}, {}
    for net, bottom in (("gn", cap_bottom), ("gp", cap_bottom + plate.height() + 1.0)):
        shift = db.DVector(-plate.left, bottom - plate.bottom)
        capacitors[net] = shift
        plates[net] = plate.moved(shift)
        top_plates[net] = top_plate.moved(shift)

    # gate bias resistors beside the row
    heads = [db.DBox(*head) for head in pcells.heads]
    columns = {"gp": min(plates["gp"].left, tap_left) - 1.4, "gn": max(plates["gp"].right, tap_right) + 1.4}
    resistors, resistor_heads = {}, {}
    for net, x in columns.items():
        shift = db.DVector(x - heads[0].center().x, bias_y - heads[0].center().y)
        resistors[net] = shift
        resistor_heads[net] = [head.moved(shift) for head in heads]

    # gate nets
    # each top plate reaches its gate bar through a TopMetal1 drop outside the resistor and one wide via
    # stack, since a Metal2 run beside the resistor put about 20 ohm in series with the gate
    drop_half_w = 1.3
    drops = {}
    for net, x in (("gp", columns["gp"] - 0.9 - drop_half_w), ("gn", columns["gn"] + 0.9 + drop_half_w)):
        bar = metal_bar_low if net == "gp" else metal_bar_high
        middle = (bar[0] + bar[1]) / 2
        landing = db.DBox(x - 0.9, middle - 0.9, x + 0.9, middle + 0.9)
        strap_y = top_plates[net].bottom + 1.5
        plate_edge = top_plates[net].left + 1.0 if net == "gp" else top_plates[net].right - 1.0
        strap = db.DBox(min(x - drop_half_w, plate_edge), strap_y - drop_half_w,
                        max(x + drop_half_w, plate_edge), strap_y + drop_half_w)
        head = resistor_heads[net][1]
        head_y = head.center().y
        column = columns[net]
        via_half_w = tech.TOP_VIA_SIZE / 2
        drops[net] = Drop(
            x=x, landing=landing, strap=strap, head=head,
            drop=db.DBox(x - drop_half_w, landing.bottom - 0.4, x + drop_half_w, max(strap_y, head_y + 0.9)),
            head_landing=db.DBox(column - 0.4, head_y - 0.4, column + 0.4, head_y + 0.4),
            head_via=db.DBox(column - via_half_w, head_y - via_half_w, column + via_half_w, head_y + via_half_w),
            head_pad=db.DBox(min(x, column) - 0.9, head_y - 0.9, max(x, column) + 0.9, head_y + 0.9))

    # bias node
    bias_line = db.DBox(columns["gp"], bias_y - bias_half_w, columns["gn"], bias_y + bias_half_w)

    # ports
    ibias_pad = db.DBox(tap_right + 0.5, bias_y - 0.4, tap_right + 1.3, bias_y + 0.4)
    pins = {
        "vss": (3, db.DBox(vss_box.left, vss_box.bottom, vss_box.left + 1.0, vss_box.top)),
        "outn": (3, db.DBox(outn_box.left, outn_box.bottom, outn_box.left + 1.0, outn_box.top)),
        "outp": (3, db.DBox(outp_box.left, outp_box.bottom, outp_box.left + 1.0, outp_box.top)),
        "inp": (5, db.DBox(plates["gp"].left, plates["gp"].top - 0.5, plates["gp"].left + 0.5, plates["gp"].top)),
        "inn": (5, db.DBox(plates["gn"].right - 0.5, plates["gn"].top - 0.5, plates["gn"].right, plates["gn"].top)),
        "ibias": (2, ibias_pad),
    }

    # outline
    boxes = [db.DBox(*getattr(pcells, kind)).moved(x, 0) for x, kind in row]
    boxes.append(db.DBox(*pcells.replica).moved(replica_left, 0))
    margins = pcells.tap_margins
    boxes.append(db.DBox(tap.left - margins[0], tap.bottom - margins[1], tap.right + margins[2], tap.top + margins[3]))
    boxes += [vss_box, outn_box, outp_box, bias_line, ibias_pad]
    boxes += [db.DBox(*pcells.capacitor).moved(shift) for shift in capacitors.values()]
    boxes += [db.DBox(*pcells.resistor).moved(shift) for shift in resistors.values()]
    for drop in drops.values():
        boxes += [drop.landing, drop.strap, drop.drop, drop.head_landing, drop.head_pad]
    outline = db.DBox()
    for box in boxes:
        outline += box

    return Plan(
        pitch=pitch, row=row, strip_x=strip_x, strip_net=strip_net, gate_x=gate_x, gate_net=gate_net,
        replica_left=replica_left, replica_pitch=replica_pitch, replica_strip_x=replica_strip_x,
        replica_gate_x=replica_gate_x, gate_bar_low=gate_bar_low, gate_bar_high=gate_bar_high,
        metal_bar_low=metal_bar_low, metal_bar_high=metal_bar_high, tap=tap, bias_y=bias_y,
        bias_half_w=bias_half_w, vss_bus=vss_bus, outn_bus=outn_bus, outp_bus=outp_bus,
        gp_runs=runs("gp"), gn_runs=runs("gn"), left_dummy=gate_x[:dummies], right_dummy=gate_x[-dummies:],
        vss_box=vss_box, outn_box=outn_box, outp_box=outp_box, capacitors=capacitors, plates=plates,
        top_plates=top_plates, columns=columns, resistors=resistors, resistor_heads=resistor_heads, drops=drops,
        bias_line=bias_line, ibias_pad=ibias_pad, pins=pins, outline=outline)


def _mos(layout, fingers, width, length):
    return pcell(layout, "nmos", {"w": um(width * fingers), "l": um(length), "ng": str(fingers)})


def _create(layout, point):
    finger_w, length = point["finger_w_um"], point["l_um"]
    return {
        "group": _mos(layout, point["fingers_per_group"], finger_w, length),
        "dummy": _mos(layout, point["dummy_fingers"], finger_w, length),
        "replica": _mos(layout, point["replica_fingers"], point["replica_finger_w_um"], length),
        "capacitor": pcell(layout, "cmim", {"w": um(point["cc_w_um"]), "l": um(point["cc_l_um"])}),
        "resistor": pcell(layout, "rppd", {"w": um(point["rb_w_um"]), "l": um(point["rb_l_um"]), "b": "0"}),
    }


def _extents(cells):
    layout = cells["capacitor"].layout()
    plate = next(cells["capacitor"].each_shape(layout.layer(*tech.METAL[5]))).dbbox()
    top_plate = next(cells["capacitor"].each_shape(layout.layer(*tech.METAL[6]))).dbbox()
    heads = sorted((shape.dbbox() for shape in cells["resistor"].each_shape(layout.layer(*tech.METAL[1]))),
                   key=lambda box: box.bottom)

    # the tap's size comes from the plan, so its margin is taken from a sample in a layout of its own
    scratch = new_layout()
    sample = pcell(scratch, "ptap1", {"w": "1u", "l": "1u"}).dbbox()
    tap_margins = (-sample.left, -sample.bottom, sample.right - 1.0, sample.top - 1.0)

    return PCells(
        group=box_tuple(cells["group"].dbbox()), dummy=box_tuple(cells["dummy"].dbbox()),
        replica=box_tuple(cells["replica"].dbbox()), tap_margins=tap_margins,
        capacitor=box_tuple(cells["capacitor"].dbbox()), plate=box_tuple(plate), top_plate=box_tuple(top_plate),
        resistor=box_tuple(cells["resistor"].dbbox()), heads=tuple(box_tuple(head) for head in heads))


def measure(layout, point):
    return _extents(_create(layout, point))


def draw(layout, point):
    cell = layout.create_cell(NAME)
    cells = _create(layout, point)
    geometry = plan(point, _extents(cells))
    finger_w = point["finger_w_um"]
    replica_w = point["replica_finger_w_um"]
    metal, via = tech.METAL, tech.VIA

    # driver row and replica
    for x, kind in geometry.row:
        place(cell, cells[kind], x, 0)
    place(cell, cells["replica"], geometry.replica_left, 0)

    # source and drain strips
    # a drain strip's share of the side's current is more than Metal1 takes at 0.25 um (1 mA/um), so a
    # Metal2 strap (2 mA/um) runs its whole height, and plan() refuses a share over the strap's rating
    vss_bus, tap_y = geometry.vss_bus, (geometry.tap.bottom, geometry.tap.top)

    def strip(x, bottom, top, height=finger_w):
        rect(cell, metal[1], x - 0.125, 0, x + 0.125, height)
        cuts(cell, via[1], db.DBox(x - 0.1, 0, x + 0.1, height), margin_x=0)
        rect(cell, metal[2], x - STRAP_W / 2, bottom, x + STRAP_W / 2, top)

    def source_strip(x, height=finger_w):
        strip(x, vss_bus[0], max(height, vss_bus[1]), height)
        cuts(cell, via[2], db.DBox(x - 0.1, vss_bus[0], x + 0.1, vss_bus[1]), margin_x=0)
        cuts(cell, via[1], db.DBox(x - 0.1, tap_y[0] + 0.1, x + 0.1, tap_y[1] - 0.1), margin_x=0)

    drain_bus = {"outn": geometry.outn_bus, "outp": geometry.outp_bus}
    for x, net in zip(geometry.strip_x, geometry.strip_net):
        if net == "vss":
            source_strip(x)
        else:
            strip(x, 0, drain_bus[net][1])
            cuts(cell, via[2], db.DBox(x - 0.1, drain_bus[net][0], x + 0.1, drain_bus[net][1]), margin_x=0)
    bias_y, bias_half_w = geometry.bias_y, geometry.bias_half_w
    for index, x in enumerate(geometry.replica_strip_x):
        if index % 2:
            strip(x, bias_y - bias_half_w, replica_w, replica_w)
            cuts(cell, via[1], db.DBox(x - 0.1, bias_y - bias_half_w, x + 0.1, bias_y + bias_half_w), margin_x=0)
        else:
            source_strip(x, replica_w)

    # gate bars
    poly_overhang = tech.CONT_SIZE / 2 + tech.POLY_CONT_ENCLOSURE
    cont_half_w = tech.CONT_SIZE / 2

    def gate_bar(centers, bar, metal_bar):
        rect(cell, tech.POLY, centers[0] - poly_overhang, bar[0], centers[-1] + poly_overhang, bar[1])
        middle = (bar[0] + bar[1]) / 2
        for x in centers:
            rect(cell, tech.CONT, x - cont_half_w, middle - cont_half_w, x + cont_half_w, middle + cont_half_w)
        rect(cell, metal[1], centers[0] - 0.13, metal_bar[0], centers[-1] + 0.13, metal_bar[1])

    low, high = (geometry.gate_bar_low, geometry.metal_bar_low), (geometry.gate_bar_high, geometry.metal_bar_high)
    metal_bar_low, metal_bar_high = geometry.metal_bar_low, geometry.metal_bar_high
    for run in geometry.gp_runs:
        gate_bar(run, *low)
    for run in geometry.gn_runs:
        gate_bar(run, *high)

    # dummy gates to vss
    # the left dummy is tied above the row and the right one below, clear of the gn and gp bars
    strip_x, left_dummy, right_dummy = geometry.strip_x, geometry.left_dummy, geometry.right_dummy
    gate_bar(left_dummy, *high)
    rect(cell, metal[1], strip_x[0] - 0.125, finger_w, strip_x[0] + 0.125, metal_bar_high[1])
    rect(cell, metal[1], strip_x[0] - 0.125, metal_bar_high[0], left_dummy[-1], metal_bar_high[1])
    gate_bar(right_dummy, *low)
    rect(cell, metal[1], strip_x[-1] - 0.125, metal_bar_low[0], strip_x[-1] + 0.125, 0)
    rect(cell, metal[1], right_dummy[0], metal_bar_low[0], strip_x[-1] + 0.125, metal_bar_low[1])

    # replica diode
    replica_strip_x, replica_gate_x = geometry.replica_strip_x, geometry.replica_gate_x
    gate_bar(replica_gate_x, *low)
    for x in replica_strip_x[1::2]:
        rect(cell, metal[1], x - 0.125, metal_bar_low[0], x + 0.125, 0)
    rect(cell, metal[1], replica_gate_x[0], metal_bar_low[0], replica_strip_x[-1] + 0.125, metal_bar_low[1])

    # substrate tie under the vss bus
    tap = geometry.tap
    place(cell, pcell(layout, "ptap1", {"w": um(tap.width()), "l": um(tap.height())}), tap.left, tap.bottom)
    rect(cell, metal[1], tap.left + 0.23, tap.bottom + 0.1, tap.right - 0.23, tap.top - 0.1)

    # buses
    for box in (geometry.vss_box, geometry.outn_box, geometry.outp_box):
        fill(cell, metal[3], box)

    # capacitors and resistors
    for shift in geometry.capacitors.values():
        place(cell, cells["capacitor"], shift.x, shift.y)
    for shift in geometry.resistors.values():
        place(cell, cells["resistor"], shift.x, shift.y)

    # gate nets
    for drop in geometry.drops.values():
        # arrays of more than three by three cuts take the wider spacing of V1.b1 to V4.b1
        stack(cell, drop.landing, 1, 5, space=tech.VIA_ARRAY_SPACE)
        cuts(cell, via[5], drop.landing, size=tech.TOP_VIA_SIZE, space=tech.TOP_VIA_SPACE,
             margin_x=tech.TOP_VIA_ENCLOSURE, margin_y=tech.TOP_VIA_ENCLOSURE)
        fill(cell, metal[6], drop.strap)
        fill(cell, metal[6], drop.drop)

        # resistor head on the drop
        cuts(cell, via[1], drop.head)
        stack(cell, drop.head_landing, 2, 5)
        fill(cell, via[5], drop.head_via)
        fill(cell, metal[6], drop.head_pad)

    gp_runs, gn_runs = geometry.gp_runs, geometry.gn_runs
    rect(cell, metal[1], geometry.drops["gp"].landing.left, metal_bar_low[0], gp_runs[-1][-1] + 0.13,
         metal_bar_low[1])
    rect(cell, metal[1], gn_runs[0][0] - 0.13, metal_bar_high[0], geometry.drops["gn"].landing.right,
         metal_bar_high[1])

    # bias node
    fill(cell, metal[1], geometry.bias_line)

    # ports
    fill(cell, metal[2], geometry.ibias_pad)
    for port, (level, box) in geometry.pins.items():
        pin(cell, level, box, port)
    pad = geometry.ibias_pad
    cuts(cell, via[1], db.DBox(pad.left, bias_y - bias_half_w, pad.right, bias_y + bias_half_w), margin_y=0.055)

    return geometry.pins
