# cells with a layout, each a module of this package
CELLS = ("main_driver", "vga", "predriver")


class LayoutError(RuntimeError):
    pass
