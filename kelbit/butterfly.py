import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)
MODES = ("hold", "read")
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
    best = 0.0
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
        best = max(best, float(np.minimum(room[fits], (reach + 1) * step).max()))
        index, roof, floor = index[fits], roof[fits], floor[fits]
    return best * ROOT2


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
    return Lobes(square_q0=nested(grid, upper, lower, side_q0), square_q1=nested(grid, lower, upper, side_q1),
                 margin_q0=float(gap[side_q0].max() / ROOT2), margin_q1=float((-gap[side_q1]).max() / ROOT2), step=step)


def mode_lobes(folder, mode, vdd):
    q_forced, qb_read, step_q = load_sweep(Path(folder) / sweep_file(mode, "q"), vdd)
    qb_forced, q_read, step_qb = load_sweep(Path(folder) / sweep_file(mode, "qb"), vdd)
    return lobes(q_forced, qb_read, qb_forced, q_read, max(step_q, step_qb))


def figures(folder, vdd):
    hold, read = (mode_lobes(folder, mode, vdd) for mode in MODES)
    return {"read_snm_mv": 1e3 * read.square, "hold_snm_mv": 1e3 * hold.square,
            "read_margin_q0_mv": 1e3 * read.margin_q0, "read_margin_q1_mv": 1e3 * read.margin_q1}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelbit.butterfly")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="print the figures of a finished snm run")
    post.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    post.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="supply in volts (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise ButterflyError("no run folder: set SIGNOFF_DIR or give --dir")
        if arguments.vdd is None or not arguments.vdd > 0:
            raise ButterflyError("no supply: set SIGNOFF_VDD or give --vdd")
        found = figures(arguments.dir, arguments.vdd)
    except ButterflyError as error:
        print(f"error: snm post: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
