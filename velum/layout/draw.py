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
