import dataclasses
import importlib
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from velum.design import DesignError, load_design
from velum.layout import DRAWN, LayoutError
from velum.layout.draw import box_tuple, new_layout


def main(design, cell, out):
    if cell not in DRAWN:
        raise LayoutError(f"no layout for cell {cell}, only for {', '.join(DRAWN)}")
    module = importlib.import_module(f"velum.layout.{DRAWN[cell]}")
    point = module.design_point(load_design(design))

    layout = new_layout()
    pins = module.draw(layout, point)
    try:
        layout.write(out)
    except RuntimeError as error:
        raise LayoutError(f"cannot write {out}: {str(error).splitlines()[0]}") from None

    # the outline is planned again from the measured PCells, which the variant cache hands back unchanged
    pcells = module.measure(layout, point)
    record = {
        "cell": cell,
        "outline": box_tuple(module.plan(point, pcells).outline),
        "pins": {port: [level, box_tuple(box)] for port, (level, box) in pins.items()},
        "pcells": dataclasses.asdict(pcells),
    }
    with open(os.path.splitext(out)[0] + ".json", "w") as file:
        json.dump(record, file, indent=1)
        file.write("\n")


# klayout -rd defines these as globals
arguments = {name: globals().get(name) for name in ("design", "cell", "out")}
missing = [name for name, value in arguments.items() if not value]
try:
    if missing:
        raise LayoutError("missing " + ", ".join(f"-rd {name}=..." for name in missing))
    main(**arguments)
except (DesignError, LayoutError, OSError) as error:
    print(f"layout: {error}", file=sys.stderr)
    sys.exit(1)
