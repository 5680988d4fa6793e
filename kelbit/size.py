import argparse
import concurrent.futures
import contextlib
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import optuna

from . import corners, spec, spice, stop
from .cell import DesignPointError, design_point_text, devices, first_design_point, length_range, width_range
from .layout.build import drawn_area
from .layout.rules import GRID
from .netlist import NetlistError, build_point

WIDTH = width_range
LENGTH = length_range
BENCHES = tuple(corners.BENCHES)
TRIALS = 200
SEED = 1
STUDY = "bitcell"

# the shift from the schematic to the extracted netlist, as a fraction of each bench row's limit
MARGIN = 0.05

# the mismatch check of the chosen point uses sign-off's seeds, 1 to 40
MC_RUNS = 40
MC_SEED = 1
MC_GOAL = 40.0
MC_SIGMAS = 4
MC_CANDIDATES = 5

# the share of the trials kept for the descent on the drawing grid after TPE
DESCENT = 0.25


class SizeError(RuntimeError):
    pass


@dataclasses.dataclass
class Outcome:
    """What one trial gave: the drawn area, or why the layout generator refused it, and the bench figures by point."""

    area: float | None = None
    refused: str | None = None
    figures: dict = dataclasses.field(default_factory=dict)
    failures: dict = dataclasses.field(default_factory=dict)


def full_space():
    found = {}
    for device in devices:
        found[f"{device}_w"] = (*WIDTH, GRID)
        found[f"{device}_l"] = (*LENGTH, GRID)
    return found


def suggest(trial, space):
    point = {}
    for device in devices:
        size = {}
        for key in ("w", "l"):
            low, high, step = space[f"{device}_{key}"]
            value = low if math.isclose(low, high) else trial.suggest_float(f"{device}_{key}", low, high, step=step)
            size[key] = round(value, 3)
        point[device] = size
    return point


def params(point, space):
    """The suggested parameters of a design point, for enqueueing it."""
    return {name: point[name.split("_")[0]][name.split("_")[1]] for name, (low, high, _) in space.items() if not math.isclose(low, high)}


def label(point):
    return f"{point.name} {point.vdd:g} V"


def supply_points(names, vdd, supplies):
    found = []
    for name in names:
        corner = dataclasses.replace(spice.corner(name), vdd=vdd)
        chosen = {}
        for value in [vdd, *supplies]:
            chosen.setdefault(f"{value:g}", value)
        found += [dataclasses.replace(corner, vdd=value) for value in chosen.values()]
    return found


def limit(row):
    return row.low if row.low is not None else row.high


def judge(outcome, rows, margin=MARGIN):
    """One constraint a row, its worst miss over every point as a fraction of the limit (0 or less meets it), and the worst value and where."""
    constraints, worst = [], {}
    for row in rows:
        if outcome.refused is not None:
            constraints.append(1.0)
            continue
        tighten = 0.0 if row.bench == "bitcell" else margin * abs(limit(row))
        found = [(figures[row.figure], where) for where, figures in outcome.figures.items() if row.figure in figures]
        missing = [where for where in outcome.failures if where.endswith(f" {row.bench}")]
        if missing or not found:
            constraints.append(1.0)
            worst[row.name] = {"value": None, "where": missing[0] if missing else "no run"}
            continue
        value, where = min(found) if row.low is not None else max(found)
        constraints.append(round(row.miss(value, tighten) / abs(limit(row)), 9))
        worst[row.name] = {"value": value, "where": where, "limit": limit(row), "margin": tighten}
    return constraints, worst


def feasible(constraints):
    return all(value <= 0 for value in constraints)


class Simulation:
    """The trial evaluation: the layout generator's area, then the benches on the schematic netlist at every point."""

    def __init__(self, folder, points, pool):
        self.folder, self.points, self.pool = Path(folder), points, pool

    def __call__(self, point, number):
        try:
            area = drawn_area(point)
        except ValueError as error:
            return Outcome(refused=f"layout: {error}")
        place = self.folder / f"trial_{number:04d}"
        try:
            netlist = build_point(point, place)
        except NetlistError as error:
            return Outcome(area=area, refused=f"netlist: {error}")
        outcome = Outcome(area=area, figures={"layout": {"area_um2": area}})
        jobs = corners.submit(self.pool, netlist, self.points, place)
        for (where, bench), job in jobs.items():
            try:
                outcome.figures.setdefault(label(where), {}).update(job.result())
            except spice.SpiceError as error:
                outcome.failures[f"{label(where)} {bench}"] = str(error)
        return outcome


def storage_for(url, folder):
    if url is None:
        return optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(str(Path(folder) / "study.journal")))
    if "://" in url:
        return url
    return optuna.storages.JournalStorage(optuna.storages.journal.JournalFileBackend(url))


def study_for(storage, name, seed):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    return optuna.create_study(storage=storage, study_name=name, sampler=sampler, direction="minimize", load_if_exists=True)


def refused_area(space):
    # a refused trial has no area, so it reports the largest that the space can draw
    widest = {device: {"w": space[f"{device}_w"][1], "l": space[f"{device}_l"][1]} for device in devices}
    return drawn_area(widest)


def gate_area(point):
    return sum(point[device]["w"] * point[device]["l"] for device in devices)


def rank_key(area, point):
    return round(area, 6), round(gate_area(point), 9)


def neighbours(point, space):
    """Points one step of the space smaller than point, the largest cut in area first; those the layout refuses are left out.

    Each free size alone, the longest free lengths together (the cell's width follows the longest
    device), and the pull-down and access widths together (they share one Activ stripe).
    """
    free = [name for name, (low, high, _) in space.items() if not math.isclose(low, high)]
    moves = [[name] for name in free]
    lengths = [name for name in free if name.endswith("_l")]
    if lengths:
        longest = max(point[name[:-2]]["l"] for name in lengths)
        moves.append([name for name in lengths if math.isclose(point[name[:-2]]["l"], longest)])
    if "pd_w" in free and "pg_w" in free:
        moves.append(["pd_w", "pg_w"])

    found = {}
    for move in moves:
        moved = {device: dict(point[device]) for device in devices}
        for name in move:
            device, key = name.split("_")
            low, _, step = space[name]
            moved[device][key] = round(max(low, moved[device][key] - step), 3)
        if moved == {device: point[device] for device in devices}:
            continue
        try:
            area = drawn_area(moved)
        except ValueError:
            continue
        found.setdefault(point_key(moved), (rank_key(area, moved), moved))
    return [moved for _, moved in sorted(found.values(), key=lambda item: item[0])]


def point_key(point):
    return tuple((device, point[device]["w"], point[device]["l"]) for device in devices)


def descend(study, space):
    """Enqueue the next point of the descent: the first untried neighbour of the best feasible trial. False when every neighbour is tried."""
    best = None
    for trial in done(study):
        if "refused" not in trial.user_attrs and feasible(trial.user_attrs["constraints"]):
            candidate = (rank_key(trial.value, trial.user_attrs["point"]), trial.number)
            if best is None or candidate < best[0]:
                best = (candidate, trial.user_attrs["point"])
    if best is None:
        return False
    tried = {point_key(trial.user_attrs["point"]) for trial in done(study) if "point" in trial.user_attrs}
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING, optuna.trial.TrialState.WAITING)):
        values = trial.system_attrs.get("fixed_params") or trial.params
        if set(values) == set(params(best[1], space)):
            tried.add(point_key(pointed(values, space)))
    for candidate in neighbours(best[1], space):
        if point_key(candidate) not in tried:
            study.enqueue_trial(params(candidate, space), user_attrs={"descent": True}, skip_if_exists=True)
            return True
    return False


def pointed(values, space):
    """A design point from suggested parameters, the fixed sizes filled in."""
    point = {device: {} for device in devices}
    for name, (low, high, _) in space.items():
        device, key = name.split("_")
        point[device][key] = round(values.get(name, low) if not math.isclose(low, high) else low, 3)
    return point


def optimise(study, trials, space, evaluate, rows, margin=MARGIN, progress=None, descent=DESCENT):
    """Run trials of the study until it holds `trials` numbered trials; a worker that draws a later number prunes it and stops.

    The last share `descent` of the trials walks down the drawing grid from the best feasible
    trial, because TPE seldom lands every size on its bound at once, and stops early once no
    smaller neighbour is left untried.
    """
    if not study.trials:
        study.enqueue_trial(params(first_design_point(), space), skip_if_exists=True)
    ceiling = refused_area(space)
    searched = trials - int(trials * descent)

    def objective(trial):
        if trial.number >= trials:
            trial.study.stop()
            raise optuna.TrialPruned(f"the study already has its {trials} trials")
        point = suggest(trial, space)
        outcome = evaluate(point, trial.number)
        constraints, worst = judge(outcome, rows, margin)
        trial.set_user_attr("point", point)
        trial.set_user_attr("constraints", constraints)
        for row, value in zip(rows, constraints):
            trial.set_constraint(row.name, value)
        trial.set_user_attr("worst", worst)
        trial.set_user_attr("figures", outcome.figures)
        trial.set_user_attr("failures", outcome.failures)
        if outcome.refused is not None:
            trial.set_user_attr("refused", outcome.refused)
        return outcome.area if outcome.area is not None else ceiling

    def walk(study, trial):
        if trial.number + 1 >= searched and trial.number + 1 < trials and not descend(study, space):
            study.stop()

    callbacks = ([progress] if progress else []) + [walk]
    study.optimize(objective, n_trials=trials, callbacks=callbacks)
    return study


def done(study):
    return [trial for trial in study.get_trials(deepcopy=False) if trial.state == optuna.trial.TrialState.COMPLETE]


def ranked(trials):
    """Feasible trials by area, then by the largest worst slack, then by number."""
    chosen = [trial for trial in trials if "refused" not in trial.user_attrs and feasible(trial.user_attrs["constraints"])]
    return sorted(chosen, key=lambda trial: (round(trial.value, 6), max(trial.user_attrs["constraints"]), trial.number))


def binding(trial, rows):
    """The row with the least slack."""
    constraints = trial.user_attrs["constraints"]
    index = max(range(len(rows)), key=lambda position: (constraints[position], -position))
    return rows[index].name


def bar(total, description, unit):
    from tqdm import tqdm
    return tqdm(total=total, desc=description, unit=unit, file=sys.stderr)


class Progress:
    def __init__(self, total):
        self.bar = bar(total, "trials", "trial")
        self.best = None

    def __call__(self, study, trial):
        if trial.state == optuna.trial.TrialState.COMPLETE:
            self.bar.update(1)
            if "refused" not in trial.user_attrs and feasible(trial.user_attrs["constraints"]):
                self.best = trial.value if self.best is None else min(self.best, trial.value)
            self.bar.set_postfix_str("best feasible " + ("none" if self.best is None else f"{self.best:.4f} um2"))

    def end(self, study, trials):
        """End the bar at the trials that ran, with the reason when the search stopped short of trials."""
        if self.bar.n >= trials:
            return
        reason = "descent ended" if len(done(study)) < trials else "other workers ran the rest"
        self.bar.total = self.bar.n
        self.bar.set_postfix_str(f"{self.bar.postfix}, {reason}" if self.bar.postfix else reason)

    def close(self):
        self.bar.close()


def mismatch(point, folder, points, pool, runs=MC_RUNS, seed=MC_SEED, progress=None):
    """(passes, per-point figures) of the mean minus 4 sigma of read SNM over mismatch samples."""
    from . import mc
    netlist = build_point(point, folder)
    found = mc.summary(mc.samples(netlist, points, runs, seed, Path(folder) / "runs", pool, progress=progress))
    checked = {}
    for entry in found:
        goal = entry["read_snm"]["mean"] - MC_SIGMAS * entry["read_snm"]["sigma"]
        checked[f"{entry['corner']} {entry['vdd']:g} V"] = {"mean": entry["read_snm"]["mean"], "sigma": entry["read_snm"]["sigma"],
                                                           "mean_minus_4sigma": goal, "failed": entry["failed"]}
    passes = all(value["mean_minus_4sigma"] >= MC_GOAL and value["failed"] == 0 for value in checked.values())
    return passes, checked


def area_plot(trials, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.5, 4.5))
    for kind, colour, marker in (("feasible", "tab:blue", "o"), ("infeasible", "tab:red", "x")):
        shown = [(trial.value, trial.user_attrs["worst"]["read_snm"]["value"]) for trial in trials
                 if "refused" not in trial.user_attrs and trial.user_attrs.get("worst", {}).get("read_snm", {}).get("value") is not None
                 and feasible(trial.user_attrs["constraints"]) == (kind == "feasible")]
        if shown:
            axes.scatter(*zip(*shown), c=colour, marker=marker, label=f"{kind} ({len(shown)})", s=18)
    refused = sum("refused" in trial.user_attrs for trial in trials)
    axes.set_xlabel("bitcell area (um2)")
    axes.set_ylabel("least read SNM over corners and supplies (mV)")
    axes.set_title(f"{len(trials)} trials, {refused} refused by the layout generator (not shown)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def sizes(point):
    return ", ".join(f"{device} {point[device]['w']:.3f}/{point[device]['l']:.3f}" for device in devices)


def report(command, trials, rows, chosen, checks, margin, wall, seed, runs=MC_RUNS):
    lines = [f"Made by `{command}` in {wall:.0f} s, TPE sampler seed {seed}.", ""]
    feasible_count = len(ranked(trials))
    refused = sum("refused" in trial.user_attrs for trial in trials)
    walked = sum(1 for trial in trials if trial.user_attrs.get("descent"))
    lines += [f"{len(trials)} trials, {len(trials) - walked} of them from TPE and {walked} from the descent on the drawing grid: "
              f"{feasible_count} feasible, {refused} refused by the layout generator, "
              f"{len(trials) - feasible_count - refused} missing a row. Each bench row is tightened by {margin:.0%} of its limit "
              "for the shift from the schematic to the extracted netlist.", ""]
    if chosen is None:
        lines += ["No trial passed the rows and the mismatch check.", ""]
    else:
        trial = chosen
        lines += ["## Chosen point", "", f"Trial {trial.number}: {sizes(trial.user_attrs['point'])} (W/L in um), "
                  f"area {trial.value:.4f} um2. The binding row is {binding(trial, rows)}.", "",
                  "| row | limit | with margin | worst | where | slack |", "|---|---|---|---|---|---|"]
        for row in rows:
            worst = trial.user_attrs["worst"][row.name]
            sense = ">=" if row.low is not None else "<="
            tightened = worst["limit"] + (worst["margin"] if row.low is not None else -worst["margin"])
            slack = -row.miss(worst["value"], worst["margin"])
            lines.append(f"| {row.name} | {sense} {worst['limit']:g} {row.unit} | {tightened:g} | {worst['value']:.2f} | {worst['where']} | {slack:.2f} |")
        lines.append("")
    lines += ["## Mismatch check", "", f"Read SNM over {runs} samples (seeds {MC_SEED} to {MC_SEED + runs - 1}), "
              f"mean minus {MC_SIGMAS} sigma against {MC_GOAL:g} mV, taken in order of area until one point passes.", ""]
    for number, passes, checked in checks:
        least = min(checked.items(), key=lambda item: item[1]["mean_minus_4sigma"])
        lines.append(f"- trial {number}: {'passes' if passes else 'misses'}, least mean minus 4 sigma "
                     f"{least[1]['mean_minus_4sigma']:.1f} mV at {least[0]}")
    lines += ["", "## Trials", "", "| trial | from | pd | pg | pu | area (um2) | outcome | least read SNM (mV) |", "|---|---|---|---|---|---|---|---|"]
    for trial in trials:
        point = trial.user_attrs["point"]
        if "refused" in trial.user_attrs:
            outcome, snm, area = trial.user_attrs["refused"], "", ""
        else:
            outcome = "feasible" if feasible(trial.user_attrs["constraints"]) else "misses " + binding(trial, rows)
            value = trial.user_attrs["worst"]["read_snm"]["value"]
            snm, area = ("" if value is None else f"{value:.1f}"), f"{trial.value:.4f}"
        cells = [f"{point[device]['w']:.3f}/{point[device]['l']:.3f}" for device in devices]
        origin = "descent" if trial.user_attrs.get("descent") else ("first point" if trial.number == 0 else "TPE")
        lines.append(f"| {trial.number} | {origin} | " + " | ".join(cells) + f" | {area} | {outcome} | {snm} |")
    lines += ["", "The plot `size.png` beside this report shows area against the least read SNM of each trial."]
    return "\n".join(lines) + "\n"


def staged(path):
    return Path(path).with_name(f".{Path(path).name}.partial")


def install(files, error=SizeError):
    """Write each file under a staged name beside it, then move them all in place, so that a reader never meets half a file."""
    staging = {}
    try:
        for path, data in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            staging[path] = staged(path)
            staging[path].write_bytes(data)
        with stop.deferred():
            for path, temporary in staging.items():
                os.replace(temporary, path)
    except OSError as failure:
        for temporary in staging.values():
            with contextlib.suppress(OSError):
                temporary.unlink(missing_ok=True)
        raise error(f"cannot write {path}: {failure.strerror or failure}") from None


def parse_names(text):
    names = [name.strip() for name in text.split(",") if name.strip()]
    known = [corner.name for corner in spice.corners()]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise SizeError(f"unknown corner {', '.join(unknown) or '(none given)'}; the limits name {', '.join(known)}")
    return names


@stop.command("kelbit size")
def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelbit size", description="size the bitcell for least area against the binding rows")
    parser.add_argument("block", choices=["cell"])
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--corners", default=",".join(corner.name for corner in spice.corners()))
    parser.add_argument("--objective", choices=["area"], default="area")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--margin", type=float, default=MARGIN, help="fraction of each bench row's limit kept in hand")
    parser.add_argument("--storage", help="an Optuna storage URL, or a journal file that several workers share (default: a new file in --folder)")
    parser.add_argument("--study", default=STUDY)
    parser.add_argument("--folder", default="build/size", help="run folders of this worker")
    parser.add_argument("-o", "--output", default="build/cell.json")
    parser.add_argument("--report", default="build/reports/size.md")
    parser.add_argument("--workers", type=int, default=corners.workers())
    parser.add_argument("--mc-runs", type=int, default=MC_RUNS)
    arguments = parser.parse_args(argv)

    command = "kelbit size " + " ".join(argv if argv is not None else sys.argv[1:])
    output, report_path = Path(arguments.output), Path(arguments.report)
    plot_path = report_path.with_suffix(".png")
    started = time.monotonic()
    partial = None
    try:
        if arguments.trials < 1:
            raise SizeError(f"--trials must be at least 1, got {arguments.trials}")
        if not arguments.vdd > 0:
            raise SizeError(f"--vdd must be positive, got {arguments.vdd}")
        if not 0 <= arguments.margin < 1:
            raise SizeError(f"--margin is a fraction of the limit, from 0 to below 1, got {arguments.margin}")
        if arguments.mc_runs < 2:
            raise SizeError(f"--mc-runs must be at least 2, got {arguments.mc_runs}")
        names = parse_names(arguments.corners)
        rows = spec.rows((*BENCHES, "bitcell"))
        points = supply_points(names, arguments.vdd, spec.supplies())
        for path in (output, report_path, plot_path):
            spice.writable(path, folder=False)

        # the run goes to a partial folder, and the last good results stay in place until it succeeds
        partial = spice.start(arguments.folder, "kelbit size")
        space = full_space()
        study = study_for(storage_for(arguments.storage, partial), arguments.study, arguments.seed)

        with stop.pool(max(1, arguments.workers)) as pool:
            progress = Progress(arguments.trials)
            try:
                optimise(study, arguments.trials, space, Simulation(partial, points, pool), rows, arguments.margin, progress)
                progress.end(study, arguments.trials)
            finally:
                progress.close()
            trials = sorted(done(study), key=lambda trial: trial.number)

            chosen, checks = None, []
            for trial in ranked(trials)[:MC_CANDIDATES]:
                with bar(len(points) * arguments.mc_runs, f"mismatch of trial {trial.number}", "run") as shown:
                    passes, checked = mismatch(trial.user_attrs["point"], partial / f"mc_{trial.number:04d}", points, pool,
                                               arguments.mc_runs, progress=shown.update)
                checks.append((trial.number, passes, checked))
                if passes:
                    chosen = trial
                    break
        wall = time.monotonic() - started

        (partial / report_path.name).write_text(report(command, trials, rows, chosen, checks, arguments.margin, wall, arguments.seed, arguments.mc_runs))
        area_plot(trials, partial / plot_path.name)
        if chosen is None:
            raise SizeError(f"no trial passed the rows and the mismatch check (see {partial / report_path.name})")

        result = {"block": "bitcell", "made_by": command, "seed": arguments.seed, "trials": arguments.trials, "trial": chosen.number}
        result |= chosen.user_attrs["point"]
        result |= {"area_um2": chosen.value, "margin": arguments.margin, "figures": chosen.user_attrs["figures"],
                   "mismatch": checks[-1][2], "wall_s": round(wall, 1)}
        (partial / output.name).write_text(design_point_text(result))

        folder = spice.publish(partial, arguments.folder)
        partial = None
        try:
            install({output: (folder / output.name).read_bytes(), report_path: (folder / report_path.name).read_bytes(),
                     plot_path: (folder / plot_path.name).read_bytes()})
        except (SizeError, OSError) as error:
            raise SizeError(f"{error}; this run's design point and report are in {folder}") from None
    except (SizeError, spec.SpecError, spice.SpiceError, NetlistError, DesignPointError, OSError) as error:
        kept = f"; {output}, {report_path} and {arguments.folder} keep the last good results, and this run stays in {partial}" if partial else ""
        print(f"kelbit size: {error}{kept}", file=sys.stderr)
        return 1

    print(f"trial {chosen.number}: {sizes(chosen.user_attrs['point'])}, {chosen.value:.4f} um2, binding row {binding(chosen, rows)}; "
          f"{len(trials)} trials in {wall:.0f} s; wrote {output} and {report_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
