import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..layout.rules import LAYERS

# layers that rules.py does not carry, as numbered in the kit's sg13g2.lyp
# (libs.tech/klayout/tech/ of ihp-sg13g2)
KIT_LAYERS = {
    "nSD.block": (7, 21),
    "IND": (27, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class CheckError(RuntimeError):
    pass


def open_cell(path, name=None):
    """Reads a GDS file and returns (layout, top cell), or raises CheckError with a one-line reason."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        raise CheckError(f"can't read {path} as GDS: {reason}")
    if name is not None:
        if not layout.has_cell(name):
            raise CheckError(f"no cell {name} in {path}")
        return layout, layout.cell(name)
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        listed = ", ".join(tops) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({listed}), so one must be named with --cell")
    return layout, layout.cell(tops[0])


def region(layout, cell, name):
    """Merged, flattened shapes of one layer under a cell."""
    number, datatype = LAYERS.get(name) or KIT_LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def place(x, y):
    return f"({x:.3f}, {y:.3f})"


def command(prog, check, argv=None):
    """Command line shared by the checks. It exits with 0 on a pass, 1 on a violation and 2 when the check can't run."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", help="top cell, when the file has more than one")
    args = parser.parse_args(argv)
    try:
        layout, cell = open_cell(args.gds, args.cell)
        passed, lines = check(layout, cell)
    except CheckError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if passed else 1
