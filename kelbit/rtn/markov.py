import math
import numbers
from typing import NamedTuple

import numpy as np
from scipy.special import expit

# mixed into every seed so these draws never share a stream with a method seeded by the bare seed
STREAM = 0x4D61726B


class Cells(NamedTuple):
    """Drawn cells: margins at the first read in mV, and one entry per trap in the flat arrays."""
    margins: np.ndarray
    cell: np.ndarray
    device: np.ndarray
    amplitude: np.ndarray
    tau: np.ndarray
    energy: np.ndarray
    start_bad: np.ndarray


def draw(population, mean, sigma, cells, seed):
    """Draw cells and their traps from the stated distributions of S1 to S4.

    Traps are ordered by cell, then by device in population.devices order; amplitude is in mV,
    tau in seconds and energy (E - EF) in kT.
    """
    population.check()
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in (mean, sigma)) or sigma <= 0:
        raise ValueError(f"the margin needs a finite mean and a positive sigma, not {mean} and {sigma}")
    cells = _count(cells, "cells")
    seed = _count(seed, "seed", least=0)
    rng = np.random.default_rng(np.random.SeedSequence([seed, STREAM]))

    margins = rng.normal(mean, sigma, cells)

    areas = np.array([part.w * part.l for part in population.devices])
    means = np.array([population.traps[part.kind] for part in population.devices]) * population.ratio * areas / population.trap_area
    counts = rng.poisson(means, size=(cells, len(means))).ravel()
    cell = np.repeat(np.repeat(np.arange(cells), len(means)), counts)
    device = np.repeat(np.tile(np.arange(len(means)), cells), counts)
    total = cell.size

    amplitude = rng.exponential(1.0, total) * (population.amplitude / areas)[device]
    tau = np.exp(rng.uniform(math.log(population.tau_low), math.log(population.tau_high), total))
    energy = rng.uniform(-population.energy, population.energy, total)
    start_bad = rng.random(total) < expit(-energy)
    return Cells(margins, cell, device, amplitude, tau, energy, start_bad)


def transitions(tau, energy, interval):
    """Equation 7 at t = interval: the chance per read of going good to bad, and bad to good."""
    bad = expit(-np.asarray(energy, dtype=float))
    settle = -np.expm1(-interval / np.asarray(tau, dtype=float))
    return bad * settle, (1.0 - bad) * settle


def first_fails(margins, cell, device, amplitude, tau, energy, start_bad, coefficients, interval, reads, seed=0):
    """The first failing read of every cell, 1-based, with reads + 1 for a cell that never fails.

    Read 1 is at t = 0 with every trap in its start state; the margin at read k is the first-read
    margin less |a| A of each trap turned bad since read 1, plus that of each turned good. The
    chain is stepped exactly: each trap's wait to its next flip is drawn as a whole number of reads
    from its state's flip chance, which is the same as one Bernoulli draw per read.
    """
    margins, cell, device, amplitude, tau, energy, start_bad = _checked(
        margins, cell, device, amplitude, tau, energy, start_bad)
    coefficients = np.asarray(coefficients, dtype=float)
    if coefficients.shape != (6,) or not np.all(np.isfinite(coefficients)):
        raise ValueError(f"six finite coefficients are needed, not {coefficients.tolist()}")
    if device.size and device.max() >= 6:
        raise ValueError(f"device index {device.max()} is not one of the six devices 0 to 5")
    if not (isinstance(interval, numbers.Real) and math.isfinite(interval) and interval > 0):
        raise ValueError(f"the read interval must be a positive number of seconds, not {interval}")
    reads = _count(reads, "reads")
    seed = _count(seed, "seed", least=0)
    rng = np.random.default_rng(np.random.SeedSequence([seed, STREAM, 1]))

    count = margins.size
    weight = np.abs(coefficients)[device] * amplitude
    first = np.full(count, reads + 1, dtype=np.int64)

    # settle without stepping
    first[margins < 0] = 1
    exposure = np.bincount(cell, weights=np.where(start_bad, 0.0, weight), minlength=count)
    stepped = np.flatnonzero((margins >= 0) & (margins - exposure < 0))
    if reads == 1 or stepped.size == 0:
        return first

    # traps of the stepped cells
    local = np.full(count, -1)
    local[stepped] = np.arange(stepped.size)
    keep = local[cell] >= 0
    owner = local[cell[keep]]
    weight = weight[keep]
    state = start_bad[keep].copy()
    with np.errstate(divide="ignore"):
        good_span, bad_span = (-1.0 / np.log1p(-chance) for chance in transitions(tau[keep], energy[keep], interval))
    margin = margins[stepped].copy()
    alive = np.ones(stepped.size, dtype=bool)
    living = present = stepped.size
    flips = _next(rng, 1, np.where(state, bad_span, good_span), reads)

    for read in range(2, reads + 1):
        moved = np.flatnonzero(flips == read)
        if moved.size == 0:
            continue
        bad = ~state[moved]
        state[moved] = bad
        np.add.at(margin, owner[moved], np.where(bad, -weight[moved], weight[moved]))
        flips[moved] = _next(rng, read, np.where(bad, bad_span[moved], good_span[moved]), reads)

        lowered = owner[moved[bad]]
        lowered = lowered[alive[lowered] & (margin[lowered] < 0)]
        if lowered.size == 0:
            continue
        failed = np.unique(lowered)
        first[stepped[failed]] = read
        alive[failed] = False
        living -= failed.size
        if living == 0:
            break

        # drop the traps of failed cells once half the cells are gone
        if 2 * living < present:
            present = living
            keep = alive[owner]
            owner, weight, state, good_span, bad_span, flips = (
                array[keep] for array in (owner, weight, state, good_span, bad_span, flips))
    return first


def fail_counts(first, counts, reads):
    """FBC(N) for each N in counts: the cells whose first failing read is N or earlier."""
    first = np.asarray(first)
    reads = _count(reads, "reads")
    if first.ndim != 1 or not np.issubdtype(first.dtype, np.integer):
        raise ValueError("first failing reads must be a flat array of whole numbers")
    if first.size and (first.min() < 1 or first.max() > reads + 1):
        raise ValueError(f"first failing reads must lie in 1 to {reads + 1}, found {first.min()} to {first.max()}")
    counts = [_count(value, "N") for value in counts]
    beyond = [value for value in counts if value > reads]
    if beyond:
        raise ValueError(f"N = {beyond[0]} is past the {reads} reads simulated")
    ordered = np.sort(first)
    return np.searchsorted(ordered, counts, side="right")


def _next(rng, read, span, reads):
    # floor(E span) + 1 with E exponential exceeds k reads with chance (1 - p)^k when span is
    # -1 / log(1 - p); a trap that cannot flip has an infinite span, and fmin also maps its nan to never
    wait = np.floor(rng.standard_exponential(span.size) * span) + 1.0
    return read + np.fmin(wait, reads).astype(np.int64)


def _count(value, name, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    return int(value)


def _checked(margins, cell, device, amplitude, tau, energy, start_bad):
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 1:
        raise ValueError("margins must be a flat array")
    if not np.all(np.isfinite(margins)):
        raise ValueError("margins must be finite")

    traps = {"cell": cell, "device": device, "amplitude": amplitude, "tau": tau, "energy": energy, "start_bad": start_bad}
    traps = {name: np.asarray(values) for name, values in traps.items()}
    sizes = {name: values.shape for name, values in traps.items()}
    if any(len(shape) != 1 for shape in sizes.values()) or len(set(sizes.values())) != 1:
        raise ValueError(f"the trap arrays must be flat and of one length, not {sizes}")
    for name in ("cell", "device"):
        values = traps[name]
        if values.size and not np.issubdtype(values.dtype, np.integer):
            raise ValueError(f"{name} indices must be whole numbers")
        traps[name] = values.astype(np.int64)
    if traps["cell"].size and (traps["cell"].min() < 0 or traps["cell"].max() >= margins.size):
        raise ValueError(f"cell indices must lie in 0 to {margins.size - 1}")
    if traps["device"].size and traps["device"].min() < 0:
        raise ValueError("device indices must not be negative")
    for name in ("amplitude", "tau", "energy"):
        values = traps[name].astype(float)
        if not np.all(np.isfinite(values)):
            raise ValueError(f"trap {name} must be finite")
        traps[name] = values
    if np.any(traps["amplitude"] < 0):
        raise ValueError("trap amplitudes must not be negative")
    if np.any(traps["tau"] <= 0):
        raise ValueError("trap time constants must be positive")
    if traps["start_bad"].size and traps["start_bad"].dtype != bool:
        raise ValueError("start_bad must be an array of booleans")
    traps["start_bad"] = traps["start_bad"].astype(bool)
    return (margins, *traps.values())
