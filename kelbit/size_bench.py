"""Benchmark of the sizer: the trials it needs to reach a small grid's least-area feasible point.

The grid is scanned exhaustively with the real benches first, then the sizer runs on the same
grid with an evaluation that looks each point up in the scan. Seed 1 is the sizer's own; the
other seeds are a score of how much the count depends on the draw, not a gate.
"""
import argparse
import json
import os
import statistics
import sys
import time
from pathlib import Path

import optuna

from . import corners, spec, spice, size, stop
from .cell import devices

# pd width 0.30 to 0.45, pg length 0.13 to 0.18, pu length 0.13 to 0.26; everything else at its least
GRID = {"pd_w": (0.30, 0.45, 0.05), "pg_l": (0.13, 0.18, 0.025), "pu_l": (0.13, 0.26, 0.065)}
FIXED = 0.30, 0.13
SEEDS = tuple(range(1, 11))
# the sizer stops after this many trials if it has not reached the point; the search is then undecided
CEILING = 200


class BenchError(RuntimeError):
    pass


def grid_space():
    space = {}
    for device in devices:
        for key, fixed in zip(("w", "l"), FIXED):
            name = f"{device}_{key}"
            space[name] = GRID.get(name, (fixed, fixed, size.GRID))
    return space


def values(low, high, step):
    count = round((high - low) / step)
    return [round(low + index * step, 3) for index in range(count + 1)]


def grid_points(space):
    points = [{}]
    for name, (low, high, step) in space.items():
        device, key = name.split("_")
        points = [point | {device: point.get(device, {}) | {key: value}} for point in points for value in values(low, high, step)]
    return points


def key(point):
    return tuple((device, round(point[device]["w"], 3), round(point[device]["l"], 3)) for device in devices)


class Lookup:
    """The stand-in evaluation: each point's outcome from the exhaustive scan, and the trial numbers asked for."""

    def __init__(self, table):
        self.table, self.asked = table, []

    def __call__(self, point, number):
        found = self.table.get(key(point))
        if found is None:
            raise BenchError(f"trial {number} asked for {size.sizes(point)}, which is not in the scan")
        self.asked.append((number, key(point)))
        return found


def best(table, rows, margin=size.MARGIN):
    """The least-area feasible point of the scan, ties broken by the grid's order; None when none is feasible."""
    chosen = None
    for point, outcome in table.items():
        if outcome.refused is None and size.feasible(size.judge(outcome, rows, margin)[0]):
            if chosen is None or round(outcome.area, 6) < round(table[chosen].area, 6):
                chosen = point
    return chosen


def trials_to_reach(table, space, rows, seed, margin=size.MARGIN, ceiling=CEILING):
    """The number of trials (counting the enqueued first point) until the sizer has evaluated a feasible point of the least area."""
    target = best(table, rows, margin)
    if target is None:
        raise BenchError("no point of the scan meets every row, so the sizer has nothing to reach")
    least = round(table[target].area, 6)
    lookup = Lookup(table)
    storage = optuna.storages.InMemoryStorage()
    study = size.study_for(storage, "bench", seed)

    def reached(study, trial):
        if trial.state == optuna.trial.TrialState.COMPLETE and "refused" not in trial.user_attrs \
                and size.feasible(trial.user_attrs["constraints"]) and round(trial.value, 6) <= least:
            study.stop()

    size.optimise(study, ceiling, space, lookup, rows, margin, progress=reached)
    for trial in size.done(study):
        if "refused" not in trial.user_attrs and size.feasible(trial.user_attrs["constraints"]) and round(trial.value, 6) <= least:
            return trial.number + 1, target
    return None, target


def scan(points, folder, pool, supply_points):
    evaluate = size.Simulation(folder, supply_points, pool)
    return {key(point): evaluate(point, number) for number, point in enumerate(points)}


def outcome_json(outcome):
    return {"area": outcome.area, "refused": outcome.refused, "figures": outcome.figures, "failures": outcome.failures}


def report(command, space, table, rows, counts, wall, margin):
    target = best(table, rows, margin)
    runs = len(table)
    lines = [f"Made by `{command}`: an exhaustive scan of {runs} grid points with every bench at every corner and supply "
             f"in {wall:.0f} s, then the sizer on the same grid with a lookup evaluation.", "",
             "Grid: " + ", ".join(f"{name} {low:g} to {high:g} step {step:g} um" for name, (low, high, step) in space.items()
                                 if low != high) + "; every other size at its least.", ""]
    feasible_count = sum(1 for outcome in table.values() if outcome.refused is None and size.feasible(size.judge(outcome, rows, margin)[0]))
    refused = sum(1 for outcome in table.values() if outcome.refused is not None)
    lines += [f"{feasible_count} of {runs} points meet every row with the sizer's margin of {margin:.0%}; {refused} are refused by the layout generator.", ""]
    lines += [f"Least-area feasible point: {', '.join(f'{d} {w:.3f}/{l:.3f}' for d, w, l in target)}, "
              f"{table[target].area:.4f} um2.", ""]
    lines += ["| sizer seed | trials to reach it | grid runs |", "|---|---|---|"]
    for seed, count in counts.items():
        lines.append(f"| {seed} | {'not reached in ' + str(CEILING) if count is None else count} | {runs} |")
    reached = [count for count in counts.values() if count is not None]
    lines += ["", f"Seed {SEEDS[0]} is the sizer's default. Over the {len(counts)} seeds the median is "
              f"{statistics.median(reached) if reached else 'undecided'} trials"
              + (f" and {len(counts) - len(reached)} did not reach it" if len(reached) < len(counts) else "") + ".", ""]
    lines += ["| pd | pg | pu | area (um2) | outcome | least read SNM (mV) |", "|---|---|---|---|---|---|"]
    for point, outcome in table.items():
        cells = [f"{w:.3f}/{l:.3f}" for _, w, l in point]
        if outcome.refused is not None:
            lines.append("| " + " | ".join(cells) + f" | | {outcome.refused} | |")
            continue
        constraints, worst = size.judge(outcome, rows, margin)
        kind = "feasible" if size.feasible(constraints) else "misses " + ", ".join(row.name for row, value in zip(rows, constraints) if value > 0)
        snm = worst["read_snm"]["value"]
        lines.append("| " + " | ".join(cells) + f" | {outcome.area:.4f} | {kind} | {'' if snm is None else f'{snm:.1f}'} |")
    return "\n".join(lines) + "\n"


def write_report(path, text):
    """The report in place through a staged name beside it, so that a failed write leaves the last one whole."""
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        staged = size.staged(path)
        staged.write_text(text)
        os.replace(staged, path)
    except OSError as error:
        raise BenchError(f"cannot write {path}: {error.strerror or error}") from None


@stop.command("python -m kelbit.size_bench")
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kelbit.size_bench", description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/size_bench", help="run folders of the scan")
    parser.add_argument("--report", default="build/reports/size_bench.md")
    parser.add_argument("--workers", type=int, default=corners.workers())
    arguments = parser.parse_args(argv)
    command = "python -m kelbit.size_bench " + " ".join(argv if argv is not None else sys.argv[1:])

    started = time.monotonic()
    space = grid_space()
    path = Path(arguments.report)
    partial = None
    try:
        rows = spec.rows((*size.BENCHES, "bitcell"))
        points = size.supply_points([corner.name for corner in spice.corners()], 1.2, spec.supplies())
        spice.writable(path, folder=False)

        # the scan goes to a partial folder, and the last good results stay in place until the benchmark succeeds
        partial = spice.start(arguments.folder, "the sizer benchmark")
        with stop.pool(max(1, arguments.workers)) as pool:
            table = scan(grid_points(space), partial, pool, points)
        wall = time.monotonic() - started
        (partial / "scan.json").write_text(json.dumps([{"point": point, **outcome_json(outcome)} for point, outcome in table.items()], indent=1))
        counts = {seed: trials_to_reach(table, space, rows, seed)[0] for seed in SEEDS}
        text = report(command, space, table, rows, counts, wall, size.MARGIN)
        (partial / path.name).write_text(text)
        if counts[SEEDS[0]] is None:
            raise BenchError(f"the sizer did not reach the least-area point in {CEILING} trials with seed {SEEDS[0]} (see {partial / path.name})")

        folder = spice.publish(partial, arguments.folder)
        partial = None
        try:
            write_report(path, text)
        except BenchError as error:
            raise BenchError(f"{error}; this run's report is {folder / path.name}") from None
    except (BenchError, size.SizeError, spec.SpecError, spice.SpiceError, OSError) as error:
        kept = f"; {path} and {arguments.folder} keep the last good results, and this run stays in {partial}" if partial else ""
        print(f"python -m kelbit.size_bench: {error}{kept}", file=sys.stderr)
        return 1

    print(f"the sizer needed {counts[SEEDS[0]]} trials (seed {SEEDS[0]}) against {len(table)} grid runs; wrote {path} and {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
