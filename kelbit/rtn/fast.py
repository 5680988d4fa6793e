import dataclasses
import math

import numpy as np

from .population import occupancy

# reads summed one by one before the log-spaced quadrature takes over
FIRST = 32
PER_DECADE = 8
CHUNK = 20000
NODE_LIMIT = 20000


class RtnError(ValueError):
    pass


@dataclasses.dataclass
class Draw:
    """Cells of S1 to S4: a margin a cell and flat arrays a trap."""
    margins: np.ndarray
    cell: np.ndarray
    device: np.ndarray
    amplitude: np.ndarray
    tau: np.ndarray
    energy: np.ndarray
    start_bad: np.ndarray

    @property
    def cells(self):
        return len(self.margins)

    def weights(self, population):
        magnitude = np.abs(np.array([device.coefficient for device in population.devices]))
        return magnitude[self.device] * self.amplitude


@dataclasses.dataclass(frozen=True)
class Grid:
    """Nodes and weights that sum a smooth function of the read index k over k = 1 .. N - 1."""
    disturbs: int
    nodes: np.ndarray
    weights: np.ndarray


@dataclasses.dataclass
class Terms:
    """Per-trap logarithms of equation 7 at the nodes of a grid, with an all-zero row last for padding."""
    rise: np.ndarray
    step: np.ndarray
    stay: np.ndarray
    tau: np.ndarray

    def rows(self, index):
        return Terms(self.rise[index], self.step[index], self.stay[index], self.tau[index])


@dataclasses.dataclass
class Found:
    loss: float
    nodes: int
    complete: bool
    chosen: tuple = ()


def draw(population, mean, sigma, cells, generator):
    means = np.array([population.mean_count(device) for device in population.devices])
    amplitudes = np.array([population.mean_amplitude(device) for device in population.devices])

    # S1
    margins = generator.normal(mean, sigma, cells)

    # S2
    counts = generator.poisson(means, size=(cells, len(means)))
    total = int(counts.sum())
    cell = np.repeat(np.arange(cells), counts.sum(axis=1))
    device = np.repeat(np.tile(np.arange(len(means)), cells), counts.ravel())

    # S3
    amplitude = generator.exponential(1.0, total) * amplitudes[device]
    tau = np.exp(generator.uniform(math.log(population.tau_low), math.log(population.tau_high), total))
    energy = generator.uniform(-population.energy, population.energy, total)

    # S4
    start_bad = generator.random(total) < occupancy(energy)
    return Draw(margins, cell, device, amplitude, tau, energy, start_bad)


def grid(disturbs, first=FIRST, per_decade=PER_DECADE):
    """Reads after the first one, k = 1 .. N - 1: each of the first ones, then Simpson's rule in ln k."""
    if not disturbs >= 1:
        raise RtnError(f"a read count must be at least 1, not {disturbs}")
    last = int(disturbs) - 1
    exact = np.arange(1, min(last, first) + 1, dtype=float)
    nodes, weights = [exact], [np.ones_like(exact)]
    if last > first:
        low, high = math.log(first + 0.5), math.log(last + 0.5)
        intervals = max(2, 2 * math.ceil(per_decade * (high - low) / math.log(10) / 2))
        u = np.linspace(low, high, intervals + 1)
        simpson = np.ones(intervals + 1)
        simpson[1:-1:2], simpson[2:-1:2] = 4.0, 2.0
        simpson *= (high - low) / intervals / 3.0
        nodes.append(np.exp(u))
        weights.append(simpson * np.exp(u))
    return Grid(int(disturbs), np.concatenate(nodes), np.concatenate(weights))


def log_rise(k, rate):
    """ln(1 - exp(-k rate)), -inf at k = 0."""
    with np.errstate(divide="ignore"):
        return np.log(-np.expm1(-k * rate))


def terms(tau, energy, interval, where):
    """ln P01(kT), ln P01((k-1)T) - ln P01(kT) and ln P11(T) of equation 7, a row a trap."""
    bad = occupancy(energy)[:, None]
    rate = (interval / np.asarray(tau, dtype=float))[:, None]
    k = where.nodes[None, :]
    now = log_rise(k, rate)
    rise = np.log(bad) + now
    step = log_rise(k - 1.0, rate) - now
    stay = np.log(bad[:, 0] - (bad[:, 0] - 1.0) * np.exp(-rate[:, 0]))
    width = len(where.nodes)
    return Terms(np.vstack([rise, np.zeros((1, width))]), np.vstack([step, np.zeros((1, width))]),
                 np.append(stay, 0.0), np.append(np.asarray(tau, dtype=float), -np.inf))


def probability(rise, step, stay, where):
    """The chance that every trap of a set is bad at one read or more of 2 .. N, all good at read 1.

    rise and step are the sums of the set's terms at the grid nodes, stay the sum of its ln P11(T).
    """
    if not len(where.nodes):
        return np.zeros(np.shape(stay))
    with np.errstate(over="ignore", invalid="ignore"):
        now = np.exp(rise)
        entering = now * -np.expm1(np.asarray(stay)[..., None] + step)
        hazard = np.clip(entering / (1.0 - now * np.exp(step)), 0.0, 1.0 - 1e-16)
        staying = np.log1p(-hazard) @ where.weights
    return -np.expm1(staying)


def chance(found, members, where):
    """The chance of a set, members given as rows of found (the padding row for none), sets along the last axis but one.

    The hazard behind probability() counts every run of reads in the joint bad state as a fresh
    chance, which overrates a set that mixes slow and fast traps: while a slow trap stays bad a
    fast one toggles in and out many times. Every set slower than a given trap is a subset, and a
    subset is at least as likely as the whole, so the least chance over the prefixes in order of
    falling tau is taken.
    """
    members = np.asarray(members)
    order = np.argsort(-found.tau[members], axis=-1, kind="stable")
    members = np.take_along_axis(members, order, axis=-1)
    rise = np.cumsum(found.rise[members], axis=-2)
    step = np.cumsum(found.step[members], axis=-2)
    stay = np.cumsum(found.stay[members], axis=-1)
    return probability(rise, step, stay, where).min(axis=-1)


def single(tau, energy, interval, disturbs):
    """Equation 7 for one trap alone: 1 - (1 - P01(T))^(N - 1)."""
    p = occupancy(energy) * -np.expm1(-interval / np.asarray(tau, dtype=float))
    return -np.expm1((disturbs - 1) * np.log1p(-p))


def cost(tau, energy, interval, disturbs):
    """-ln P01((N - 1) T): a set is feasible only if its costs sum to at most ln((N - 1) / confidence).

    Every P01(kT) of a trap is at most P01((N - 1) T), so the chance of a set is at most
    (N - 1) times the product of those.
    """
    rate = interval / np.asarray(tau, dtype=float)
    return np.logaddexp(0.0, energy) - log_rise(max(disturbs - 1, 0), rate)


def budget(disturbs, confidence):
    return math.log((disturbs - 1) / confidence) if disturbs > 1 else -math.inf


def fractional(cells, weight, price, limit, count):
    """Greatest value of a fractional knapsack a cell, items grouped by cell in any order."""
    if not len(price):
        return np.zeros(count)
    ratio = np.where(price > 0, weight / np.maximum(price, 1e-300), np.inf)
    order = np.lexsort((-ratio, cells))
    cells, weight, price = cells[order], weight[order], price[order]
    start = np.searchsorted(cells, np.arange(count))
    spent = np.cumsum(price)
    before = spent - price
    offset = np.where(start < len(price), before[np.minimum(start, len(price) - 1)], 0.0)[cells]
    spent, before = spent - offset, before - offset
    room = limit - before
    taken = np.clip(np.where(price > 0, room / np.maximum(price, 1e-300), np.where(room >= 0, 1.0, 0.0)), 0.0, 1.0)
    return np.bincount(cells, weights=weight * taken, minlength=count)


def search(weight, price, found, where, confidence, limit=NODE_LIMIT, target=None, start=0.0):
    """Branch and bound for the heaviest set whose joint bad state is seen with at least the confidence.

    The items, rows of found, must come sorted by weight, heaviest first. With a target the search
    stops as soon as a set heavier than the target is found, and skips any branch that cannot beat
    it. A set that fails the confidence is not grown further, as the chance of a set never rises
    when a trap joins it.
    """
    count = len(weight)
    if count == 0:
        return Found(0.0, 0, True)
    allowance = budget(where.disturbs, confidence)
    by_ratio = np.argsort(-np.where(price > 0, weight / np.maximum(price, 1e-300), np.inf), kind="stable")
    floor = -math.inf if target is None else target

    ranked_weight, ranked_price = weight[by_ratio], price[by_ratio]

    def bound(first, room):
        keep = (by_ratio >= first) & (ranked_price <= room)
        prices = ranked_price[keep]
        if not len(prices):
            return 0.0
        weights = ranked_weight[keep]
        spent = np.cumsum(prices)
        part = int(np.searchsorted(spent, room, side="right"))
        value = float(weights[:part].sum())
        if part < len(prices):
            left = room - (spent[part - 1] if part else 0.0)
            value += float(weights[part]) * max(left, 0.0) / float(prices[part])
        return value

    # each entry carries its set in order of falling tau with the running sums of its prefixes;
    # the prefixes slower than a new trap were checked when the set was built, so only the rest are
    width = len(where.nodes)
    empty = (np.zeros((0, width)), np.zeros((0, width)), np.zeros(0))
    best, chosen, nodes = start, (), 0
    stack = [(0, 0.0, 0.0, (), empty)]
    while stack:
        first, value, spent, members, sums = stack.pop()
        if first == count:
            continue
        if value + bound(first, allowance - spent) <= max(best, floor):
            continue
        if nodes >= limit:
            return Found(best, nodes, False, chosen)

        # exclude pushed first, so that the include branch is searched first
        stack.append((first + 1, value, spent, members, sums))
        nodes += 1
        place = sum(found.tau[member] > found.tau[first] for member in members)
        rise, step, stay = sums
        below = (rise[place - 1], step[place - 1], stay[place - 1]) if place else (np.zeros(width), np.zeros(width), 0.0)
        fresh = (np.vstack([below[0], rise[place:]]) + found.rise[first], np.vstack([below[1], step[place:]]) + found.step[first],
                 np.append(below[2], stay[place:]) + found.stay[first])
        if probability(*fresh, where).min() >= confidence:
            heavier = value + float(weight[first])
            grown = members[:place] + (first,) + members[place:]
            if heavier > best:
                best, chosen = heavier, grown
                if target is not None and best > target:
                    return Found(best, nodes, True, chosen)
            joined = tuple(np.concatenate([part[:place], new]) for part, new in zip(sums, fresh))
            stack.append((first + 1, heavier, spent + float(price[first]), grown, joined))
    return Found(best, nodes, True, chosen)


@dataclasses.dataclass
class Decision:
    """S5 and S6 at one read count over the cells of a draw."""
    fails: np.ndarray
    candidates: np.ndarray
    by_bounds: int
    by_greedy: int
    searched: int
    at_limit: np.ndarray


def candidates(draw, population, disturbs, confidence, cells=None):
    """Traps good at the first read that alone are seen bad with at least the confidence, heaviest first a cell.

    With cells given, only traps of those cells are looked at.
    """
    weights = draw.weights(population)
    if disturbs <= 1:
        return np.zeros(0, dtype=int), weights
    index = np.flatnonzero(~draw.start_bad & (weights > 0))
    if cells is not None:
        index = index[np.isin(draw.cell[index], cells)]
    chance = single(draw.tau[index], draw.energy[index], population.interval, disturbs)
    index = index[chance >= confidence]
    order = np.lexsort((-weights[index], draw.cell[index]))
    return index[order], weights


def greedy(draw, population, index, weights, where, confidence, cells):
    """Each cell's set built by adding traps slowest first while the set stays feasible: a lower bound.

    Taken in order of falling tau, every new trap is the fastest of its set, so the only new prefix
    is the whole set and one chance a step is enough.
    """
    count = len(cells)
    value = np.zeros(count)
    if not len(index) or not len(where.nodes):
        return value
    index = index[np.lexsort((-draw.tau[index], draw.cell[index]))]
    position = np.searchsorted(cells, draw.cell[index])
    found = terms(draw.tau[index], draw.energy[index], population.interval, where)
    rank = np.arange(len(index)) - np.searchsorted(position, position)
    width = len(where.nodes)
    rise, step, stay = np.zeros((count, width)), np.zeros((count, width)), np.zeros(count)
    for level in range(int(rank.max()) + 1):
        rows = np.flatnonzero(rank == level)
        owner = position[rows]
        grown = (rise[owner] + found.rise[rows], step[owner] + found.step[rows], stay[owner] + found.stay[rows])
        keep = probability(*grown, where) >= confidence
        rows, owner = rows[keep], owner[keep]
        rise[owner], step[owner], stay[owner] = grown[0][keep], grown[1][keep], grown[2][keep]
        value[owner] += weights[index[rows]]
    return value


def reach(draw, population):
    """The loss of each cell with every trap that starts good turned bad, the most that it can lose."""
    weights = draw.weights(population)
    good = ~draw.start_bad
    return np.bincount(draw.cell[good], weights=weights[good], minlength=draw.cells)


def decide(draw, population, disturbs, confidence, limit=NODE_LIMIT, most=None):
    """Which cells fail at or before read N, settling most in bulk and searching the rest."""
    margins = draw.margins
    count = draw.cells
    fails = margins < 0
    most = reach(draw, population) if most is None else most
    open_cells = np.flatnonzero(~fails & (margins < most))
    if not len(open_cells):
        return Decision(fails, np.zeros(count, dtype=int), count, 0, 0, np.zeros(0, dtype=int))
    index, weights = candidates(draw, population, disturbs, confidence, open_cells)
    per_cell = np.bincount(draw.cell[index], minlength=count)
    if not len(index):
        return Decision(fails, per_cell, count, 0, 0, np.zeros(0, dtype=int))

    # bulk bounds
    where = grid(disturbs)
    allowance = budget(disturbs, confidence)
    owner = draw.cell[index]
    upper = fractional(owner, weights[index], cost(draw.tau[index], draw.energy[index], population.interval, disturbs), allowance, count)
    lower = np.zeros(count)
    np.maximum.at(lower, owner, weights[index])
    fails |= lower > margins
    open_cells = np.flatnonzero((upper > margins) & ~fails)
    by_bounds = count - len(open_cells)

    # greedy lower bound on the cells left
    chosen = np.isin(owner, open_cells)
    rows = index[chosen]
    if len(open_cells):
        better = greedy(draw, population, rows, weights, where, confidence, open_cells)
        failing = better > margins[open_cells]
        fails[open_cells[failing]] = True
        start = np.maximum(better, lower[open_cells])
        left, start = open_cells[~failing], start[~failing]
    else:
        left, start = open_cells, np.zeros(0)
    by_greedy = len(open_cells) - len(left)

    # branch and bound on the undecided
    at_limit = []
    if len(left):
        rows = index[np.isin(owner, left)]
        found = terms(draw.tau[rows], draw.energy[rows], population.interval, where)
        bounds = np.searchsorted(draw.cell[rows], np.concatenate([left, [count]]))
        price = cost(draw.tau[rows], draw.energy[rows], population.interval, disturbs)
        for number, cell in enumerate(left):
            span = slice(bounds[number], bounds[number + 1])
            part = found.rows(np.r_[np.arange(span.start, span.stop), -1])
            result = search(weights[rows][span], price[span], part, where, confidence, limit,
                            target=float(margins[cell]), start=float(start[number]))
            if result.loss > margins[cell]:
                fails[cell] = True
            if not result.complete:
                at_limit.append(cell)
    return Decision(fails, per_cell, by_bounds, by_greedy, len(left), np.array(at_limit, dtype=int))


def worst(draw, population, disturbs, confidence, cells, limit=NODE_LIMIT):
    """The worst loss of S5 for each of the given cells, with the cells whose search reached the limit."""
    cells = np.unique(np.asarray(cells, dtype=int))
    losses = np.zeros(len(cells))
    index, weights = candidates(draw, population, disturbs, confidence, cells)
    if not len(index):
        return losses, np.zeros(0, dtype=int)
    where = grid(disturbs)
    start = greedy(draw, population, index, weights, where, confidence, cells)
    found = terms(draw.tau[index], draw.energy[index], population.interval, where)
    price = cost(draw.tau[index], draw.energy[index], population.interval, disturbs)
    bounds = np.searchsorted(draw.cell[index], np.concatenate([cells, [draw.cells]]))
    at_limit = []
    for number, cell in enumerate(cells):
        span = slice(bounds[number], bounds[number + 1])
        if span.start == span.stop:
            continue
        part = found.rows(np.r_[np.arange(span.start, span.stop), -1])
        result = search(weights[index][span], price[span], part, where, confidence, limit, start=float(start[number]))
        losses[number] = result.loss
        if not result.complete:
            at_limit.append(cell)
    return losses, np.array(at_limit, dtype=int)
