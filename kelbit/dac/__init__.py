import math

from ..cell import DesignPointError, read_point
from ..layout.rules import GRID as grid

NAME = "dac6"
BITS = 6
TAPS = 2 ** BITS
UNITS = TAPS - 1
SPAN = (0.6, 1.2)

devices = ("unit", "switch_n", "switch_p", "inverter_n", "inverter_p")


def ports():
    """The subcircuit's ports in order: the code from its top bit, the output, the references and ground."""
    return [f"D[{bit}]" for bit in reversed(range(BITS))] + ["VOUT", "VREFH", "VREFL", "VSS"]


def tap(index):
    """The net of string tap index, 0 at VREFL and UNITS at VREFH."""
    if index == 0:
        return "VREFL"
    if index == UNITS:
        return "VREFH"
    return f"t{index}"


def node(level, index):
    """The net that the tree's level (0 at the taps, BITS at the output) carries at position index."""
    if level == 0:
        return tap(index)
    if level == BITS:
        return "VOUT"
    return f"n{level}_{index}"


def units(point):
    """The string units that the views draw, by number: unit k joins tap k - 1 to tap k."""
    return [k for k in range(1, UNITS + 1) if k not in point["open"]]


def on_grid(value):
    return abs(value / grid - round(value / grid)) <= 1e-6


def load_design_point(path):
    # the schematic writer and the layout generator both load the DAC here, so a unit opened in
    # this function goes missing from both views alike
    point = read_point(path)
    if point.get("block") != NAME:
        raise DesignPointError(f"{path}: describes the block {point.get('block')!r}, not {NAME}")
    if point.get("bits") != BITS:
        raise DesignPointError(f"{path}: {point.get('bits')!r} bits, where {NAME} has {BITS}")

    for name in devices:
        device = point.get(name)
        if not isinstance(device, dict):
            raise DesignPointError(f"{path}: missing device '{name}'")
        for key in ("w", "l"):
            value = device.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignPointError(f"{path}: {name}.{key} is missing or not a number")
            if not value > 0:
                raise DesignPointError(f"{path}: {name}.{key} must be positive, got {value}")
            if not on_grid(value):
                raise DesignPointError(f"{path}: {name}.{key} {value:g} um is off the {grid:g} um drawing grid")

    point = dict(point)
    point["open"] = set()
    return point
