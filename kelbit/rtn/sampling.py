import dataclasses
import math

from scipy import special, stats

# two-sided confidence of the mean's and the sigma's intervals
CONFIDENCE = 0.95


class SamplingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Ends:
    """The ends of the mean's and the sigma's intervals from a normal sample of n."""
    mean: float
    sigma: float
    samples: int
    confidence: float
    error: float
    mean_low: float
    mean_high: float
    sigma_low: float
    sigma_high: float

    def corners(self):
        """The four (mean, sigma) pairs at which M(N) is evaluated, least mean and least sigma first."""
        return [(mean, sigma) for mean in (self.mean_low, self.mean_high) for sigma in (self.sigma_low, self.sigma_high)]

    def to_json(self):
        return {"confidence": self.confidence, "samples": self.samples, "degrees_of_freedom": self.samples - 1, "error_mv": self.error,
                "mean_mv": [self.mean_low, self.mean_high], "sigma_mv": [self.sigma_low, self.sigma_high]}


def ends(mean, sigma, samples, confidence=CONFIDENCE):
    """The mean +- z sigma / sqrt(n) and the sigma's chi-square interval with n - 1 degrees of freedom."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SamplingError(f"an interval needs a whole number of at least 2 samples, not {samples!r}")
    if not (math.isfinite(mean) and math.isfinite(sigma) and sigma > 0):
        raise SamplingError(f"an interval needs a finite mean and a positive sigma, not {mean} and {sigma}")
    if not 0 < confidence < 1:
        raise SamplingError(f"the confidence must lie between 0 and 1, not {confidence}")
    tail = (1 - confidence) / 2
    error = sigma / math.sqrt(samples)
    spread = float(special.ndtri(1 - tail)) * error
    freedom = samples - 1
    sigma_low = sigma * math.sqrt(freedom / stats.chi2.isf(tail, freedom))
    sigma_high = sigma * math.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    return Ends(mean, sigma, samples, confidence, error, mean - spread, mean + spread, sigma_low, sigma_high)


def span(margins):
    """The least and the greatest M of the corners, or None where a corner has none."""
    if not margins or any(value is None for value in margins):
        return None
    return min(margins), max(margins)
