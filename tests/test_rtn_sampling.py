import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, stats

from kelbit.rtn import check, command, integrated, sampling

CASE = Path(__file__).resolve().parent / "cases" / "margin_q0_tt.csv"


def committed():
    """The 40 margin_q0 samples of the committed design point at tt, 1.2 V."""
    found = np.loadtxt(CASE, delimiter=",", skiprows=2)
    assert found.shape == (40, 2) and list(found[:, 0]) == list(range(11, 51))
    assert found[:, 1].mean() == pytest.approx(216.098, abs=1e-3) and found[:, 1].std(ddof=1) == pytest.approx(12.514, abs=1e-3)
    return found[:, 1]


def reported(values):
    """The Monte Carlo interval of M(1) as the integrated form reports it, on a small draw."""
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    ends = sampling.ends(mean, sigma, len(values))
    population = check.setting()
    weighted = integrated.draw(population, mean, sigma, 200, np.random.default_rng(1), 16, 0.5)
    estimates = [integrated.estimate(weighted, population, mean, sigma, disturbs, 0.5) for disturbs in (1, 16)]
    rows = command.integrated_margins(estimates, sigma)
    command.with_intervals(rows, ends, command.integrated_corners(weighted, estimates, population, ends, 0.5, 0.005, 20000, progress=False))
    return rows[0]


def test_interval_of_m_against_a_bootstrap_of_the_committed_samples(capsys):
    values = committed()
    row = reported(values)
    assert row["margin"] == pytest.approx(values.mean() / values.std(ddof=1))

    # percentile bootstrap of M(1) = mean / sigma over the same 40 samples
    picks = np.random.default_rng(7).integers(0, len(values), size=(4000, len(values)))
    drawn = values[picks]
    low, high = np.percentile(drawn.mean(axis=1) / drawn.std(axis=1, ddof=1), [2.5, 97.5])
    ratio = (row["mc_high"] - row["mc_low"]) / (high - low)
    with capsys.disabled():
        print(f"\nM(1) {row['margin']:.3f}: reported {row['mc_low']:.3f} to {row['mc_high']:.3f}, bootstrap {low:.3f} to {high:.3f}, "
              f"width ratio {ratio:.3f}")
    assert 0.75 < ratio < 1.33
    assert row["mc_low"] < row["margin"] < row["mc_high"] and low < row["margin"] < high


def test_interval_at_the_first_read_against_the_noncentral_t():
    # sqrt(n) mean / sigma of a normal sample is noncentral t with n - 1 degrees of freedom, so M(1)
    # has an exact interval that the corners may widen but should not narrow
    values = committed()
    row = reported(values)
    count = len(values)
    statistic = math.sqrt(count) * row["margin"]

    def edge(chance):
        return optimize.brentq(lambda shift: stats.nct.cdf(statistic, count - 1, shift) - chance, 0, 10 * statistic) / math.sqrt(count)

    low, high = edge(0.975), edge(0.025)
    assert 1.0 < (row["mc_high"] - row["mc_low"]) / (high - low) < 1.15
    assert row["mc_low"] == pytest.approx(low, abs=0.3) and row["mc_high"] == pytest.approx(high, abs=0.4)


def test_ends_against_the_chi_square_table():
    # chi-square with 39 degrees of freedom has its 2.5 % and 97.5 % points at 23.654 and 58.120
    found = sampling.ends(216.0, 12.5, 40)
    assert found.error == pytest.approx(12.5 / math.sqrt(40))
    assert (found.mean_low, found.mean_high) == (pytest.approx(216.0 - 1.95996 * found.error, abs=1e-4),
                                                 pytest.approx(216.0 + 1.95996 * found.error, abs=1e-4))
    assert found.sigma_low == pytest.approx(12.5 * math.sqrt(39 / 58.120), rel=1e-4)
    assert found.sigma_high == pytest.approx(12.5 * math.sqrt(39 / 23.654), rel=1e-4)
    assert found.corners() == [(found.mean_low, found.sigma_low), (found.mean_low, found.sigma_high),
                               (found.mean_high, found.sigma_low), (found.mean_high, found.sigma_high)]


def test_ends_narrow_as_the_square_root_of_the_samples():
    small, large = sampling.ends(216.0, 12.5, 40), sampling.ends(216.0, 12.5, 4000)
    assert small.error / large.error == pytest.approx(10.0)
    assert (small.sigma_high - small.sigma_low) / (large.sigma_high - large.sigma_low) == pytest.approx(10.0, rel=0.1)


@pytest.mark.parametrize("mean, sigma, samples, confidence", [(216.0, 12.5, 1, 0.95), (216.0, 12.5, 40.0, 0.95), (216.0, 12.5, True, 0.95),
                                                              (216.0, 0.0, 40, 0.95), (math.nan, 12.5, 40, 0.95), (216.0, 12.5, 40, 1.0)])
def test_bad_ends_are_refused(mean, sigma, samples, confidence):
    with pytest.raises(sampling.SamplingError):
        sampling.ends(mean, sigma, samples, confidence)


@pytest.mark.parametrize("margins", [[1.0, 2.0, 3.0, 2.5], [3.0, 2.5, 2.0, 1.0], [2.0, 3.0, 1.0, 2.5]])
def test_span_picks_the_least_and_greatest_in_any_order(margins):
    assert sampling.span(margins) == (1.0, 3.0)


def test_span_needs_every_corner():
    assert sampling.span([3.0, 1.0, 2.0]) == (1.0, 3.0)
    assert sampling.span([3.0, None]) is None and sampling.span([]) is None


def test_sampled_corners_hold_the_same_cells():
    # corners all at the nominal mean and sigma must count exactly the nominal fails
    population = check.setting()
    nominal = command.Margin(17.0, 10.0, "test")
    tally, _, _ = command.simulate(population, nominal, [16, 10 ** 4], 4000, 3, 0.5, 20000, 0, progress=False)
    counted = {"first_read": tally.first, "cells": 4000, "margin": {"sigma": 10.0}} | command.fbc_entries(tally, 0, 4000)
    rows = command.counted_margins(counted)
    ends = dataclasses.replace(sampling.ends(17.0, 10.0, 40), mean_low=17.0, mean_high=17.0, sigma_low=10.0, sigma_high=10.0)
    for margins in command.sampled_corners(population, ends, [16, 10 ** 4], 4000, 3, 0.5, 20000, rows):
        assert margins == [row["margin"] for row in rows]
