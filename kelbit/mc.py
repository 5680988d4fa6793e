import argparse
import concurrent.futures
import csv
import dataclasses
import json
import math
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import corners, spice, stop
from .butterfly import FIGURES, ButterflyError, check_levels
from .cell import load_design_point, sizes_text
from .netlist import NetlistError, build

COMMAND = "kelbit mc"
DECK = spice.ROOT / "benches" / "snm.sp"
POST = corners.POST
SIGMAS = 4
COLUMNS = ("corner", "process", "vdd", "vcell", "vwl", "temp", "seed", "status", *FIGURES, "reason")
MARGINS = {"margin_q0": "read_margin_q0_mv", "margin_q1": "read_margin_q1_mv"}
SIZES = ("pd", "pg", "pu")
PANELS = {"read_snm_mv": "read SNM", "read_margin_q0_mv": "signed margin of q0", "read_margin_q1_mv": "signed margin of q1"}


@dataclasses.dataclass
class Sample:
    point: spice.Corner
    seed: int
    figures: dict
    reason: str = ""
    vcell: float = None
    vwl: float = None

    def __post_init__(self):
        self.vcell = self.point.vdd if self.vcell is None else self.vcell
        self.vwl = self.point.vdd if self.vwl is None else self.vwl

    @property
    def status(self):
        return "failed" if self.reason else "ok"


def label(point):
    return f"{point.name}_{point.vdd:g}V"


def points(names, supplies=()):
    """The named corners in the given order, each at its own supply and then at every one of supplies."""
    known = [corner.name for corner in spice.corners()]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ValueError(f"no corner {', '.join(map(repr, unknown))} in {spice.LIMITS.name}, whose corners are {', '.join(known)}")
    every = corners.points(supplies)
    return [point for name in dict.fromkeys(names) for point in every if point.name == name]


def levels(point, vcell=None, vwl=None):
    return {"vcell": point.vdd if vcell is None else vcell, "vwl": point.vdd if vwl is None else vwl}


def one(netlist, point, seed, folder, vcell=None, vwl=None):
    """One mismatch sample of the snm bench at the given cell supply and word line, or a failed one with its reason."""
    wanted = levels(point, vcell, vwl)
    given = {name: value for name, value in (("vcell", vcell), ("vwl", vwl)) if value is not None}
    try:
        done = spice.run(DECK, netlist, point, folder=folder, seed=seed, mismatch=True, params=given)
        printed = spice.post(POST, done, point, seed)

        # the deck's own record of its levels catches a parameter that ngspice dropped
        check_levels(done.folder, wanted)
    except (spice.SpiceError, ButterflyError, subprocess.SubprocessError, OSError) as error:
        return Sample(point, seed, {}, str(error), **wanted)
    missing = [name for name in FIGURES if not math.isfinite(printed.get(name, math.nan))]
    if missing:
        return Sample(point, seed, {}, f"the snm post printed no finite {', '.join(missing)} (see {folder})", **wanted)
    return Sample(point, seed, {name: printed[name] for name in FIGURES}, **wanted)


def samples(netlist, points, runs, seed, folder, pool, vcell=None, vwl=None, progress=None):
    """The samples of seeds seed to seed + runs - 1 at every point, run on pool in folders under folder/runs; progress() is called as each ends."""
    jobs = [pool.submit(one, netlist, point, number, Path(folder) / "runs" / label(point) / f"seed_{number}", vcell, vwl)
            for point in points for number in range(seed, seed + runs)]
    if progress is not None:
        for _ in concurrent.futures.as_completed(jobs):
            progress()
    return [job.result() for job in jobs]


def statistics(values):
    values = np.asarray(values, dtype=float)
    return {"mean": float(values.mean()) if len(values) else None,
            "sigma": float(values.std(ddof=1)) if len(values) > 1 else None}


def groups(samples):
    found = {}
    for sample in samples:
        found.setdefault(sample.point, []).append(sample)
    return found


def summary(samples):
    """For each point in order of appearance, its counts and the statistics over the samples that ran."""
    entries = []
    for point, group in groups(samples).items():
        ran = [sample for sample in group if not sample.reason]
        snm = statistics([sample.figures["read_snm_mv"] for sample in ran])
        least = min(ran, key=lambda sample: sample.figures["read_snm_mv"], default=None)
        spread = None if snm["sigma"] is None else snm["mean"] - SIGMAS * snm["sigma"]
        entries.append({
            "corner": point.name, "process": point.process, "vdd": point.vdd, "vcell": group[0].vcell, "vwl": group[0].vwl,
            "temp": point.temp, "seed": min(sample.seed for sample in group), "runs": len(group),
            "samples": len(ran), "failed": len(group) - len(ran),
            "read_snm": snm | {f"mean_minus_{SIGMAS}sigma": spread,
                               "least": None if least is None else least.figures["read_snm_mv"],
                               "least_seed": None if least is None else least.seed},
            **{key: statistics([sample.figures[figure] for sample in ran]) for key, figure in MARGINS.items()},
            "failures": [{"seed": sample.seed, "reason": sample.reason} for sample in group if sample.reason],
        })
    return entries


def plot_title(point, vcell, vwl, design, count, runs):
    """The design file and its sizes, then the corner, the levels and the samples drawn."""
    drawn = f"{count} samples" if count == runs else f"the {count} samples of {runs} that ran"
    return (f"{design['file']}, {sizes_text(design)} (W/L)\ncorner {point.name}, {point.temp:g} C, vdd {point.vdd:g} V, "
            f"cell supply {vcell:g} V, word line {vwl:g} V, {drawn}")


def panel_title(name, values):
    mean, sigma = values.mean(), values.std(ddof=1)
    return f"{PANELS[name]}\nmean {mean:.1f} mV, sigma {sigma:.2f} mV\nmean - {SIGMAS} sigma {mean - SIGMAS * sigma:.1f} mV"


def span(columns):
    """The shared x range of the histograms, which holds every sample and every mean minus 4 sigma and little else."""
    low = min(min(values.min(), values.mean() - SIGMAS * values.std(ddof=1)) for values in columns)
    high = max(values.max() for values in columns)
    pad = 0.04 * max(high - low, 1.0)
    return low - pad, high + pad


def plot(group, path, design):
    from matplotlib.figure import Figure
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch
    from scipy import stats

    point, vcell, vwl = group[0].point, group[0].vcell, group[0].vwl
    ran = [sample for sample in group if not sample.reason]
    columns = {name: np.array([sample.figures[name] for sample in ran]) for name in PANELS}
    figure = Figure(figsize=(13.5, 8.0), layout="constrained")
    panels = figure.subplots(2, len(PANELS), sharex="row", sharey="row")
    low, high = span(columns.values())
    grid = np.linspace(low, high, 300)

    for (name, values), histogram, quantiles in zip(columns.items(), panels[0], panels[1]):
        mean, sigma = values.mean(), values.std(ddof=1)
        histogram.hist(values, bins="auto", density=True, color="tab:blue", alpha=0.6, edgecolor="white")
        if sigma > 0:
            histogram.plot(grid, stats.norm.pdf(grid, mean, sigma), color="tab:red")
            histogram.axvline(mean - SIGMAS * sigma, color="tab:red", linestyle="--")
        histogram.set_title(panel_title(name, values), fontsize="medium")
        histogram.set_xlabel(f"{PANELS[name]} (mV)")
        histogram.set_xlim(low, high)
        histogram.grid(alpha=0.3)

        stats.probplot(values, dist="norm", plot=quantiles)
        points, line = quantiles.get_lines()
        points.set_color("tab:blue")
        line.set_color("tab:red")
        quantiles.set_title(f"{PANELS[name]}, normal qq plot", fontsize="medium")
        quantiles.set_xlabel("normal quantile")
        quantiles.set_ylabel("")
        quantiles.grid(alpha=0.3)
    panels[0][0].set_ylabel("density (1/mV)")
    panels[1][0].set_ylabel("sample (mV)")

    # one legend under the panels, so that none covers a bar
    shown = [Patch(color="tab:blue", alpha=0.6, label="samples"), Line2D([], [], color="tab:red", label="normal fit with the mean and sigma above"),
             Line2D([], [], color="tab:red", linestyle="--", label=f"mean - {SIGMAS} sigma"),
             Line2D([], [], color="tab:blue", marker="o", linestyle="none", label="qq plot, sample against normal quantile"),
             Line2D([], [], color="tab:red", label="qq plot, least-squares line")]
    figure.legend(handles=shown, loc="outside lower center", ncols=len(shown), fontsize="small", frameon=False)
    figure.suptitle(plot_title(point, vcell, vwl, design, len(ran), len(group)))
    figure.savefig(path, dpi=110)


def number(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def sizes(point):
    return ", ".join(f"{name} {point[name]['w']:g}/{point[name]['l']:g}" for name in SIZES)


def markdown(entries, command, design):
    lines = [f"Made by `{command}`.", "", f"Design point {design['file']}: {sizes(design)} um (w/l).", "",
             f"| corner | process | vdd (V) | vcell (V) | vwl (V) | temp (C) | samples | failed | read snm mean (mV) | sigma (mV) | mean - {SIGMAS} sigma (mV) "
             "| least (mV) | worst seed | margin q0 mean (mV) | sigma (mV) | margin q1 mean (mV) | sigma (mV) |",
             "|---" * 17 + "|"]
    for entry in entries:
        snm, low, high = entry["read_snm"], entry["margin_q0"], entry["margin_q1"]
        cells = [entry["corner"], entry["process"], f"{entry['vdd']:g}", f"{entry['vcell']:g}", f"{entry['vwl']:g}", f"{entry['temp']:g}",
                 str(entry["samples"]), str(entry["failed"]),
                 number(snm["mean"]), number(snm["sigma"], 2), number(snm[f"mean_minus_{SIGMAS}sigma"]), number(snm["least"]),
                 "-" if snm["least_seed"] is None else str(snm["least_seed"]),
                 number(low["mean"]), number(low["sigma"], 2), number(high["mean"]), number(high["sigma"], 2)]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "The read SNM is the smaller lobe's nested square and each margin is the signed margin of its lobe, q0 being the lobe "
              "that holds q at 0. The cell supply vcell feeds the cell and both bit lines, and the word line sits at vwl in the read sweeps "
              "and at 0 in hold. The statistics are over the samples that ran, "
              "with sigma over n - 1."]
    failures = [(entry, failure) for entry in entries for failure in entry["failures"]]
    if failures:
        lines += ["", "## Failed samples", ""]
        lines += [f"- {entry['corner']} at {entry['vdd']:g} V, seed {failure['seed']}: {failure['reason']}" for entry, failure in failures]
    return "\n".join(lines) + "\n"


def table(entries):
    rows = [("corner", "vdd", "vcell", "vwl", "samples", "failed", "mean", "sigma", f"mean-{SIGMAS}sigma", "least", "worst seed")]
    for entry in entries:
        snm = entry["read_snm"]
        rows.append((entry["corner"], f"{entry['vdd']:g}", f"{entry['vcell']:g}", f"{entry['vwl']:g}", str(entry["samples"]), str(entry["failed"]), number(snm["mean"]),
                     number(snm["sigma"], 2), number(snm[f"mean_minus_{SIGMAS}sigma"]), number(snm["least"]),
                     "-" if snm["least_seed"] is None else str(snm["least_seed"])))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "read snm (mV)\n" + "\n".join(lines) + "\n"


def write(folder, found, entries, command, design):
    with open(folder / "samples.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for sample in found:
            point = sample.point
            writer.writerow([point.name, point.process, f"{point.vdd:g}", f"{sample.vcell:g}", f"{sample.vwl:g}", f"{point.temp:g}", sample.seed, sample.status,
                             *(f"{sample.figures[name]:.3f}" if name in sample.figures else "" for name in FIGURES), sample.reason])
    (folder / "summary.json").write_text(json.dumps({"command": command, "design": design, "points": entries}, indent=2) + "\n")
    (folder / "summary.md").write_text(markdown(entries, command, design))

    for point, group in groups(found).items():
        if sum(not sample.reason for sample in group) < 2:
            print(f"{COMMAND}: no plot at {point.name} {point.vdd:g} V, since fewer than two samples ran", file=sys.stderr)
            continue
        plot(group, folder / f"{label(point)}.png", design)


def supplies(text):
    found = []
    for part in filter(None, (piece.strip() for piece in text.split(","))):
        try:
            value = float(part)
        except ValueError:
            raise ValueError(f"--supply {text!r}: {part!r} is not a voltage, such as 1.08") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"--supply {text!r}: {part!r} is not a positive voltage")
        found.append(value)
    return found


def level(text, option):
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{option} {text!r} is not a voltage, such as 1.2") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{option} {text!r} is not a positive, finite voltage")
    return value


def design_record(path, point):
    return {"file": str(path), **{name: {"w": point[name]["w"], "l": point[name]["l"]} for name in SIZES}}


@stop.command(COMMAND)
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="fixed-seed mismatch Monte Carlo of the read and hold SNM of a design point")
    parser.add_argument("cell", help="the design point, such as build/cell.json")
    parser.add_argument("--runs", type=int, required=True, help="samples at each corner and supply, at least 2")
    parser.add_argument("--seed", type=int, required=True, help="the first seed, the samples taking seed to seed + runs - 1")
    parser.add_argument("--corners", default=",".join(corner.name for corner in spice.corners()), help="corners of the limits, such as tt,ss")
    parser.add_argument("--supply", default="", help="more supply voltages run at every corner, such as 1.08,1.32")
    parser.add_argument("--vcell", help="cell and bit-line supply in volts (default each point's vdd)")
    parser.add_argument("--vwl", help="word-line level of the read sweeps in volts (default each point's vdd)")
    parser.add_argument("-o", "--folder", default="build/mc")
    parser.add_argument("--workers", type=int, default=corners.workers())
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, shlex.join(argv)])

    try:
        if arguments.runs < 2:
            raise ValueError(f"--runs {arguments.runs}: at least 2 samples are needed for a sigma")
        if arguments.seed < 0:
            raise ValueError(f"--seed {arguments.seed}: a seed must not be negative")
        if arguments.workers < 1:
            raise ValueError(f"--workers {arguments.workers}: at least 1 worker is needed")
        names = [name.strip() for name in arguments.corners.split(",") if name.strip()]
        if not names:
            raise ValueError("--corners names no corner")
        chosen = points(names, supplies(arguments.supply))
        vcell, vwl = level(arguments.vcell, "--vcell"), level(arguments.vwl, "--vwl")
        design = design_record(arguments.cell, load_design_point(arguments.cell))

        # the run goes to a partial folder, and the last good results stay in place until it succeeds
        partial = spice.start(arguments.folder, COMMAND)
        netlist = build(arguments.cell, partial)
    except (ValueError, spice.SpiceError, NetlistError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    from tqdm import tqdm

    total = len(chosen) * arguments.runs
    with stop.pool(min(arguments.workers, total)) as pool, tqdm(total=total, unit="sample", desc=COMMAND, file=sys.stderr, disable=None) as shown:
        found = samples(netlist, chosen, arguments.runs, arguments.seed, partial, pool, vcell, vwl, progress=shown.update)
    entries = summary(found)
    try:
        write(partial, found, entries, command, design)
    except OSError as error:
        print(f"{COMMAND}: cannot write the results into {partial}: {error.strerror or error}", file=sys.stderr)
        return 1

    for sample in found:
        if sample.reason:
            print(f"{COMMAND}: {sample.point.name} at {sample.point.vdd:g} V, seed {sample.seed} failed: {sample.reason}", file=sys.stderr)
    for entry in entries:
        if entry["failed"]:
            print(f"{COMMAND}: {entry['failed']} of {entry['runs']} samples failed at {entry['corner']} {entry['vdd']:g} V", file=sys.stderr)
    sys.stdout.write(table(entries))

    # a run with failed samples is no good result, so it stays beside the last good one
    if any(entry["failed"] for entry in entries):
        print(f"{COMMAND}: samples failed, so {arguments.folder} keeps the last good results and this run stays in {partial}", file=sys.stderr)
        return 1
    try:
        folder = spice.publish(partial, arguments.folder)
    except spice.SpiceError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    print(f"written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
