import argparse
import concurrent.futures
import dataclasses
import json
import math
import shlex
import sys
import time
from pathlib import Path

import numpy as np

from .. import butterfly, netlist, spice, stop
from ..cell import DesignPointError, load_design_point
from ..mc import design_record, level
from ..sensitivity import NAMES, SensitivityError, devices, gate_sources

COMMAND = "python -m kelbit.rtn.coefficients"
SHIFTS_MV = (-20.0, -10.0, -5.0, 0.0, 5.0, 10.0, 20.0)

# the fit's runs: the nominal, each device at each shift, and the combined shift
FIT_RUNS = 2 + len(NAMES) * (len(SHIFTS_MV) - 1)

COMBINED_SIGMA_MV = 10.0
COMBINED_SEED = 1
SAMPLES = 200
SEED = 1
FEWEST_SAMPLES = 20
QUALIFY = 4.0
AGREEMENT = 3.0

# a tenth of the 11.4 mV read-snm sigma of mismatch at tt, so the linear model errs little beside the spread it feeds
COMBINED_TOLERANCE_MV = 1.0

# psp103 takes delvto in the device's own polarity, so a positive delvto raises the threshold magnitude of either kind
DELVTO_SENSE = {"nmos": 1.0, "pmos": 1.0}

FIT_KEYS = ("design", "corner", "vcell", "vwl", "nominal", "coefficients", "residual", "errors", "shifts_mv", "margins", "combined")


class CoefficientsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Combined:
    seed: int
    sigma: float
    shifts: dict
    simulated: float
    predicted: float

    @property
    def difference(self):
        return self.simulated - self.predicted


@dataclasses.dataclass(frozen=True)
class Fit:
    """Equation 5 by series gate sources: margins in mV, coefficients in mV of margin_q0 per mV of threshold magnitude."""
    design: dict
    corner: spice.Corner
    vcell: float
    vwl: float
    nominal: float
    coefficients: dict
    residual: dict
    errors: dict
    shifts_mv: tuple
    margins: dict
    combined: Combined

    def predict(self, shifts):
        return self.nominal + sum(self.coefficients[name] * shifts.get(name, 0.0) for name in NAMES)

    def record(self):
        return {"design": self.design, "corner": dataclasses.asdict(self.corner), "vcell": self.vcell, "vwl": self.vwl,
                "units": "margins and residuals in mV, coefficients and their errors in mV of margin_q0 per mV of threshold magnitude",
                "nominal": self.nominal, "coefficients": self.coefficients, "residual": self.residual, "errors": self.errors,
                "shifts_mv": list(self.shifts_mv), "margins": self.margins,
                "combined": dataclasses.asdict(self.combined) | {"difference": self.combined.difference}}

    def to_json(self):
        return json.dumps(self.record(), indent=2) + "\n"

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        try:
            record = json.loads(path.read_text())
        except FileNotFoundError:
            raise CoefficientsError(f"{path}: coefficients file not found") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise CoefficientsError(f"{path}: not valid json ({error})") from None
        try:
            return parse(record)
        except (KeyError, TypeError, ValueError) as error:
            raise CoefficientsError(f"{path}: garbled coefficients file ({error.__class__.__name__}: {error})") from None


@dataclasses.dataclass(frozen=True)
class Regression:
    seed: int
    samples: int
    intercept: float
    coefficients: dict
    errors: dict
    residual: float
    delvto: list
    margins: list

    def record(self):
        return {"seed": self.seed, "samples": self.samples, "intercept": self.intercept, "coefficients": self.coefficients,
                "errors": self.errors, "residual": self.residual}


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    series: float
    series_error: float
    regression: float
    regression_error: float
    qualifies: bool
    tolerance: float

    @property
    def score(self):
        return abs(self.regression) / self.regression_error

    @property
    def difference(self):
        return self.regression - self.series

    @property
    def agrees(self):
        return abs(self.difference) <= self.tolerance if self.qualifies else None


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return float(value)


def positive(value, name):
    if number(value, name) <= 0:
        raise ValueError(f"{name} is {value!r}, not positive")
    return float(value)


def per_device(record, key):
    values = record[key]
    if not isinstance(values, dict) or set(values) != set(NAMES):
        raise ValueError(f"{key} must name exactly {', '.join(NAMES)}")
    return {name: number(values[name], f"{key}.{name}") for name in NAMES}


def parse(record):
    if not isinstance(record, dict):
        raise ValueError("expected a json object")
    missing = [key for key in FIT_KEYS if key not in record]
    if missing:
        raise KeyError(", ".join(missing))
    if not isinstance(record["design"], dict) or not all(name in record["design"] for name in ("file", "pd", "pg", "pu")):
        raise ValueError("design must give the file and the sizes of pd, pg and pu")
    corner = record["corner"]
    corner = spice.Corner(str(corner["name"]), str(corner["process"]), positive(corner["vdd"], "corner.vdd"), number(corner["temp"], "corner.temp"))
    shifts = tuple(number(value, "shifts_mv") for value in record["shifts_mv"])
    margins = record["margins"]
    if not isinstance(margins, dict) or set(margins) != set(NAMES) or any(len(margins[name]) != len(shifts) for name in NAMES):
        raise ValueError(f"margins must give {len(shifts)} values for each of {', '.join(NAMES)}")
    combined = record["combined"]
    combined = Combined(int(combined["seed"]), positive(combined["sigma"], "combined.sigma"), per_device(combined, "shifts"),
                        number(combined["simulated"], "combined.simulated"), number(combined["predicted"], "combined.predicted"))
    errors = per_device(record, "errors")
    residual = per_device(record, "residual")
    if any(value < 0 for value in [*errors.values(), *residual.values()]):
        raise ValueError("a residual or standard error is negative")
    return Fit(record["design"], corner, positive(record["vcell"], "vcell"), positive(record["vwl"], "vwl"), number(record["nominal"], "nominal"),
               per_device(record, "coefficients"), residual, errors, shifts,
               {name: [number(value, f"margins.{name}") for value in margins[name]] for name in NAMES}, combined)


def read_deck(readback=()):
    """The snm bench without its hold sweeps, printing the delvto of each device in readback, a list of (name, kind)."""
    text = butterfly.DECK.read_text()
    head, hold, tail = text.partition("\n* hold")
    _, endc, rest = tail.partition("\n.endc")
    if not hold or not endc:
        raise CoefficientsError(f"{butterfly.DECK} has no '* hold' section before .endc to leave out")
    prints = "".join(f"\nlet delvto_{name} = {instance(name, kind)}[delvto]\nprint delvto_{name}" for name, kind in readback)
    return head + prints + endc + rest


def instance(name, kind):
    return f"@n.xdut.x{name}.nsg13_lv_{kind}"


def bias(corner, vcell, vwl):
    levels = {"vcell": corner.vdd if vcell is None else vcell, "vwl": corner.vdd if vwl is None else vwl}
    for name, value in levels.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise CoefficientsError(f"{name} must be a positive number of volts, not {value!r}")
    return levels


def read_margin(cell_netlist, corner, folder, params, seed=None, readback=()):
    """The read lobes of one run, and the delvto of each device in readback in volts."""
    done = spice.run(read_deck(readback), cell_netlist, corner, folder=folder, seed=seed, mismatch=seed is not None, params=params)
    ran = butterfly.check_levels(done.folder, {name: params[name] for name in butterfly.LEVELS})
    *curves, step = butterfly.mode_curves(done.folder, "read", ran["vcell"])
    butterfly.check_states("read", *curves, ran["vcell"])
    return butterfly.lobes(*curves, step), {name: done.figure(f"delvto_{name}") for name, _ in readback}


def gather(calls, workers, progress=None):
    """read_margin of each call on a pool of workers, in the order of the calls; progress() is called as each ends."""
    if workers < 1:
        raise CoefficientsError(f"at least 1 worker is needed, not {workers}")
    with stop.pool(min(workers, len(calls))) as pool:
        jobs = [pool.submit(read_margin, *arguments) for arguments in calls]
        for job in concurrent.futures.as_completed(jobs):
            job.result()
            if progress is not None:
                progress()
        return [job.result() for job in jobs]


def line_fit(x, y):
    """Slope, rms residual and the slope's standard error of a straight line fitted by least squares."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    design = np.column_stack([np.ones_like(x), x])
    (intercept, slope), *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - design @ (intercept, slope)
    error = math.sqrt(residual @ residual / (len(x) - 2) / np.sum((x - x.mean()) ** 2))
    return float(slope), float(np.sqrt(np.mean(residual ** 2))), error


def least_squares(x, y):
    """Ordinary least squares of y on the columns of x with an intercept: (intercept, slopes, their standard errors, residual sigma)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    count, width = x.shape
    if count <= width + 1:
        raise CoefficientsError(f"{count} samples leave no degree of freedom for {width} slopes and an intercept")
    design = np.column_stack([np.ones(count), x])
    if np.linalg.matrix_rank(design) < width + 1:
        raise CoefficientsError("the regressors are collinear, so their slopes are not determined")
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - design @ solution
    variance = residual @ residual / (count - width - 1)
    errors = np.sqrt(variance * np.diag(np.linalg.inv(design.T @ design)))
    return float(solution[0]), solution[1:], errors[1:], math.sqrt(variance)


def fit(design, corner, folder, vcell=None, vwl=None, workers=2, seed=COMBINED_SEED, progress=None):
    """The six equation 5 coefficients from 37 runs of the read sweeps, one device shifted at a time, and one combined shift."""
    folder = Path(folder)
    levels = bias(corner, vcell, vwl)
    point = load_design_point(design)
    plain = netlist.build(design, folder)
    shifted = folder / "netlist" / "bitcell_dv.spice"
    shifted.write_text(gate_sources(plain.read_text()))

    # one combined draw, made before the runs so that the seed alone fixes it
    draw = np.random.default_rng(seed).normal(0.0, COMBINED_SIGMA_MV, len(NAMES))
    combined_shifts = {name: float(value) for name, value in zip(NAMES, draw)}

    runs = folder / "runs"
    moved = [(name, shift) for name in NAMES for shift in SHIFTS_MV if shift != 0]
    calls = [(shifted, corner, runs / "nominal", levels)]
    calls += [(shifted, corner, runs / f"{name}_{shift:+g}mV", levels | {f"dv_{name}": shift / 1e3}) for name, shift in moved]
    calls.append((shifted, corner, runs / "combined", levels | {f"dv_{name}": value / 1e3 for name, value in combined_shifts.items()}))
    found = [lobes for lobes, _ in gather(calls, workers, progress)]
    nominal, shifted_lobes, together = found[0], dict(zip(moved, found[1:-1])), found[-1]

    coefficients, residual, errors, margins = {}, {}, {}, {}
    for name in NAMES:
        lobes = [nominal if shift == 0 else shifted_lobes[name, shift] for shift in SHIFTS_MV]

        # a source that ngspice ignored would pass for a zero coefficient
        if all(one == nominal for one in lobes):
            raise CoefficientsError(f"shifts of up to {max(SHIFTS_MV):g} mV on X{name} left the read lobes unchanged, so the gate source took no effect")
        margins[name] = [1e3 * one.margin_q0 for one in lobes]
        coefficients[name], residual[name], errors[name] = line_fit(SHIFTS_MV, margins[name])

    result = Fit(design_record(design, point), corner, levels["vcell"], levels["vwl"], 1e3 * nominal.margin_q0, coefficients, residual, errors,
                 SHIFTS_MV, margins, None)
    combined = Combined(seed, COMBINED_SIGMA_MV, combined_shifts, 1e3 * together.margin_q0, result.predict(combined_shifts))
    return dataclasses.replace(result, combined=combined)


def sample_count(samples):
    if samples < FEWEST_SAMPLES:
        raise CoefficientsError(f"the regression needs at least {FEWEST_SAMPLES} samples, not {samples}")
    return samples


def regress(design, corner, folder, vcell=None, vwl=None, samples=SAMPLES, seed=SEED, workers=2):
    """The coefficients by regression of margin_q0 on the delvto that the kit's mismatch sections draw, seeds seed to seed + samples - 1."""
    sample_count(samples)
    folder = Path(folder)
    levels = bias(corner, vcell, vwl)
    plain = netlist.build(design, folder)
    readback = [(device.name, device.kind) for device in devices(plain.read_text())]
    seeds = range(seed, seed + samples)
    calls = [(plain, corner, folder / "regression" / f"seed_{number}", levels, number, readback) for number in seeds]
    found = gather(calls, workers)

    kinds = dict(readback)
    shifts = np.array([[1e3 * DELVTO_SENSE[kinds[name]] * drawn[name] for name in NAMES] for _, drawn in found])
    margins = np.array([1e3 * lobes.margin_q0 for lobes, _ in found])
    if np.all(shifts == 0):
        raise CoefficientsError("every delvto read back as 0, so the runs took the nominal sections and not the mismatch ones")
    intercept, slopes, errors, residual = least_squares(shifts, margins)
    return Regression(seed, samples, intercept, dict(zip(NAMES, map(float, slopes))), dict(zip(NAMES, map(float, errors))), residual,
                      shifts.tolist(), margins.tolist())


def compare(found, regression, qualify=QUALIFY, agreement=AGREEMENT):
    """Per device, both coefficients; those at least qualify standard errors from zero must agree within agreement combined standard errors."""
    rows = []
    for name in NAMES:
        error = regression.errors[name]
        if not (math.isfinite(error) and error > 0):
            raise CoefficientsError(f"the regression's standard error of {name} is {error}, not a positive number")
        row = Row(name, found.coefficients[name], found.errors[name], regression.coefficients[name], error, False,
                  agreement * math.hypot(found.errors[name], error))
        rows.append(dataclasses.replace(row, qualifies=row.score >= qualify))
    return rows


def markdown(found, regression, rows, command, seconds):
    point = found.corner
    sizes = ", ".join(f"{name} {found.design[name]['w']:g}/{found.design[name]['l']:g}" for name in ("pd", "pg", "pu"))
    lines = [f"Made by `{command}`.", "",
             f"Equation 5 coefficients of margin_q0, the read lobe holding q = 0, for {found.design['file']} ({sizes} um) at {point.name}, "
             f"{point.temp:g} C, vdd {point.vdd:g} V, cell supply {found.vcell:g} V, word line {found.vwl:g} V. "
             f"Nominal margin_q0 {found.nominal:.3f} mV.", "",
             "| device | series a (mV/mV) | rms residual (mV) | series error | regression a (mV/mV) | regression error | a / error | qualifies | difference | tolerance | agrees |",
             "|---" * 11 + "|"]
    for row in rows:
        cells = [row.name, f"{row.series:+.4f}", f"{found.residual[row.name]:.4f}", f"{row.series_error:.4f}", f"{row.regression:+.4f}",
                 f"{row.regression_error:.4f}", f"{row.score:.1f}", "yes" if row.qualifies else "no", f"{row.difference:+.4f}",
                 f"{row.tolerance:.4f}" if row.qualifies else "-", {True: "yes", False: "NO", None: "-"}[row.agrees]]
        lines.append("| " + " | ".join(cells) + " |")

    shifts = ", ".join(f"{name} {found.combined.shifts[name]:+.2f}" for name in NAMES)
    lines += ["", f"Series route: least-squares slope over gate shifts of {', '.join(f'{shift:g}' for shift in found.shifts_mv)} mV on one device "
                  f"at a time ({1 + len(NAMES) * (len(found.shifts_mv) - 1)} runs, and one run of the combined shift, {seconds['fit']:.0f} s); the rms residual is over the seven points."]
    lines += [f"Regression route: ordinary least squares of margin_q0 on the six delvto that the kit's mismatch sections drew, seeds "
              f"{regression.seed} to {regression.seed + regression.samples - 1} ({regression.samples} runs, {seconds['regression']:.0f} s), "
              f"intercept {regression.intercept:.3f} mV, residual sigma {regression.residual:.3f} mV. A coefficient qualifies at "
              f"{QUALIFY:g} standard errors from zero and then agrees within {AGREEMENT:g} combined standard errors of the two routes."]
    lines += ["", f"Combined shift, numpy default_rng seed {found.combined.seed}, sigma {found.combined.sigma:g} mV: {shifts} mV. "
                  f"Simulated margin_q0 {found.combined.simulated:.3f} mV, linear prediction {found.combined.predicted:.3f} mV, "
                  f"difference {found.combined.difference:+.3f} mV (tolerance {COMBINED_TOLERANCE_MV:g} mV)."]
    return "\n".join(lines) + "\n"


@stop.command(COMMAND)
def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="the equation 5 coefficients of a design point by series gate sources, checked by regression on mismatch samples")
    parser.add_argument("design", help="design point, such as design/bitcell.json")
    parser.add_argument("--corner", default="tt", help="a corner of the limits (default tt)")
    parser.add_argument("--vcell", help="cell and bit-line supply in volts (default the corner's vdd)")
    parser.add_argument("--vwl", help="word-line level of the read sweeps in volts (default the corner's vdd)")
    parser.add_argument("-o", "--folder", default="build/coefficients")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples of the regression, at least {FEWEST_SAMPLES} (default {SAMPLES})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"first seed of the regression (default {SEED})")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once (default 2)")
    arguments = parser.parse_args(argv)
    command = " ".join([COMMAND, shlex.join(argv)])

    try:
        point = spice.corner(arguments.corner)
        vcell, vwl = level(arguments.vcell, "--vcell"), level(arguments.vwl, "--vwl")
        try:
            sample_count(arguments.samples)
        except CoefficientsError as error:
            raise CoefficientsError(f"--samples {arguments.samples}: {error}") from None
        if arguments.seed < 0:
            raise CoefficientsError(f"--seed {arguments.seed}: a seed must not be negative")
        if arguments.workers < 1:
            raise CoefficientsError(f"--workers {arguments.workers}: at least 1 worker is needed")
        load_design_point(arguments.design)
        folder = spice.start(arguments.folder, COMMAND)

        started = time.monotonic()
        found = fit(arguments.design, point, folder, vcell, vwl, arguments.workers)
        seconds = {"fit": time.monotonic() - started}
        started = time.monotonic()
        regression = regress(arguments.design, point, folder, vcell, vwl, arguments.samples, arguments.seed, arguments.workers)
        seconds["regression"] = time.monotonic() - started
        rows = compare(found, regression)
    except (CoefficientsError, SensitivityError, DesignPointError, ValueError, netlist.NetlistError, spice.SpiceError, butterfly.ButterflyError, OSError) as error:
        print(f"{COMMAND}: {said(error)}", file=sys.stderr)
        return 1

    text = markdown(found, regression, rows, command, seconds)
    record = found.record() | {"command": command, "wall_s": seconds, "regression": regression.record(),
                               "comparison": {"qualify": QUALIFY, "agreement": AGREEMENT,
                                              "rows": [dataclasses.asdict(row) | {"agrees": row.agrees} for row in rows]}}
    failures = [f"{row.name} differs by {row.difference:+.4f}, beyond {row.tolerance:.4f}" for row in rows if row.agrees is False]
    if abs(found.combined.difference) > COMBINED_TOLERANCE_MV:
        failures.append(f"the combined shift misses its linear prediction by {found.combined.difference:+.3f} mV, beyond {COMBINED_TOLERANCE_MV:g} mV")

    # a fit that fails its checks stays in the partial folder, so the output folder keeps the last good one
    try:
        (folder / "coefficients.json").write_text(json.dumps(record, indent=2) + "\n")
        (folder / "coefficients.md").write_text(text)
        if not failures:
            folder = spice.publish(folder, arguments.folder)
    except (OSError, spice.SpiceError) as error:
        print(f"{COMMAND}: {said(error)}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    print(f"written to {folder}")
    for failure in failures:
        print(f"{COMMAND}: {failure}", file=sys.stderr)
    return 1 if failures else 0


def said(error):
    """One line for an error, naming the file of an OS error."""
    if isinstance(error, OSError) and error.strerror:
        return f"{error.filename}: {error.strerror}" if error.filename else error.strerror
    return str(error)


if __name__ == "__main__":
    sys.exit(main())
