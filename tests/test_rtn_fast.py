import itertools
import math

import numpy as np
import pytest

from kelbit.rtn import check, fast
from kelbit.rtn.population import KINDS, NAMES, Device, Population, PopulationError, occupancy

INTERVAL = 1e-6
COEFFICIENTS = {"pg1": 0.39, "pu1": -0.05, "pd1": -0.39, "pu2": 0.18, "pd2": -0.44, "pg2": 0.05}


def population(longest=1e4, traps=None, amplitude=0.04):
    devices = tuple(Device(name, KINDS[name], 0.3, 0.13, COEFFICIENTS[name]) for name in NAMES)
    return Population(devices, traps or {"n": 0.52, "p": 1.90}, amplitude, 1e-9, INTERVAL, longest).check()


def cell(margins, traps):
    """A draw written out: traps as (cell, device, amplitude in mV, tau in s, energy in kT, start bad)."""
    columns = list(zip(*traps)) if traps else [[]] * 6
    cells, device, amplitude, tau, energy, bad = (np.array(column) for column in columns)
    return fast.Draw(np.array(margins, dtype=float), cells.astype(int), device.astype(int), amplitude.astype(float),
                     tau.astype(float), energy.astype(float), bad.astype(bool))


def by_hand(tau, energy, disturbs):
    p = 1.0 / (1.0 + math.exp(energy)) * (1.0 - math.exp(-INTERVAL / tau))
    return 1.0 - (1.0 - p) ** (disturbs - 1)


def set_chance(tau, energy, disturbs):
    where = fast.grid(disturbs)
    found = fast.terms(np.array(tau), np.array(energy), INTERVAL, where)
    return float(fast.chance(found, np.arange(len(tau)), where))


def product_chain(tau, energy, disturbs):
    return check.product_chain(tau, energy, INTERVAL, disturbs)


# equation 7 for one trap

@pytest.mark.parametrize("disturbs", [2, 16, 33, 1000, 10 ** 6, 10 ** 13])
@pytest.mark.parametrize("tau, energy", [(3e-7, 1.5), (2e-4, -0.7), (5.0, 3.0)])
def test_one_trap_follows_equation_7(disturbs, tau, energy):
    assert set_chance([tau], [energy], disturbs) == pytest.approx(by_hand(tau, energy, disturbs), rel=2e-4, abs=1e-12)
    assert float(fast.single(np.array([tau]), np.array([energy]), INTERVAL, disturbs)[0]) == pytest.approx(by_hand(tau, energy, disturbs), rel=1e-6)


def test_one_read_gives_no_chance():
    assert set_chance([1e-6], [0.0], 1) == 0.0
    assert len(fast.grid(1).nodes) == 0


def test_read_count_below_one_is_refused():
    with pytest.raises(fast.RtnError):
        fast.grid(0)


def test_quadrature_matches_the_plain_sum():
    rng = np.random.default_rng(3)
    exact = fast.Grid(1000, np.arange(1, 1000, dtype=float), np.ones(999))
    where = fast.grid(1000)
    for _ in range(50):
        size = rng.integers(1, 5)
        tau, energy = 10 ** rng.uniform(-9, -1, size), rng.uniform(-3, 10, size)
        found = [fast.terms(tau, energy, INTERVAL, grid) for grid in (where, exact)]
        plain, summed = (fast.probability(one.rise[:-1].sum(0), one.step[:-1].sum(0), one.stay[:-1].sum(), grid)
                         for one, grid in zip(found, (where, exact)))
        if summed > 1e-6:
            assert plain == pytest.approx(summed, rel=0.01)


# sets against the joint chain of all their traps

SETS = [
    ([2e-8, 1.9e-5], [-1.01, -3.21], 16),
    ([3.1e-4, 8.3e-7], [-3.36, 2.36], 200),
    ([7.4e-3, 1.4e-7], [0.06, -3.54], 3000),
    ([1.3e-8, 1.7e-3, 3.2e-7], [0.36, -1.92, -3.43], 3000),
    ([2e-5, 3e-5], [2.0, 2.5], 200),
]


@pytest.mark.parametrize("tau, energy, disturbs", SETS)
def test_sets_against_the_joint_chain(tau, energy, disturbs):
    assert set_chance(tau, energy, disturbs) == pytest.approx(product_chain(tau, energy, disturbs), abs=0.05)


def test_adding_a_trap_never_raises_the_chance_in_these_sets():
    for tau, energy, disturbs in SETS:
        whole = set_chance(tau, energy, disturbs)
        for drop in range(len(tau)):
            kept = [index for index in range(len(tau)) if index != drop]
            assert set_chance([tau[index] for index in kept], [energy[index] for index in kept], disturbs) >= whole - 1e-12


# the search

def search_cell(weights, taus, energies, disturbs, confidence=0.5, limit=fast.NODE_LIMIT, target=None):
    order = np.argsort(-np.array(weights), kind="stable")
    weights, taus, energies = (np.array(values, dtype=float)[order] for values in (weights, taus, energies))
    where = fast.grid(disturbs)
    found = fast.terms(taus, energies, INTERVAL, where)
    price = fast.cost(taus, energies, INTERVAL, disturbs)
    return fast.search(weights, price, found, where, confidence, limit, target), (weights, taus, energies, where, found)


def exhaustive(weights, taus, energies, disturbs, confidence=0.5):
    where = fast.grid(disturbs)
    found = fast.terms(np.array(taus, dtype=float), np.array(energies, dtype=float), INTERVAL, where)
    best = 0.0
    for size in range(1, len(weights) + 1):
        for members in itertools.combinations(range(len(weights)), size):
            if fast.chance(found, np.array(members), where) >= confidence:
                best = max(best, sum(weights[index] for index in members))
    return best


def test_search_finds_the_exhaustive_best():
    rng = np.random.default_rng(11)
    misses = 0
    for _ in range(40):
        size = rng.integers(2, 8)
        weights = list(rng.exponential(1.0, size))
        taus, energies = list(10 ** rng.uniform(-9, 0, size)), list(rng.uniform(-4, 6, size))
        found, _ = search_cell(weights, taus, energies, 10 ** 4)
        assert found.complete
        misses += not found.loss == pytest.approx(exhaustive(weights, taus, energies, 10 ** 4))
    assert misses == 0


def test_search_takes_the_heavier_of_two_exclusive_traps_in_either_order():
    # each trap alone is seen, the two together are not
    taus, energies = [1e-7, 1e-7], [2.0, 2.2]
    assert set_chance(taus, energies, 16) < 0.5 < min(set_chance([tau], [energy], 16) for tau, energy in zip(taus, energies))
    for weights in ([1.0, 2.0], [2.0, 1.0]):
        found, _ = search_cell(weights, taus, energies, 16)
        assert found.loss == pytest.approx(2.0)


def test_node_limit_just_reached_and_just_not():
    rng = np.random.default_rng(5)
    weights, taus, energies = list(rng.exponential(1.0, 9)), list(10 ** rng.uniform(-8, -3, 9)), list(rng.uniform(-3, 3, 9))
    full, _ = search_cell(weights, taus, energies, 10 ** 4)
    assert full.complete and full.nodes > 2
    enough, _ = search_cell(weights, taus, energies, 10 ** 4, limit=full.nodes)
    assert enough.complete and enough.loss == pytest.approx(full.loss)
    short, _ = search_cell(weights, taus, energies, 10 ** 4, limit=full.nodes - 1)
    assert not short.complete and short.loss <= full.loss


def test_search_with_a_target_stops_once_beaten():
    weights, taus, energies = [3.0, 2.0, 1.0], [1e-7, 1e-7, 1e-7], [-3.0, -3.0, -3.0]
    found, _ = search_cell(weights, taus, energies, 100, target=2.5)
    assert found.loss > 2.5 and found.complete


# the bulk sets against the search

def random_cells(rng, count, disturbs):
    """A draw of count cells with 1 to 7 good traps each on pd1, heaviest first a cell, as (draw, index, weights)."""
    traps = []
    for number in range(count):
        for _ in range(rng.integers(1, 8)):
            traps.append((number, 2, rng.exponential(1.0), 10 ** rng.uniform(-9, 0), rng.uniform(-4, 6), False))
    draw = cell(np.zeros(count), traps)
    index, weights = fast.candidates(draw, population(), disturbs, 0.5)
    return draw, index, weights


def in_order(weights, taus, energies, disturbs, order):
    """The loss of the set built by adding traps in the given order while its chance stays at 0.5."""
    where = fast.grid(disturbs)
    found = fast.terms(np.array(taus, dtype=float), np.array(energies, dtype=float), INTERVAL, where)
    members = []
    for index in order:
        if fast.chance(found, np.array(members + [index]), where) >= 0.5:
            members.append(index)
    return sum(weights[index] for index in members)


def one_cell(draw, index, weights, number):
    mine = index[draw.cell[index] == number]
    return list(weights[mine]), list(draw.tau[mine]), list(draw.energy[mine])


@pytest.mark.parametrize("disturbs", [16, 10 ** 4, 10 ** 13])
def test_heaviest_first_sets_against_one_by_one_and_the_exhaustive_best(disturbs):
    rng = np.random.default_rng(13)
    draw, index, weights = random_cells(rng, 30, disturbs)
    cells = np.arange(draw.cells)
    value, nodes = fast.heaviest(draw, population(), index, weights, fast.grid(disturbs), 0.5, cells)
    for number in cells:
        heft, taus, energies = one_cell(draw, index, weights, number)
        assert nodes[number] == len(heft)
        assert value[number] == pytest.approx(in_order(heft, taus, energies, disturbs, range(len(heft))))
        assert value[number] <= exhaustive(heft, taus, energies, disturbs) + 1e-12


@pytest.mark.parametrize("disturbs", [16, 10 ** 4, 10 ** 13])
def test_heaviest_first_with_targets_stops_where_the_search_does(disturbs):
    rng = np.random.default_rng(17)
    draw, index, weights = random_cells(rng, 40, disturbs)
    cells = np.arange(draw.cells)
    best = np.array([exhaustive(*one_cell(draw, index, weights, number), disturbs) for number in cells])
    targets = best * rng.uniform(0.3, 1.1, len(cells))
    value, nodes = fast.heaviest(draw, population(), index, weights, fast.grid(disturbs), 0.5, cells, targets)
    passed = 0
    for number in cells:
        heft, taus, energies = one_cell(draw, index, weights, number)
        if not heft:
            continue
        found, _ = search_cell(heft, taus, energies, disturbs, target=float(targets[number]))
        if value[number] > targets[number]:
            passed += 1
            assert found.loss > targets[number] and found.nodes == nodes[number]
    assert passed > 5


def test_heaviest_first_takes_the_heavier_of_two_exclusive_traps_in_either_order():
    for weights in ([1.0, 2.0], [2.0, 1.0]):
        draw = cell([0.0], [(0, 2, weight / 0.39, 1e-7, energy, False) for weight, energy in zip(weights, [2.0, 2.2])])
        index, full = fast.candidates(draw, population(), 16, 0.5)
        value, nodes = fast.heaviest(draw, population(), index, full, fast.grid(16), 0.5, np.array([0]))
        assert value[0] == pytest.approx(2.0) and nodes[0] == 2


@pytest.mark.parametrize("disturbs", [16, 10 ** 4, 10 ** 13])
def test_slowest_first_sets_against_one_by_one_and_the_exhaustive_best(disturbs):
    rng = np.random.default_rng(19)
    draw, index, weights = random_cells(rng, 30, disturbs)
    cells = np.arange(draw.cells)
    value = fast.greedy(draw, population(), index, weights, fast.grid(disturbs), 0.5, cells)
    for number in cells:
        heft, taus, energies = one_cell(draw, index, weights, number)
        slowest = np.argsort(-np.array(taus), kind="stable")
        assert value[number] == pytest.approx(in_order(heft, taus, energies, disturbs, slowest))
        assert value[number] <= exhaustive(heft, taus, energies, disturbs) + 1e-12


def test_slowest_first_takes_the_slower_of_two_exclusive_traps_in_either_order():
    # each trap alone is seen, the two together are not
    taus, energies = [1e-7, 3e-7], [2.0, 2.2]
    assert set_chance(taus, energies, 16) < 0.5 < min(set_chance([tau], [energy], 16) for tau, energy in zip(taus, energies))
    for traps in ([(2.0, 1e-7, 2.0), (1.0, 3e-7, 2.2)], [(1.0, 3e-7, 2.2), (2.0, 1e-7, 2.0)]):
        draw = cell([0.0], [(0, 2, weight / 0.39, tau, energy, False) for weight, tau, energy in traps])
        index, weights = fast.candidates(draw, population(), 16, 0.5)
        assert fast.greedy(draw, population(), index, weights, fast.grid(16), 0.5, np.array([0]))[0] == pytest.approx(1.0)
        value, _ = fast.heaviest(draw, population(), index, weights, fast.grid(16), 0.5, np.array([0]))
        assert value[0] == pytest.approx(2.0)


@pytest.mark.parametrize("disturbs", [2, 16, 10 ** 4, 10 ** 13])
@pytest.mark.parametrize("confidence", [0.05, 0.5, 0.95])
def test_candidates_are_the_traps_seen_alone(disturbs, confidence):
    pop = population()
    draw = fast.draw(pop, 5.0, 3.0, 300, np.random.default_rng(23))
    weights = draw.weights(pop)
    chance = fast.single(draw.tau, draw.energy, pop.interval, disturbs)
    cells = np.arange(0, draw.cells, 3)
    expected = np.flatnonzero(~draw.start_bad & (weights > 0) & (chance >= confidence) & np.isin(draw.cell, cells))
    index, weight = fast.alone(draw, pop, disturbs, confidence, cells)
    assert list(index) == list(expected) and list(weight) == list(weights[expected])
    assert sorted(fast.candidates(draw, pop, disturbs, confidence, cells)[0]) == list(expected)


def test_draw_keeps_its_stream():
    pop = population()
    draw = fast.draw(pop, 10.0, 5.0, 500, np.random.default_rng(29))
    generator = np.random.default_rng(29)
    means = np.array([pop.mean_count(device) for device in pop.devices])
    amplitudes = np.array([pop.mean_amplitude(device) for device in pop.devices])
    margins = generator.normal(10.0, 5.0, 500)
    counts = generator.poisson(means, size=(500, len(means)))
    device = np.repeat(np.tile(np.arange(len(means)), 500), counts.ravel())
    amplitude = generator.exponential(1.0, len(device)) * amplitudes[device]
    tau = np.exp(generator.uniform(math.log(pop.tau_low), math.log(pop.tau_high), len(device)))
    energy = generator.uniform(-pop.energy, pop.energy, len(device))
    start_bad = generator.random(len(device)) < occupancy(energy)
    for mine, theirs in zip((draw.margins, draw.device, draw.amplitude, draw.tau, draw.energy, draw.start_bad),
                            (margins, device, amplitude, tau, energy, start_bad)):
        assert np.array_equal(mine, theirs)


def test_bulk_settlement_agrees_with_searching_every_cell_at_many_reads():
    pop = population()
    draw = fast.draw(pop, 5.0, 3.0, 600, np.random.default_rng(7))
    decided = fast.decide(draw, pop, 10 ** 6, 0.5)
    assert decided.by_greedy > 0 and decided.searched > 0
    losses, stopped = fast.worst(draw, pop, 10 ** 6, 0.5, np.arange(draw.cells))
    assert len(stopped) == 0
    assert list(decided.fails) == list(draw.margins < losses)


def test_worst_in_chunks_equals_worst_at_once(monkeypatch):
    pop = population()
    draw = fast.draw(pop, 5.0, 3.0, 300, np.random.default_rng(7))
    cells = np.arange(0, draw.cells, 3)[::-1]
    whole, _ = fast.worst(draw, pop, 10 ** 6, 0.5, cells)
    monkeypatch.setattr(fast, "SEARCH_CHUNK", 7)
    chunked, stopped = fast.worst(draw, pop, 10 ** 6, 0.5, cells)
    assert len(stopped) == 0 and whole.max() > 0
    assert list(chunked) == list(whole)


# one cell through S5 and S6

@pytest.mark.parametrize("step", [1e-4, -1e-4])
def test_confidence_just_above_and_below_one_trap(step):
    tau, energy, disturbs = 4e-6, 1.0, 10
    chance = by_hand(tau, energy, disturbs)
    confidence = chance + step
    draw = cell([0.5], [(0, 2, 1.0 / 0.39, tau, energy, False)])
    pop = population()
    decided = fast.decide(draw, pop, disturbs, confidence)
    losses, _ = fast.worst(draw, pop, disturbs, confidence, [0])
    seen = step < 0
    assert bool(decided.fails[0]) == seen
    assert losses[0] == pytest.approx(1.0 if seen else 0.0)


def test_trap_that_starts_bad_is_no_candidate():
    draw = cell([0.5], [(0, 2, 10.0, 1e-7, -2.0, True)])
    assert not fast.decide(draw, population(), 1000, 0.5).fails[0]


def test_margin_just_below_and_above_the_loss_in_both_orders():
    loss = 0.39 * 2.0
    draw = cell([loss - 1e-9, loss + 1e-9], [(0, 2, 2.0, 1e-7, -3.0, False), (1, 2, 2.0, 1e-7, -3.0, False)])
    assert list(fast.decide(draw, population(), 100, 0.5).fails) == [True, False]
    draw = cell([loss + 1e-9, loss - 1e-9], [(0, 2, 2.0, 1e-7, -3.0, False), (1, 2, 2.0, 1e-7, -3.0, False)])
    assert list(fast.decide(draw, population(), 100, 0.5).fails) == [False, True]


def test_first_read_fails_only_below_zero():
    draw = cell([-1e-12, 0.0], [])
    assert list(fast.decide(draw, population(), 1, 0.5).fails) == [True, False]


def test_bulk_settlement_agrees_with_searching_every_cell():
    pop = population()
    draw = fast.draw(pop, 5.0, 3.0, 600, np.random.default_rng(7))
    for disturbs in (16, 10 ** 4):
        decided = fast.decide(draw, pop, disturbs, 0.5)
        losses, stopped = fast.worst(draw, pop, disturbs, 0.5, np.arange(draw.cells))
        assert len(stopped) == 0
        assert list(decided.fails) == list(draw.margins < losses)


def test_fractional_bound_covers_every_feasible_set():
    rng = np.random.default_rng(2)
    for _ in range(30):
        size = rng.integers(1, 7)
        weights, taus, energies = rng.exponential(1.0, size), 10 ** rng.uniform(-9, -2, size), rng.uniform(-3, 8, size)
        disturbs = 1000
        price = fast.cost(taus, energies, INTERVAL, disturbs)
        upper = fast.fractional(np.zeros(size, dtype=int), weights, price, fast.budget(disturbs, 0.5), 1)[0]
        assert upper >= exhaustive(list(weights), list(taus), list(energies), disturbs) - 1e-12


# the drawn population against closed form

def test_population_against_closed_form():
    pop = population()
    draw = fast.draw(pop, 10.0, 5.0, 40000, np.random.default_rng(1))
    for index, device in enumerate(pop.devices):
        mine = draw.device == index
        expected = pop.mean_count(device)
        assert mine.sum() / draw.cells == pytest.approx(expected, abs=4 * math.sqrt(expected / draw.cells))
        scale = pop.mean_amplitude(device)
        assert draw.amplitude[mine].mean() == pytest.approx(scale, abs=4 * scale / math.sqrt(mine.sum()))
    total = len(draw.tau)
    assert draw.start_bad.mean() == pytest.approx(0.5, abs=4 * 0.5 / math.sqrt(total))
    above = draw.energy > 0
    expected = pop.fraction_bad(above=True)
    assert draw.start_bad[above].mean() == pytest.approx(expected, abs=4 * math.sqrt(expected / above.sum()))
    assert draw.margins.mean() == pytest.approx(10.0, abs=4 * 5.0 / math.sqrt(draw.cells))
    assert np.all((draw.tau >= pop.tau_low) & (draw.tau <= pop.tau_high))
    assert np.all(np.abs(draw.energy) <= pop.energy)


def test_window_ratio_by_hand():
    pop = population(longest=1e4)
    # tau from 1e-9 s to 100 x 1e4 x 1e-6 s is 9 decades, energy +-ln(1e7) kT, against 4 decades and +-ln(99) kT
    assert pop.ratio == pytest.approx((2 * math.log(1e7) * 9) / (2 * math.log(99) * 4))
    assert pop.mean_count(pop.devices[0]) == pytest.approx(0.52 * pop.ratio)
    assert pop.mean_amplitude(pop.devices[0]) == pytest.approx(0.04 / (0.3 * 0.13))


def test_occupancy_is_the_bad_fraction():
    assert float(occupancy(0.0)) == pytest.approx(0.5)
    assert float(occupancy(math.log(3.0))) == pytest.approx(0.25)
    assert float(occupancy(-math.log(3.0))) == pytest.approx(0.75)


@pytest.mark.parametrize("change", [{"traps": {"n": -0.1, "p": 1.9}}, {"traps": {"n": 0.5}}, {"amplitude": 0.0},
                                    {"pulse": 1e-6}, {"window": (1e4, 1.0, 4.6)}, {"longest": math.nan}])
def test_population_refuses_bad_settings(change):
    base = population()
    settings = {"devices": base.devices, "traps": base.traps, "amplitude": base.amplitude, "pulse": base.pulse,
                "interval": base.interval, "longest": base.longest, "window": base.window} | change
    with pytest.raises(PopulationError):
        Population(**settings).check()


def test_drawn_time_constants_follow_equations_8_to_10():
    from kelbit.rtn.population import time_constants

    pop = population()
    draw = fast.draw(pop, 10.0, 5.0, 200, np.random.default_rng(3))
    tau0, tau1 = time_constants(draw.tau, draw.energy)
    assert np.allclose(1.0 / tau0 + 1.0 / tau1, 1.0 / draw.tau, rtol=1e-12)
    assert np.allclose(tau1 / (tau0 + tau1), occupancy(draw.energy), rtol=1e-9, atol=1e-15)
    assert np.all(tau1[draw.energy > 0] < tau0[draw.energy > 0])


def test_worst_hands_search_each_cell_with_the_padding_row_last(monkeypatch):
    # the -1 row that worst() appends to a cell's rows is the all-zero padding row every Terms ends in,
    # so that a member -1 stands for no trap in chance(); search() itself never reads it
    pop = population()
    draw = fast.draw(pop, 5.0, 3.0, 200, np.random.default_rng(7))
    handed = []
    plain = fast.search

    def spy(weight, price, found, where, *rest, **named):
        handed.append((len(weight), found, where))
        return plain(weight, price, found, where, *rest, **named)

    monkeypatch.setattr(fast, "search", spy)
    fast.worst(draw, pop, 10 ** 4, 0.5, np.arange(draw.cells))
    assert sum(count > 1 for count, _, _ in handed) >= 5
    for count, found, where in handed:
        assert len(found.tau) == count + 1 and found.tau[-1] == -np.inf
        assert not found.rise[-1].any() and not found.step[-1].any() and found.stay[-1] == 0.0
        for item in range(count):
            alone = fast.chance(found, np.array([[item]]), where)
            padded = fast.chance(found, np.array([[item, -1]]), where)
            assert padded == pytest.approx(alone, rel=1e-12)
