import argparse
import json
import math
import sys
from pathlib import Path

from .layout.rules import GRID as grid
from .layout.rules import rule

gate_length_min = rule("Gat.a")
contact_size = rule("Cnt.a")
contact_activ_enclosure = rule("Cnt.c")

# the ratio ranges shape the sizer's first point only
cell_ratio_range = (1.5, 2.0)
pull_up_ratio_max = 1.0
cell_ratio_choice = 1.5

# the sizer's search space, whose lower ends are the kit's contacted Activ width and least gate length
width_range = (round(contact_size + 2 * contact_activ_enclosure, 3), 0.80)
length_range = (gate_length_min, 0.26)

devices = ("pd", "pg", "pu")


class DesignPointError(ValueError):
    pass


def snap_up(width):
    # the small allowance keeps an exact multiple of the grid from moving up a step
    return round(math.ceil(width / grid - 1e-6) * grid, 3)


def contacted_width():
    return width_range[0]


def aspect(device):
    return device["w"] / device["l"]


def first_design_point():
    length = gate_length_min

    # access device at the smallest contacted Activ width
    pg = {"w": contacted_width(), "l": length}

    # pull-down from the cell ratio, rounded up so the ratio never falls short
    pd = {"w": snap_up(cell_ratio_choice * aspect(pg) * length), "l": length}

    # pull-up cannot be narrower than a contacted stripe
    pu = {"w": contacted_width(), "l": length}

    point = {
        "made_by": "kelbit.cell.first_design_point",
        "pd": pd,
        "pg": pg,
        "pu": pu,
    }
    check_ratios(point)
    return point


def design_point_text(point):
    return json.dumps(point, indent=2) + "\n"


def ratios(point):
    return {
        "cell_ratio": aspect(point["pd"]) / aspect(point["pg"]),
        "pull_up_ratio": aspect(point["pu"]) / aspect(point["pg"]),
    }


def check_ratios(point):
    values = ratios(point)
    low, high = cell_ratio_range
    tolerance = 1e-9
    if not low - tolerance <= values["cell_ratio"] <= high + tolerance:
        raise DesignPointError(
            f"cell ratio {values['cell_ratio']:.3f} is outside {low} to {high}"
        )
    if values["pull_up_ratio"] > pull_up_ratio_max + tolerance:
        raise DesignPointError(
            f"pull-up ratio {values['pull_up_ratio']:.3f} is above {pull_up_ratio_max}"
        )
    return values


def check_sizes(point):
    """The ratios of a design point whose every size lies in the sizer's space on the drawing grid."""
    kit = {"w": "the contacted Activ width (Cnt.a + 2 Cnt.c)", "l": "the least gate length (Gat.a)"}
    for name in devices:
        for key, (low, high) in (("w", width_range), ("l", length_range)):
            value = point[name][key]
            if value < low - 1e-9:
                raise DesignPointError(f"{name}.{key} {value:g} um is below {kit[key]}, {low:g} um")
            if value > high + 1e-9:
                raise DesignPointError(f"{name}.{key} {value:g} um is above the sizer's largest, {high:g} um")
            if not on_grid(value):
                raise DesignPointError(f"{name}.{key} {value:g} um is off the {grid:g} um drawing grid")
    return ratios(point)


def size_text(value):
    """A size in um with two decimals, or three where the drawing grid needs them, such as 0.30 or 0.305."""
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def sizes_text(point):
    """The W/L of every device of a design point, such as pd 0.30/0.13, pg 0.30/0.13, pu 0.30/0.13 um."""
    return ", ".join(f"{name} {size_text(point[name]['w'])}/{size_text(point[name]['l'])}" for name in devices) + " um"


def on_grid(value):
    return abs(value / grid - round(value / grid)) <= 1e-6


def read_point(path):
    """The json object of a design-point file, of any block."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignPointError(f"{path}: design point file not found") from None
    except OSError as error:
        raise DesignPointError(f"{path}: {error.strerror or error}") from None
    try:
        point = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignPointError(f"{path}: not valid json ({error})") from None
    if not isinstance(point, dict):
        raise DesignPointError(f"{path}: expected a json object")
    return point


def load_design_point(path):
    # every view loads its design point here, so a sizing fault planted in this function reaches
    # the schematic and the layout alike; sizes and ratios are left to the checks for the same reason
    point = read_point(path)

    # an older point has no block key, which names the bitcell
    if point.get("block", "bitcell") != "bitcell":
        raise DesignPointError(f"{path}: describes the block {point.get('block')!r}, not the bitcell")
    if "tap_decap" in point:
        raise DesignPointError(f"{path}: tap_decap is not a design point entry, since the tap sizes its decoupling device from its own room")

    for name in devices:
        device = point.get(name)
        if not isinstance(device, dict):
            raise DesignPointError(f"{path}: missing device '{name}'")
        for key in ("w", "l"):
            value = device.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignPointError(f"{path}: {name}.{key} is missing or not a number")
            if not value > 0:
                raise DesignPointError(f"{path}: {name}.{key} must be positive, got {value}")

            # the layout snaps to the grid, so an off-grid size would be simulated and drawn differently
            if not on_grid(value):
                raise DesignPointError(f"{path}: {name}.{key} {value:g} um is off the {grid:g} um drawing grid")
    return point


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kelbit.cell")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("first", help="print the first design point as json")
    check = commands.add_parser("check", help="load a design point, check its sizes against the sizer's space and print its ratios")
    check.add_argument("path", nargs="?", default="design/bitcell.json")
    arguments = parser.parse_args(argv)

    if arguments.command == "first":
        sys.stdout.write(design_point_text(first_design_point()))
        return 0

    try:
        point = load_design_point(arguments.path)
    except DesignPointError as error:
        print(f"python -m kelbit.cell: {error}", file=sys.stderr)
        return 1
    try:
        values = check_sizes(point)
    except DesignPointError as error:
        print(f"python -m kelbit.cell: {arguments.path}: {error}", file=sys.stderr)
        return 1
    print(f"sizes inside the sizer's space; cell ratio {values['cell_ratio']:.3f}, pull-up ratio {values['pull_up_ratio']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
