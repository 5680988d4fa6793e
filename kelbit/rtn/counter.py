import math
import numbers
from typing import NamedTuple

import numpy as np

THRESHOLD = 0.5


class CounterError(ValueError):
    pass


class Count(NamedTuple):
    """Equation 4 on one waveform, with the sorted samples either side of each of the m gaps and the mean level between gaps in mV."""
    n: int
    m: int
    gaps: np.ndarray
    levels: np.ndarray


class Waveform(NamedTuple):
    """A synthetic effective threshold in mV, and the state of every trap at every sample (True when bad)."""
    values: np.ndarray
    states: np.ndarray


def count(samples, threshold=THRESHOLD):
    """Count the traps in a sampled effective threshold by equation 4, gaps wider than threshold mV."""
    values = _reals(samples, "the waveform")
    if values.size == 0:
        raise CounterError("the waveform is empty")
    if values.size < 2:
        raise CounterError(f"the waveform needs at least 2 samples, not {values.size}")
    if values.min() == values.max():
        raise CounterError(f"every sample of the waveform is {values[0]:g} mV, which is a stuck reading and not a count of 0 traps")
    threshold = _positive(threshold, "the threshold")

    ordered = np.sort(values)
    where = np.flatnonzero(np.diff(ordered) > threshold)
    m = int(where.size)
    gaps = np.column_stack((ordered[where], ordered[where + 1]))
    levels = np.array([part.mean() for part in np.split(ordered, where + 1)])
    return Count(m.bit_length(), m, gaps, levels)


def telegraph(amplitude, tau0, tau1, interval, samples, noise, rng):
    """Draw a waveform of independent two-state traps sampled every interval seconds, plus white noise of sigma noise mV."""
    amplitude = _reals(amplitude, "the amplitudes")
    tau0 = _reals(tau0, "tau0")
    tau1 = _reals(tau1, "tau1")
    if not amplitude.size == tau0.size == tau1.size:
        raise CounterError(f"{amplitude.size} amplitudes, {tau0.size} tau0 and {tau1.size} tau1 do not describe the same traps")
    if np.any(amplitude < 0):
        raise CounterError("trap amplitudes must be at least 0 mV")
    if np.any(tau0 <= 0) or np.any(tau1 <= 0):
        raise CounterError("tau0 and tau1 must be positive times in seconds")
    interval = _positive(interval, "the interval")
    if isinstance(samples, bool) or not isinstance(samples, numbers.Integral) or samples < 2:
        raise CounterError(f"the waveform needs a whole number of at least 2 samples, not {samples!r}")
    noise = _positive(noise, "the noise sigma", zero=True)
    if not isinstance(rng, np.random.Generator):
        raise CounterError(f"rng must be a numpy Generator, not {type(rng).__name__}")
    samples = int(samples)

    # equations 2 and 7
    bad = tau1 / (tau0 + tau1)
    settle = -np.expm1(-interval * (1.0 / tau0 + 1.0 / tau1))
    start = rng.random(amplitude.size) < bad
    states = np.array([_chain(first, up, down, samples, rng)
                       for first, up, down in zip(start, bad * settle, (1.0 - bad) * settle)], dtype=bool)
    states = states.reshape(amplitude.size, samples)

    # equation 6 and the noise
    values = amplitude @ states + rng.normal(0.0, noise, samples)
    return Waveform(values, states)


def _chain(first, up, down, samples, rng):
    # draw whole dwells, because the time in a state is geometric in the per-sample chance of leaving it,
    # and let fmin turn the nan or infinite dwell of a chance that underflows to 0 into the whole record
    leave = (up, down) if not first else (down, up)
    pair = 1.0 / max(leave[0], 1e-300) + 1.0 / max(leave[1], 1e-300)
    batch = int(min(samples, samples / pair)) + 4
    lengths = []
    filled = 0
    while filled < samples:
        with np.errstate(divide="ignore", invalid="ignore"):
            dwell = 1.0 + np.floor(np.log1p(-rng.random((batch, 2))) / np.log1p(-np.array(leave)))
        dwell = np.fmin(dwell, samples).astype(np.int64).ravel()
        lengths.append(dwell)
        filled += int(dwell.sum())
    lengths = np.concatenate(lengths)
    levels = np.resize(np.array([first, not first]), lengths.size)
    return np.repeat(levels, lengths)[:samples]


def _reals(values, name):
    if values is None or isinstance(values, (str, bytes)):
        raise CounterError(f"{name} must be a flat sequence of numbers, not {values!r}")
    if isinstance(values, np.ndarray) and values.dtype.kind in "iuf":
        if values.ndim != 1:
            raise CounterError(f"{name} must be a flat sequence of numbers, not an array of shape {values.shape}")
        found = values.astype(float)
    else:
        try:
            items = list(values)
        except TypeError:
            raise CounterError(f"{name} must be a flat sequence of numbers, not {type(values).__name__}") from None
        for index, item in enumerate(items):
            if isinstance(item, (bool, np.bool_)) or not isinstance(item, numbers.Real):
                raise CounterError(f"{name}: value {index} is {item!r}, not a real number")
        found = np.array(items, dtype=float)
    bad = np.flatnonzero(~np.isfinite(found))
    if bad.size:
        raise CounterError(f"{name}: value {bad[0]} is {found[bad[0]]}, not a finite number")
    return found


def _positive(value, name, zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        least = "at least 0" if zero else "positive"
        raise CounterError(f"{name} must be a {least} finite number, not {value!r}")
    return float(value)
