import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "snm.sp"
COMMAND = "kelbit butterfly"
ROOT2 = math.sqrt(2.0)
MODES = ("hold", "read")
SUPPLY = "supply.txt"
LEVELS = ("vcell", "vwl")
LEVEL_TOLERANCE = 1e-5
SHORTEST = 50
FIGURES = ("read_snm_mv", "hold_snm_mv", "read_margin_q0_mv", "read_margin_q1_mv")


class ButterflyError(ValueError):
    pass


# in volts, q0 being the lobe of the state with q low and qb high
@dataclasses.dataclass(frozen=True)
class Lobes:
    square_q0: float
    square_q1: float
    margin_q0: float
    margin_q1: float
    step: float
    # (q, qb) of each square's centre, None when no square fits, and the two ends of each
    # lobe's greatest separation, on the qb against q curve first
    centre_q0: tuple = None
    centre_q1: tuple = None
    separation_q0: tuple = None
    separation_q1: tuple = None

    @property
    def square(self):
        return min(self.square_q0, self.square_q1)


def sweep_file(mode, forced):
    return f"{mode}_{forced}.txt"


def load_sweep(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise ButterflyError(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1) if line.strip()]
    if not lines:
        raise ButterflyError(f"{path} is empty")
    if len(lines[0][1]) == 3 and "sweep" in lines[0][1][0].lower():
        lines = lines[1:]

    rows = []
    for number, fields in lines:
        if len(fields) != 3:
            raise ButterflyError(f"{path}:{number} has {len(fields)} fields, not 3 (garbled or truncated)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ButterflyError(f"{path}:{number} is not three numbers (garbled)") from None
    if len(rows) < SHORTEST:
        raise ButterflyError(f"{path} holds {len(rows)} points, fewer than {SHORTEST}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path} holds NaN or infinite values")

    sweep, forced, read = data.T
    steps = np.diff(sweep)
    if np.any(steps <= 0):
        raise ButterflyError(f"{path}:{lines[int(np.argmax(steps <= 0)) + 1][0]}: the sweep is not monotonic")
    step = float(np.median(steps))
    if abs(sweep[0]) > step / 2 or abs(sweep[-1] - vdd) > 1.01 * step:
        raise ButterflyError(f"{path}: the sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, not from 0 to vdd = {vdd:g} V (truncated?)")
    if np.max(np.abs(forced - sweep)) > 0.01 * vdd:
        raise ButterflyError(f"{path}: the forced node does not follow the sweep")
    return forced, read, step


def nested(grid, upper, lower, centres):
    # in rotated coordinates the square is a diamond of half-diagonal h, which fits when over every
    # grid point within h of its centre 2h <= min(upper + d) - max(lower - d), d being that distance
    step = grid[1] - grid[0]
    count = len(grid)
    index = np.flatnonzero(centres)
    roof, floor = upper[index].copy(), lower[index].copy()
    best, centre = 0.0, None
    for reach in range(count):
        if reach:
            left, right = index - reach, index + reach
            inside = (left >= 0) & (right < count)
            index, roof, floor, left, right = index[inside], roof[inside], floor[inside], left[inside], right[inside]
            if not len(index):
                break
            roof = np.minimum(roof, np.minimum(upper[left], upper[right]) + reach * step)
            floor = np.maximum(floor, np.maximum(lower[left], lower[right]) - reach * step)
        room = (roof - floor) / 2
        fits = room >= reach * step
        if not np.any(fits):
            break
        sizes = np.where(fits, np.minimum(room, (reach + 1) * step), -1.0)
        widest = int(np.argmax(sizes))
        if sizes[widest] > best:
            best, centre = float(sizes[widest]), plane(grid[index[widest]], (roof[widest] + floor[widest]) / 2)
        index, roof, floor = index[fits], roof[fits], floor[fits]
    return best * ROOT2, centre


def lobes(q_forced, qb_read, qb_forced, q_read, step=None):
    q_forced, qb_read, qb_forced, q_read = (np.asarray(array, dtype=float) for array in (q_forced, qb_read, qb_forced, q_read))

    # rotate by 45 degrees, u along q - qb and v along q + qb
    u_a, v_a = (q_forced - qb_read) / ROOT2, (q_forced + qb_read) / ROOT2
    u_b, v_b = (q_read - qb_forced)[::-1] / ROOT2, (q_read + qb_forced)[::-1] / ROOT2
    for u, name in ((u_a, "qb against q"), (u_b, "q against qb")):
        if np.any(np.diff(u) <= 0):
            raise ButterflyError(f"the curve of {name} folds back along the diagonal, so it is no inverter curve")
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high <= low:
        raise ButterflyError("the two curves share no stretch along the diagonal")

    grid = np.linspace(low, high, len(u_a) + len(u_b))
    upper, lower = np.interp(grid, u_a, v_a), np.interp(grid, u_b, v_b)
    gap = upper - lower

    # the larger lobe is searched whole and the other one beyond the deepest point of the larger,
    # so that a vanished lobe gives the closest approach of the curves as a negative margin
    top, bottom = int(np.argmax(gap)), int(np.argmin(gap))
    everywhere = np.ones(len(grid), dtype=bool)
    beyond = np.arange(len(grid))
    if gap[top] >= -gap[bottom]:
        side_q0, side_q1 = everywhere, beyond >= top
    else:
        side_q0, side_q1 = beyond <= bottom, everywhere

    if step is None:
        step = float(np.median(np.diff(q_forced)))
    square_q0, centre_q0 = nested(grid, upper, lower, side_q0)
    square_q1, centre_q1 = nested(grid, lower, upper, side_q1)
    widest_q0 = np.flatnonzero(side_q0)[np.argmax(gap[side_q0])]
    widest_q1 = np.flatnonzero(side_q1)[np.argmax(-gap[side_q1])]
    return Lobes(square_q0=square_q0, square_q1=square_q1,
                 margin_q0=float(gap[side_q0].max() / ROOT2), margin_q1=float((-gap[side_q1]).max() / ROOT2), step=step,
                 centre_q0=centre_q0, centre_q1=centre_q1,
                 separation_q0=(plane(grid[widest_q0], upper[widest_q0]), plane(grid[widest_q0], lower[widest_q0])),
                 separation_q1=(plane(grid[widest_q1], upper[widest_q1]), plane(grid[widest_q1], lower[widest_q1])))


def plane(u, v):
    return float(u + v) / ROOT2, float(v - u) / ROOT2


def supply(folder):
    """The cell supply and word-line level that the snm deck wrote into its run folder, in volts."""
    path = Path(folder) / SUPPLY
    if not path.is_file():
        raise ButterflyError(f"{path} is missing, so the cell supply of the run is unknown (the snm deck writes it before its sweeps)")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in LEVELS or name in found:
            raise ButterflyError(f"{path}:{number}: {line.strip()!r} is not 'vcell = V' or 'vwl = V', each given once (garbled)")
        try:
            volts = float(value)
        except ValueError:
            volts = math.nan
        if not (math.isfinite(volts) and volts > 0):
            raise ButterflyError(f"{path}:{number}: {name} = {value!r} is not a positive number of volts (garbled)")
        found[name] = volts
    missing = [name for name in LEVELS if name not in found]
    if missing:
        raise ButterflyError(f"{path} gives no {' or '.join(missing)} (truncated?)")
    return found


def check_levels(folder, wanted):
    """The levels of a finished run, which must be those asked for within the six digits that the deck prints."""
    ran = supply(folder)
    wrong = [f"{name} {ran[name]:g} V, not {value:g} V" for name, value in wanted.items() if abs(ran[name] - value) > LEVEL_TOLERANCE * value]
    if wrong:
        raise ButterflyError(f"the deck ran at {' and '.join(wrong)} (see {folder})")
    return ran


def mode_curves(folder, mode, vdd):
    q_forced, qb_read, step_q = load_sweep(Path(folder) / sweep_file(mode, "q"), vdd)
    qb_forced, q_read, step_qb = load_sweep(Path(folder) / sweep_file(mode, "qb"), vdd)
    return q_forced, qb_read, qb_forced, q_read, max(step_q, step_qb)


def mode_lobes(folder, mode, vdd):
    return lobes(*mode_curves(folder, mode, vdd))


def figures(folder):
    vcell = supply(folder)["vcell"]
    hold, read = (mode_lobes(folder, mode, vcell) for mode in MODES)
    return {"read_snm_mv": 1e3 * read.square, "hold_snm_mv": 1e3 * hold.square,
            "read_margin_q0_mv": 1e3 * read.margin_q0, "read_margin_q1_mv": 1e3 * read.margin_q1}


def check_inverts(mode, forced, other, swept, landed, vdd):
    for level, value, high in (("0 V", landed[0], True), (f"vdd = {vdd:g} V", landed[-1], False)):
        if (value <= vdd / 2) if high else (value >= vdd / 2):
            raise ButterflyError(f"{mode} sweep: with {forced} forced to {level}, {other} landed at {value:.3f} V, not {'above' if high else 'below'} "
                                 f"vdd/2 = {vdd / 2:g} V, so the inverter driving {other} does not invert (swapped ports or a dead inverter?)")


def check_states(mode, q_forced, qb_read, qb_forced, q_read, vdd):
    check_inverts(mode, "q", "qb", q_forced, qb_read, vdd)
    check_inverts(mode, "qb", "q", qb_forced, q_read, vdd)


def run_name(mode, corner, vdd):
    """The name of a run's folder and the start of its files' names, such as read_tt_1.2V."""
    return f"{mode}_{corner}_{vdd:g}V"


def write_curves(folder, name, q_forced, qb_read, qb_forced, q_read):
    paths = []
    for forced, columns in (("q", (q_forced, qb_read)), ("qb", (q_read, qb_forced))):
        path = Path(folder) / f"{name}_{forced}_forced.csv"
        np.savetxt(path, np.column_stack(columns), fmt="%.6e", delimiter=",", header="q_v,qb_v", comments="")
        paths.append(path)
    return paths


def title(mode, cell, design, point, levels):
    """The plot's title: the design file, its sizes, the corner and the levels that the deck ran at."""
    from .cell import sizes_text

    word_line = f"word line {levels['vwl']:g} V" if mode == "read" else "word line off"
    return (f"{mode} butterfly of {cell}\n{sizes_text(design)} (W/L)\n"
            f"corner {point.name}, {point.temp:g} C, cell supply {levels['vcell']:g} V, {word_line}")


def legend_texts(mode, found, signed):
    """The legend of the square and of the separation, each with both lobes' figures in mV."""
    def both(name):
        return ", ".join(f"{lobe} {1e3 * getattr(found, f'{name}_{lobe}'):.1f}" for lobe in ("q0", "q1")) + " mV"

    texts = {"square": f"largest square, its side the lobe's SNM: {both('square')}"}
    if signed:
        texts["separation"] = f"greatest separation d along the diagonal, d/\u221a2 the signed margin: {both('margin')}"
    texts["snm"] = f"{mode} SNM, the smaller square: {1e3 * found.square:.1f} mV"
    return texts


SQUARE = {"fill": False, "color": "C2", "linewidth": 1.5}
SEPARATION = {"color": "C3", "linewidth": 1.5, "marker": "o", "markersize": 3}


def plot(path, title, q_forced, qb_read, qb_forced, q_read, found, signed, mode="read"):
    # imported here so that the sign-off post keeps to numpy and the standard library
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.lines import Line2D
    from matplotlib.patches import Rectangle

    texts = legend_texts(mode, found, signed)
    figure, axes = pyplot.subplots(figsize=(6.8, 6.8))
    axes.plot(q_forced, qb_read, color="C0", label="qb against q, q forced")
    axes.plot(q_read, qb_forced, color="C1", label="q against qb, qb forced")

    # the lobe's name goes in the square's corner off the diagonal, or beside the separation where no square fits
    for lobe in ("q0", "q1"):
        side, centre = getattr(found, f"square_{lobe}"), getattr(found, f"centre_{lobe}")
        ends = getattr(found, f"separation_{lobe}")
        if signed:
            axes.plot(*zip(*ends), **SEPARATION)
        if centre is not None:
            left, bottom = centre[0] - side / 2, centre[1] - side / 2
            axes.add_patch(Rectangle((left, bottom), side, side, **SQUARE))
            axes.annotate(lobe, (left, bottom + side), xytext=(4, -4), textcoords="offset points", ha="left", va="top",
                          fontsize=11, fontweight="bold")
        else:
            # off the diagonal and towards the lobe's own stable state, so that the name clears the line
            away = (-8, 8) if lobe == "q0" else (8, -8)
            axes.annotate(f"{lobe}, no square", np.mean(ends, axis=0), xytext=away, textcoords="offset points",
                          ha="right" if lobe == "q0" else "left", va="bottom" if lobe == "q0" else "top", fontsize=11, fontweight="bold")

    top = max(np.max(q_forced), np.max(qb_forced), np.max(q_read), np.max(qb_read))
    axes.set_xlim(-0.02 * top, 1.02 * top)
    axes.set_ylim(-0.02 * top, 1.02 * top)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)

    # below the axes, so that it covers no curve, and drawn from stand-ins, since a lobe may have no square
    shown = [*axes.get_lines()[:2], Rectangle((0, 0), 1, 1, **SQUARE, label=texts["square"])]
    if signed:
        shown.append(Line2D([], [], **SEPARATION, label=texts["separation"]))
    shown.append(Line2D([], [], linestyle="none", label=texts["snm"]))
    axes.legend(handles=shown, loc="upper center", bbox_to_anchor=(0.5, -0.09), fontsize=9, frameon=False)
    figure.savefig(path, dpi=120, bbox_inches="tight")
    pyplot.close(figure)
    return path


def command(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the hold or read butterfly of a design point and the squares nested in its lobes")
    parser.add_argument("cell", help="design point, such as build/cell.json")
    parser.add_argument("--mode", choices=MODES, required=True)
    parser.add_argument("--signed", action="store_true", help="also give each lobe's signed margin, negative when the lobe has vanished")
    parser.add_argument("--corner", default="tt", help="a corner of the limits (default tt)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default the corner's)")
    parser.add_argument("-o", "--folder", default="build/butterfly", help="folder that holds one subfolder per mode, corner and supply, such as read_tt_1.2V (default build/butterfly)")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    from . import netlist, spice
    from .cell import DesignPointError, load_design_point

    mode = arguments.mode
    try:
        names = [one.name for one in spice.corners()]
        if arguments.corner not in names:
            raise ButterflyError(f"no corner {arguments.corner!r} in {spice.LIMITS}, which has {', '.join(names)}")
        point = spice.corner(arguments.corner)
        if arguments.vdd is not None:
            if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
                raise ButterflyError(f"--vdd must be a positive number of volts, not {arguments.vdd:g}")
            point = dataclasses.replace(point, vdd=arguments.vdd)
        design = load_design_point(arguments.cell)

        # each mode, corner and supply has its own folder, replaced only by a run that succeeds
        name = run_name(mode, point.name, point.vdd)
        folder = Path(arguments.folder) / name
        spice.writable(arguments.folder)
        partial = spice.start(folder, COMMAND)
        cell_netlist = netlist.build(arguments.cell, partial)
        done = spice.run(DECK, cell_netlist, point, folder=partial / "run")

        *curves, step = mode_curves(done.folder, mode, point.vdd)
        check_states(mode, *curves, point.vdd)
        found = lobes(*curves, step)
        written = write_curves(partial, name, *curves)
        heading = title(mode, arguments.cell, design, point, supply(done.folder))
        written.append(plot(partial / f"{name}_butterfly.png", heading, *curves, found, arguments.signed, mode))
        spice.publish(partial, folder)
    except (ButterflyError, DesignPointError, netlist.NetlistError, spice.SpiceError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{COMMAND}: cannot write {error.filename or arguments.folder}: {error.strerror or error}", file=sys.stderr)
        return 1

    print(f"{arguments.cell}: {mode} butterfly at {point.name}, vdd {point.vdd:g} V, {point.temp:g} C")
    shown = {"square_q0_mv": found.square_q0, "square_q1_mv": found.square_q1}
    if arguments.signed:
        shown |= {"margin_q0_mv": found.margin_q0, "margin_q1_mv": found.margin_q1}
    shown[f"{mode}_snm_mv"] = found.square
    for name, value in shown.items():
        print(f"{name} = {1e3 * value:.3f}")
    print("wrote " + ", ".join(str(folder / path.name) for path in written))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbit.butterfly")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="print the figures of a finished snm run")
    post.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR), whose supply.txt gives the cell supply")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise ButterflyError("no run folder: set SIGNOFF_DIR or give --dir")
        found = figures(arguments.dir)
    except ButterflyError as error:
        print(f"snm post: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
