import bisect
import dataclasses
import math

import numpy as np

from .population import occupancy

# reads summed one by one before the log-spaced quadrature takes over
FIRST = 32
PER_DECADE = 8
CHUNK = 20000
# cells a worst-loss search takes at once, which bounds its memory to some 1 GB at N = 1e13
SEARCH_CHUNK = 4096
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

    # S3, worked in place to spare the memory of a chunk's temporaries
    amplitude = generator.exponential(1.0, total)
    amplitude *= amplitudes[device]
    tau = generator.uniform(math.log(population.tau_low), math.log(population.tau_high), total)
    np.exp(tau, out=tau)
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

    ranked = [(int(item), float(weight[item]), float(price[item])) for item in by_ratio]

    def bound(first, room):
        value = spent = 0.0
        for item, heft, fee in ranked:
            if item < first or fee > room:
                continue
            if spent + fee > room:
                return value + heft * max(room - spent, 0.0) / fee
            spent += fee
            value += heft
        return value

    # each entry carries its set in order of falling tau, the negated taus in that order, and the
    # running sums of its prefixes from the empty one up; the prefixes slower than a new trap were
    # checked when the set was built, so only the rest are
    weights, prices, taus = weight.tolist(), price.tolist(), found.tau.tolist()
    width = len(where.nodes)
    empty = (np.zeros((1, width)), np.zeros((1, width)), np.zeros(1))
    best, chosen, nodes = start, (), 0
    stack = [(0, 0.0, 0.0, (), (), empty)]
    while stack:
        first, value, spent, members, slower, sums = stack.pop()
        if first == count:
            continue
        if value + bound(first, allowance - spent) <= max(best, floor):
            continue
        if nodes >= limit:
            return Found(best, nodes, False, chosen)

        # exclude pushed first, so that the include branch is searched first; a trap over what is left
        # of the cost budget cannot join, so its chance is not worked out
        stack.append((first + 1, value, spent, members, slower, sums))
        nodes += 1
        if spent + prices[first] > allowance:
            continue
        place = bisect.bisect_left(slower, -taus[first])
        rise, step, stay = sums
        fresh = (rise[place:] + found.rise[first], step[place:] + found.step[first], stay[place:] + found.stay[first])
        if probability(*fresh, where).min() >= confidence:
            heavier = value + weights[first]
            grown = members[:place] + (first,) + members[place:]
            if heavier > best:
                best, chosen = heavier, grown
                if target is not None and best > target:
                    return Found(best, nodes, True, chosen)
            joined = tuple(np.concatenate([part[:place + 1], new]) for part, new in zip(sums, fresh))
            faster = slower[:place] + (-taus[first],) + slower[place:]
            stack.append((first + 1, heavier, spent + prices[first], grown, faster, joined))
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
    index, weight = alone(draw, population, disturbs, confidence, cells)
    order = np.lexsort((-weight, draw.cell[index]))
    return index[order], weights


def magnitudes(population):
    """The magnitude of each device's coefficient, the weight of a trap per mV of amplitude."""
    return np.abs(np.array([device.coefficient for device in population.devices]))


def alone(draw, population, disturbs, confidence, cells=None):
    """The candidates of candidates() in the order of the draw, with their weights."""
    good = ~draw.start_bad
    if disturbs > 1 and 0 < confidence < 1:
        # drop first, with two comparisons, the traps whose P01(T) is below half the least that
        # reaches the confidence, as P01(T) is at most T / tau and at most exp(-E)
        least = -math.expm1(math.log1p(-confidence) / (disturbs - 1))
        good &= (draw.tau <= 2.0 * population.interval / least) & (draw.energy <= math.log(2.0 / least))
    if cells is not None:
        wanted = np.zeros(draw.cells, dtype=bool)
        wanted[cells] = True
        good &= wanted[draw.cell]
    index = np.flatnonzero(good)
    weight = magnitudes(population)[draw.device[index]] * draw.amplitude[index]
    keep = weight > 0
    index, weight = index[keep], weight[keep]
    keep = single(draw.tau[index], draw.energy[index], population.interval, disturbs) >= confidence
    return index[keep], weight[keep]


def greedy(draw, population, index, weights, where, confidence, cells):
    """Each cell's set built by adding traps slowest first while the set stays feasible: a lower bound.

    Taken in order of falling tau, every new trap is the fastest of its set, so the only new prefix
    is the whole set and one chance a step is enough.
    """
    count = len(cells)
    if not len(index) or not len(where.nodes):
        return np.zeros(count)
    index = index[np.lexsort((-draw.tau[index], draw.cell[index]))]
    found = terms(draw.tau[index], draw.energy[index], population.interval, where)
    price = cost(draw.tau[index], draw.energy[index], population.interval, where.disturbs)
    return slowest_first(found, weights[index], price, np.searchsorted(cells, draw.cell[index]), count, where, confidence)


def slowest_first(found, weight, price, position, count, where, confidence):
    """The sets of greedy() from rows given with their terms, weights and costs.

    The rows come sorted by position, the place of their cell among count, and then by falling tau.
    """
    value = np.zeros(count)
    if not len(position):
        return value
    allowance = budget(where.disturbs, confidence)
    rank = np.arange(len(position)) - np.searchsorted(position, position)
    width = len(where.nodes)
    rise, step, stay, spent = np.zeros((count, width)), np.zeros((count, width)), np.zeros(count), np.zeros(count)
    for level in range(int(rank.max()) + 1):
        rows = np.flatnonzero(rank == level)
        owner = position[rows]

        # a trap over what is left of the cost budget cannot join, so its chance is not worked out
        affordable = spent[owner] + price[rows] <= allowance
        rows, owner = rows[affordable], owner[affordable]
        grown = (rise[owner] + found.rise[rows], step[owner] + found.step[rows], stay[owner] + found.stay[rows])
        keep = probability(*grown, where) >= confidence
        rows, owner = rows[keep], owner[keep]
        rise[owner], step[owner], stay[owner] = grown[0][keep], grown[1][keep], grown[2][keep]
        value[owner] += weight[rows]
        spent[owner] += price[rows]
    return value


def heaviest(draw, population, index, weights, where, confidence, cells, targets=None):
    """The first descent of search() on many cells at once, each cell's candidates joining its set heaviest first while feasible.

    Returns the loss of each set, a lower bound, and the nodes search() takes to build it. With targets
    a cell stops as soon as its loss passes its target, as search() does.
    """
    count = len(cells)
    value, nodes = np.zeros(count), np.zeros(count, dtype=int)
    if not len(index) or not len(where.nodes):
        return value, nodes
    index = index[np.lexsort((-weights[index], draw.cell[index]))]
    position = np.searchsorted(cells, draw.cell[index])
    sizes = np.bincount(position, minlength=count)
    starts = np.cumsum(sizes) - sizes
    allowance = budget(where.disturbs, confidence)

    # each set in order of falling tau, with the running sums of its prefixes by length kept as rows
    # of a store that grows with the sets, row 0 being the empty prefix
    width, depth = len(where.nodes), int(sizes.max()) + 1
    rise, step, stay, used = np.zeros((count + 1, width)), np.zeros((count + 1, width)), np.zeros(count + 1), 1
    prefix = np.zeros((count, depth), dtype=int)
    slowest = np.full((count, depth), -np.inf)
    members = np.zeros(count, dtype=int)
    spent = np.zeros(count)
    going = np.ones(count, dtype=bool)
    for level in range(depth - 1):
        live = np.flatnonzero(going & (sizes > level))
        if not len(live):
            break
        nodes[live] = level + 1

        # a trap over what is left of the cost budget cannot join, so its chance is not worked out
        rows = index[starts[live] + level]
        price = cost(draw.tau[rows], draw.energy[rows], population.interval, where.disturbs)
        affordable = spent[live] + price <= allowance
        live, rows, price = live[affordable], rows[affordable], price[affordable]
        if not len(live):
            continue
        tau = draw.tau[rows]
        found = terms(tau, draw.energy[rows], population.interval, where)
        place = (slowest[live] > tau[:, None]).sum(axis=1)
        size = members[live]

        # the whole set with the new trap fails most often, so it is tried first
        below = prefix[live, size]
        whole = (rise[below] + found.rise[:-1], step[below] + found.step[:-1], stay[below] + found.stay[:-1])
        keep = probability(*whole, where) >= confidence

        # then the prefixes from the new trap's place up to the whole set, a run of rows a set
        ask = np.flatnonzero(keep & (place < size))
        length = size[ask] - place[ask]
        first = np.cumsum(length) - length
        pick = np.repeat(ask, length)
        slot = place[pick] + np.arange(len(pick)) - np.repeat(first, length)
        cell = live[pick]
        below = prefix[cell, slot]
        fresh = (rise[below] + found.rise[pick], step[below] + found.step[pick], stay[below] + found.stay[pick])
        if len(ask):
            keep[ask] = np.minimum.reduceat(probability(*fresh, where), first) >= confidence

        # join the feasible ones, the prefixes from the new trap's place on taking new rows
        joined = np.flatnonzero(keep)
        owner = live[joined]
        kept = keep[pick]
        cell, slot = cell[kept], slot[kept]
        added = len(slot) + len(joined)
        if used + added > len(stay):
            more = max(added, len(stay))
            rise, step = (np.concatenate([part, np.zeros((more, width))]) for part in (rise, step))
            stay = np.concatenate([stay, np.zeros(more)])
        new = np.arange(used, used + added)
        rise[new] = np.concatenate([fresh[0][kept], whole[0][joined]])
        step[new] = np.concatenate([fresh[1][kept], whole[1][joined]])
        stay[new] = np.concatenate([fresh[2][kept], whole[2][joined]])
        used += added
        prefix[cell, slot + 1] = new[:len(slot)]
        prefix[owner, size[joined] + 1] = new[len(slot):]
        slowest[cell, slot + 1] = slowest[cell, slot]
        slowest[owner, place[joined]] = tau[joined]
        members[owner] += 1
        value[owner] += weights[rows[joined]]
        spent[owner] += price[joined]
        if targets is not None:
            going[owner] = value[owner] <= targets[owner]
    return value, nodes


def reach(draw, population):
    """The loss of each cell with every trap that starts good turned bad, the most that it can lose."""
    good = np.flatnonzero(~draw.start_bad)
    weight = magnitudes(population)[draw.device[good]] * draw.amplitude[good]
    return np.bincount(draw.cell[good], weights=weight, minlength=draw.cells)


def decide(draw, population, disturbs, confidence, limit=NODE_LIMIT, most=None):
    """Which cells fail at or before read N, settling most in bulk and searching the rest."""
    margins = draw.margins
    count = draw.cells
    fails = margins < 0
    most = reach(draw, population) if most is None else most
    open_cells = np.flatnonzero(~fails & (margins < most))
    if not len(open_cells) or disturbs <= 1:
        return Decision(fails, np.zeros(count, dtype=int), count, 0, 0, np.zeros(0, dtype=int))
    index, weight = alone(draw, population, disturbs, confidence, open_cells)
    owner = draw.cell[index]
    per_cell = np.bincount(owner, minlength=count)
    if not len(index):
        return Decision(fails, per_cell, count, 0, 0, np.zeros(0, dtype=int))

    # bulk bounds, the fractional one only where the sum of all candidates is above the margin
    where = grid(disturbs)
    allowance = budget(disturbs, confidence)
    lower = np.zeros(count)
    np.maximum.at(lower, owner, weight)
    fails |= lower > margins
    wanted = (np.bincount(owner, weights=weight, minlength=count) > margins) & ~fails
    chosen = wanted[owner]
    price = cost(draw.tau[index[chosen]], draw.energy[index[chosen]], population.interval, disturbs)
    upper = fractional(owner[chosen], weight[chosen], price, allowance, count)
    open_cells = np.flatnonzero((upper > margins) & ~fails)
    by_bounds = count - len(open_cells)
    if not len(open_cells):
        return Decision(fails, per_cell, by_bounds, 0, 0, np.zeros(0, dtype=int))

    # the first descent of the search in bulk; a cell whose set passes its margin within the node
    # limit is one that search() fails at the same node
    weights = np.zeros(len(draw.tau))
    weights[index] = weight
    is_open = np.zeros(count, dtype=bool)
    is_open[open_cells] = True
    rows = index[is_open[owner]]
    value, nodes = heaviest(draw, population, rows, weights, where, confidence, open_cells, margins[open_cells])
    settled = (value > margins[open_cells]) & (nodes <= limit)
    fails[open_cells[settled]] = True
    undecided = open_cells[~settled]
    if not len(undecided):
        return Decision(fails, per_cell, by_bounds, len(open_cells), 0, np.zeros(0, dtype=int))

    # greedy lower bound on the cells left, with the terms the search uses
    is_open[open_cells[settled]] = False
    rows = rows[is_open[draw.cell[rows]]]
    rows = rows[np.lexsort((-weights[rows], draw.cell[rows]))]
    position = np.searchsorted(undecided, draw.cell[rows])
    found = terms(draw.tau[rows], draw.energy[rows], population.interval, where)
    price = cost(draw.tau[rows], draw.energy[rows], population.interval, disturbs)
    row_weight = weights[rows]
    order = np.lexsort((-draw.tau[rows], position))
    better = slowest_first(found.rows(order), row_weight[order], price[order], position[order], len(undecided), where, confidence)
    failing = better > margins[undecided]
    fails[undecided[failing]] = True
    start = np.maximum(better, lower[undecided])
    searched = np.flatnonzero(~failing)

    # branch and bound on the undecided
    at_limit = []
    bounds = np.searchsorted(position, np.arange(len(undecided) + 1))
    for number in searched:
        cell = undecided[number]
        span = slice(bounds[number], bounds[number + 1])
        part = Terms(found.rise[span], found.step[span], found.stay[span], found.tau[span])
        result = search(row_weight[span], price[span], part, where, confidence, limit,
                        target=float(margins[cell]), start=float(start[number]))
        if result.loss > margins[cell]:
            fails[cell] = True
        if not result.complete:
            at_limit.append(cell)
    return Decision(fails, per_cell, by_bounds, len(open_cells) - len(searched), len(searched), np.array(at_limit, dtype=int))


def worst(draw, population, disturbs, confidence, cells, limit=NODE_LIMIT):
    """The worst loss of S5 for each of the given cells, with the cells whose search reached the limit.

    The cells go SEARCH_CHUNK at a time, since the terms of equation 7 take a row of the read grid
    for every candidate.
    """
    cells = np.unique(np.asarray(cells, dtype=int))
    losses, at_limit = np.zeros(len(cells)), []
    for start in range(0, len(cells), SEARCH_CHUNK):
        part = slice(start, start + SEARCH_CHUNK)
        losses[part], stopped = worst_of(draw, population, disturbs, confidence, cells[part], limit)
        at_limit.append(stopped)
    return losses, np.concatenate(at_limit) if at_limit else np.zeros(0, dtype=int)


def worst_of(draw, population, disturbs, confidence, cells, limit):
    losses = np.zeros(len(cells))
    index, weights = candidates(draw, population, disturbs, confidence, cells)
    if not len(index):
        return losses, np.zeros(0, dtype=int)
    where = grid(disturbs)
    start = greedy(draw, population, index, weights, where, confidence, cells)
    found = terms(draw.tau[index], draw.energy[index], population.interval, where)
    price = cost(draw.tau[index], draw.energy[index], population.interval, disturbs)
    bounds = np.searchsorted(draw.cell[index], np.concatenate([cells, [draw.cells]]))
    picked = weights[index]
    at_limit = []
    for number, cell in enumerate(cells):
        span = slice(bounds[number], bounds[number + 1])
        if span.start == span.stop:
            continue
        part = found.rows(np.r_[np.arange(span.start, span.stop), -1])
        result = search(picked[span], price[span], part, where, confidence, limit, start=float(start[number]))
        losses[number] = result.loss
        if not result.complete:
            at_limit.append(cell)
    return losses, np.array(at_limit, dtype=int)
