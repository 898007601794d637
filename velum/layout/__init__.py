# cells with a layout, each a module of this package
CELLS = ("main_driver",)


class LayoutError(RuntimeError):
    pass
