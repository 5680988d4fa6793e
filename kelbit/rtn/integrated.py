import dataclasses
import math

import numpy as np
from scipy.special import log_ndtr, logsumexp

from . import fast
from .margin import margin_from_log
from .population import occupancy

# half-width of the bracket of M at each N, in sigma
TOLERANCE = 0.005

# a cell's traps drawn from the heavy component, one a cell on average and at most half
SHARE = 0.5

# the tilted mean is capped where the normal tail stops falling faster than the amplitude density
TILT = 0.9

# cells searched in the first round of a refinement; each later round may take more
ROUND = 256


class IntegratedError(ValueError):
    pass


@dataclasses.dataclass
class Weighted:
    """Cells of S2 to S4 kept to the traps that can join a worst set, with each cell's log importance weight.

    amplitude_sum and trap_count per device are the weighted amplitude total and the count over every
    drawn trap, so that the drawn population can still be set against its closed form.
    """
    draw: fast.Draw
    log_weight: np.ndarray
    heavy_mean: np.ndarray
    trap_count: np.ndarray
    amplitude_sum: np.ndarray
    bad: int
    above: int
    bad_above: int

    @property
    def cells(self):
        return self.draw.cells


@dataclasses.dataclass
class Estimate:
    """FBR(N) of the integrated form with the bracket from the lower and upper losses of every cell."""
    disturbs: int
    cells: int
    log_ratio: float
    log_low: float
    log_high: float
    relative_error: float
    searched: int
    at_limit: int
    rounds: int
    lower: np.ndarray = dataclasses.field(default=None, repr=False)
    upper: np.ndarray = dataclasses.field(default=None, repr=False)

    @property
    def margin(self):
        return margin_from_log(self.log_ratio)

    @property
    def bracket(self):
        return margin_from_log(self.log_high), margin_from_log(self.log_low)

    @property
    def margin_error(self):
        """Standard error of M from the spread of the weighted cells."""
        return self.relative_error / slope(self.margin)


def slope(margin):
    """-d ln(1 - Phi(M)) / dM, the hazard of the normal at M."""
    return math.exp(-0.5 * margin * margin - 0.5 * math.log(2 * math.pi) - float(log_ndtr(-margin)))


def heavy_means(population, mean, sigma):
    """Mean weight (mV) of the heavy component a device, from the slope of the normal tail at the margin.

    Where the tail falls more slowly than a trap's loss density, the integrand peaks at mean - sigma^2 / m
    and the heavy mean goes there; elsewhere it is the exponentially tilted mean m / (1 - theta m).
    """
    theta = max(mean, 0.0) / sigma ** 2
    found = []
    for device in population.devices:
        weight = abs(device.coefficient) * population.mean_amplitude(device)
        if weight == 0:
            found.append(0.0)
            continue
        found.append(max(weight / (1.0 - min(theta * weight, TILT)), mean - sigma ** 2 / weight))
    return np.array(found)


def amplitudes(population, mean, sigma, cell, device, exposed, cells, generator):
    """S3's amplitudes of the given traps, those exposed drawn from a defensive mixture, with their log weights.

    Each exposed trap of a cell holding K of them comes from the heavy component with chance min(1/2, 1/K),
    else from the stated exponential. The weight p/q of a mixture is at most 1 / (1 - share), so a cell's
    weight stays bounded whatever its trap count.
    """
    scale = np.array([population.mean_amplitude(one) for one in population.devices])
    magnitude = np.abs([one.coefficient for one in population.devices])
    heavy = heavy_means(population, mean, sigma)
    with np.errstate(divide="ignore", invalid="ignore"):
        stretch = np.where(magnitude * scale > 0, heavy / (magnitude * scale), 1.0)
    stretch = np.maximum(stretch, 1.0)

    exposed_count = np.bincount(cell[exposed], minlength=cells)
    share = np.minimum(SHARE, 1.0 / np.maximum(exposed_count, 1))[cell]
    from_heavy = exposed & (generator.random(len(cell)) < share)
    unit = generator.exponential(1.0, len(cell)) * np.where(from_heavy, stretch[device], 1.0)

    ratio = stretch[device]
    log_trap = np.where(exposed, -np.logaddexp(np.log1p(-share), np.log(share) - np.log(ratio) + unit * (1.0 - 1.0 / ratio)), 0.0)
    return unit * scale[device], log_trap, heavy


def draw(population, mean, sigma, cells, generator, disturbs, confidence):
    """S2 to S4 as in the sampled form, then S3's amplitudes from the proposal, kept to the traps exposed at the largest N.

    A trap is exposed when it starts good, its device moves the margin and it alone is seen with the
    confidence in the largest N, so every candidate of every smaller N is exposed too.
    """
    if cells < 1:
        raise IntegratedError(f"the integrated form needs at least one cell, not {cells}")
    means = np.array([population.mean_count(one) for one in population.devices])
    magnitude = np.abs([one.coefficient for one in population.devices])
    parts = []
    count, amplitude_sum = np.zeros(len(means)), np.zeros(len(means))
    bad = above = bad_above = 0
    heavy = None
    for start in range(0, cells, fast.CHUNK):
        size = min(fast.CHUNK, cells - start)

        # S2
        counts = generator.poisson(means, size=(size, len(means)))
        total = int(counts.sum())
        cell = np.repeat(np.arange(size), counts.sum(axis=1))
        device = np.repeat(np.tile(np.arange(len(means)), size), counts.ravel())

        # S3 times and energies, S4
        tau = np.exp(generator.uniform(math.log(population.tau_low), math.log(population.tau_high), total))
        energy = generator.uniform(-population.energy, population.energy, total)
        start_bad = generator.random(total) < occupancy(energy)

        # S3 amplitudes
        exposed = ~start_bad & (magnitude[device] > 0)
        exposed[exposed] = fast.single(tau[exposed], energy[exposed], population.interval, disturbs) >= confidence
        amplitude, log_trap, heavy = amplitudes(population, mean, sigma, cell, device, exposed, size, generator)

        count += np.bincount(device, minlength=len(means))
        amplitude_sum += np.bincount(device, weights=amplitude * np.exp(log_trap), minlength=len(means))
        bad += int(start_bad.sum())
        above += int((energy > 0).sum())
        bad_above += int((start_bad & (energy > 0)).sum())
        parts.append((cell[exposed] + start, device[exposed], amplitude[exposed], tau[exposed], energy[exposed],
                      np.bincount(cell, weights=log_trap, minlength=size)))

    joined = [np.concatenate([part[index] for part in parts]) for index in range(6)]
    kept = fast.Draw(np.full(cells, np.nan), joined[0], joined[1], joined[2], joined[3], joined[4], np.zeros(len(joined[0]), dtype=bool))
    return Weighted(kept, joined[5], heavy, count, amplitude_sum, bad, above, bad_above)


def bounds(weighted, population, disturbs, confidence):
    """Each cell's worst loss bracketed: its heaviest lone candidate below, the fractional knapsack above."""
    draw = weighted.draw
    lower, upper = np.zeros(draw.cells), np.zeros(draw.cells)
    if disturbs <= 1:
        return lower, upper
    index, weights = fast.candidates(draw, population, disturbs, confidence)
    if not len(index):
        return lower, upper
    owner = draw.cell[index]
    np.maximum.at(lower, owner, weights[index])
    price = fast.cost(draw.tau[index], draw.energy[index], population.interval, disturbs)
    upper = np.maximum(fast.fractional(owner, weights[index], price, fast.budget(disturbs, confidence), draw.cells), lower)
    return lower, upper


def estimate(weighted, population, mean, sigma, disturbs, confidence, tolerance=TOLERANCE, limit=fast.NODE_LIMIT, batch=ROUND, known=None):
    """FBR(N) = mean of w Phi((loss - mean) / sigma) over the weighted cells, in log space.

    Cells are searched exactly in the order of the width of their bracket until the bracket of M is
    within the tolerance, so most cells keep their bounds. A cell that reaches the node limit keeps
    the best set found below and its fractional bound above. The losses do not depend on the mean and
    sigma, so the lower and upper losses of an estimate at the same N can be given as known, and only
    the cells that the new mean and sigma need are searched again.
    """
    if not (math.isfinite(mean) and math.isfinite(sigma) and sigma > 0):
        raise IntegratedError(f"the margin needs a finite mean and a positive sigma, not {mean} and {sigma}")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise IntegratedError(f"the tolerance must be a positive number of sigma, not {tolerance}")
    if not (isinstance(batch, int) and batch >= 1):
        raise IntegratedError(f"the first round must search at least one cell, not {batch}")
    cells = weighted.cells
    if cells < 1 or np.shape(weighted.log_weight) != (cells,) or not np.all(np.isfinite(weighted.log_weight)):
        raise IntegratedError(f"the draw needs one finite log weight a cell, {cells} cells in all")
    log_cells = math.log(cells)
    if disturbs <= 1:
        exact = float(log_ndtr(-mean / sigma))
        return Estimate(disturbs, cells, exact, exact, exact, 0.0, 0, 0, 0)

    if known is None:
        lower, upper = bounds(weighted, population, disturbs, confidence)
    else:
        lower, upper = (np.array(side, dtype=float) for side in known)
        if lower.shape != (cells,) or upper.shape != (cells,):
            raise IntegratedError(f"the known losses need one lower and one upper value a cell, {cells} cells in all")
    low = weighted.log_weight + log_ndtr((lower - mean) / sigma)
    high = weighted.log_weight + log_ndtr((upper - mean) / sigma)
    open_cells = lower < upper
    searched, at_limit, rounds = 0, 0, 0
    while True:
        total_low, total_high = logsumexp(low), logsumexp(high)
        if total_high - log_cells >= 0:
            raise IntegratedError("the weighted fail-bit ratio reaches 1, so equation 11 gives no margin; "
                                  "at a margin this far below zero use the sampled form")
        width = 2.0 * tolerance * slope(margin_from_log(total_high - log_cells))
        if total_high - total_low <= width or not open_cells.any():
            break

        # widest brackets first, as many as would close the bracket if each came out at its upper end
        candidates = np.flatnonzero(open_cells)
        gap = high[candidates] + np.log1p(-np.exp(low[candidates] - high[candidates]))
        order = np.argsort(-gap, kind="stable")
        closed = np.logaddexp.accumulate(gap[order])
        target = total_high - width + math.log(-math.expm1(total_low - total_high + width))
        enough = np.flatnonzero(closed >= target)
        needed = int(enough[0]) + 1 if len(enough) else len(order)
        chosen = np.sort(candidates[order[:min(len(order), max(needed, batch))]])
        batch *= 2

        losses, stopped = fast.worst(weighted.draw, population, disturbs, confidence, chosen, limit)
        stopped = np.isin(chosen, stopped)
        lower[chosen] = np.maximum(lower[chosen], losses)
        upper[chosen] = np.where(stopped, upper[chosen], lower[chosen])
        low[chosen] = weighted.log_weight[chosen] + log_ndtr((lower[chosen] - mean) / sigma)
        high[chosen] = weighted.log_weight[chosen] + log_ndtr((upper[chosen] - mean) / sigma)
        open_cells[chosen] = False
        searched += len(chosen)
        at_limit += int(stopped.sum())
        rounds += 1

    middle = np.logaddexp(low, high) - math.log(2.0)
    spread = np.exp(middle - middle.max())
    relative = float(spread.std() / spread.mean() / math.sqrt(cells)) if cells > 1 else math.inf
    log_ratio = float(np.logaddexp(total_low, total_high) - math.log(2.0) - log_cells)
    return Estimate(disturbs, cells, log_ratio, float(total_low - log_cells), float(total_high - log_cells), relative,
                    searched, at_limit, rounds, lower, upper)
