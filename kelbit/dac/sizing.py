import math
from pathlib import Path

from .. import spice
from ..pattern import PatternError, vectors
from . import SPAN, UNITS, on_grid

# the unit is drawn at the kit's least rppd width (Rppd.a) and its length found on this grid
UNIT_WIDTH = 0.5
LENGTH_STEP = 0.01
LENGTH_RANGE = (0.5, 40.0)

# one switch width for both devices of every gate, searched on this grid at the least gate length
SWITCH_LENGTH = 0.13
SWITCH_WIDTHS = [round(0.5 + 0.05 * step, 2) for step in range(191)]

# the drivers switch a level's gates in well under the string's time constant, so they are not searched
INVERTER_N = {"w": 1.0, "l": 0.13}
INVERTER_P = {"w": 2.0, "l": 0.13}

# the gates are weakest at the bottom of the span and cold, with the slow devices
COLD = -40.0
SLOW = ("ss", "sf", "fs")

# the string's current budget, at the corner where the string is lowest
CURRENT_UA = 5.0

# two probe lengths give the unit's resistance as a line in its length, which the model is
PROBES = (1.0, 10.0)


class SizingError(ValueError):
    pass


def levels(span, units=UNITS):
    low, high = span
    return [low + (high - low) * index / units for index in range(units + 1)]


def thevenin(unit_ohm, tap, units=UNITS):
    """The Thevenin resistance of a uniform string at a tap, in ohm."""
    return unit_ohm * tap * (units - tap) / units


def worst_thevenin(unit_ohm, units=UNITS):
    return max(thevenin(unit_ohm, tap, units) for tap in range(units + 1))


def probe_netlist():
    lines = [".subckt dac_probe a b vss", f"xr1 a b vss rppd w={UNIT_WIDTH}e-6 l={{len}} m=1 b=0", ".ends dac_probe"]
    return "\n".join(lines) + "\n"


def unit_deck(span):
    low, high = span
    lines = ["rppd unit resistance at two lengths", f".param len={PROBES[0]}e-6", f"vtop top 0 {high:g}", f"vbottom bottom 0 {low:g}",
             "xprobe top bottom 0 dac_probe", ".control"]
    for index, length in enumerate(PROBES):
        lines += [f"alterparam len={length}e-6", "reset", "op", f"let unit = {high - low:g}/(-i(vtop))", f"echo \"unit_ohm_{index} = $&unit\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_line(folder, corner, span=SPAN):
    """(ohm at zero length, ohm per um) of a Rppd.a-wide unit at a corner, from two operating points of the kit's model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "probe.spice"
    netlist.write_text(probe_netlist())
    run = spice.run(unit_deck(span), netlist, corner, folder / "run")
    short, long = (run.figure(f"unit_ohm_{index}") for index in range(len(PROBES)))
    slope = (long - short) / (PROBES[1] - PROBES[0])
    if not slope > 0:
        raise SizingError(f"the rppd unit at {corner.name} does not grow with its length ({short:g} ohm at {PROBES[0]} um, {long:g} at {PROBES[1]} um)")
    return short - slope * PROBES[0], slope


def unit_length(lines, span=SPAN, current_ua=CURRENT_UA, units=UNITS):
    """The shortest unit length on the grid whose string draws at most current_ua at every corner; lines is {corner: (ohm at 0, ohm per um)}."""
    low, high = span
    needed = (high - low) / (units * current_ua * 1e-6)
    longest = max((needed - offset) / slope for offset, slope in lines.values())
    length = max(LENGTH_RANGE[0], math.ceil(longest / LENGTH_STEP - 1e-6) * LENGTH_STEP)
    if length > LENGTH_RANGE[1]:
        raise SizingError(f"a string of {current_ua:g} uA needs units of {length:.2f} um, longer than {LENGTH_RANGE[1]:g} um")
    return round(length, 2)


def string_netlist(length, units=UNITS):
    lines = [".subckt dac_string top bottom vss"]
    for unit in range(1, units + 1):
        below = "bottom" if unit == 1 else f"t{unit - 1}"
        above = "top" if unit == units else f"t{unit}"
        lines.append(f"xr{unit} {below} {above} vss rppd w={UNIT_WIDTH}e-6 l={length}e-6 m=1 b=0")
    lines.append(".ends dac_string")
    return "\n".join(lines) + "\n"


def string_deck(span):
    low, high = span
    return "\n".join(["rppd string at its operating point", f"vtop top 0 {high:g}", f"vbottom bottom 0 {low:g}", "xstring top bottom 0 dac_string",
                      ".control", "op", "let current = -1e6*i(vtop)", "echo \"string_ua = $&current\"", ".endc", ".end"]) + "\n"


def string_point(folder, corner, length, span=SPAN):
    """String current in uA, unit resistance and worst Thevenin resistance in ohm, from the string's operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "string.spice"
    netlist.write_text(string_netlist(length))
    run = spice.run(string_deck(span), netlist, corner, folder / "run")
    current = run.figure("string_ua")
    if not current > 0:
        raise SizingError(f"the string draws {current:g} uA at {corner.name}")
    unit = (span[1] - span[0]) / (UNITS * current * 1e-6)
    return {"string_ua": current, "unit_ohm": unit, "thevenin_ohm": worst_thevenin(unit)}


def gate_netlist():
    lines = [".subckt dac_probe_gate a b en enb vrefh vss",
             f"xn a en b vss sg13_lv_nmos w={{wsw}} l={SWITCH_LENGTH}u ng=1 m=1",
             f"xp a enb b vrefh sg13_lv_pmos w={{wsw}} l={SWITCH_LENGTH}u ng=1 m=1",
             ".ends dac_probe_gate"]
    return "\n".join(lines) + "\n"


def gate_deck(span, widths, high=None):
    """One transmission gate, on, with 1 mV across it at every tap level, for each width; each sweep goes to its own wrdata file."""
    low, top = span
    high = top if high is None else high
    step = (top - low) / UNITS
    lines = ["transmission gate on-resistance against tap level", f".param wsw={widths[0]}u", f"vtap a 0 {low:g}", "etap c 0 a 0 1", "vsense c b 1m",
             f"vrefh vrefh 0 {high:g}", "xgate a b vrefh 0 vrefh 0 dac_probe_gate", ".control", "set wr_vecnames", "set wr_singlescale"]
    for index, width in enumerate(widths):
        lines += [f"alterparam wsw={width}u", "reset", f"dc vtap {low:g} {top + step / 2:g} {step:.9g}",
                  f"wrdata gate_{index:03d}.txt 1m/abs(i(vsense))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_resistance(folder, corner, widths=SWITCH_WIDTHS, span=SPAN):
    """{width: [ohm at each tap level]} of one transmission gate at a corner, its gates driven from VREFH."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "gate.spice"
    netlist.write_text(gate_netlist())
    run = spice.run(gate_deck(span, widths), netlist, corner, folder / "run")
    found = {}
    for index, width in enumerate(widths):
        path = run.folder / f"gate_{index:03d}.txt"
        try:
            _, rows = vectors(path)
        except PatternError as error:
            raise SizingError(str(error)) from None
        if len(rows) != UNITS + 1 or any(len(row) != 2 or not math.isfinite(row[1]) or row[1] <= 0 for row in rows):
            raise SizingError(f"{path} holds {len(rows)} tap levels, not {UNITS + 1} positive resistances")
        found[width] = [row[1] for row in rows]
    return found


def tree(resistances, bits):
    """The tree's series resistance at each code: every gate on the path sits at the tap's level, since no current flows."""
    return [bits * value for value in resistances]


def switch_width(sweeps, limits, bits):
    """The narrowest width whose tree resistance at every code is at most the limit of each slow corner; sweeps is {corner: {width: [ohm]}}, limits {corner: ohm}."""
    widths = sorted(set.intersection(*(set(sweep) for sweep in sweeps.values())))
    for width in widths:
        if all(max(tree(sweep[width], bits)) <= limits[name] for name, sweep in sweeps.items()):
            return width
    raise SizingError(f"no switch width up to {widths[-1]:g} um keeps the tree within the string's worst Thevenin resistance at every code")


def worst_code(resistances):
    worst = max(range(len(resistances)), key=lambda code: resistances[code])
    return worst, resistances[worst]


def check_grid(point):
    for name in ("unit", "switch_n", "switch_p", "inverter_n", "inverter_p"):
        for key in ("w", "l"):
            if not on_grid(point[name][key]):
                raise SizingError(f"{name}.{key} {point[name][key]:g} um is off the drawing grid")
