import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from . import butterfly, netlist, spice, stop
from .cell import DesignPointError, load_design_point

COMMAND = "kelbit sensitivity"
PROGRAM = "python -m kelbit.sensitivity"
DECK = butterfly.DECK
MISMATCH = "sg13g2_moslv_mismatch.lib"
NAMES = ("pg1", "pu1", "pd1", "pu2", "pd2", "pg2")
FIGURES = ("margin_q0", "margin_q1", "square_q0", "square_q1")
STEP = 0.01

DEVICE = re.compile(r"^(?P<head>X(?P<name>\w+)\s+\S+\s+)(?P<gate>\S+)(?P<tail>\s+\S+\s+\S+\s+sg13_lv_(?P<kind>[np])mos\b.*)$", re.I | re.M)
SIZE = re.compile(rf"\b(w|l|m)\s*=\s*({spice.NUMBER})([un]?)(?=\s|$)", re.I)


class SensitivityError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    m: float = 1.0


@dataclasses.dataclass(frozen=True)
class Row:
    device: Device
    sigma: float
    slopes: dict

    def contribution(self, figure):
        return self.slopes[figure] * self.sigma


@dataclasses.dataclass(frozen=True)
class Estimate:
    nominal: butterfly.Lobes
    rows: list
    step: float

    def sigma(self, figure):
        return rss(row.contribution(figure) for row in self.rows)

    def correlation(self, first, second):
        spread = self.sigma(first) * self.sigma(second)
        if spread == 0:
            return 0.0
        return sum(row.contribution(first) * row.contribution(second) for row in self.rows) / spread


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def coefficients(kit=spice.KIT):
    path = spice.kit_folder(kit) / "models" / MISMATCH
    if not path.is_file():
        raise SensitivityError(f"kit {kit!r} has no {MISMATCH}")
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*({spice.NUMBER})\s*$", text, re.I | re.M)
        if not match:
            raise SensitivityError(f"{path} sets no sg13g2_lv_{kind}_delvto_mm")
        found[kind] = float(match[1])
    return found


def sigma_vth(coefficient, w, l, m=1.0):
    """One sigma of delvto in volts, as the kit draws it, for a coefficient in V um and w, l in um."""
    return coefficient / math.sqrt(m * w * l)


def microns(number, unit):
    return float(number) * {"": 1e6, "u": 1.0, "n": 1e-3}[unit.lower()]


def devices(text, names=NAMES):
    found = {}
    for match in DEVICE.finditer(text):
        name = match["name"].lower()
        if name not in names:
            continue
        if name in found:
            raise SensitivityError(f"the netlist has more than one line for X{name}")
        sizes = {key.lower(): (number, unit) for key, number, unit in SIZE.findall(match[0])}
        if "w" not in sizes or "l" not in sizes:
            raise SensitivityError(f"the line of X{name} gives no w or l")
        m = float(sizes["m"][0]) if "m" in sizes else 1.0
        found[name] = Device(name, match["kind"].lower() + "mos", microns(*sizes["w"]), microns(*sizes["l"]), m)
    missing = [name for name in names if name not in found]
    if missing:
        raise SensitivityError(f"the netlist has no line for {', '.join('X' + name for name in missing)}")
    return [found[name] for name in names]


def gate_sources(text, names=NAMES):
    """The netlist with a source in series with the gate of each of the named devices, of value dv_<device>, positive for a weaker device."""
    unknown = [name for name in names if name not in NAMES]
    if unknown or not names:
        raise SensitivityError(f"gate sources go on devices of the cell ({', '.join(NAMES)}), not on {', '.join(unknown) or 'none'}")
    devices(text, names)

    def replace(match):
        name = match["name"].lower()
        if name not in names:
            return match[0]
        inner = f"dv_gate_{name}"
        if re.search(rf"\b{inner}\b", text):
            raise SensitivityError(f"the netlist already has a node {inner}")

        # an nmos gate sits dv below its net, a pmos gate dv above it
        ends = (match["gate"], inner) if match["kind"].lower() == "n" else (inner, match["gate"])
        return f"{match['head']}{inner}{match['tail']}\nVdv_{name} {ends[0]} {ends[1]} {{dv_{name}}}"

    defaults = "".join(f".param dv_{name}=0\n" for name in names)
    return defaults + DEVICE.sub(replace, text)


def deck_text(shifts):
    title, _, rest = DECK.read_text().partition("\n")
    lines = [f".param dv_{name}={shifts.get(name, 0.0):.6g}" for name in NAMES]
    return "\n".join([title, *lines, rest])


def read_lobes(cell_netlist, corner, folder, shifts):
    done = spice.run(deck_text(shifts), cell_netlist, corner, folder=folder)
    *curves, step = butterfly.mode_curves(done.folder, "read", corner.vdd)
    butterfly.check_states("read", *curves, corner.vdd)
    return butterfly.lobes(*curves, step)


def estimate(design, folder, corner, step=STEP, kit=spice.KIT):
    folder = Path(folder)
    plain = netlist.build(design, folder)
    shifted = folder / "netlist" / "bitcell_dv.spice"
    text = plain.read_text()
    shifted.write_text(gate_sources(text))
    coefficient = coefficients(kit)

    runs = folder / "runs"
    nominal = read_lobes(shifted, corner, runs / "nominal", {})
    rows = []
    for device in devices(text):
        plus = read_lobes(shifted, corner, runs / f"{device.name}_plus", {device.name: step})
        minus = read_lobes(shifted, corner, runs / f"{device.name}_minus", {device.name: -step})

        # a source that ngspice ignored would pass for a zero slope
        if all(getattr(plus, figure) == getattr(minus, figure) for figure in FIGURES):
            raise SensitivityError(f"a shift of +-{1e3 * step:g} mV on X{device.name} left the read lobes unchanged, so the gate source took no effect")
        slopes = {figure: (getattr(plus, figure) - getattr(minus, figure)) / (2 * step) for figure in FIGURES}
        rows.append(Row(device, sigma_vth(coefficient[device.kind], device.w, device.l, device.m), slopes))
    return Estimate(nominal, rows, step)


def lesser(mean_a, sigma_a, mean_b, sigma_b, correlation):
    """Mean and sigma of the lesser of two correlated normal figures (Clark, 1961)."""
    spread = math.sqrt(max(sigma_a ** 2 + sigma_b ** 2 - 2 * correlation * sigma_a * sigma_b, 0.0))
    if spread == 0:
        return (mean_a, sigma_a) if mean_a <= mean_b else (mean_b, sigma_b)
    alpha = (mean_b - mean_a) / spread
    below = 0.5 * (1 + math.erf(alpha / math.sqrt(2)))
    density = math.exp(-alpha * alpha / 2) / math.sqrt(2 * math.pi)

    # the lesser of a and b is minus the greater of -a and -b
    first = -mean_a * below - mean_b * (1 - below) + spread * density
    second = (mean_a ** 2 + sigma_a ** 2) * below + (mean_b ** 2 + sigma_b ** 2) * (1 - below) - (mean_a + mean_b) * spread * density
    return -first, math.sqrt(max(second - first * first, 0.0))


def table(found, corner, design):
    millivolts = 1e3
    lines = [f"read lobes of {design} at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, central differences of +-{millivolts * found.step:g} mV", "",
             "| Device | W (um) | L (um) | sigma Vth (mV) | S q0 (mV/mV) | S q1 (mV/mV) | S sigma q0 (mV) | S sigma q1 (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in found.rows:
        lines.append(f"| {row.device.name} | {row.device.w:g} | {row.device.l:g} | {millivolts * row.sigma:.2f} "
                     f"| {row.slopes['margin_q0']:+.3f} | {row.slopes['margin_q1']:+.3f} "
                     f"| {millivolts * row.contribution('margin_q0'):+.2f} | {millivolts * row.contribution('margin_q1'):+.2f} |")
    lines.append(f"| rss | | | | | | {millivolts * found.sigma('margin_q0'):.2f} | {millivolts * found.sigma('margin_q1'):.2f} |")

    lines += ["", "| Figure | nominal (mV) | mean (mV) | sigma (mV) |", "|---|---|---|---|"]
    for figure in FIGURES:
        value = millivolts * getattr(found.nominal, figure)
        lines.append(f"| {figure} | {value:.2f} | {value:.2f} | {millivolts * found.sigma(figure):.2f} |")

    # the read snm is the lesser square, which is not normal, so its mean falls below nominal
    squares = [getattr(found.nominal, figure) for figure in ("square_q0", "square_q1")]
    mean, sigma = lesser(squares[0], found.sigma("square_q0"), squares[1], found.sigma("square_q1"),
                         found.correlation("square_q0", "square_q1"))
    lines.append(f"| read snm, lesser square | {millivolts * min(squares):.2f} | {millivolts * mean:.2f} | {millivolts * sigma:.2f} |")
    lines += ["", f"correlation of the two squares: {found.correlation('square_q0', 'square_q1'):+.3f}"]
    return "\n".join(lines)


@stop.command(PROGRAM)
def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="read-margin sigma of a design point from the threshold sensitivities of its six devices")
    parser.add_argument("design", help="design point, such as design/bitcell.json")
    parser.add_argument("--corner", default="tt", help="a corner of the limits (default tt)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default the corner's)")
    parser.add_argument("--step", type=float, default=1e3 * STEP, help="gate shift in mV (default 10)")
    parser.add_argument("-o", "--folder", default="build/sensitivity", help="output folder (default build/sensitivity)")
    arguments = parser.parse_args(argv)

    partial = None
    try:
        point = spice.corner(arguments.corner)
        if arguments.vdd is not None:
            if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
                raise SensitivityError(f"--vdd must be a positive number of volts, not {arguments.vdd:g}")
            point = dataclasses.replace(point, vdd=arguments.vdd)
        if not (math.isfinite(arguments.step) and arguments.step > 0):
            raise SensitivityError(f"--step must be a positive number of millivolts, not {arguments.step:g}")
        load_design_point(arguments.design)

        # the run goes to a partial folder, and the last good results stay in place until it succeeds
        partial = spice.start(arguments.folder, COMMAND)
        found = estimate(arguments.design, partial, point, arguments.step / 1e3)
        spice.publish(partial, arguments.folder)
    except (SensitivityError, DesignPointError, netlist.NetlistError, spice.SpiceError, butterfly.ButterflyError, OSError) as error:
        kept = f"; {arguments.folder} keeps the last good results, and this run stays in {partial}" if partial and partial.exists() else ""
        print(f"{PROGRAM}: {error}{kept}", file=sys.stderr)
        return 1

    print(table(found, point, arguments.design))
    return 0


if __name__ == "__main__":
    sys.exit(main())
