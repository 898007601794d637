import math

import klayout.db as db

from . import LayoutError, tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = tech.TECHNOLOGY
    return layout


def um(value):
    return f"{round(value, 3):g}u"


def snap(value):
    return round(value / tech.GRID) * tech.GRID


def fill(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return box


def rect(cell, layer, left, bottom, right, top):
    return fill(cell, layer, db.DBox(left, bottom, right, top))


def cuts(cell, layer, box, size=tech.VIA_SIZE, space=tech.VIA_SPACE, margin_x=tech.VIA_ENDCAP,
         margin_y=tech.VIA_ENDCAP):
    pitch = size + space
    columns = max(1, int((box.width() - 2 * margin_x + space) / pitch + 1e-6))
    rows = max(1, int((box.height() - 2 * margin_y + space) / pitch + 1e-6))
    x0 = snap(box.center().x - (columns * pitch - space) / 2)
    y0 = snap(box.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = round(x0 + column * pitch, 3), round(y0 + row * pitch, 3)
            rect(cell, layer, x, y, x + size, y + size)


def stack(cell, box, lower, upper, space=tech.VIA_SPACE):
    for level in range(lower, upper + 1):
        rect(cell, tech.METAL[level], box.left, box.bottom, box.right, box.top)
    for level in range(lower, upper):
        cuts(cell, tech.VIA[level], box, space=space)


def pin(cell, level, box, name):
    number = tech.METAL[level][0]
    shape_layer = cell.layout().layer(number, tech.PIN_DATATYPE)
    text_layer = cell.layout().layer(number, tech.TEXT_DATATYPE)
    cell.shapes(shape_layer).insert(box)
    for target in (shape_layer, text_layer):
        cell.shapes(target).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


def pcell(layout, name, params):
    if db.Library.library_by_name(tech.LIBRARY) is None:
        raise LayoutError(f"PCell library {tech.LIBRARY} not found (KLAYOUT_PATH must point at the kit's "
                          "libs.tech/klayout)")
    cell = layout.create_cell(name, tech.LIBRARY, params)
    if cell is None:
        raise LayoutError(f"PCell library {tech.LIBRARY} has no PCell {name}")
    return cell


def place(cell, child, x, y, mirror=False):
    """Places child at (x, y), mirrored about its own x axis first if asked."""
    rotation = db.DTrans.M0 if mirror else db.DTrans.R0
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x, y))))


def mirrored(box, axis):
    """box mirrored about the horizontal line y = axis."""
    return db.DBox(box.left, 2 * axis - box.top, box.right, 2 * axis - box.bottom)


def box_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


def bus_width(current_ma, level, step=0.2):
    """Width of a bus on the given metal for a DC current, rounded up to the step."""
    need = current_ma / tech.CURRENT_DENSITY[level]
    return round(math.ceil(need / step - 1e-9) * step, 3)


# rows of fingers

def runs(positions, nets, net):
    """The positions of net, grouped into runs of neighbouring entries."""
    found = []
    for index, name in enumerate(nets):
        if name != net:
            continue
        if found and found[-1][-1] == index - 1:
            found[-1].append(index)
        else:
            found.append([index])
    return [[positions[index] for index in run] for run in found]


def via_column(cell, level, x, bottom, top):
    """A column of single cuts of via level centred on x."""
    half = tech.VIA_COLUMN / 2
    cuts(cell, tech.VIA[level], db.DBox(x - half, bottom, x + half, top), margin_x=0)


def strip(cell, x, low, high, strap_bottom, strap_top, strap_w):
    """A source or drain strip from low to high: Metal1 over the PCell's, Via1 along it and a Metal2 strap."""
    half = tech.STRIP_METAL_W / 2
    rect(cell, tech.METAL[1], x - half, low, x + half, high)
    via_column(cell, 1, x, low, high)
    rect(cell, tech.METAL[2], x - strap_w / 2, strap_bottom, x + strap_w / 2, strap_top)


POLY_OVERHANG = tech.CONT_SIZE / 2 + tech.POLY_CONT_ENCLOSURE
CONT_HALF = tech.CONT_SIZE / 2
# metal1 around a contact, to its end (M1.c1)
CONT_METAL_HALF = CONT_HALF + tech.METAL1_ENDCAP


def poly_bar(cell, centers, bar):
    """A poly bar from bar[0] to bar[1] joining the fingers at centers, with a contact on each."""
    rect(cell, tech.POLY, centers[0] - POLY_OVERHANG, bar[0], centers[-1] + POLY_OVERHANG, bar[1])
    middle = (bar[0] + bar[1]) / 2
    for x in centers:
        rect(cell, tech.CONT, x - CONT_HALF, middle - CONT_HALF, x + CONT_HALF, middle + CONT_HALF)


def gate_bar_span(finger_w, above=True):
    """The span of the poly bar that joins a row's fingers above or below its diffusion."""
    if above:
        return (finger_w + tech.GATE_EXTENSION, finger_w + tech.GATE_EXTENSION + tech.GATE_BAR)
    return (-tech.GATE_EXTENSION - tech.GATE_BAR, -tech.GATE_EXTENSION)


def dummy_ties(cell, strip_x, gates, length, low, high, tie_y):
    """A row-end dummy's gates tied to its end strip through a poly bar at tie_y, above the diffusion's top
    high when tie_y lies above it and below its bottom low otherwise."""
    tie = (tie_y - POLY_OVERHANG, tie_y + POLY_OVERHANG)
    metal = (tie_y - CONT_METAL_HALF, tie_y + CONT_METAL_HALF)
    stub = (high, tie[1]) if tie_y > high else (tie[0], low)
    for x in gates:
        rect(cell, tech.POLY, x - length / 2, stub[0], x + length / 2, stub[1])
    poly_bar(cell, gates, tie)
    half = tech.STRIP_METAL_W / 2
    left = min(strip_x - half, gates[0] - CONT_METAL_HALF)
    right = max(strip_x + half, gates[-1] + CONT_METAL_HALF)
    rect(cell, tech.METAL[1], left, metal[0], right, metal[1])
    rect(cell, tech.METAL[1], strip_x - half, min(stub[0], metal[0]), strip_x + half, max(stub[1], metal[1]))


def substrate_tie(cell, tap, column, margin=0.2):
    """A ptap1 over tap, tied by a Metal2 column that the level above joins on Metal3."""
    layout = cell.layout()
    place(cell, pcell(layout, "ptap1", {"w": um(tap.width()), "l": um(tap.height())}), tap.left, tap.bottom)
    fill(cell, tech.METAL[2], column)
    cuts(cell, tech.VIA[1], db.DBox(column.left, max(column.bottom, tap.bottom + margin), column.right,
                                    min(column.top, tap.top - margin)))
    cuts(cell, tech.VIA[2], column)


def tap_margins():
    """How far a ptap1 reaches past its own w x l on each side (left, bottom, right, top), from a sample
    drawn in a layout of its own."""
    scratch = new_layout()
    sample = pcell(scratch, "ptap1", {"w": "1u", "l": "1u"}).dbbox()
    return (-sample.left, -sample.bottom, sample.right - 1.0, sample.top - 1.0)


# metal2 strap on a source or drain strip: a via column with room to spare, 0.52 mA at 2 mA/um
STRAP_W = 0.26
# metal2 between two straps (Mn.b), and the step of a strap widened for its current
STRAP_SPACE = 0.21
STRAP_STEP = 0.01


def strap_width(current_ma, room):
    """Width of the Metal2 strap of a strip that carries current_ma: STRAP_W, or wider in steps of STRAP_STEP
    up to room, the widest its neighbours allow; None where room is too narrow for the current."""
    steps = math.ceil(round(current_ma / tech.CURRENT_DENSITY[2] / STRAP_STEP, 6))
    width = max(STRAP_W, round(steps * STRAP_STEP, 3))
    return width if width <= room + 1e-9 else None


def top_via(cell, box):
    """TopVia1 cuts over box, inside the Metal5 and TopMetal1 that the caller draws."""
    cuts(cell, tech.VIA[5], box, size=tech.TOP_VIA_SIZE, space=tech.TOP_VIA_SPACE, margin_x=tech.TOP_VIA_ENCLOSURE,
         margin_y=tech.TOP_VIA_ENCLOSURE)


def draw_row(cell, pcells, row, left, bottom, finger_w, length, buses, poly_bars, tie_y, rail=None, band=None,
             tied=(), straps=None):
    """A row's PCells, strips with their straps and via columns, poly gate bars and dummy ties.

    pcells maps a diffusion's gate count to its PCell. buses maps a strip net to the Metal3 bus its strap rises
    or falls to, and straps such a net to its strap's width where that is not STRAP_W. rail is the net and box
    of the bus on the axis over the row, which its strips reach through Via2 inside the row; the rail strips at
    the x in tied run on to the substrate tie band, planned above the axis as band and mirrored below it.
    poly_bars maps a gate net to its bar's span, negative for a bar below the row."""
    top = bottom + finger_w
    for x, gates in row.diffusions:
        place(cell, pcells[gates], left + x, bottom)

    half = tech.STRIP_METAL_W / 2
    for x, net in zip(row.strip_x, row.strip_net):
        x += left
        if rail and net == rail[0]:
            bus = rail[1]
            if any(abs(x - other) < 1e-6 for other in tied):
                strip(cell, x, bottom, top, -band.top, band.top, STRAP_W)
                for low, high in ((band.bottom, band.top), (-band.top, -band.bottom)):
                    rect(cell, tech.METAL[1], x - half, low, x + half, high)
                    via_column(cell, 1, x, low, high)
            else:
                strip(cell, x, bottom, top, bottom, top, STRAP_W)
            via_column(cell, 2, x, max(bottom, bus.bottom), min(top, bus.top))
        else:
            bus = buses[net]
            strap_w = straps.get(net, STRAP_W) if straps else STRAP_W
            strip(cell, x, bottom, top, min(bottom, bus.bottom), max(top, bus.top), strap_w)
            via_column(cell, 2, x, bus.bottom, bus.top)

    gate_x = [left + x for x in row.gate_x]
    for net, span in poly_bars.items():
        for run in runs(gate_x, row.gate_net, net):
            poly_bar(cell, run, span)

    for strip_x, gates in row.dummies:
        for y in tie_y:
            dummy_ties(cell, left + strip_x, [left + x for x in gates], length, bottom, top, y)


def resistor_pad(head, width):
    """A pad over a resistor's head, as wide as width or the head, for the current."""
    middle = head.center().x
    half = max(width, head.width()) / 2
    return db.DBox(middle - half, head.bottom, middle + half, head.top)


def head_stack(cell, child, trans, pad, upper):
    """Via1 cuts on the head of the resistor PCell child (placed by trans) that lies under pad, and the pad
    from Metal2 up to metal level upper."""
    layout = child.layout()
    heads = [trans * shape.dbbox() for shape in child.each_shape(layout.layer(*tech.METAL[1]))]
    cuts(cell, tech.VIA[1], next(head for head in heads if head.overlaps(pad)))
    stack(cell, pad, 2, upper)


def mirrored_y(span):
    """A span (low, high) mirrored about y = 0."""
    return (-span[1], -span[0])
