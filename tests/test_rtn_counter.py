import math

import numpy as np
import pytest

from kelbit.rtn.counter import THRESHOLD, CounterError, count, telegraph

INTERVAL = 1e-6
SAMPLES = 10 ** 4
NOISE = 0.05

# amplitudes in mV whose sums are 1 mV apart, with tau0 and tau1 in seconds
TRAPS = [(1.0, 2e-6, 3e-6), (2.0, 4e-6, 2e-6), (4.0, 1e-5, 1e-5), (8.0, 5e-6, 8e-6)]


def waveform(traps, seed, noise=NOISE, samples=SAMPLES):
    amplitude, tau0, tau1 = (list(column) for column in zip(*traps)) if traps else ([], [], [])
    return telegraph(amplitude, tau0, tau1, INTERVAL, samples, noise, np.random.default_rng(seed))


def combinations(states):
    return np.unique(np.packbits(states, axis=0, bitorder="little")).size if states.size else 1


# known counts

@pytest.mark.parametrize("traps", range(5))
def test_known_count(traps):
    found = waveform(TRAPS[:traps], seed=20 + traps)
    assert combinations(found.states) == 2 ** traps
    result = count(found.values)
    assert result.m == 2 ** traps - 1
    assert result.n == traps


@pytest.mark.parametrize("threshold", [THRESHOLD, 2.0])
def test_single_trap_either_side_of_the_threshold(threshold):
    for amplitude, expected in ((threshold + 0.01, 1), (threshold - 0.01, 0)):
        found = waveform([(amplitude, 2e-6, 2e-6)], seed=3, noise=0.0)
        assert found.states.any() and not found.states.all()
        assert count(found.values, threshold).n == expected


# equal amplitudes

def test_two_equal_traps_are_counted():
    result = count(waveform([(1.0, 2e-6, 3e-6), (1.0, 4e-6, 2e-6)], seed=5).values)
    assert (result.m, result.n) == (2, 2)


EQUAL = [(1.0, 2e-6, 3e-6), (1.0, 4e-6, 2e-6), (1.0, 1e-5, 1e-5)]


@pytest.mark.xfail(strict=True, reason="equation 4 cannot separate equal amplitudes: three 1 mV traps give levels 0 to 3 mV, "
                                       "so m = 3 and n = 2 against 3 traps")
def test_three_equal_traps_give_the_true_count():
    assert count(waveform(EQUAL, seed=6).values).n == 3


def test_three_equal_traps_as_equation_4_counts_them():
    result = count(waveform(EQUAL, seed=6).values)
    assert (result.m, result.n) == (3, 2)


def test_gaps_of_a_noise_free_waveform():
    result = count(waveform(TRAPS[:2], seed=7, noise=0.0).values)
    assert result.m == 3 and result.n == 2
    assert result.levels.tolist() == [0.0, 1.0, 2.0, 3.0]
    assert result.gaps.tolist() == [[0.0, 1.0], [1.0, 2.0], [2.0, 3.0]]


@pytest.mark.parametrize("m", range(18))
def test_n_is_the_ceiling_of_log2(m):
    values = np.repeat(np.arange(m + 1, dtype=float), 2) + np.tile([0.0, 0.1], m + 1)
    assert count(values).n == math.ceil(math.log2(m + 1))


# refused waveforms and thresholds

@pytest.mark.parametrize("samples", [
    [], [0.3], np.array([0.3]), [0.2, 0.2, 0.2], np.zeros(100),
    ["0.1", "0.2"], "0.12", [None, 0.1], None, 0.4, [0.1, math.nan], [0.1, math.inf], [-math.inf, 0.1],
    [[0.1, 0.2], [0.3, 0.4]], np.zeros((2, 3)), [True, False], np.array([True, False]), [0.1, 1j],
])
def test_bad_waveform_is_refused(samples):
    with pytest.raises(CounterError):
        count(samples)


@pytest.mark.parametrize("threshold", [0, 0.0, -0.5, math.nan, math.inf, None, "0.5", True])
def test_bad_threshold_is_refused(threshold):
    with pytest.raises(CounterError):
        count([0.0, 1.0], threshold)


def test_refusals_name_the_fault():
    for samples, words in (([], "empty"), ([0.2], "at least 2"), ([0.2, 0.2], "stuck"), ([0.1, math.nan], "finite"),
                           ([0.1, "x"], "not a real number")):
        with pytest.raises(CounterError, match=words):
            count(samples)


# the generator

def test_bad_fraction_follows_equation_2():
    tau0, tau1, samples = 3e-6, 1e-6, 10 ** 5
    found = waveform([(1.0, tau0, tau1)], seed=8, noise=0.0, samples=samples)
    bad = tau1 / (tau0 + tau1)

    # neighbouring samples correlate as exp(-T / tau), which widens the error of the mean
    keep = math.exp(-INTERVAL * (1 / tau0 + 1 / tau1))
    error = math.sqrt(bad * (1 - bad) / samples * (1 + keep) / (1 - keep))
    assert abs(found.states.mean() - bad) < 4 * error
    assert np.array_equal(found.values, found.states[0] * 1.0)


def test_transitions_follow_equation_7():
    tau0, tau1 = 3e-6, 1e-6
    states = waveform([(1.0, tau0, tau1)], seed=9, noise=0.0, samples=10 ** 5).states[0]
    settle = 1 - math.exp(-INTERVAL * (1 / tau0 + 1 / tau1))
    for was, chance in ((False, tau1 / (tau0 + tau1) * settle), (True, tau0 / (tau0 + tau1) * settle)):
        start = np.flatnonzero(states[:-1] == was)
        moved = np.mean(states[start + 1] != was)
        assert abs(moved - chance) < 4 * math.sqrt(chance * (1 - chance) / start.size)


def test_noise_sigma_comes_back():
    values = waveform([], seed=10, noise=0.3).values
    assert abs(values.mean()) < 4 * 0.3 / math.sqrt(SAMPLES)
    assert values.std(ddof=1) == pytest.approx(0.3, rel=4 / math.sqrt(2 * SAMPLES))


def test_no_traps_and_no_noise_is_a_stuck_reading():
    found = waveform([], seed=11, noise=0.0)
    assert found.states.shape == (0, SAMPLES)
    with pytest.raises(CounterError, match="stuck"):
        count(found.values)


def test_slow_trap_holds_its_start_state():
    found = telegraph([1.0], [1e300], [1e300], INTERVAL, 1000, 0.0, np.random.default_rng(12))
    assert found.states.all() or not found.states.any()


def test_same_seed_gives_the_same_waveform():
    assert np.array_equal(waveform(TRAPS, seed=13).values, waveform(TRAPS, seed=13).values)


@pytest.mark.parametrize("change", [
    {"amplitude": [-1.0]}, {"amplitude": [math.nan]}, {"amplitude": [1.0, 2.0]}, {"tau0": [0.0]}, {"tau1": [-1e-6]},
    {"tau0": [math.inf]}, {"interval": 0.0}, {"interval": math.nan}, {"samples": 1}, {"samples": 2.5}, {"samples": True},
    {"noise": -0.1}, {"noise": math.inf}, {"rng": 1},
])
def test_bad_generator_input_is_refused(change):
    given = {"amplitude": [1.0], "tau0": [1e-6], "tau1": [1e-6], "interval": INTERVAL, "samples": 100, "noise": 0.0,
             "rng": np.random.default_rng(14)} | change
    with pytest.raises(CounterError):
        telegraph(**given)
