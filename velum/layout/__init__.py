from velum.cells import CELLS

# the module of this package that draws each cell with a layout
DRAWN = {name: cell.layout for name, cell in CELLS.items() if cell.layout}


class LayoutError(RuntimeError):
    pass
