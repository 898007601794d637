import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from velum.design import DesignError, abba_row, load_design, main_driver_point

point = main_driver_point(load_design(design))
if point["fingers_per_group"] % 2:
    raise DesignError("fingers_per_group must be even, so that neighbouring groups share a source strip")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("main_driver")

# layers
poly = layout.layer(5, 0)
cont = layout.layer(6, 0)
metal_numbers = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
metal = {level: layout.layer(number, 0) for level, number in metal_numbers.items()}
pins = {level: (layout.layer(number, 2), layout.layer(number, 25)) for level, number in metal_numbers.items()}
via = {level: layout.layer(number, 0) for level, number in {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}.items()}


def um(value):
    return f"{round(value, 3):g}u"


def rect(target, left, bottom, right, top_edge):
    box = db.DBox(left, bottom, right, top_edge)
    top.shapes(target).insert(box)
    return box


def cuts(target, box, size=0.19, space=0.22, margin_x=0.05, margin_y=0.05):
    pitch = size + space
    columns = max(1, int((box.width() - 2 * margin_x + space) / pitch + 1e-6))
    rows = max(1, int((box.height() - 2 * margin_y + space) / pitch + 1e-6))
    x0 = round((box.center().x - (columns * pitch - space) / 2) / 0.005) * 0.005
    y0 = round((box.center().y - (rows * pitch - space) / 2) / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = round(x0 + column * pitch, 3), round(y0 + row * pitch, 3)
            rect(target, x, y, x + size, y + size)


def stack(box, lower, upper, space=0.22):
    for level in range(lower, upper + 1):
        rect(metal[level], box.left, box.bottom, box.right, box.top)
    for level in range(lower, upper):
        cuts(via[level], box, space=space)


def pin(level, box, name):
    shape_layer, text_layer = pins[level]
    top.shapes(shape_layer).insert(box)
    for target in (shape_layer, text_layer):
        top.shapes(target).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def mos(fingers_count, width):
    return pcell("nmos", {"w": um(width * fingers_count), "l": um(length), "ng": str(fingers_count)})


finger_w = point["finger_w_um"]
length = point["l_um"]
fingers = point["fingers_per_group"]
dummies = point["dummy_fingers"]
row_groups = abba_row(point["groups_per_side"])

# driver row
# groups and dummies abut on their end source strips, so the row is one diffusion
group_cell = mos(fingers, finger_w)
strip_w = 0.3
pitch = (group_cell.dbbox().width() - strip_w) / fingers
gates_total = 2 * dummies + len(row_groups) * fingers
dummy_cell = mos(dummies, finger_w)
place(dummy_cell, 0, 0)
for position in range(len(row_groups)):
    place(group_cell, (dummies + position * fingers) * pitch, 0)
place(dummy_cell, (gates_total - dummies) * pitch, 0)
row_right = gates_total * pitch + strip_w

strip_net = ["vss"] * (gates_total + 1)
gate_net = ["vss"] * gates_total
for position, (side, _) in enumerate(row_groups):
    first = dummies + position * fingers
    for finger in range(fingers):
        gate_net[first + finger] = f"g{side}"
        if finger % 2:
            strip_net[first + finger] = f"out{side}"
strip_x = [index * pitch + strip_w / 2 for index in range(gates_total + 1)]
gate_x = [index * pitch + (strip_w + pitch) / 2 for index in range(gates_total)]

# replica beside the row
replica_fingers = point["replica_fingers"]
replica_w = point["replica_finger_w_um"]
replica_left = row_right + 0.96
replica_cell = mos(replica_fingers, replica_w)
replica_pitch = (replica_cell.dbbox().width() - strip_w) / replica_fingers
place(replica_cell, replica_left, 0)
replica_strip_x = [replica_left + index * replica_pitch + strip_w / 2 for index in range(replica_fingers + 1)]
replica_gate_x = [replica_left + index * replica_pitch + (strip_w + replica_pitch) / 2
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
bias_half_w = max(0.15, round(point["ibias_ua"] / 1000 / 2 + 0.05, 2))
# vss: 13 mA, Metal3 at 2 mA/um (105 C) -> 6.6 um
vss_bus = (bias_y - 0.1, bias_y + 6.5)
# outn, outp: 6.5 mA each, Metal3 at 2 mA/um (105 C) -> 3.4 um
outn_bottom = max(finger_w + 0.8, vss_bus[1] + 1.0)
outn_bus = (outn_bottom, outn_bottom + 3.4)
outp_bus = (outn_bus[1] + 0.3, outn_bus[1] + 3.7)


# source and drain strips
# a drain strip carries 6.5 mA over the side's drain strips, 0.41 mA at 16 strips, more than Metal1
# takes at 0.25 um (1 mA/um), so a Metal2 strap of 0.26 um (2 mA/um, 0.52 mA) runs its whole height
def strip(x, bottom, top_edge, height=None):
    height = finger_w if height is None else height
    rect(metal[1], x - 0.125, 0, x + 0.125, height)
    cuts(via[1], db.DBox(x - 0.1, 0, x + 0.1, height), margin_x=0)
    rect(metal[2], x - 0.13, bottom, x + 0.13, top_edge)


def source_strip(x, height=None):
    height = finger_w if height is None else height
    strip(x, vss_bus[0], max(height, vss_bus[1]), height)
    cuts(via[2], db.DBox(x - 0.1, vss_bus[0], x + 0.1, vss_bus[1]), margin_x=0)
    cuts(via[1], db.DBox(x - 0.1, tap_y[0] + 0.1, x + 0.1, tap_y[1] - 0.1), margin_x=0)


drain_bus = {"outn": outn_bus, "outp": outp_bus}
for x, net in zip(strip_x, strip_net):
    if net == "vss":
        source_strip(x)
    else:
        strip(x, 0, drain_bus[net][1])
        cuts(via[2], db.DBox(x - 0.1, drain_bus[net][0], x + 0.1, drain_bus[net][1]), margin_x=0)
for index, x in enumerate(replica_strip_x):
    if index % 2:
        strip(x, bias_y - bias_half_w, replica_w, replica_w)
        cuts(via[1], db.DBox(x - 0.1, bias_y - bias_half_w, x + 0.1, bias_y + bias_half_w), margin_x=0)
    else:
        source_strip(x, replica_w)


# gate bars
def gate_bar(centers, bar, metal_bar):
    rect(poly, centers[0] - 0.15, bar[0], centers[-1] + 0.15, bar[1])
    middle = (bar[0] + bar[1]) / 2
    for x in centers:
        rect(cont, x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    rect(metal[1], centers[0] - 0.13, metal_bar[0], centers[-1] + 0.13, metal_bar[1])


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


gp_runs, gn_runs = runs("gp"), runs("gn")
for run in gp_runs:
    gate_bar(run, gate_bar_low, metal_bar_low)
for run in gn_runs:
    gate_bar(run, gate_bar_high, metal_bar_high)

# dummy gates to vss
# the left dummy is tied above the row and the right one below, clear of the gn and gp bars
left_dummy, right_dummy = gate_x[:dummies], gate_x[-dummies:]
gate_bar(left_dummy, gate_bar_high, metal_bar_high)
rect(metal[1], strip_x[0] - 0.125, finger_w, strip_x[0] + 0.125, metal_bar_high[1])
rect(metal[1], strip_x[0] - 0.125, metal_bar_high[0], left_dummy[-1], metal_bar_high[1])
gate_bar(right_dummy, gate_bar_low, metal_bar_low)
rect(metal[1], strip_x[-1] - 0.125, metal_bar_low[0], strip_x[-1] + 0.125, 0)
rect(metal[1], right_dummy[0], metal_bar_low[0], strip_x[-1] + 0.125, metal_bar_low[1])

# replica diode
gate_bar(replica_gate_x, gate_bar_low, metal_bar_low)
for x in replica_strip_x[1::2]:
    rect(metal[1], x - 0.125, metal_bar_low[0], x + 0.125, 0)
rect(metal[1], replica_gate_x[0], metal_bar_low[0], replica_strip_x[-1] + 0.125, metal_bar_low[1])

# substrate tie under the vss bus
tap_left, tap_right = -0.6, replica_strip_x[-1] + 0.6
place(pcell("ptap1", {"w": um(tap_right - tap_left), "l": um(tap_y[1] - tap_y[0])}), tap_left, tap_y[0])
rect(metal[1], tap_left + 0.23, tap_y[0] + 0.1, tap_right - 0.23, tap_y[1] - 0.1)

# buses
vss_box = rect(metal[3], tap_left, vss_bus[0], tap_right, vss_bus[1])
outn_x = [x for x, net in zip(strip_x, strip_net) if net == "outn"]
outp_x = [x for x, net in zip(strip_x, strip_net) if net == "outp"]
outn_box = rect(metal[3], outn_x[0] - 0.3, outn_bus[0], outn_x[-1] + 0.3, outn_bus[1])
outp_box = rect(metal[3], outp_x[0] - 0.3, outp_bus[0], outp_x[-1] + 0.3, outp_bus[1])

# coupling capacitors, stacked over the row: the N side first, then the P side
cap_cell = pcell("cmim", {"w": um(point["cc_w_um"]), "l": um(point["cc_l_um"])})
plate = next(cap_cell.each_shape(metal[5])).dbbox()
top_plate = next(cap_cell.each_shape(metal[6])).dbbox()
cap_bottom = outp_bus[1] + 0.8
plates, top_plates = {}, {}
for net, bottom in (("gn", cap_bottom), ("gp", cap_bottom + plate.height() + 1.0)):
    shift = db.DVector(-plate.left, bottom - plate.bottom)
    place(cap_cell, shift.x, shift.y)
    plates[net] = plate.moved(shift)
    top_plates[net] = top_plate.moved(shift)

# gate bias resistors beside the row
resistor_cell = pcell("rppd", {"w": um(point["rb_w_um"]), "l": um(point["rb_l_um"]), "b": "0"})
heads = sorted((shape.dbbox() for shape in resistor_cell.each_shape(metal[1])), key=lambda box: box.bottom)
columns = {"gp": min(plates["gp"].left, tap_left) - 1.4, "gn": max(plates["gp"].right, tap_right) + 1.4}
resistor_heads = {}
for net, x in columns.items():
    shift = db.DVector(x - heads[0].center().x, bias_y - heads[0].center().y)
    place(resistor_cell, shift.x, shift.y)
    resistor_heads[net] = [head.moved(shift) for head in heads]

# gate nets
# each top plate reaches its gate bar through a TopMetal1 drop outside the resistor and one wide via
# stack, since a Metal2 run beside the resistor put about 20 ohm in series with the gate
drop_half_w = 1.3
drop_x = {"gp": columns["gp"] - 0.9 - drop_half_w, "gn": columns["gn"] + 0.9 + drop_half_w}
for net in ("gp", "gn"):
    x = drop_x[net]
    bar = metal_bar_low if net == "gp" else metal_bar_high
    middle = (bar[0] + bar[1]) / 2
    landing = db.DBox(x - 0.9, middle - 0.9, x + 0.9, middle + 0.9)
    # arrays of more than three by three cuts take the wider spacing of V1.b1 to V4.b1
    stack(landing, 1, 5, space=0.29)
    cuts(via[5], landing, size=0.42, space=0.42, margin_x=0.1, margin_y=0.1)

    strap_y = top_plates[net].bottom + 1.5
    plate_edge = top_plates[net].left + 1.0 if net == "gp" else top_plates[net].right - 1.0
    rect(metal[6], min(x - drop_half_w, plate_edge), strap_y - drop_half_w,
         max(x + drop_half_w, plate_edge), strap_y + drop_half_w)
    head = resistor_heads[net][1]
    rect(metal[6], x - drop_half_w, landing.bottom - 0.4, x + drop_half_w, max(strap_y, head.center().y + 0.9))

    # resistor head on the drop
    cuts(via[1], head)
    column = columns[net]
    head_landing = db.DBox(column - 0.4, head.center().y - 0.4, column + 0.4, head.center().y + 0.4)
    stack(head_landing, 2, 5)
    rect(via[5], column - 0.21, head.center().y - 0.21, column + 0.21, head.center().y + 0.21)
    rect(metal[6], min(x, column) - 0.9, head.center().y - 0.9, max(x, column) + 0.9, head.center().y + 0.9)

rect(metal[1], drop_x["gp"] - 0.9, metal_bar_low[0], gp_runs[-1][-1] + 0.13, metal_bar_low[1])
rect(metal[1], gn_runs[0][0] - 0.13, metal_bar_high[0], drop_x["gn"] + 0.9, metal_bar_high[1])

# bias node
rect(metal[1], columns["gp"], bias_y - bias_half_w, columns["gn"], bias_y + bias_half_w)

# ports
pin(3, db.DBox(vss_box.left, vss_box.bottom, vss_box.left + 1.0, vss_box.top), "vss")
pin(3, db.DBox(outn_box.left, outn_box.bottom, outn_box.left + 1.0, outn_box.top), "outn")
pin(3, db.DBox(outp_box.left, outp_box.bottom, outp_box.left + 1.0, outp_box.top), "outp")
pin(5, db.DBox(plates["gp"].left, plates["gp"].top - 0.5, plates["gp"].left + 0.5, plates["gp"].top), "inp")
pin(5, db.DBox(plates["gn"].right - 0.5, plates["gn"].top - 0.5, plates["gn"].right, plates["gn"].top), "inn")
pin(2, rect(metal[2], tap_right + 0.5, bias_y - 0.4, tap_right + 1.3, bias_y + 0.4), "ibias")
cuts(via[1], db.DBox(tap_right + 0.5, bias_y - bias_half_w, tap_right + 1.3, bias_y + bias_half_w), margin_y=0.055)

layout.write(out)
