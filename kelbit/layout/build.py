import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

from .. import dac as dac_point
from .. import spice
from ..cell import DesignPointError, load_design_point
from . import array, bitcell, dac, lef, tap

COMMAND = "kelbit layout"
PORTS = {"bitcell": ["BL", "BLB", "WL", "VDD", "VSS"], "bitcell_tap": ["VDD", "VSS"], array.NAME: array.ports(), dac.NAME: dac_point.ports()}
GDS = [f"{name}.gds" for name in ("bitcell", "bitcell_tap", array.NAME, "bitcell_strip")]
LEF = [f"{name}.lef" for name in ("bitcell", "bitcell_tap", lef.SITE, array.NAME)]
DAC_GDS = [f"{dac.NAME}.gds"]
DAC_LEF = [f"{dac.NAME}.lef"]

# the views of each block that a design point can describe, by its "block" key
VIEWS = {"bitcell": (GDS, LEF), dac.NAME: (DAC_GDS, DAC_LEF)}


def block_of(path):
    """The block that a design-point file names; a file without the key is an older bitcell point.

    A file that can't be read or parsed goes to the bitcell loader, which names what is wrong with it."""
    try:
        point = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return "bitcell"
    if not isinstance(point, dict):
        return "bitcell"
    block = point.get("block", "bitcell")
    if block not in VIEWS:
        known = " and ".join(VIEWS)
        raise SystemExit(f"{COMMAND}: {path} describes the block {block!r}, and {COMMAND} draws {known}")
    return block


def load_dac(path):
    try:
        point = dac_point.load_design_point(path)
    except dac_point.DesignPointError as error:
        raise SystemExit(f"{COMMAND}: can't use the design point: {error}") from None
    try:
        dac.Floorplan(point)
    except ValueError as error:
        raise SystemExit(f"{COMMAND}: can't use the design point {path}: {error}") from None
    return point


def load_all(paths):
    """{block: (path, loaded point)} for the design points named, one for each block."""
    found = {}
    for path in paths:
        # each file is loaded before the pair is judged, so a file that is no design point is named as such
        block = block_of(path)
        point = load(path) if block == "bitcell" else load_dac(path)
        if block in found:
            raise SystemExit(f"{COMMAND}: {found[block][0]} and {path} both describe {block}; give one design point for each block")
        found[block] = (path, point)
    return found


def load(path):
    try:
        point = load_design_point(path)
    except DesignPointError as error:
        raise SystemExit(f"kelbit layout: can't use the design point: {error}") from None
    try:
        return point, bitcell.from_design(point)
    except ValueError as error:
        raise SystemExit(f"kelbit layout: can't use the design point {path}: {error}") from None


def bounding_box(point):
    """(width, height) of the bitcell in um for a design point, without writing a file."""
    g = bitcell.from_design(point)
    return g.width, g.height


def drawn_area(point):
    """The bitcell's area in um2 for a design point, after drawing both cells' shapes in memory; ValueError names what the generator refuses."""
    g = bitcell.from_design(point)
    bitcell.whole(g)
    tap.shapes(g, tap.decap(point))
    return round(g.width * g.height, 6)


def write(point, g, gds_folder, lef_folder):
    gds_folder, lef_folder = Path(gds_folder), Path(lef_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    decap = tap.decap(point)
    views = {
        "bitcell": (bitcell.draw, (g,), g.width, bitcell.nets(g)),
        "bitcell_tap": (tap.draw, (g, decap), tap.WIDTH, tap.nets(g, decap)),
    }
    for name, (draw, arguments, width, nets) in views.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, *arguments, name=name)
        layout.write(str(gds_folder / f"{name}.gds"))
        (lef_folder / f"{name}.lef").write_text(lef.macro(name, width, g.height, nets, PORTS[name]))
    (lef_folder / f"{lef.SITE}.lef").write_text(lef.site(g.height))

    # the array and the strip of tap, bitcell and tap, each with its cells in the same file
    for name in (array.NAME, "bitcell_strip"):
        layout = db.Layout()
        layout.dbu = 0.001
        cells = {"bitcell": bitcell.draw(layout, g), "bitcell_tap": tap.draw(layout, g, decap)}
        if name == array.NAME:
            array.draw(layout, g, cells)
        else:
            array.draw_strip(layout, cells, g)
        layout.write(str(gds_folder / f"{name}.gds"))
    width, height = array.outline(g)
    nets = array.flat(g, decap).nets()
    (lef_folder / f"{array.NAME}.lef").write_text(lef.macro(array.NAME, width, height, nets, PORTS[array.NAME], block=True))


def write_dac(point, gds_folder, lef_folder):
    gds_folder, lef_folder = Path(gds_folder), Path(lef_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    lef_folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    dac.draw(layout, point)
    layout.write(str(gds_folder / f"{dac.NAME}.gds"))
    width, height = dac.outline(point)
    (lef_folder / f"{dac.NAME}.lef").write_text(lef.macro(dac.NAME, width, height, dac.nets(point), PORTS[dac.NAME], block=True))


def adopt(folder, names):
    """Mark a folder that an earlier kelbit layout wrote before its folders carried a marker, so that start() takes it."""
    folder = Path(folder)
    if folder.is_dir() and not (folder / ".made_by").exists():
        present = {path.name for path in folder.iterdir()}
        if present and present <= set(names):
            (folder / ".made_by").write_text(COMMAND + "\n")


def publish(loaded, gds_folder, lef_folder):
    """Write the views of each loaded block into partial folders and move them in place of the GDS and LEF folders once all are written."""
    gds_folder, lef_folder = Path(gds_folder), Path(lef_folder)
    known = [name for gds, _ in VIEWS.values() for name in gds], [name for _, lef_names in VIEWS.values() for name in lef_names]
    names = {gds_folder: known[0], lef_folder: known[1]}
    if gds_folder.resolve() == lef_folder.resolve():
        names = {gds_folder: known[0] + known[1]}
    elif gds_folder.resolve().is_relative_to(lef_folder.resolve()) or lef_folder.resolve().is_relative_to(gds_folder.resolve()):
        raise ValueError(f"the GDS folder {gds_folder} and the LEF folder {lef_folder} lie one inside the other")

    # a folder is adopted if it holds only views that some block writes
    for folder, expected in names.items():
        spice.writable(folder)
        try:
            folder.parent.mkdir(parents=True, exist_ok=True)
            adopt(folder, expected)
        except OSError as error:
            raise spice.SpiceError(f"cannot write {folder}: {error.strerror or error}") from None
    partials = {folder: spice.start(folder, COMMAND) for folder in names}
    try:
        for block, (_, point) in loaded.items():
            if block == "bitcell":
                write(*point, partials[gds_folder], partials.get(lef_folder, partials[gds_folder]))
            else:
                write_dac(point, partials[gds_folder], partials.get(lef_folder, partials[gds_folder]))
    except OSError as error:
        raise spice.SpiceError(f"cannot write {error.filename}: {error.strerror or error}") from None
    for folder, partial in partials.items():
        spice.publish(partial, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="draw the blocks that the design points describe: the bitcell, "
                                     "its tap and the 8x8 array from a bitcell point, dac6 from a DAC point")
    parser.add_argument("design", nargs="+", help="design points, one for each block, such as design/bitcell.json design/dac.json")
    parser.add_argument("-o", "--gds", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--lef", default="build/lef", help="folder for the LEF views")
    args = parser.parse_args(argv)
    loaded = load_all(args.design)
    try:
        publish(loaded, args.gds, args.lef)
    except (ValueError, spice.SpiceError) as error:
        raise SystemExit(f"{COMMAND}: {error}")
    if "bitcell" in loaded:
        g = loaded["bitcell"][1][1]
        print(f"bitcell {g.width:.3f} x {g.height:.3f} um = {g.area:.4f} um2")
    if dac.NAME in loaded:
        width, height = dac.outline(loaded[dac.NAME][1])
        print(f"{dac.NAME} {width:.3f} x {height:.3f} um = {width * height:.4f} um2")


if __name__ == "__main__":
    sys.exit(main())
