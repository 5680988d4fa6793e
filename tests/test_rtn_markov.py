import math

import numpy as np
import pytest

from kelbit.rtn import markov
from kelbit.rtn.population import KINDS, NAMES, Device, Population

T = 1e-6
SIGNED = {"pg1": 0.39, "pu1": -0.05, "pd1": -0.39, "pu2": 0.18, "pd2": -0.44, "pg2": 0.05}
COEFFICIENTS = [SIGNED[name] for name in NAMES]

# pd2 has the largest |a|, and a negative one
PD2 = NAMES.index("pd2")


def population():
    devices = tuple(Device(name, KINDS[name], 0.3, 0.13, SIGNED[name]) for name in NAMES)
    return Population(devices, {"n": 0.52, "p": 1.90}, 0.04, 1e-9, T, 1e4).check()


def chances(tau, energy):
    bad = 1.0 / (1.0 + math.exp(energy))
    settle = 1.0 - math.exp(-T / tau)
    return bad * settle, (1.0 - bad) * settle


def run(margins, traps, reads, seed=5):
    """Every cell gets the same traps, each given as (weight in mV, tau, energy, start bad)."""
    margins = np.asarray(margins, dtype=float)
    count = margins.size
    cell = np.repeat(np.arange(count), len(traps))
    weight, tau, energy, start_bad = (np.tile([trap[index] for trap in traps], count) for index in range(4))
    amplitude = weight / abs(SIGNED["pd2"])
    device = np.full(cell.size, PD2)
    return markov.first_fails(margins, cell, device, amplitude, tau, energy, start_bad.astype(bool),
                              COEFFICIENTS, T, reads, seed)


def within(found, expected, cells):
    return abs(found - expected) <= 4.5 * math.sqrt(max(expected * (1 - expected), 1e-12) / cells) + 1e-12


def test_single_trap_against_equation_7():
    cells, reads, tau, energy = 6000, 12, 2 * T, 1.0
    first = run(np.full(cells, 0.5), [(1.5, tau, energy, False)], reads)
    rise, _ = chances(tau, energy)
    counts = [1, 2, 4, 12]
    found = markov.fail_counts(first, counts, reads) / cells
    assert found[0] == 0
    for count, fraction in zip(counts[1:], found[1:]):
        assert within(fraction, 1 - (1 - rise) ** (count - 1), cells)


def test_two_traps_against_the_joint_chain():
    cells, reads = 6000, 10
    bad, good = (2.0, 0.5 * T, -0.5, True), (1.5, 3 * T, 0.8, False)
    first = run(np.full(cells, 0.5), [bad, good], reads)

    # both bad is the only failing state, made absorbing
    rise, fall = chances(*bad[1:3])
    step_bad = np.array([[1 - rise, rise], [fall, 1 - fall]])
    rise, fall = chances(*good[1:3])
    step_good = np.array([[1 - rise, rise], [fall, 1 - fall]])
    step = np.kron(step_bad, step_good)
    step[3] = [0, 0, 0, 1]
    start = np.array([0.0, 0.0, 1.0, 0.0])

    counts = [1, 2, 3, 6, 10]
    found = markov.fail_counts(first, counts, reads) / cells
    expected = [(start @ np.linalg.matrix_power(step, count - 1))[3] for count in counts]
    assert found[0] == 0 and 0.1 < expected[-1] < 0.9
    for fraction, value in zip(found, expected):
        assert within(fraction, value, cells)


def test_a_trap_turning_good_gives_the_margin_back():
    frozen, flipping = (1.5, 1e9 * T, 0.0, False), (2.0, 0.01 * T, 0.0, True)
    first = run(np.full(200, 0.5), [frozen, flipping], 500)
    assert np.all(first == 501)

    first = run([0.5, 0.5], [flipping], 500)
    assert np.all(first == 501)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settled_cells_in_either_order(order):
    margins = np.array([-0.1, 5.0])[list(order)]
    first = run(margins, [(1.0, T, 0.0, False), (3.0, T, 0.0, False), (9.0, T, 0.0, True)], 50)
    assert first.tolist() == [[1, 51], [51, 1]][order[0]]


def test_limits_of_settlement():
    # this trap turns bad at read 2 for certain
    certain = (2.0, 1e-3 * T, -40.0, False)
    margins = [2.0, 2.0 - 1e-9, 0.0, -1e-12]
    assert run(margins, [certain], 5).tolist() == [6, 2, 2, 1]
    assert run(margins, [certain], 1).tolist() == [2, 2, 2, 1]


def test_drawn_population_against_closed_form():
    stated, cells = population(), 4000
    drawn = markov.draw(stated, 40.0, 15.0, cells, 11)
    assert np.all(np.diff(drawn.cell) >= 0)

    assert abs(drawn.margins.mean() - 40.0) < 4.5 * 15.0 / math.sqrt(cells)
    assert abs(drawn.margins.std(ddof=1) / 15.0 - 1) < 4.5 / math.sqrt(2 * cells)
    assert not np.allclose(drawn.margins, np.random.default_rng(11).normal(40.0, 15.0, cells))

    for index, device in enumerate(stated.devices):
        mine = drawn.device == index
        mean = stated.mean_count(device)
        assert abs(np.count_nonzero(mine) / cells - mean) < 4.5 * math.sqrt(mean / cells)
        amplitude = stated.mean_amplitude(device)
        assert abs(drawn.amplitude[mine].mean() - amplitude) < 4.5 * amplitude / math.sqrt(np.count_nonzero(mine))

    total = drawn.cell.size
    assert within(np.count_nonzero(drawn.start_bad) / total, 0.5, total)
    above = drawn.energy > 0
    assert within(np.count_nonzero(drawn.start_bad[above]) / np.count_nonzero(above), stated.fraction_bad(above=True),
                  np.count_nonzero(above))
    assert np.all(np.abs(drawn.energy) <= stated.energy)
    assert np.all((drawn.tau >= stated.tau_low) & (drawn.tau <= stated.tau_high))
    middle = 0.5 * (math.log10(stated.tau_low) + math.log10(stated.tau_high))
    assert abs(np.log10(drawn.tau).mean() - middle) < 4.5 * stated.decades / math.sqrt(12 * total)


def test_fail_counts_in_any_order():
    assert markov.fail_counts([6, 3, 1, 3], [1, 2, 3, 5], 5).tolist() == [1, 1, 3, 3]
    assert markov.fail_counts([3, 6, 3, 1], [5, 1], 5).tolist() == [3, 1]


def good_arrays():
    return dict(margins=[0.5, 1.0], cell=[0, 1], device=[0, 5], amplitude=[1.0, 2.0], tau=[T, T],
                energy=[0.0, 1.0], start_bad=[False, True], coefficients=COEFFICIENTS, interval=T, reads=10)


@pytest.mark.parametrize("change, message", [
    ({"reads": 0}, "reads must be at least 1"),
    ({"reads": 2.5}, "reads must be a whole number"),
    ({"cell": [0, 1, 1]}, "one length"),
    ({"margins": [0.5, math.nan]}, "margins must be finite"),
    ({"tau": [T, math.inf]}, "tau must be finite"),
    ({"energy": [math.nan, 0.0]}, "energy must be finite"),
    ({"amplitude": [1.0, -0.1]}, "amplitudes must not be negative"),
    ({"tau": [T, -T]}, "time constants must be positive"),
    ({"tau": [0.0, T]}, "time constants must be positive"),
    ({"cell": [0, 2]}, "cell indices must lie in 0 to 1"),
    ({"cell": [0.0, 1.0]}, "cell indices must be whole numbers"),
    ({"device": [0, 6]}, "device index 6"),
    ({"device": [-1, 0]}, "must not be negative"),
    ({"start_bad": [0.2, 1.0]}, "booleans"),
    ({"coefficients": COEFFICIENTS[:5]}, "six finite coefficients"),
    ({"interval": 0.0}, "read interval must be a positive"),
    ({"interval": math.nan}, "read interval must be a positive"),
])
def test_first_fails_refuses(change, message):
    arguments = good_arrays() | change
    with pytest.raises(ValueError, match=message):
        markov.first_fails(**arguments)


@pytest.mark.parametrize("mean, sigma, cells, message", [
    (40.0, 0.0, 10, "positive sigma"),
    (40.0, -1.0, 10, "positive sigma"),
    (math.nan, 15.0, 10, "finite mean"),
    (40.0, 15.0, 0, "cells must be at least 1"),
])
def test_draw_refuses(mean, sigma, cells, message):
    with pytest.raises(ValueError, match=message):
        markov.draw(population(), mean, sigma, cells, 1)


@pytest.mark.parametrize("first, counts, message", [
    ([1, 3], [0], "N must be at least 1"),
    ([1, 3], [6], "N = 6 is past the 5 reads"),
    ([0, 3], [1], "must lie in 1 to 6"),
    ([1, 7], [1], "must lie in 1 to 6"),
    ([1.0, 3.0], [1], "whole numbers"),
])
def test_fail_counts_refuses(first, counts, message):
    with pytest.raises(ValueError, match=message):
        markov.fail_counts(first, counts, 5)
