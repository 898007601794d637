from dataclasses import dataclass

import klayout.db as db

import velum.cells
from velum.design import abba_row

from . import LayoutError, tech
from .draw import (CONT_METAL_HALF, STRAP_W, box_tuple, bus_width, cuts, dummy_ties, fill, gate_bar_span, mirrored,
                   pcell, pin, place, poly_bar, rect, runs, snap, stack, strip, substrate_tie, tap_margins, top_via,
                   um, via_column)

NAME = "main_driver"
STRIP_W = tech.STRIP_W
# gate bars fed from one end, widened to lower the gate's series resistance
GATE_METAL_W = 1.2
# substrate tie at each end of the row
TAP_W = 0.7
TAP_SPACE = 0.6
# via stack from a gate net up to TopMetal1, between the coupling and the neutralising capacitor
LANDING_W = 0.72
LANDING_H = 1.8
OUT_STACK_W = 3.0
# metal3 spaces beside the wide vss bus and the gate stack, more than Mn.e asks
LANDING_SPACE = 0.3
BUS_SPACE = 0.33
# the gate stacks' gap past the right tie, and the replica's inset under the neutralising capacitor
GAP_MARGIN = 0.3
REPLICA_INSET = 0.4
# gate resistor's column past the replica, and the TopMetal1 pad on its far head, which overlaps the top plate
COLUMN_SPACE = 1.0
HEAD_LANDING = 0.8
HEAD_PAD = 1.8
HEAD_PAD_REACH = 0.9
HEAD_PAD_OVERLAP = 0.06
# TopMetal1 bridge over both top plates of a side
BRIDGE_OVERLAP = 0.5
BRIDGE_MARGIN = 0.2
# ibias port, drain bus start before the first drain strip, Metal2 tie column and the replica's vss strap
IBIAS_PAD = (0.8, 1.2)
BUS_LEAD = 0.3
TIE_COLUMN_W = 0.3
REPLICA_VSS_REACH = 0.3
# pins
OUT_PIN_W = 1.0
IN_PIN = 0.5
# poly bars of the replica, which overlap its metal bars by 0.04 um
REPLICA_BAR = (-0.04, 0.3)
SIDES = ("p", "n")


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
    mim: tuple
    neutraliser: tuple
    neutraliser_plate: tuple
    neutraliser_top_plate: tuple
    neutraliser_mim: tuple
    resistor: tuple
    # Metal1 heads, lower first
    heads: tuple


@dataclass(frozen=True)
class Plan:
    """Every part of the cell in um. The P side lies above the row's centre line (axis) and the N side is its
    mirror image, so each mirrored part is planned for P and drawn twice."""
    axis: float
    pitch: float
    row: list
    strip_x: list
    strip_net: list
    gate_x: list
    gate_net: list
    gate_runs: dict
    dummy_gates: list
    replica_left: float
    replica_bottom: float
    replica_strip_x: list
    replica_gate_x: list
    gate_bar: tuple
    metal_bar: tuple
    tie_y: float
    turn_x: float
    gate_bar_right: float
    taps: list
    tie_columns: list
    bias_w: float
    vss_bus: tuple
    outn_bus: tuple
    outp_bus: tuple
    vss_box: db.DBox
    replica_vss: db.DBox
    drain_boxes: dict
    out_stack: db.DBox
    capacitors: db.DVector
    neutralisers: db.DVector
    plates: dict
    top_plates: dict
    mims: dict
    resistor: db.DVector
    column: float
    replica_bars: dict
    head: db.DBox
    head_landing: db.DBox
    head_via: db.DBox
    head_pad: db.DBox
    head_strap: db.DBox
    gate_run: db.DBox
    landing: db.DBox
    bridge: db.DBox
    spine: db.DBox
    ibias_pad: db.DBox
    pins: dict
    outline: db.DBox

    def side(self, box, side):
        """A box planned for the P side, on the given side."""
        return box if side == "p" else mirrored(box, self.axis)


def design_point(design):
    return velum.cells.point(design, NAME)


def plan(point, pcells):
    finger_w = point["finger_w_um"]
    fingers = point["fingers_per_group"]
    dummies = point["dummy_fingers"]
    row_groups = abba_row(point["groups_per_side"])
    axis = finger_w / 2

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

    # current density
    # buses on Metal3 for the drain current, rounded up to 0.2 um: 6.6 um of vss and 3.4 um each of outn and outp
    # at 6.5 mA a side and 2 mA/um (105 C)
    current = point["drain_current_ma"]
    vss_w = bus_width(2 * current, 3)
    out_w = bus_width(current, 3)
    # each drain strip takes its share of the side's current on its Metal2 strap
    strip_ma = current / (point["groups_per_side"] * fingers // 2)
    strap_ma = STRAP_W * tech.CURRENT_DENSITY[2]
    if strip_ma > strap_ma:
        raise LayoutError(f"a drain strip would carry {strip_ma:.2f} mA, more than its {STRAP_W} um Metal2 strap "
                          f"takes ({strap_ma:.2f} mA): use more fingers")
    # ibias enters between the two replica bars on Metal1, so each bar carries half of it at 1 mA/um (105 C)
    bias_w = bus_width(point["ibias_ua"] / 1000 / 2, 1, step=0.1)

    # vertical plan of the P side; gp's bar is above the row and the N drains rise to outn over it
    gate_bar = gate_bar_span(finger_w)
    metal_bar = (finger_w + tech.METAL1_WIDE_SPACE, finger_w + tech.METAL1_WIDE_SPACE + GATE_METAL_W)
    tie_y = metal_bar[1] + tech.WIDE_SPACE + CONT_METAL_HALF
    vss_bus = (axis - vss_w / 2, axis + vss_w / 2)
    landing_middle = max((metal_bar[0] + metal_bar[1]) / 2, vss_bus[1] + LANDING_SPACE + LANDING_H / 2)
    landing_y = (landing_middle - LANDING_H / 2, landing_middle + LANDING_H / 2)
    outn_bus = (snap(landing_y[1] + BUS_SPACE), snap(landing_y[1] + BUS_SPACE) + out_w)
    outp_bus = (finger_w - outn_bus[1], finger_w - outn_bus[0])

    # gate runs of each side on the row
    gate_runs = {side: runs(gate_x, gate_net, f"g{side}") for side in SIDES}
    # both bars leave the row on Metal2 past the last group, where neither side's drains cross
    turn_x = strip_x[gates_total - dummies]
    gate_bar_right = turn_x + tech.VIA_SIZE / 2 + tech.VIA1_ENCLOSURE
    dummy_gates = gate_x[:dummies] + gate_x[-dummies:]

    # substrate ties at both ends of the row
    taps = [db.DBox(-TAP_SPACE - TAP_W, 0, -TAP_SPACE, finger_w),
            db.DBox(row_right + TAP_SPACE, 0, row_right + TAP_SPACE + TAP_W, finger_w)]
    margins = pcells.tap_margins
    left = taps[0].left - margins[0]

    # columns: coupling capacitor over the row, gate stacks, neutralising capacitor over the replica
    plate = db.DBox(*pcells.plate)
    neutraliser_plate = db.DBox(*pcells.neutraliser_plate)
    gap_left = max(left + plate.width(), taps[1].right + margins[2] + GAP_MARGIN)
    gap_w = LANDING_W + 2 * tech.WIDE_SPACE
    neutraliser_left = gap_left + gap_w
    plate_bottom = axis + tech.PLATE_SPACE / 2
    capacitors = db.DVector(left - plate.left, plate_bottom - plate.bottom)
    neutralisers = db.DVector(neutraliser_left - neutraliser_plate.left, plate_bottom - neutraliser_plate.bottom)
    plates = {"cc": plate.moved(capacitors), "cn": neutraliser_plate.moved(neutralisers)}
    top_plates = {"cc": db.DBox(*pcells.top_plate).moved(capacitors),
                  "cn": db.DBox(*pcells.neutraliser_top_plate).moved(neutralisers)}
    mims = {"cc": db.DBox(*pcells.mim).moved(capacitors), "cn": db.DBox(*pcells.neutraliser_mim).moved(neutralisers)}

    # gate stack and the TopMetal1 bridge that joins both top plates of the side
    landing = db.DBox(gap_left + tech.WIDE_SPACE, landing_y[0], gap_left + tech.WIDE_SPACE + LANDING_W, landing_y[1])
    bridge = db.DBox(top_plates["cc"].right - BRIDGE_OVERLAP, landing_y[0] - BRIDGE_MARGIN,
                     top_plates["cn"].left + BRIDGE_OVERLAP, landing_y[1] + BRIDGE_MARGIN)
    gate_run = db.DBox(turn_x - tech.VIA_SIZE / 2 - tech.VIA_ENCLOSURE, metal_bar[0], landing.right,
                       max(metal_bar[1], landing.top))

    # replica on the axis under the neutralising capacitors
    replica = db.DBox(*pcells.replica)
    replica_fingers = point["replica_fingers"]
    replica_w = point["replica_finger_w_um"]
    replica_left = neutraliser_left + REPLICA_INSET
    replica_bottom = snap((finger_w - replica_w) / 2)
    replica_top = replica_bottom + replica_w
    replica_pitch = (replica.width() - STRIP_W) / replica_fingers
    replica_strip_x = [replica_left + index * replica_pitch + STRIP_W / 2 for index in range(replica_fingers + 1)]
    replica_gate_x = [replica_left + index * replica_pitch + (STRIP_W + replica_pitch) / 2
                      for index in range(replica_fingers)]
    # the bars sit on the replica's own diffusion, which the grid may leave 5 nm off the axis
    space = tech.METAL1_WIDE_SPACE
    replica_bars = {"p": (replica_top + space, replica_top + space + bias_w),
                    "n": (replica_bottom - space - bias_w, replica_bottom - space)}

    # gate bias resistor beside the replica: its lower head on the replica's bar (ibias), the upper one
    # reaches the top plates on TopMetal1 (gp)
    resistor = db.DBox(*pcells.resistor)
    heads = [db.DBox(*head) for head in pcells.heads]
    column = snap(replica_left + replica.width() + COLUMN_SPACE + heads[0].center().x - resistor.left)
    resistor_shift = db.DVector(column - heads[0].center().x,
                                snap(sum(replica_bars["p"]) / 2 - heads[0].center().y))
    head = heads[1].moved(resistor_shift)
    head_y = head.center().y
    via_half_w = tech.TOP_VIA_SIZE / 2
    pad_top = max(min(head_y + HEAD_PAD_REACH, plates["cc"].top), head_y + via_half_w + tech.TOP_METAL_VIA_ENCLOSURE)
    half = HEAD_LANDING / 2
    head_landing = db.DBox(column - half, head_y - half, column + half, head_y + half)
    head_via = db.DBox(column - via_half_w, head_y - via_half_w, column + via_half_w, head_y + via_half_w)
    pad_bottom = pad_top - HEAD_PAD
    # TopMetal1 may cross the edge of a mim but not end within 0.6 um of it (MIM.e), so a pad that would end
    # near the coupling capacitor's top edge reaches 0.6 um into the mim instead
    if abs(pad_bottom - mims["cc"].top) < tech.MIM_SPACE:
        pad_bottom = mims["cc"].top - tech.MIM_SPACE
    # the pad may stand above the top plate, so it overlaps the plate by a whole TopMetal1 width
    head_pad = db.DBox(top_plates["cc"].right - tech.TOP_METAL_WIDTH - HEAD_PAD_OVERLAP, pad_bottom,
                       column + HEAD_PAD_REACH, pad_top)
    # a coupling capacitor shorter than the resistor leaves the pad above its top plate, so a strap as wide as
    # the pad's overlap runs down into the plate; on a taller one the strap lies inside the pad
    head_strap = db.DBox(head_pad.left, min(head_pad.bottom, top_plates["cc"].top - tech.TOP_METAL_WIDTH),
                         top_plates["cc"].right, head_pad.top)

    # ibias: a spine through both lower heads and the pin between them
    spine = db.DBox(column - bias_w / 2, replica_bars["n"][0], column + bias_w / 2, replica_bars["p"][1])
    pad_w, pad_h = IBIAS_PAD
    ibias_pad = db.DBox(column - pad_w / 2, axis - pad_h / 2, column + pad_w / 2, axis + pad_h / 2)

    # buses
    # every drain bus spans the whole row and runs on to its neutralising capacitor, so both are alike
    drain_x = [x for x, net in zip(strip_x, strip_net) if net != "vss"]
    stack_left = neutraliser_left + REPLICA_INSET
    out_stack = db.DBox(stack_left, outn_bus[0], stack_left + OUT_STACK_W, outn_bus[1])
    drain_boxes = {"outn": db.DBox(drain_x[0] - BUS_LEAD, outn_bus[0], out_stack.right, outn_bus[1])}
    drain_boxes["outp"] = mirrored(drain_boxes["outn"], axis)
    vss_box = db.DBox(taps[0].left, vss_bus[0], taps[1].right, vss_bus[1])
    # a tie's Metal2 column keeps to the row's height, since the vss bus of a narrow row reaches the gate runs
    tie_columns = [db.DBox(tap.center().x - TIE_COLUMN_W / 2, max(tap.bottom, vss_bus[0]),
                           tap.center().x + TIE_COLUMN_W / 2,
                           min(tap.top, vss_bus[1])) for tap in taps]
    replica_vss = db.DBox(vss_box.right, replica_bottom, replica_strip_x[-1] + REPLICA_VSS_REACH, replica_top)

    # sizes the plan cannot hold
    cn_w, cn_l = point["cn_w_um"], point["cn_l_um"]
    if plates["cn"] & out_stack != out_stack:
        raise LayoutError(f"cn_w_um = {cn_w:g} by cn_l_um = {cn_l:g} is too small for the outn bus at finger_w_um = "
                          f"{finger_w:g} and drain_current_ma = {current:g}: its via stack {out_stack} does not fit "
                          f"on the neutralising capacitor's bottom plate {plates['cn']}")
    if (head_landing.enlarged(tech.WIDE_SPACE).overlaps(plates["cn"])
            or head_pad.enlarged(tech.MIM_SPACE).overlaps(mims["cn"])):
        raise LayoutError(f"rb_l_um = {point['rb_l_um']:g} is too short for cn_l_um = {cn_l:g}: the gate resistor's "
                          f"far head at {head_y:.2f} um meets the neutralising capacitor, which reaches "
                          f"{plates['cn'].top:.2f} um")

    # ports
    outn_pin = db.DBox(drain_boxes["outn"].left, outn_bus[0], drain_boxes["outn"].left + OUT_PIN_W, outn_bus[1])
    inp_pin = db.DBox(plates["cc"].left, plates["cc"].top - IN_PIN, plates["cc"].left + IN_PIN, plates["cc"].top)
    pins = {
        "vss": (3, db.DBox(vss_box.left, vss_box.bottom, vss_box.left + 1.0, vss_box.top)),
        "outn": (3, outn_pin),
        "outp": (3, mirrored(outn_pin, axis)),
        "inp": (5, inp_pin),
        "inn": (5, mirrored(inp_pin, axis)),
        "ibias": (2, ibias_pad),
    }

    # outline
    boxes = [db.DBox(*getattr(pcells, kind)).moved(x, 0) for x, kind in row]
    boxes.append(replica.moved(replica_left, replica_bottom))
    boxes += [db.DBox(tap.left - margins[0], tap.bottom - margins[1], tap.right + margins[2], tap.top + margins[3])
              for tap in taps]
    boxes += [vss_box, replica_vss, *drain_boxes.values(), ibias_pad]
    for box in (*plates.values(), resistor.moved(resistor_shift), head_landing, head_pad, head_strap, landing,
                bridge, spine):
        boxes += [box, mirrored(box, axis)]
    outline = db.DBox()
    for box in boxes:
        outline += box

    return Plan(
        axis=axis, pitch=pitch, row=row, strip_x=strip_x, strip_net=strip_net, gate_x=gate_x, gate_net=gate_net,
        gate_runs=gate_runs, dummy_gates=dummy_gates, replica_left=replica_left, replica_bottom=replica_bottom,
        replica_strip_x=replica_strip_x, replica_gate_x=replica_gate_x, gate_bar=gate_bar, metal_bar=metal_bar,
        tie_y=tie_y, turn_x=turn_x, gate_bar_right=gate_bar_right, taps=taps, tie_columns=tie_columns,
        bias_w=bias_w, vss_bus=vss_bus, outn_bus=outn_bus, outp_bus=outp_bus, vss_box=vss_box,
        replica_vss=replica_vss, drain_boxes=drain_boxes, out_stack=out_stack, capacitors=capacitors,
        neutralisers=neutralisers, plates=plates, top_plates=top_plates, mims=mims, resistor=resistor_shift,
        column=column, replica_bars=replica_bars, head=head, head_landing=head_landing, head_via=head_via,
        head_pad=head_pad, head_strap=head_strap, gate_run=gate_run, landing=landing, bridge=bridge, spine=spine,
        ibias_pad=ibias_pad, pins=pins, outline=outline)


def _mos(layout, fingers, width, length):
    return pcell(layout, "nmos", {"w": um(width * fingers), "l": um(length), "ng": str(fingers)})


def _create(layout, point):
    finger_w, length = point["finger_w_um"], point["l_um"]
    return {
        "group": _mos(layout, point["fingers_per_group"], finger_w, length),
        "dummy": _mos(layout, point["dummy_fingers"], finger_w, length),
        "replica": _mos(layout, point["replica_fingers"], point["replica_finger_w_um"], length),
        "capacitor": pcell(layout, "cmim", {"w": um(point["cc_w_um"]), "l": um(point["cc_l_um"])}),
        "neutraliser": pcell(layout, "cmim", {"w": um(point["cn_w_um"]), "l": um(point["cn_l_um"])}),
        "resistor": pcell(layout, "rppd", {"w": um(point["rb_w_um"]), "l": um(point["rb_l_um"]), "b": "0"}),
    }


def _plates(cell):
    layout = cell.layout()
    plate = next(cell.each_shape(layout.layer(*tech.METAL[5]))).dbbox()
    top_plate = next(cell.each_shape(layout.layer(*tech.METAL[6]))).dbbox()
    mim = next(cell.each_shape(layout.layer(*tech.MIM))).dbbox()
    return box_tuple(plate), box_tuple(top_plate), box_tuple(mim)


def _extents(cells):
    layout = cells["capacitor"].layout()
    heads = sorted((shape.dbbox() for shape in cells["resistor"].each_shape(layout.layer(*tech.METAL[1]))),
                   key=lambda box: box.bottom)
    plate, top_plate, mim = _plates(cells["capacitor"])
    neutraliser_plate, neutraliser_top_plate, neutraliser_mim = _plates(cells["neutraliser"])
    return PCells(
        group=box_tuple(cells["group"].dbbox()), dummy=box_tuple(cells["dummy"].dbbox()),
        replica=box_tuple(cells["replica"].dbbox()), tap_margins=tap_margins(),
        capacitor=box_tuple(cells["capacitor"].dbbox()), plate=plate, top_plate=top_plate, mim=mim,
        neutraliser=box_tuple(cells["neutraliser"].dbbox()), neutraliser_plate=neutraliser_plate,
        neutraliser_top_plate=neutraliser_top_plate, neutraliser_mim=neutraliser_mim,
        resistor=box_tuple(cells["resistor"].dbbox()),
        heads=tuple(box_tuple(head) for head in heads))


def measure(layout, point):
    return _extents(_create(layout, point))


def draw(layout, point):
    cell = layout.create_cell(NAME)
    cells = _create(layout, point)
    geometry = plan(point, _extents(cells))
    finger_w = point["finger_w_um"]
    length = point["l_um"]
    replica_w = point["replica_finger_w_um"]
    metal, via = tech.METAL, tech.VIA
    axis = geometry.axis

    def both(box):
        return [box, mirrored(box, axis)]

    # driver row and replica
    for x, kind in geometry.row:
        place(cell, cells[kind], x, 0)
    place(cell, cells["replica"], geometry.replica_left, geometry.replica_bottom)

    # source and drain strips
    # a drain strip's share of the side's current is more than Metal1 takes at 0.25 um (1 mA/um), so a
    # Metal2 strap (2 mA/um) runs its whole height, and plan() refuses a share over the strap's rating
    def source_strip(x, band, low=0, high=finger_w):
        strip(cell, x, low, high, low, high, STRAP_W)
        via_column(cell, 2, x, max(low, band.bottom), min(high, band.top))

    drain_bus = {"outn": geometry.outn_bus, "outp": geometry.outp_bus}
    for x, net in zip(geometry.strip_x, geometry.strip_net):
        if net == "vss":
            source_strip(x, geometry.vss_box)
            continue
        bus = drain_bus[net]
        strip(cell, x, 0, finger_w, min(0, bus[0]), max(finger_w, bus[1]), STRAP_W)
        via_column(cell, 2, x, bus[0], bus[1])

    # gate bars, gp above the row and gn below it
    def flip(span):
        return (finger_w - span[1], finger_w - span[0])

    gate_bar, metal_bar = geometry.gate_bar, geometry.metal_bar
    for side in ("p", "n"):
        bar, metal_span = (gate_bar, metal_bar) if side == "p" else (flip(gate_bar), flip(metal_bar))
        gate_runs = geometry.gate_runs[side]
        for run in gate_runs:
            poly_bar(cell, run, bar)
        bar_box = db.DBox(gate_runs[0][0] - CONT_METAL_HALF, metal_span[0], geometry.gate_bar_right, metal_span[1])
        fill(cell, metal[1], bar_box)
        turn = geometry.turn_x
        cuts(cell, via[1], db.DBox(turn - tech.VIA_SIZE / 2, bar_box.bottom, turn + tech.VIA_SIZE / 2, bar_box.top),
             margin_x=0)
        fill(cell, metal[2], geometry.side(geometry.gate_run, side))

    # dummy gates to vss at both ends, tied above and below the gate bars through their end strips
    half = len(geometry.dummy_gates) // 2
    for strip_end, gates in ((geometry.strip_x[0], geometry.dummy_gates[:half]),
                             (geometry.strip_x[-1], geometry.dummy_gates[half:])):
        for tie_y in (geometry.tie_y, finger_w - geometry.tie_y):
            dummy_ties(cell, strip_end, gates, length, 0, finger_w, tie_y)

    # replica: a diode with bars above and below, fed between them on the spine
    bars = geometry.replica_bars
    replica_top = geometry.replica_bottom + replica_w
    replica_gates = geometry.replica_gate_x
    low, high = REPLICA_BAR
    poly_bar(cell, replica_gates, (bars["p"][0] + low, bars["p"][0] + high))
    poly_bar(cell, replica_gates, (bars["n"][1] - high, bars["n"][1] - low))
    for span in bars.values():
        rect(cell, metal[1], replica_gates[0] - CONT_METAL_HALF, span[0], geometry.spine.right, span[1])
    for index, x in enumerate(geometry.replica_strip_x):
        if index % 2:
            rect(cell, metal[1], x - tech.STRIP_METAL_W / 2, bars["n"][0], x + tech.STRIP_METAL_W / 2, bars["p"][1])
        else:
            source_strip(x, geometry.replica_vss, geometry.replica_bottom, replica_top)
    fill(cell, metal[1], geometry.spine)

    # substrate ties
    for tap, column in zip(geometry.taps, geometry.tie_columns):
        substrate_tie(cell, tap, column)

    # buses
    fill(cell, metal[3], geometry.vss_box)
    fill(cell, metal[3], geometry.replica_vss)
    for box in geometry.drain_boxes.values():
        fill(cell, metal[3], box)
    for box in both(geometry.out_stack):
        stack(cell, box, 3, 5, space=tech.VIA_ARRAY_SPACE)

    # capacitors and resistors, the N side mirrored
    shifts = {"capacitor": geometry.capacitors, "neutraliser": geometry.neutralisers, "resistor": geometry.resistor}
    for kind, shift in shifts.items():
        place(cell, cells[kind], shift.x, shift.y)
        place(cell, cells[kind], shift.x, finger_w - shift.y, mirror=True)

    # gate nets: a stack in the gap beside the capacitors, a bridge over both top plates, and the
    # resistor's far head on TopMetal1
    for side in ("p", "n"):
        landing = geometry.side(geometry.landing, side)
        stack(cell, landing, 1, 5)
        top_via(cell, landing)
        fill(cell, metal[6], geometry.side(geometry.bridge, side))

        cuts(cell, via[1], geometry.side(geometry.head, side))
        stack(cell, geometry.side(geometry.head_landing, side), 2, 5)
        fill(cell, via[5], geometry.side(geometry.head_via, side))
        fill(cell, metal[6], geometry.side(geometry.head_pad, side))
        fill(cell, metal[6], geometry.side(geometry.head_strap, side))

    # ports
    fill(cell, metal[2], geometry.ibias_pad)
    pad = geometry.ibias_pad
    cuts(cell, via[1], db.DBox(geometry.spine.left, pad.bottom, geometry.spine.right, pad.top))
    for port, (level, box) in geometry.pins.items():
        pin(cell, level, box, port)

    return geometry.pins
