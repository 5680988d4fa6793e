import math

import numpy as np
import pytest
from scipy import integrate as quadrature
from scipy import stats

from kelbit.rtn import check, fast, integrated
from kelbit.rtn.population import KINDS, NAMES, Device, Population

INTERVAL = 1e-6
PD1 = NAMES.index("pd1")


def lone_trap_population(mean_loss, area=0.3 * 0.13):
    """Every coefficient zero but pd1's, which is -1, so a trap's loss is its amplitude."""
    coefficients = {name: 0.0 for name in NAMES} | {"pd1": -1.0}
    devices = tuple(Device(name, KINDS[name], 0.3, 0.13, coefficients[name]) for name in NAMES)
    return Population(devices, {"n": 0.52, "p": 1.90}, mean_loss * area, 1e-9, INTERVAL, 16).check()


def lone_traps(population, mean, sigma, cells, seed, heavy=True):
    """One trap a cell on pd1, fast and nearly always bad, so every cell's worst loss is that trap's weight."""
    cell, device, exposed = np.arange(cells), np.full(cells, PD1), np.ones(cells, dtype=bool)
    generator = np.random.default_rng(seed)
    if heavy:
        amplitude, log_trap, heavy_mean = integrated.amplitudes(population, mean, sigma, cell, device, exposed, cells, generator)
    else:
        amplitude, log_trap, heavy_mean = generator.exponential(population.mean_amplitude(population.devices[PD1]), cells), np.zeros(cells), None
    draw = fast.Draw(np.full(cells, np.nan), cell, device, amplitude, np.full(cells, 1e-7), np.full(cells, -30.0), np.zeros(cells, dtype=bool))
    return integrated.Weighted(draw, np.bincount(cell, weights=log_trap, minlength=cells), heavy_mean, None, None, 0, 0, 0)


def margin_by_quadrature(mean, sigma, mean_loss):
    def density(loss):
        return stats.expon.pdf(loss, scale=mean_loss) * stats.norm.sf((mean - loss) / sigma)

    peak = max(mean - sigma ** 2 / mean_loss, 0.0)
    found, _ = quadrature.quad(density, 0, mean + 20 * sigma, points=[peak], limit=500)
    return float(stats.norm.isf(found))


# the nominal tail of the second review, case 2

def test_nominal_tail_against_quadrature_with_the_plain_draw_beside_it(capsys):
    mean, sigma, mean_loss = 170.0, 14.0, 2.0
    population = lone_trap_population(mean_loss)
    expected = margin_by_quadrature(mean, sigma, mean_loss)
    weighted = integrated.estimate(lone_traps(population, mean, sigma, 100000, 11), population, mean, sigma, 16, 0.5)
    plain = integrated.estimate(lone_traps(population, mean, sigma, 100000, 11, heavy=False), population, mean, sigma, 16, 0.5)
    with capsys.disabled():
        print(f"\ncase 2: M by quadrature {expected:.4f}, weighted draw {weighted.margin:.4f} ({weighted.margin - expected:+.4f}), "
              f"plain draw {plain.margin:.4f} ({plain.margin - expected:+.4f}), no traps {mean / sigma:.4f}")
    assert expected == pytest.approx(10.70, abs=0.005)
    assert weighted.margin == pytest.approx(expected, abs=0.05)

    # the plain draw never reaches the losses near 72 mV that carry the ratio
    assert plain.margin - expected > 0.3


def test_heavy_mean_sits_at_the_peak_or_at_the_tilt():
    # one trap of 2 mV mean loss at 170 mV and 14 mV: the integrand peaks at 170 - 14^2 / 2 = 72 mV
    assert integrated.heavy_means(lone_trap_population(2.0), 170.0, 14.0)[PD1] == pytest.approx(72.0)

    # 0.5 mV at 20 mV and 10 mV: theta m = 0.1, tilted mean 0.5 / 0.9
    assert integrated.heavy_means(lone_trap_population(0.5), 20.0, 10.0)[PD1] == pytest.approx(0.5 / 0.9)

    # a negative margin tilts nothing
    assert integrated.heavy_means(lone_trap_population(0.5), -5.0, 10.0)[PD1] == pytest.approx(0.5)
    assert integrated.heavy_means(lone_trap_population(0.5), 20.0, 10.0)[NAMES.index("pg1")] == 0.0


def test_weights_keep_the_amplitude_mean_and_stay_bounded():
    population = lone_trap_population(2.0)
    weighted = lone_traps(population, 170.0, 14.0, 200000, 3)
    weights = np.exp(weighted.log_weight)
    assert weighted.log_weight.max() <= math.log(2.0) + 1e-12
    assert weights.mean() == pytest.approx(1.0, abs=4 * weights.std() / math.sqrt(len(weights)))
    amplitude = weighted.draw.amplitude * weights
    assert amplitude.mean() == pytest.approx(2.0, abs=4 * amplitude.std() / math.sqrt(len(weights)))


def test_drawn_population_against_closed_form_with_weights():
    base = check.setting()
    population = Population(base.devices, base.traps, base.amplitude, base.pulse, base.interval, 10 ** 13).check()
    weighted = integrated.draw(population, 216.1, 12.5, 20000, np.random.default_rng(5), 10 ** 13, 0.5)
    for index, device in enumerate(population.devices):
        expected = population.mean_count(device)
        assert weighted.trap_count[index] / weighted.cells == pytest.approx(expected, abs=4 * math.sqrt(expected / weighted.cells))
        assert weighted.amplitude_sum[index] / weighted.trap_count[index] == pytest.approx(population.mean_amplitude(device), rel=0.03)
    kept = weighted.draw
    assert not kept.start_bad.any()
    assert np.all(fast.single(kept.tau, kept.energy, INTERVAL, 10 ** 13) >= 0.5)
    assert np.exp(weighted.log_weight).mean() == pytest.approx(1.0, abs=0.02)
    assert weighted.log_weight.max() <= 2 * math.log(2.0) + 1e-12


# against the sampled form

def test_same_cells_give_the_sampled_count_within_binomial_scatter():
    population = check.setting()
    draw = fast.draw(population, 17.0, 10.0, 6000, np.random.default_rng(9))
    weighted = integrated.Weighted(draw, np.zeros(draw.cells), None, None, None, 0, 0, 0)
    for disturbs in (1, 16, 10 ** 4):
        found = integrated.estimate(weighted, population, 17.0, 10.0, disturbs, 0.5)
        losses, _ = fast.worst(draw, population, disturbs, 0.5, np.arange(draw.cells)) if disturbs > 1 else (np.zeros(draw.cells), None)
        chance = stats.norm.cdf((losses - 17.0) / 10.0)
        fails = int(fast.decide(draw, population, disturbs, 0.5).fails.sum()) if disturbs > 1 else None
        assert math.exp(found.log_ratio) == pytest.approx(chance.mean(), rel=0.01)
        if fails is not None:
            # the sampled count draws each cell's margin, so it scatters about the sum of the chances
            assert fails == pytest.approx(chance.sum(), abs=4 * math.sqrt(np.sum(chance * (1 - chance))))


def test_integrated_against_sampled_at_the_accelerated_bias():
    population = check.setting()
    cells = 20000
    weighted = integrated.draw(population, 17.0, 10.0, cells, np.random.default_rng(21), 10 ** 4, 0.5)
    draw = fast.draw(population, 17.0, 10.0, cells, np.random.default_rng(22))
    first = int(np.sum(draw.margins < 0))
    start = integrated.estimate(weighted, population, 17.0, 10.0, 1, 0.5)
    for disturbs in (16, 10 ** 4):
        found = integrated.estimate(weighted, population, 17.0, 10.0, disturbs, 0.5)
        fails = int(fast.decide(draw, population, disturbs, 0.5).fails.sum())
        expected = cells * math.exp(found.log_ratio)
        assert fails == pytest.approx(expected, abs=4 * math.sqrt(expected))
        increase = cells * (math.exp(found.log_ratio) - math.exp(start.log_ratio))
        assert fails - first == pytest.approx(increase, abs=4 * math.sqrt(increase) + 4)


# the bracket and its refinement

def test_bracket_holds_the_fully_searched_ratio_within_the_tolerance():
    population = check.setting()
    weighted = integrated.draw(population, 60.0, 10.0, 3000, np.random.default_rng(4), 10 ** 4, 0.5)
    losses, _ = fast.worst(weighted.draw, population, 10 ** 4, 0.5, np.arange(weighted.cells))
    exact = float(np.log(np.mean(np.exp(weighted.log_weight) * stats.norm.cdf((losses - 60.0) / 10.0))))
    searched = []
    for tolerance in (0.05, 0.005):
        found = integrated.estimate(weighted, population, 60.0, 10.0, 10 ** 4, 0.5, tolerance)
        assert found.log_low <= exact + 1e-9 and exact <= found.log_high + 1e-9
        low, high = found.bracket
        assert high - low <= 2 * tolerance * (1 + 1e-6)
        searched.append(found.searched)
    assert searched[0] < searched[1] < weighted.cells


def test_known_losses_carry_over_to_another_mean_and_sigma():
    population = check.setting()
    weighted = integrated.draw(population, 60.0, 10.0, 3000, np.random.default_rng(4), 10 ** 4, 0.5)
    losses, _ = fast.worst(weighted.draw, population, 10 ** 4, 0.5, np.arange(weighted.cells))
    nominal = integrated.estimate(weighted, population, 60.0, 10.0, 10 ** 4, 0.5, 0.005)
    assert np.all(nominal.lower <= losses + 1e-9) and np.all(losses <= nominal.upper + 1e-9)

    # at another mean and sigma on the same draw, the carried brackets need fewer searches for the same M
    for mean, sigma in ((55.0, 12.0), (66.0, 8.5)):
        exact = float(np.log(np.mean(np.exp(weighted.log_weight) * stats.norm.cdf((losses - mean) / sigma))))
        fresh = integrated.estimate(weighted, population, mean, sigma, 10 ** 4, 0.5, 0.005)
        carried = integrated.estimate(weighted, population, mean, sigma, 10 ** 4, 0.5, 0.005, known=(nominal.lower, nominal.upper))
        assert carried.log_low <= exact + 1e-9 and exact <= carried.log_high + 1e-9
        assert carried.margin == pytest.approx(fresh.margin, abs=0.01)
        assert carried.searched < fresh.searched
    with pytest.raises(integrated.IntegratedError):
        integrated.estimate(weighted, population, 55.0, 12.0, 10 ** 4, 0.5, known=(nominal.lower[:-1], nominal.upper[:-1]))


def test_tiny_tolerance_searches_every_open_cell_and_closes_the_bracket():
    population = check.setting()
    weighted = integrated.draw(population, 17.0, 10.0, 300, np.random.default_rng(6), 16, 0.5)
    found = integrated.estimate(weighted, population, 17.0, 10.0, 16, 0.5, tolerance=1e-12)
    assert found.at_limit == 0
    assert found.log_low == pytest.approx(found.log_high, abs=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_wider_bracket_is_searched_first_in_either_order(order):
    # each cell holds two traps that are always seen together, 3 mV each in cell a and 0.2 mV each in
    # cell b; only a's bracket (3 to 6 mV) is wide enough to matter at this tolerance, so searching b
    # first would leave the bracket open and take a second search
    population = lone_trap_population(1.0)
    traps = {0: [(3.0, 1e-7, -30.0), (3.0, 1e-7, -30.0)], 1: [(0.2, 1e-7, -30.0), (0.2, 1e-7, -30.0)]}
    rows = [(position, *trap) for position, cell in enumerate(order) for trap in traps[cell]]
    cell, amplitude, tau, energy = (np.array(column) for column in zip(*rows))
    draw = fast.Draw(np.full(2, np.nan), cell.astype(int), np.full(len(cell), PD1), amplitude.astype(float), tau.astype(float),
                     energy.astype(float), np.zeros(len(cell), dtype=bool))
    weighted = integrated.Weighted(draw, np.zeros(2), None, None, None, 0, 0, 0)
    found = integrated.estimate(weighted, population, 10.0, 2.0, 16, 0.5, tolerance=0.01, batch=1)
    assert found.searched == 1
    assert math.exp(found.log_ratio) == pytest.approx((stats.norm.cdf((6.0 - 10.0) / 2.0) + stats.norm.cdf((0.3 - 10.0) / 2.0)) / 2, rel=1e-4)


def test_first_read_is_the_normal_tail_itself():
    population = check.setting()
    weighted = integrated.draw(population, 17.0, 10.0, 100, np.random.default_rng(1), 16, 0.5)
    found = integrated.estimate(weighted, population, 17.0, 10.0, 1, 0.5)
    assert found.margin == pytest.approx(1.7, abs=1e-12)
    assert found.searched == 0 and found.bracket == (found.margin, found.margin)


# refusals

@pytest.mark.parametrize("mean, sigma, tolerance, batch", [(17.0, 0.0, 0.005, 256), (math.nan, 10.0, 0.005, 256), (17.0, -1.0, 0.005, 256),
                                                           (17.0, 10.0, 0.0, 256), (17.0, 10.0, math.nan, 256), (17.0, 10.0, 0.005, 0)])
def test_bad_settings_are_refused(mean, sigma, tolerance, batch):
    population = check.setting()
    weighted = integrated.draw(population, 17.0, 10.0, 50, np.random.default_rng(1), 16, 0.5)
    with pytest.raises(integrated.IntegratedError):
        integrated.estimate(weighted, population, mean, sigma, 16, 0.5, tolerance, batch=batch)


def test_a_draw_of_no_cells_or_without_its_weights_is_refused():
    population = check.setting()
    with pytest.raises(integrated.IntegratedError):
        integrated.draw(population, 17.0, 10.0, 0, np.random.default_rng(1), 16, 0.5)
    weighted = integrated.draw(population, 17.0, 10.0, 50, np.random.default_rng(1), 16, 0.5)
    for broken in (weighted.log_weight[:-1], np.full(50, np.nan)):
        with pytest.raises(integrated.IntegratedError):
            integrated.estimate(integrated.Weighted(weighted.draw, broken, None, None, None, 0, 0, 0), population, 17.0, 10.0, 16, 0.5)


def test_a_draw_in_parts_keeps_each_part_on_its_own_cells(monkeypatch):
    base = check.setting()
    population = Population(base.devices, base.traps, base.amplitude, base.pulse, base.interval, 10 ** 13).check()
    whole = integrated.draw(population, 216.1, 12.5, 50, np.random.default_rng(3), 10 ** 13, 0.5)
    monkeypatch.setattr(fast, "CHUNK", 16)
    parts = integrated.draw(population, 216.1, 12.5, 50, np.random.default_rng(3), 10 ** 13, 0.5)
    cell = parts.draw.cell
    assert cell.min() >= 0 and cell.max() < 50
    assert len(np.unique(cell // 16)) == 4
    assert len(parts.log_weight) == len(whole.log_weight) == 50
