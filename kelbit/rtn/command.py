import argparse
import dataclasses
import json
import math
import os
import re
import shlex
import sys
from pathlib import Path

import numpy as np

from .. import spice, stop
from ..butterfly import ButterflyError
from ..cell import DesignPointError, load_design_point, sizes_text
from ..netlist import NetlistError
from . import coefficients, fast, integrated, sampling
from .margin import MarginError, margin_from_counts
from .population import EXAMPLE_AMPLITUDE, EXAMPLE_TRAP_AREA, INTERVAL, NAMES, PULSE, WINDOW, Population, PopulationError, devices

COMMAND = "kelbit rtn"
MC_SUMMARY = spice.ROOT / "build" / "mc" / "summary.json"
MC_RUNS = 40
MC_SEED = 11
DENSITY = 1000
BINS = 40
CELLS = {"integrated": 100000, "sampled": 1000000}

# read counts are held as 64-bit integers
MOST_DISTURBS = 2 ** 62

# a stored summary must name the same bias to this many volts
LEVEL_TOLERANCE = 1e-6

# M at a corner of the mc interval is bracketed to this many sigma, a small part of the interval's width
CORNER_TOLERANCE = 0.05


class CommandError(ValueError):
    pass


@dataclasses.dataclass
class Margin:
    mean: float
    sigma: float
    source: str
    summary: str = None
    samples: int = None
    first_seed: int = None
    last_seed: int = None
    runs: int = None

    def moved(self, summary):
        """The same margin with its summary named at another path."""
        return from_summary(self.mean, self.sigma, summary, self.samples, self.first_seed, self.runs)


def from_summary(mean, sigma, summary, samples, first, runs):
    counted = f"{samples} samples" if samples == runs else f"{samples} samples of {runs} runs"
    return Margin(mean, sigma, f"{summary}, seeds {first} to {first + runs - 1}, {counted}", summary, samples, first, first + runs - 1, runs)


def published_summary(margin, partial, folder):
    """The margin with a summary inside the run's partial folder named where the run will be published."""
    if margin.summary is None or not Path(spice.ROOT, margin.summary).resolve().is_relative_to(Path(partial).resolve()):
        return margin
    inside = Path(spice.ROOT, margin.summary).resolve().relative_to(Path(partial).resolve())
    return margin.moved(relative(Path(folder) / inside))


def relative(path):
    """A path from the project root, so that no report names a folder of the machine."""
    return os.path.relpath(Path(path).resolve(), spice.ROOT)


def command_line(command, paths):
    """The command as typed, with each of the given paths in it made relative to the project root."""
    words = []
    for word in shlex.split(command.removeprefix(COMMAND)):
        for path in filter(None, paths):
            prefix = word[:-len(path)]
            if word.endswith(path) and re.fullmatch(r"(-o|--[a-z-]+=)?", prefix):
                word = prefix + relative(path)
                break
        words.append(word)
    return " ".join([COMMAND, shlex.join(words)])


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CommandError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CommandError(f"{what}: {text!r} is not a finite number")
    return value


def parse_traps(text):
    found = {}
    for part in (piece.strip() for piece in text.split(",")):
        kind, colon, value = part.partition(":")
        kind = kind.strip().lower()
        if not colon or kind not in ("n", "p"):
            raise CommandError(f"--traps {text!r}: {part!r} is not n:MEAN or p:MEAN, such as n:0.52,p:1.90")
        if kind in found:
            raise CommandError(f"--traps {text!r} gives the {kind} mean twice")
        mean = number(value, f"--traps {text!r}")
        if mean < 0:
            raise CommandError(f"--traps {text!r}: a mean trap count cannot be negative")
        found[kind] = mean
    missing = [kind for kind in ("n", "p") if kind not in found]
    if missing:
        raise CommandError(f"--traps {text!r} gives no {' or '.join(missing)} mean")
    return found


def parse_disturbs(text):
    found = []
    for part in (piece.strip() for piece in text.split(",")):
        value = number(part, f"--disturbs {text!r}")
        if value < 1:
            raise CommandError(f"--disturbs {text!r}: {part} reads is below 1")
        if value > MOST_DISTURBS:
            raise CommandError(f"--disturbs {text!r}: {part} reads is too large, the largest accepted being {MOST_DISTURBS:.6g}")
        if value != math.floor(value):
            raise CommandError(f"--disturbs {text!r}: {part} is not a whole number of reads")
        found.append(int(value))
    return sorted(set(found))


def parse_margin(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise CommandError(f"--margin {text!r} is not MEAN,SIGMA in mV")
    mean, sigma = (number(part, f"--margin {text!r}") for part in parts)
    if sigma <= 0:
        raise CommandError(f"--margin {text!r}: the sigma must be above 0 mV")
    return Margin(mean, sigma, f"--margin {text}")


def parse_window(text):
    parts = text.split(",")
    if len(parts) != 3:
        raise CommandError(f"--window {text!r} is not TAU_LOW,TAU_HIGH,ENERGY (s, s, kT)")
    low, high, energy = (number(part, f"--window {text!r}") for part in parts)
    if not (0 < low < high and energy > 0):
        raise CommandError(f"--window {text!r}: tau must rise from a positive low end, and the energy must be above 0")
    return low, high, energy


def positive(text, what):
    value = number(text, what)
    if value <= 0:
        raise CommandError(f"{what} must be above 0, not {text}")
    return value


def count(text, what):
    value = number(text, what)
    if value < 1 or value != math.floor(value):
        raise CommandError(f"{what} must be a whole number of at least 1, not {text}")
    return int(value)


ROLES = ("pd", "pg", "pu")


def sizes(design):
    return {role: {"w": float(design[role]["w"]), "l": float(design[role]["l"])} for role in ROLES}


def same_cell(stored, design):
    try:
        return {role: {"w": float(stored[role]["w"]), "l": float(stored[role]["l"])} for role in ROLES} == sizes(design)
    except (KeyError, TypeError, ValueError):
        return False


def read_margin(path, design, corner, vcell, vwl):
    """Mean and sigma of the q0 lobe's signed margin from a kelbit mc summary at the same cell and bias."""
    path = Path(path)
    try:
        summary = json.loads(path.read_text())
    except FileNotFoundError:
        raise CommandError(f"no mc summary at {path}") from None
    except (OSError, ValueError) as error:
        raise CommandError(f"{path} is not a readable mc summary ({error})") from None
    if not isinstance(summary, dict) or not isinstance(summary.get("points"), list):
        raise CommandError(f"{path} has no list of points, so it is no mc summary")
    stored = summary.get("design")
    if not same_cell(stored, design):
        raise CommandError(f"{path} does not name the sizes of this design point (it gives {stored})")

    for entry in summary["points"]:
        try:
            same = (entry["corner"] == corner.name and abs(entry["vcell"] - vcell) <= LEVEL_TOLERANCE
                    and abs(entry["vwl"] - vwl) <= LEVEL_TOLERANCE and abs(entry["vdd"] - corner.vdd) <= LEVEL_TOLERANCE)
        except (KeyError, TypeError):
            raise CommandError(f"{path} has a point without corner, vdd, vcell or vwl") from None
        if not same:
            continue
        lobe = entry.get("margin_q0")
        if not isinstance(lobe, dict):
            raise CommandError(f"{path} gives no margin_q0 at {corner.name}")
        mean, sigma = lobe.get("mean"), lobe.get("sigma")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (mean, sigma)):
            raise CommandError(f"{path} gives no finite mean and sigma of margin_q0 at {corner.name}")
        if sigma <= 0:
            raise CommandError(f"{path} gives a sigma of {sigma} mV at {corner.name}, so no margin distribution")
        first, runs, samples = (entry.get(key) for key in ("seed", "runs", "samples"))
        if not all(isinstance(value, int) and not isinstance(value, bool) and value >= 0 for value in (first, runs, samples)):
            raise CommandError(f"{path} gives no whole first seed, run count and sample count at {corner.name}, so the samples behind "
                               "the margin and its Monte Carlo interval are unknown")
        if not 2 <= samples <= runs:
            raise CommandError(f"{path} gives {samples} samples of {runs} runs at {corner.name}, and a sigma needs at least 2 of them")
        return from_summary(float(mean), float(sigma), relative(path), samples, first, runs)
    raise CommandError(f"{path} has no point at {corner.name} with cell supply {vcell:g} V and word line {vwl:g} V")


def matching_summary(path, design, corner, vcell, vwl):
    """The margin from a stored summary of this cell at this bias, or None where there is no such summary."""
    try:
        return read_margin(path, design, corner, vcell, vwl)
    except CommandError:
        return None


def run_mc(cell, corner, vcell, vwl, folder, workers):
    from .. import mc

    argv = [str(cell), "--runs", str(MC_RUNS), "--seed", str(MC_SEED), "--corners", corner.name,
            "--vcell", f"{vcell:g}", "--vwl", f"{vwl:g}", "-o", str(folder), "--workers", str(workers)]
    print(f"{COMMAND}: no mc summary of this cell at this bias, so running kelbit mc {shlex.join(argv)}", file=sys.stderr)
    if mc.main(argv) != 0:
        raise CommandError(f"kelbit mc failed in {folder}")
    return Path(folder) / "summary.json"


def coefficients_of(arguments, cell, design, corner, vcell, vwl, folder):
    if arguments.coefficients:
        found = coefficients.Fit.from_json(arguments.coefficients)
        if not same_cell(found.design, design):
            raise CommandError(f"{arguments.coefficients} was fitted on other sizes ({found.design})")
        if found.corner.name != corner.name or abs(found.vcell - vcell) > LEVEL_TOLERANCE or abs(found.vwl - vwl) > LEVEL_TOLERANCE:
            raise CommandError(f"{arguments.coefficients} was fitted at {found.corner.name}, cell supply {found.vcell:g} V and word line "
                               f"{found.vwl:g} V, not at {corner.name}, {vcell:g} V and {vwl:g} V")
        source = relative(arguments.coefficients)
    else:
        from tqdm import tqdm

        with tqdm(total=coefficients.FIT_RUNS, unit="run", desc=f"{COMMAND} fit", file=sys.stderr, disable=None) as shown:
            found = coefficients.fit(cell, corner, folder / "coefficients", vcell=vcell, vwl=vwl, workers=arguments.workers, progress=shown.update)
        (folder / "coefficients.json").write_text(found.to_json())
        source = "series gate sources at 0, +-5, +-10 and +-20 mV (kelbit.rtn.coefficients)"
    return found, source


@dataclasses.dataclass
class Tally:
    disturbs: list
    cells: int = 0
    first: int = 0
    fails: dict = dataclasses.field(default_factory=dict)
    bounds: dict = dataclasses.field(default_factory=dict)
    greedy: dict = dataclasses.field(default_factory=dict)
    searched: dict = dataclasses.field(default_factory=dict)
    at_limit: dict = dataclasses.field(default_factory=dict)
    candidates: dict = dataclasses.field(default_factory=dict)
    traps: np.ndarray = None
    amplitude: np.ndarray = None
    bad: int = 0
    above: int = 0
    bad_above: int = 0

    def __post_init__(self):
        for table in (self.fails, self.bounds, self.greedy, self.searched, self.at_limit, self.candidates):
            table.update({disturbs: 0 for disturbs in self.disturbs})
        self.traps = np.zeros(len(NAMES))
        self.amplitude = np.zeros(len(NAMES))

    def add_draw(self, draw):
        self.cells += draw.cells
        self.first += int(np.sum(draw.margins < 0))
        self.traps += np.bincount(draw.device, minlength=len(NAMES))
        self.amplitude += np.bincount(draw.device, weights=draw.amplitude, minlength=len(NAMES))
        self.bad += int(draw.start_bad.sum())
        above = draw.energy > 0
        self.above += int(above.sum())
        self.bad_above += int((draw.start_bad & above).sum())

    def add(self, disturbs, decision):
        self.fails[disturbs] += int(decision.fails.sum())
        self.bounds[disturbs] += decision.by_bounds
        self.greedy[disturbs] += decision.by_greedy
        self.searched[disturbs] += decision.searched
        self.at_limit[disturbs] += len(decision.at_limit)


def worst_losses(draw, population, disturbs, confidence, wanted, limit, found):
    """The full S5 search on the first cells of a draw, for the worst-loss densities."""
    losses, limited, candidates = found
    for value in disturbs:
        loss, stopped = fast.worst(draw, population, value, confidence, np.arange(wanted), limit)
        losses[value].append(loss)
        limited[value] += len(stopped)
        index, _ = fast.candidates(draw, population, value, confidence, np.arange(wanted))
        candidates[value] += len(index)


def simulate(population, margin, disturbs, cells, seed, confidence, limit, density, progress=True):
    from tqdm import tqdm

    generator = np.random.default_rng(seed)
    tally = Tally(disturbs)
    losses = {value: [] for value in disturbs}
    limited = {value: 0 for value in disturbs}
    chunks = math.ceil(cells / fast.CHUNK)
    with tqdm(total=cells, unit="cell", desc=COMMAND, file=sys.stderr, disable=None if progress else True) as bar:
        for chunk in range(chunks):
            size = min(fast.CHUNK, cells - chunk * fast.CHUNK)
            draw = fast.draw(population, margin.mean, margin.sigma, size, generator)
            tally.add_draw(draw)
            most = fast.reach(draw, population)
            for value in disturbs:
                tally.add(value, fast.decide(draw, population, value, confidence, limit, most))

            # the worst-loss density comes from the first cells of the run
            wanted = min(size, density - chunk * fast.CHUNK)
            if wanted > 0:
                worst_losses(draw, population, disturbs, confidence, wanted, limit, (losses, limited, tally.candidates))
            bar.update(size)
    return tally, {value: np.concatenate(parts) if parts else np.zeros(0) for value, parts in losses.items()}, limited


def integrate(population, margin, disturbs, cells, seed, confidence, limit, density, tolerance, progress=True):
    """The integrated form at each N, with the worst-loss densities from the first chunk of a plain draw.

    The densities come from the same cells as those of the sampled form at the same seed, because the
    weighted cells lean towards large amplitudes and would bias them.
    """
    from tqdm import tqdm

    weighted = integrated.draw(population, margin.mean, margin.sigma, cells, np.random.default_rng([seed, 1]), max(disturbs), confidence)
    estimates = []
    for value in tqdm(sorted({1, *disturbs}), unit="N", desc=COMMAND, file=sys.stderr, disable=None if progress else True):
        estimates.append(integrated.estimate(weighted, population, margin.mean, margin.sigma, value, confidence, tolerance, limit))

    losses = {value: [] for value in disturbs}
    limited = {value: 0 for value in disturbs}
    candidates = {value: 0 for value in disturbs}
    if density > 0:
        plain = fast.draw(population, margin.mean, margin.sigma, min(fast.CHUNK, max(cells, density)), np.random.default_rng(seed))
        worst_losses(plain, population, disturbs, confidence, min(density, plain.cells), limit, (losses, limited, candidates))
    return weighted, estimates, {value: np.concatenate(parts) if parts else np.zeros(0) for value, parts in losses.items()}, limited, candidates


def integrated_corners(weighted, estimates, population, ends, confidence, tolerance, limit, progress=True):
    """M(N) at each corner of the Monte Carlo interval, on the same weighted draw, or None at a corner where it has none.

    The loss brackets of the cells do not depend on the mean and sigma, so those of the nominal estimate
    carry over, and those of each corner to the next, and only the cells that a corner needs are searched.
    """
    from tqdm import tqdm

    if ends is None:
        return []
    known = {estimate.disturbs: (estimate.lower, estimate.upper) for estimate in estimates if estimate.lower is not None}
    found = []
    with tqdm(total=len(ends.corners()) * len(estimates), unit="N", desc=f"{COMMAND}, mc interval", file=sys.stderr, disable=None if progress else True) as bar:
        for mean, sigma in ends.corners():
            margins = []
            for estimate in estimates:
                try:
                    done = integrated.estimate(weighted, population, mean, sigma, estimate.disturbs, confidence, max(tolerance, CORNER_TOLERANCE),
                                               limit, known=known.get(estimate.disturbs))
                    margins.append(done.margin)
                    if done.lower is not None:
                        known[estimate.disturbs] = (done.lower, done.upper)
                except (integrated.IntegratedError, MarginError):
                    margins.append(None)
                bar.update()
            found.append(margins)
    return found


def sampled_corners(population, ends, disturbs, cells, seed, confidence, limit, rows):
    """M(N) of the sampled form at each corner of the Monte Carlo interval, from the same seed.

    numpy draws the margins as the mean plus the sigma times one normal stream, and the traps after
    them, so each corner's run holds the same cells with their margins moved and stretched.
    """
    if ends is None or all(row["margin"] is None for row in rows):
        return []
    found = []
    for mean, sigma in ends.corners():
        tally, _, _ = simulate(population, Margin(mean, sigma, "corner"), disturbs, cells, seed, confidence, limit, 0)
        counted = {"first_read": tally.first, "cells": cells, "margin": {"sigma": sigma}} | fbc_entries(tally, 0, cells)
        found.append([row["margin"] for row in counted_margins(counted)])
    return found


def with_intervals(rows, ends, corners):
    """The least and greatest M of the corners beside each M(N), and the interval's record, None without a sample count."""
    for index, row in enumerate(rows):
        found = sampling.span([margins[index] for margins in corners]) if corners and row["margin"] is not None else None
        row["mc_low"], row["mc_high"] = found if found else (None, None)
    if ends is None:
        return None
    return ends.to_json() | {"corners": [{"mean_mv": mean, "sigma_mv": sigma, "margin": margins}
                                         for (mean, sigma), margins in zip(ends.corners(), corners)]}


def gamma_fit(values):
    from scipy import stats

    positive = values[values > 0]
    if len(positive) < 3 or np.ptp(positive) == 0:
        return None
    shape, _, scale = stats.gamma.fit(positive, floc=0)
    return {"shape": float(shape), "scale_mv": float(scale), "mean_mv": float(shape * scale)}


def density_entry(values, sigma, limited):
    entry = {"cells": int(len(values)), "zero": int(np.sum(values == 0)), "at_limit": int(limited),
             "mean_mv": float(values.mean()) if len(values) else None,
             "largest_mv": float(values.max()) if len(values) else None}
    fit = gamma_fit(values)
    entry["gamma"] = fit
    if fit:
        entry["gamma"]["mean_sigma"] = fit["mean_mv"] / sigma
    return entry


def density_title(disturbs, entry):
    """A panel's heading, with the cells that its histogram holds out of those searched."""
    said = f"N = {disturbs:.3g}: histogram of the {entry['cells'] - entry['zero']} of {entry['cells']} cells that lose anything"
    return said + (f", {entry['at_limit']} at the node limit" if entry["at_limit"] else "")


def loss_edges(losses, sigma):
    """One set of bin edges in sigma for the worst losses at every N, so that the shift with N reads off one axis."""
    largest = max((values.max() for values in losses.values() if len(values)), default=0.0) / sigma
    return np.linspace(0, max(largest, 1e-6), BINS + 1)


def plot_densities(path, result, losses):
    from matplotlib.figure import Figure
    from scipy import stats

    sigma = result["margin"]["sigma"]
    figure = Figure(figsize=(8.0, 1.3 + 2.6 * max(len(losses), 1)), layout="constrained")
    panels = figure.subplots(max(len(losses), 1), 1, squeeze=False, sharex=True)[:, 0]

    edges = loss_edges(losses, sigma)
    for panel, (disturbs, values) in zip(panels, losses.items()):
        positive = values[values > 0]
        entry = result["density"][str(disturbs)]
        fit = entry["gamma"]
        if len(positive):
            heights, _, _ = panel.hist(positive / sigma, bins=edges, density=True, color="tab:blue", alpha=0.6, edgecolor="white",
                                       label="worst loss")
            # the gamma density of a shape below 1 rises without bound at 0, so the bars set the height
            panel.set_ylim(0, 1.25 * heights.max())
        if fit:
            grid = np.linspace(0, edges[-1], 300)
            panel.plot(grid, stats.gamma.pdf(grid, fit["shape"], scale=fit["scale_mv"] / sigma), color="tab:red",
                       label=f"gamma, shape {fit['shape']:.2f}, mean {fit['mean_sigma']:.3f} sigma ({fit['mean_mv']:.2f} mV)")
        panel.set_title(density_title(disturbs, entry), fontsize="medium")
        panel.set_ylabel("density (1/sigma)")
        panel.set_xlim(0, edges[-1])
        panel.tick_params(labelbottom=True)
        panel.grid(alpha=0.3)
        if len(positive):
            panel.legend(fontsize="small", loc="upper right")
    panels[-1].set_xlabel("worst loss (sigma)")
    top = panels[0].secondary_xaxis("top", functions=(lambda value: value * sigma, lambda value: value / sigma))
    top.set_xlabel(f"worst loss (mV), sigma = {sigma:.2f} mV", fontsize="small")
    searched = max((entry["cells"] for entry in result["density"].values()), default=0)
    figure.suptitle(title(result, cells=False) + f"\nworst loss of S5 in the first {searched} cells of an unweighted draw at seed {result['seed']}")
    figure.savefig(path, dpi=110)


def plot_counts(path, result):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8.0, 5.0), layout="constrained")
    axes = figure.subplots()
    rows = [(1, result["first_read"])] + [(row["disturbs"], row["fbc"]) for row in result["fbc"] if row["disturbs"] > 1]
    axes.plot([row[0] for row in rows], [row[1] for row in rows], marker="o")
    axes.set_xscale("log")
    axes.set_xlabel("reads N")
    axes.set_ylabel(f"fail-bit count of {result['cells']} cells")
    axes.grid(alpha=0.3)
    figure.suptitle(title(result))
    figure.savefig(path, dpi=110)


def plot_margin(path, result):
    from matplotlib.figure import Figure

    sigma = result["margin"]["sigma"]
    rows = [row for row in result["margin_n"] if row["margin"] is not None]
    figure = Figure(figsize=(8.0, 5.0), layout="constrained")
    axes = figure.subplots()
    if rows:
        where = [math.log10(row["disturbs"]) for row in rows]
        axes.plot(where, [row["margin"] for row in rows], marker="o", linestyle="none", label=f"M(N), {result['form']} form")
        low = [row["margin"] - row["low"] for row in rows if row.get("low") is not None]
        if len(low) == len(rows):
            axes.errorbar(where, [row["margin"] for row in rows], yerr=[low, [row["high"] - row["margin"] for row in rows]],
                          linestyle="none", color="tab:blue", capsize=3)
    trend = result["trend"]
    if trend:
        span = np.linspace(trend["from_log10"], trend["to_log10"], 50)
        axes.plot(span, trend["intercept_sigma"] + trend["slope_sigma"] * span, linestyle="--", color="tab:red", label=fit_legend(trend, sigma))
    if rows:
        axes.plot([], [], linestyle="none", label=interval_legend(result, rows))
    axes.set_xlabel("log10 N")
    axes.set_ylabel("M (sigma)")
    right = axes.secondary_yaxis("right", functions=(lambda value: value * sigma, lambda value: value / sigma))
    right.set_ylabel(f"M (mV), sigma = {sigma:.2f} mV")
    axes.grid(alpha=0.3)
    if rows:
        # below the axes, so that it covers no point
        axes.legend(fontsize="small", loc="upper center", bbox_to_anchor=(0.5, -0.13), frameon=False)
    else:
        axes.text(0.5, 0.5, "equation 11 gives no M at any N", transform=axes.transAxes, ha="center")
    figure.suptitle(title(result))
    figure.savefig(path, dpi=110)


def fit_legend(trend, sigma):
    """The fit's legend, which says that N = 1 is left out of it."""
    return (f"straight line through the {trend['points']} values of N above 1, N = 1 left out: "
            f"{trend['slope_sigma']:+.4f} sigma ({trend['slope_sigma'] * sigma:+.3f} mV) a decade"
            + ("" if trend["residual_sigma"] is None else f", residual {trend['residual_sigma']:.4f} sigma"))


def interval_legend(result, rows):
    """The Monte Carlo interval of M at the first and the last N, for the legend of margin.png."""
    found = result["mc_interval"]
    if found is None:
        return "no mc interval of M: the margin was given with no sample count"
    chosen = [row for row in (rows[:1] + rows[1:][-1:]) if row["mc_low"] is not None]
    shown = "; ".join(f"{row['mc_low']:.2f} to {row['mc_high']:.2f} at N = {row['disturbs']:.3g}" for row in chosen)
    return f"mc {confidence_text(result)} interval of M, {found['samples']} samples: " + (shown or "none")


def report(result):
    command = result["command"]
    margin, population = result["margin"], result["population"]
    lines = [f"Made by `{command}`, seed {result['seed']}, {result['form']} form of S1.", "",
             f"Corner {result['corner']['name']} ({result['corner']['temp']:g} C), cell supply {result['vcell']:g} V, word line {result['vwl']:g} V.",
             interval_text(result), "",
             f"| device | W (um) | L (um) | W L (um2) | a (mV/mV) | fit residual (mV) | traps, expected (mean x {population['ratio']:.3f} x W L / "
             f"{population['trap_area_um2']:g} um2) | traps, drawn | amplitude, expected (mV) | amplitude, drawn (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in result["devices"]:
        residual = "-" if row["residual_mv"] is None else f"{row['residual_mv']:.3f}"
        lines.append(f"| {row['name']} | {row['w']:g} | {row['l']:g} | {row['area_um2']:.4f} | {row['coefficient']:+.4f} | {residual} | {row['traps_expected']:.3f} "
                     f"| {row['traps_drawn']:.3f} | {row['amplitude_expected_mv']:.4f} | {row['amplitude_drawn_mv']:.4f} |")
    lines += ["", f"Coefficients from {result['coefficients_source']}.", "",
              f"Traps lie uniformly in tau from {population['tau_low_s']:g} s to {population['tau_high_s']:g} s and within "
              f"{population['energy_kt']:.2f} kT of the Fermi level, {population['ratio']:.3f} times the measured window "
              f"({population['window'][0]:g} s to {population['window'][1]:g} s, {population['window'][2]:.2f} kT). "
              f"Reads come every {population['interval_s']:g} s. "
              f"Of the traps drawn, {100 * population['bad_drawn']:.2f} % start bad (expected 50 %), and of those above the Fermi level "
              f"{100 * population['bad_above_drawn']:.2f} % (expected {100 * population['bad_above_expected']:.2f} %).", ""]
    if result["form"] == "sampled":
        lines += ["| N | FBC | increase over the first read | settled by bounds | by the greedy set | searched | at the node limit | candidates a cell, first cells |",
                  "|---|---|---|---|---|---|---|---|",
                  f"| 1 | {result['first_read']} | 0 | | | | | |"]
        for row in result["fbc"]:
            lines.append(f"| {row['disturbs']:.3g} | {row['fbc']} | {row['increase']} | {row['by_bounds']} | {row['by_greedy']} | {row['searched']} "
                         f"| {row['at_limit']} | {'-' if row['candidates_per_cell'] is None else format(row['candidates_per_cell'], '.2f')} |")
        lines += ["", f"FBC counts fails among {result['cells']} cells. A cell whose search reached the node limit of {result['node_limit']} "
                  "is counted with the heaviest set found, so the FBC can be short by at most the cells at the limit.", ""]
    else:
        proposal = result["proposal"]
        lines += [f"FBR(N) is the weighted mean of Phi((loss - mean) / sigma) over {result['cells']} cells. The amplitudes of the traps "
                  "that can join a worst set come from a mixture with a heavy exponential, whose mean weight is "
                  + ", ".join(f"{name} {value:.3f} mV" for name, value in proposal["heavy_mean_mv"].items() if value > 0)
                  + f", and each cell carries its weight (mean {proposal['mean_weight']:.4f}, expected 1). Cells are searched in full, widest "
                  f"bracket first, until M is bracketed within {result['tolerance']:g} sigma.", ""]
    lines += [f"| N | FBR | M (sigma) | M, Monte Carlo {confidence_text(result)} interval (sigma) | bracket (sigma) | standard error of the trap draw (sigma) "
              "| Delta M (sigma) | Delta M (mV) | cells searched | at the node limit |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in result["margin_n"]:
        lines.append(f"| {row['disturbs']:.3g} | {ratio_text(row)} | {number_text(row['margin'], '.4f')} | {interval_of(row)} | {bracket_text(row)} "
                     f"| {number_text(row.get('error'), '.4f')} | {number_text(row['delta_sigma'], '.4f')} | {number_text(row['delta_mv'], '.3f')} "
                     f"| {row.get('searched', '-')} | {row.get('at_limit', '-')} |")
    trend = result["trend"]
    if trend:
        lines += ["", f"A straight line through M at the {trend['points']} values of N above 1 falls {-trend['slope_sigma']:.4f} sigma "
                  f"({-trend['slope_sigma'] * margin['sigma']:.3f} mV) a decade of N"
                  + ("." if trend["residual_sigma"] is None else f", with an rms residual of {trend['residual_sigma']:.4f} sigma.")]
    lines += ["", f"| N | cells | losing nothing | mean worst loss (mV) | largest (mV) | gamma shape | gamma mean (mV) | gamma mean (sigma) |",
              "|---|---|---|---|---|---|---|---|"]
    for disturbs, entry in result["density"].items():
        fit = entry["gamma"]
        lines.append(f"| {float(disturbs):.3g} | {entry['cells']} | {entry['zero']} | {number_text(entry['mean_mv'], '.4f')} | "
                     f"{number_text(entry['largest_mv'], '.4f')} | "
                     + (f"{fit['shape']:.3f} | {fit['mean_mv']:.4f} | {fit['mean_sigma']:.4f} |" if fit else "- | - | - |"))
    lines += ["", *result["notes"]]
    return "\n".join(lines) + "\n"


def confidence_text(result):
    found = result["mc_interval"]
    return f"{100 * (sampling.CONFIDENCE if found is None else found['confidence']):g} %"


def interval_of(row):
    if row.get("mc_low") is None:
        return "-"
    return f"{row['mc_low']:.2f} to {row['mc_high']:.2f}"


def interval_text(result):
    """The margin, the summary it came from and the Monte Carlo interval of M, in plain sentences."""
    margin, found = result["margin"], result["mc_interval"]
    said = f"Margin of the q0 lobe {margin['mean']:.2f} mV, sigma {margin['sigma']:.2f} mV, from {margin['source']}."
    if found is None:
        return said + " No sample count is known for a margin given so, and no Monte Carlo interval of M can be given."
    (mean_low, mean_high), (sigma_low, sigma_high) = found["mean_mv"], found["sigma_mv"]
    spread = (mean_high - margin["mean"]) / found["error_mv"]
    said += (f" The Monte Carlo interval of M ({confidence_text(result)}) takes the mean from {mean_low:.2f} to {mean_high:.2f} mV "
             f"({spread:.2f} standard errors of {found['error_mv']:.2f} mV, the sigma over the square root of {found['samples']}) and the sigma "
             f"from {sigma_low:.2f} to {sigma_high:.2f} mV (chi-square with {found['degrees_of_freedom']} degrees of freedom), and gives the "
             "least and the greatest M(N) at the four corners, "
             + (f"each bracketed within {max(result['tolerance'], CORNER_TOLERANCE):g} sigma on the same weighted draw."
                if result["form"] == "integrated" else "each counted on the same cells, drawn again from the same seed."))
    missing = [row["disturbs"] for row in result["margin_n"] if row["margin"] is not None and row["mc_low"] is None]
    if missing:
        said += " It is not given at N = " + ", ".join(f"{value:.3g}" for value in missing) + ", where a corner has no M."
    return said


def number_text(value, spec):
    return "-" if value is None else format(value, spec)


def ratio_text(row):
    if row.get("log10_ratio") is not None:
        exponent = math.floor(row["log10_ratio"])
        return f"{10 ** (row['log10_ratio'] - exponent):.3f}e{exponent}"
    return row.get("fbr_text", "-")


def bracket_text(row):
    if row.get("low") is None:
        return "-"
    return f"{row['low']:.4f} to {row['high']:.4f}"


def trend(rows):
    """Least-squares line of M against log10 N through the rows with N above 1 and a finite M."""
    points = sorted((math.log10(row["disturbs"]), row["margin"]) for row in rows if row["disturbs"] > 1 and row["margin"] is not None)
    if len(points) < 2:
        return None
    where, value = (np.array(column) for column in zip(*points))
    slope, intercept = np.polyfit(where, value, 1)
    residual = value - (intercept + slope * where)
    return {"points": len(points), "slope_sigma": float(slope), "intercept_sigma": float(intercept),
            "residual_sigma": float(np.sqrt(np.mean(residual ** 2))) if len(points) > 2 else None,
            "from_log10": float(where[0]), "to_log10": float(where[-1])}


def with_losses(rows, sigma):
    """Delta M of each row against the first read, in sigma and in mV, where both margins exist."""
    first = next((row["margin"] for row in rows if row["disturbs"] == 1), None)
    for row in rows:
        known = first is not None and row["margin"] is not None
        row["delta_sigma"] = first - row["margin"] if known else None
        row["delta_mv"] = (first - row["margin"]) * sigma if known else None
    return rows


def counted_margins(result):
    """M(N) of the sampled form from its fail-bit counts, or the reason that equation 11 gives none."""
    rows = []
    for disturbs, fails in [(1, result["first_read"])] + [(row["disturbs"], row["fbc"]) for row in result["fbc"] if row["disturbs"] > 1]:
        try:
            found, reason = margin_from_counts(fails, result["cells"]), None
        except MarginError as error:
            found, reason = None, str(error)
        rows.append({"disturbs": disturbs, "fbr_text": f"{fails}/{result['cells']}", "margin": found, "reason": reason})
    return with_losses(rows, result["margin"]["sigma"])


def integrated_margins(estimates, sigma):
    rows = []
    for estimate in estimates:
        low, high = estimate.bracket
        rows.append({"disturbs": estimate.disturbs, "log10_ratio": estimate.log_ratio / math.log(10), "margin": estimate.margin,
                     "low": low, "high": high, "error": estimate.margin_error, "searched": estimate.searched, "at_limit": estimate.at_limit,
                     "rounds": estimate.rounds, "reason": None})
    return with_losses(rows, sigma)


def title(result, cells=True):
    """The design point with its sizes, the corner and the bias, on two lines, and with cells the count that M(N) is taken over."""
    return (f"{result['cell']} ({sizes_text(result['sizes'])})\n{result['corner']['name']}, cell supply {result['vcell']:g} V, "
            f"word line {result['vwl']:g} V, {result['form']} form" + (f", {result['cells']} cells" if cells else ""))


@stop.command(COMMAND)
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="read-margin loss to random telegraph noise by the fast Monte Carlo, steps S1 to S6")
    parser.add_argument("cell", help="the design point, such as build/cell.json")
    parser.add_argument("--traps", required=True, help="mean traps a device in the measured window, such as n:0.52,p:1.90")
    parser.add_argument("--disturbs", required=True, help="read counts N, such as 16,1e4,1e13")
    parser.add_argument("--form", choices=("integrated", "sampled"), default="integrated",
                        help="integrated: FBR as the mean normal tail over weighted trap draws (default); sampled: a margin drawn for every cell")
    parser.add_argument("--corner", default="tt", help="a corner of the limits (default tt)")
    parser.add_argument("--vcell", help="cell supply in volts (default the corner's vdd)")
    parser.add_argument("--vwl", help="word-line level in volts (default the corner's vdd)")
    parser.add_argument("--margin", help="MEAN,SIGMA of the q0 lobe's signed margin in mV, in place of a kelbit mc summary")
    parser.add_argument("--mc", help="a kelbit mc summary.json at the same cell and bias (default build/mc/summary.json, run when it does not match)")
    parser.add_argument("--coefficients", help="a coefficients.json of kelbit.rtn.coefficients, in place of the fit")
    parser.add_argument("--trap-area", default=f"{EXAMPLE_TRAP_AREA:g}",
                        help="gate area in um2 of the devices whose traps --traps counts (an example default, a 0.30/0.13 um device)")
    parser.add_argument("--amplitude", default=f"{EXAMPLE_AMPLITUDE:g}", help="Lambda in mV um2, the mean amplitude times the channel area (an example default)")
    parser.add_argument("--window", default=",".join(f"{value:g}" for value in WINDOW), help="the measured window TAU_LOW,TAU_HIGH,ENERGY in s, s and kT")
    parser.add_argument("--interval", help="read interval T in s (default 1/30000 s, 30000 reads a second as in the chapter, section 5)")
    parser.add_argument("--pulse", default=f"{PULSE:g}", help="read pulse width in s, the shortest tau")
    parser.add_argument("--confidence", default="0.5", help="least chance of seeing the worst set in N reads")
    parser.add_argument("--cells", help="cells drawn (default 1e5 for the integrated form, 1e6 for the sampled form)")
    parser.add_argument("--tolerance", default=f"{integrated.TOLERANCE:g}", help="half-width of the bracket of M in the integrated form, in sigma")
    parser.add_argument("--seed", default="1")
    parser.add_argument("--nodes", default=str(fast.NODE_LIMIT), help="node limit of each cell's search")
    parser.add_argument("--density", default=str(DENSITY), help="cells whose worst loss is searched in full for the densities")
    parser.add_argument("-o", "--folder", default="build/rtn")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as leaving:
        return leaving.code
    command = " ".join([COMMAND, shlex.join(argv)])

    try:
        traps = parse_traps(arguments.traps)
        disturbs = parse_disturbs(arguments.disturbs)
        window = parse_window(arguments.window)
        trap_area = positive(arguments.trap_area, "--trap-area")
        amplitude = positive(arguments.amplitude, "--amplitude")
        interval = INTERVAL if arguments.interval is None else positive(arguments.interval, "--interval")
        pulse = positive(arguments.pulse, "--pulse")
        confidence = number(arguments.confidence, "--confidence")
        if not 0 < confidence < 1:
            raise CommandError(f"--confidence must lie between 0 and 1, not {arguments.confidence}")
        cells = count(arguments.cells if arguments.cells is not None else str(CELLS[arguments.form]), "--cells")
        tolerance = positive(arguments.tolerance, "--tolerance")
        seed = int(number(arguments.seed, "--seed"))
        if seed < 0:
            raise CommandError(f"--seed must not be negative, not {arguments.seed}")
        limit = count(arguments.nodes, "--nodes")
        density = int(number(arguments.density, "--density"))
        if density < 0:
            raise CommandError(f"--density must not be negative, not {arguments.density}")
        if arguments.workers < 1:
            raise CommandError(f"--workers must be at least 1, not {arguments.workers}")
        margin_given = parse_margin(arguments.margin) if arguments.margin else None

        names = [one.name for one in spice.corners()]
        if arguments.corner not in names:
            raise CommandError(f"no corner {arguments.corner!r} in {spice.LIMITS.name}, whose corners are {', '.join(names)}")
        corner = spice.corner(arguments.corner)
        vcell = corner.vdd if arguments.vcell is None else positive(arguments.vcell, "--vcell")
        vwl = corner.vdd if arguments.vwl is None else positive(arguments.vwl, "--vwl")
        design = load_design_point(arguments.cell)

        # S1, read before the run folder is made, so that a bad summary leaves nothing behind
        if margin_given:
            margin = margin_given
        elif arguments.mc:
            margin = read_margin(arguments.mc, design, corner, vcell, vwl)
        else:
            margin = matching_summary(MC_SUMMARY, design, corner, vcell, vwl)
        folder = spice.start(arguments.folder, COMMAND)
        if margin is None:
            made = run_mc(arguments.cell, corner, vcell, vwl, folder / "mc", arguments.workers)
            margin = read_margin(made, design, corner, vcell, vwl)

        found, source = coefficients_of(arguments, arguments.cell, design, corner, vcell, vwl, folder)
        population = Population(devices(design, found.coefficients), traps, amplitude, pulse, interval, max(disturbs), window, trap_area).check()
    except (CommandError, PopulationError, DesignPointError, coefficients.CoefficientsError, NetlistError, ButterflyError,
            spice.SpiceError, OSError) as error:
        print(f"{COMMAND}: {said(error)}", file=sys.stderr)
        return 1

    margin = published_summary(margin, folder, arguments.folder)
    ends = sampling.ends(margin.mean, margin.sigma, margin.samples) if margin.samples else None
    setting = {"command": command_line(command, [arguments.cell, arguments.mc, arguments.coefficients, arguments.folder]), "cell": relative(arguments.cell),
               "sizes": sizes(design), "seed": seed, "corner": corner, "vcell": vcell, "vwl": vwl,
               "margin": margin, "fit": found, "source": source, "population": population, "limit": limit, "confidence": confidence, "density": density}
    if arguments.form == "sampled":
        tally, losses, limited = simulate(population, margin, disturbs, cells, seed, confidence, limit, density)
        result = summarise(setting, drawn_by_count(tally), losses, limited, tally.candidates, cells)
        result["form"] = "sampled"
        result.update(fbc_entries(tally, density, cells))
        result["margin_n"] = counted_margins(result)
        corners = sampled_corners(population, ends, disturbs, cells, seed, confidence, limit, result["margin_n"])
    else:
        try:
            weighted, estimates, losses, limited, candidates = integrate(population, margin, disturbs, cells, seed, confidence, limit, density,
                                                                         tolerance)
        except (integrated.IntegratedError, MarginError) as error:
            print(f"{COMMAND}: {error}", file=sys.stderr)
            return 1
        result = summarise(setting, drawn_by_weight(weighted), losses, limited, candidates, cells)
        result["form"] = "integrated"
        result["tolerance"] = tolerance
        result["proposal"] = {"heavy_mean_mv": dict(zip(NAMES, map(float, weighted.heavy_mean))),
                              "mean_weight": float(np.exp(weighted.log_weight).mean())}
        result["margin_n"] = integrated_margins(estimates, margin.sigma)
        corners = integrated_corners(weighted, estimates, population, ends, confidence, tolerance, limit)
    result["mc_interval"] = with_intervals(result["margin_n"], ends, corners)
    result["trend"] = trend(result["margin_n"])
    result["notes"] += notes(result)

    try:
        (folder / "rtn.json").write_text(json.dumps(result, indent=2) + "\n")
        (folder / "report.md").write_text(report(result))
        plot_densities(folder / "densities.png", result, losses)
        plot_margin(folder / "margin.png", result)
        if result["form"] == "sampled":
            plot_counts(folder / "fbc.png", result)
        published = spice.publish(folder, arguments.folder)
    except (OSError, spice.SpiceError) as error:
        print(f"{COMMAND}: {said(error)}", file=sys.stderr)
        return 1

    print(table(result))
    print(f"written to {relative(published)}")
    return 0


def said(error):
    """One line for an error, naming the file of an OS error."""
    if isinstance(error, OSError) and error.strerror:
        return f"{error.filename}: {error.strerror}" if error.filename else error.strerror
    return str(error)


def drawn_by_count(tally):
    return {"cells": tally.cells, "traps": tally.traps, "amplitude": tally.amplitude, "bad": tally.bad, "above": tally.above, "bad_above": tally.bad_above}


def drawn_by_weight(weighted):
    return {"cells": weighted.cells, "traps": weighted.trap_count, "amplitude": weighted.amplitude_sum, "bad": weighted.bad,
            "above": weighted.above, "bad_above": weighted.bad_above}


def fbc_entries(tally, density, cells):
    return {"first_read": tally.first,
            "fbc": [{"disturbs": value, "fbc": tally.fails[value], "increase": tally.fails[value] - tally.first,
                     "by_bounds": tally.bounds[value], "by_greedy": tally.greedy[value], "searched": tally.searched[value],
                     "at_limit": tally.at_limit[value],
                     "candidates_per_cell": tally.candidates[value] / min(density, cells) if density else None}
                    for value in tally.disturbs]}


def notes(result):
    found = []
    unresolved = [row for row in result["margin_n"] if row["margin"] is None]
    if unresolved:
        found.append("Equation 11 gives no M at N = " + ", ".join(f"{row['disturbs']:.3g}" for row in unresolved)
                     + f" ({unresolved[0]['reason']}).")
    if result["form"] == "sampled" and unresolved and result["first_read"] == 0:
        mean, sigma = result["margin"]["mean"], result["margin"]["sigma"]
        expected = result["cells"] * 0.5 * math.erfc(mean / sigma / math.sqrt(2))
        found.append(f"At this bias the first read is expected to fail {expected:.3g} of {result['cells']} cells, so the sampled form "
                     "cannot resolve the fail-bit ratio. The integrated form (--form integrated, the default) can.")
    wide = [row for row in result["margin_n"] if row.get("low") is not None and row["high"] - row["low"] > 2 * result["tolerance"] * (1 + 1e-9)]
    if wide:
        found.append("The bracket of M is wider than the tolerance at N = " + ", ".join(f"{row['disturbs']:.3g}" for row in wide)
                     + ", because cells reached the node limit; M there is the middle of the bracket.")
    return found


def summarise(setting, drawn, losses, limited, candidates, cells):
    population, margin, found = setting["population"], setting["margin"], setting["fit"]
    rows = []
    for index, device in enumerate(population.devices):
        count = drawn["traps"][index]
        rows.append({"name": device.name, "kind": device.kind, "w": device.w, "l": device.l, "coefficient": device.coefficient,
                     "residual_mv": found.residual.get(device.name),
                     "area_um2": device.area, "traps_expected": population.mean_count(device), "traps_drawn": count / drawn["cells"],
                     "amplitude_expected_mv": population.mean_amplitude(device),
                     "amplitude_drawn_mv": drawn["amplitude"][index] / count if count else math.nan})
    total = drawn["traps"].sum()
    notes = [f"The trap means ({', '.join(f'{kind}:{value:g}' for kind, value in population.traps.items())} a device in the measured window) "
             f"were measured on a 40 nm array and are example inputs only, as is the gate area of {population.trap_area:g} um2 on which "
             f"they are taken to be counted (each device's mean scales with W L over it) and the amplitude scale Lambda = {population.amplitude:g} mV um2."]
    density = setting["density"]
    return {
        "command": setting["command"], "cell": setting["cell"], "sizes": setting["sizes"], "seed": setting["seed"], "cells": cells, "confidence": setting["confidence"],
        "node_limit": setting["limit"], "corner": dataclasses.asdict(setting["corner"]), "vcell": setting["vcell"], "vwl": setting["vwl"],
        "margin": dataclasses.asdict(margin), "coefficients_source": setting["source"],
        "coefficients": {device.name: device.coefficient for device in population.devices},
        "devices": rows,
        "population": {"traps": population.traps, "trap_area_um2": population.trap_area, "ratio": population.ratio, "window": list(population.window),
                       "tau_low_s": population.tau_low, "tau_high_s": population.tau_high, "energy_kt": population.energy,
                       "interval_s": population.interval, "amplitude_mv_um2": population.amplitude,
                       "traps_per_cell": total / drawn["cells"], "bad_drawn": drawn["bad"] / total if total else math.nan,
                       "bad_above_drawn": drawn["bad_above"] / drawn["above"] if drawn["above"] else math.nan,
                       "bad_above_expected": population.fraction_bad(above=True)},
        "density": {str(value): density_entry(losses[value], margin.sigma, limited[value]) for value in losses},
        "candidates_per_cell": {str(value): candidates[value] / density if density else None for value in losses},
        "notes": notes,
    }


def table(result):
    sigma = result["margin"]["sigma"]
    lines = [f"{result['command']}",
             f"{result['form']} form; {result['cells']} cells, seed {result['seed']}",
             interval_text(result),
             "coefficients (mV/mV): " + ", ".join(f"{name} {value:+.4f}" for name, value in result["coefficients"].items())]
    heading = f"M, {confidence_text(result)} mc"
    if result["form"] == "sampled":
        lines.append(f"{'N':>10}  {'FBC':>8}  {'increase':>8}  {'at limit':>8}  {'M (sigma)':>10}  {heading:>18}  {'Delta M (sigma)':>15}  "
                     f"{'Delta M (mV)':>12}  {'worst loss, gamma mean (mV)':>28}")
        counts = {1: (result["first_read"], 0, 0)} | {row["disturbs"]: (row["fbc"], row["increase"], row["at_limit"]) for row in result["fbc"]}
        for row in result["margin_n"]:
            fails, increase, stopped = counts[row["disturbs"]]
            fit = result["density"].get(str(row["disturbs"]), {}).get("gamma")
            lines.append(f"{row['disturbs']:>10.3g}  {fails:>8}  {increase:>8}  {stopped:>8}  {number_text(row['margin'], '.4f'):>10}  "
                         f"{interval_of(row):>18}  {number_text(row['delta_sigma'], '.4f'):>15}  {number_text(row['delta_mv'], '.3f'):>12}  "
                         f"{number_text(fit['mean_mv'] if fit else None, '.4f'):>28}")
    else:
        lines.append(f"{'N':>10}  {'FBR':>12}  {'M (sigma)':>10}  {heading:>18}  {'bracket (sigma)':>19}  {'draw error':>10}  {'Delta M (sigma)':>15}  "
                     f"{'Delta M (mV)':>12}  {'searched':>8}  {'worst loss, gamma mean (mV)':>28}")
        for row in result["margin_n"]:
            fit = result["density"].get(str(row["disturbs"]), {}).get("gamma")
            lines.append(f"{row['disturbs']:>10.3g}  {ratio_text(row):>12}  {row['margin']:>10.4f}  {interval_of(row):>18}  {bracket_text(row):>19}  "
                         f"{row['error']:>10.4f}  {row['delta_sigma']:>15.4f}  {row['delta_mv']:>12.3f}  {row['searched']:>8}  "
                         f"{number_text(fit['mean_mv'] if fit else None, '.4f'):>28}")
    if result["trend"]:
        trend = result["trend"]
        lines.append(f"M falls {-trend['slope_sigma']:.4f} sigma ({-trend['slope_sigma'] * sigma:.3f} mV) a decade of N"
                     + ("" if trend["residual_sigma"] is None else f", fit residual {trend['residual_sigma']:.4f} sigma"))
    lines += result["notes"]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
