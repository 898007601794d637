from dataclasses import dataclass

import klayout.db as db

from . import tech
from .draw import (CONT_METAL_HALF, box_tuple, fill, mirrored, pcell, place, runs, snap, stack, top_via, um,
                   via_column)

SIDES = ("p", "n")

# gate bars on Metal1, and the gap between a stage's two rows
GATE_METAL_W = 0.5
ROW_GAP = 1.0
# metal3 buses of each half above the rows, and the substrate tie band above them
BUS_SPACE = 0.4
BAND_SPACE = 0.6
BAND_H = 0.7
# gate stack left of the first row, outside the coupling capacitor, and the TopMetal1 reaching its top plate
LANDING_W = 0.72
LANDING_H = 1.8
LANDING_SPACE = 0.3
BRIDGE_OVERLAP = 0.5
BRIDGE_MARGIN = 0.2
# metal4 columns that join both halves
COLUMN_W = 1.0
COLUMN_SPACE = 0.5
PIN = 0.5


@dataclass(frozen=True)
class Rows:
    """A stage's two rows side by side on the axis y = 0, the first from x = 0, in um. The first row's signal
    gates take a bar above the row (P) and one below it (N), which leave on Metal2 at its first rail strip for
    a gate stack left of the row; the second row's bias gates take one bar above it, with dummies tied below."""
    first: object
    second: object
    first_bottom: float
    first_top: float
    second_bottom: float
    second_top: float
    second_left: float
    first_bars: tuple
    second_bars: tuple
    first_tie_y: float
    second_tie_y: float
    turn_x: float
    landing: db.DBox
    gate_run: db.DBox

    @property
    def second_right(self):
        return self.second_left + self.second.width

    def bias_bar(self, stack_left):
        """The second row's Metal1 bias bar, running past the row onto a stack up to Metal4 at stack_left."""
        bars = self.second_bars
        bar = db.DBox(self.second_left + self.second.gate_x[1] - CONT_METAL_HALF, bars[0], stack_left + COLUMN_W,
                      bars[1])
        return bar, db.DBox(stack_left, bars[0], stack_left + COLUMN_W, bars[0] + COLUMN_W)

    def diffusions(self):
        """The rows' extents, for the outline."""
        return [db.DBox(0, self.first_bottom, self.first.width, self.first_top),
                db.DBox(self.second_left, self.second_bottom, self.second_right, self.second_top)]


def axis_rows(first, second, first_w, second_w):
    """Two rows of finger widths first_w and second_w side by side on the axis."""
    first_bottom, second_bottom = snap(-first_w / 2), snap(-second_w / 2)
    first_top, second_top = first_bottom + first_w, second_bottom + second_w
    second_left = snap(first.width + ROW_GAP)

    # gate bars, and the first row's dummies tied above and below them, the second row's below it
    gap = tech.METAL1_WIDE_SPACE
    first_bars = (first_top + gap, first_top + gap + GATE_METAL_W)
    second_bars = (second_top + gap, second_top + gap + GATE_METAL_W)
    first_tie_y = first_bars[1] + tech.WIDE_SPACE + CONT_METAL_HALF
    second_tie_y = -(second_bars[1] + tech.WIDE_SPACE + CONT_METAL_HALF)

    # the signal gates leave the row on Metal2 at its first rail strip, left to the gate stack
    turn_x = first.strip_x[1]
    landing_right = -LANDING_SPACE
    landing_middle = (first_bars[0] + first_bars[1]) / 2 + LANDING_H / 2
    landing = db.DBox(landing_right - LANDING_W, landing_middle - LANDING_H / 2, landing_right,
                      landing_middle + LANDING_H / 2)
    gate_run = db.DBox(landing.left, first_bars[0], turn_x + tech.VIA_SIZE / 2 + tech.VIA_ENCLOSURE,
                       max(first_bars[1], landing.top))
    return Rows(first, second, first_bottom, first_top, second_bottom, second_top, second_left, first_bars,
                second_bars, first_tie_y, second_tie_y, turn_x, landing, gate_run)


def buses_low(rows, bias_stack):
    """The bottom of the first Metal3 bus above the rows: past the first row's dummy ties and the bias stack."""
    return max(rows.first_tie_y + CONT_METAL_HALF, bias_stack.top) + BUS_SPACE


def band_above(rows, bus):
    """The P half's substrate tie band over both rows, above its highest bus."""
    return db.DBox(0, bus.top + BAND_SPACE, rows.second_right, bus.top + BAND_SPACE + BAND_H)


def coupling(pcells, landing):
    """The coupling capacitor right of the gate stack with its bottom plate above the axis: its shift, plate,
    top plate and MIM, and the TopMetal1 bridge from the stack onto the top plate."""
    plate, top_plate, mim = (db.DBox(*box) for box in (pcells.plate, pcells.top_plate, pcells.mim))
    shift = db.DVector(landing.right + tech.WIDE_SPACE - plate.left, tech.PLATE_SPACE / 2 - plate.bottom)
    plate, top_plate, mim = (box.moved(shift) for box in (plate, top_plate, mim))
    bridge = db.DBox(landing.left - BRIDGE_OVERLAP, landing.bottom - BRIDGE_MARGIN, top_plate.left + BRIDGE_OVERLAP,
                     landing.top + BRIDGE_MARGIN)
    return shift, plate, top_plate, mim, bridge


def plates(capacitor):
    """The bottom plate, top plate and MIM of a cmim PCell, each as (left, bottom, right, top)."""
    layout = capacitor.layout()
    return tuple(box_tuple(next(capacitor.each_shape(layout.layer(*layer))).dbbox())
                 for layer in (tech.METAL[5], tech.METAL[6], tech.MIM))


def mirror_pins(pins):
    """P pins with the N pin of each, mirrored about the axis: inp and outp give inn and outn."""
    found = {}
    for port, (level, box) in pins.items():
        found[port] = (level, box)
        found[port[:-1] + "n"] = (level, mirrored(box, 0))
    return found


def column_pin(column):
    """A pin at the lower end of a Metal4 column."""
    return (4, db.DBox(column.left, column.bottom, column.right, column.bottom + PIN))


def draw_gates(cell, rows, gates, bridge, bias):
    """The first row's Metal1 gate bars, gates["p"] above and gates["n"] below, each leaving on Metal2 to its
    gate stack and TopMetal1 bridge; and the second row's bias bar, stack and Metal4 column."""
    metal = tech.METAL
    gate_x = list(rows.first.gate_x)
    for side in SIDES:
        last = max(run[-1] for run in runs(gate_x, rows.first.gate_net, gates[side]))
        bar = db.DBox(rows.turn_x - tech.VIA_SIZE / 2 - tech.VIA1_ENCLOSURE, rows.first_bars[0],
                      last + CONT_METAL_HALF, rows.first_bars[1])
        bar = bar if side == "p" else mirrored(bar, 0)
        fill(cell, metal[1], bar)
        via_column(cell, 1, rows.turn_x, bar.bottom, bar.top)
        for box, level in ((rows.gate_run, 2), (bridge, 6)):
            fill(cell, metal[level], box if side == "p" else mirrored(box, 0))
        landing = rows.landing if side == "p" else mirrored(rows.landing, 0)
        stack(cell, landing, 1, 5)
        top_via(cell, landing)
    bar, bias_stack, column = bias
    fill(cell, metal[1], bar)
    stack(cell, bias_stack, 1, 4)
    fill(cell, metal[4], column)


def draw_bands(cell, band):
    """A ptap1 over the band above the axis and over its mirror image."""
    for box in (band, mirrored(band, 0)):
        place(cell, pcell(cell.layout(), "ptap1", {"w": um(box.width()), "l": um(box.height())}), box.left,
              box.bottom)
