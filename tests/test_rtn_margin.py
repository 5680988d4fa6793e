import csv
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from kelbit.rtn.margin import MarginError, log_ratio, margin, margin_from_counts, margin_from_log, ratio, read

CASES = Path(__file__).resolve().parent / "cases"
GENERATOR = CASES / "margin_round_trip.py"
TABLE = CASES / "margin_round_trip.csv"

LIMIT = 1e-9
NORMAL = 1e-300


def rows():
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith("#")]
    return [(float(row["M"]), row["ratio"], float(row["log_ratio"])) for row in csv.DictReader(lines)]


ROWS = rows()


def inverse_errors(m, text, logarithm):
    """Errors in M of the log and the plain inversion, the second None where the ratio is below a normal double."""
    plain = abs(margin(float(text)) - m) if float(text) >= NORMAL else None
    return abs(margin_from_log(logarithm) - m), plain


def forward_errors(m, text, logarithm):
    """Errors of the forward log ratio and ratio turned into errors in M through the slope of ln(1 - Phi) and 1 - Phi."""
    log_density = -m * m / 2 - math.log(2 * math.pi) / 2
    log_error = abs(log_ratio(m) - logarithm) / math.exp(log_density - logarithm)
    plain = abs(ratio(m) - float(text)) / math.exp(log_density) if float(text) >= NORMAL else None
    return log_error, plain


# round trip against mpmath

def test_table_covers_the_range():
    margins = [m for m, _, _ in ROWS]
    assert 0.0 in margins and 38.0 in margins
    assert sum(float(text) < NORMAL for _, text, _ in ROWS) >= 3
    assert any(float(text) < sys.float_info.min for _, text, _ in ROWS)


@pytest.mark.parametrize("m, text, logarithm", ROWS, ids=[f"M={m:g}" for m, _, _ in ROWS])
def test_inversion_returns_the_margin(m, text, logarithm):
    for error in inverse_errors(m, text, logarithm):
        assert error is None or error < LIMIT


@pytest.mark.parametrize("m, text, logarithm", ROWS, ids=[f"M={m:g}" for m, _, _ in ROWS])
def test_forward_gives_the_ratio(m, text, logarithm):
    for error in forward_errors(m, text, logarithm):
        assert error is None or error < LIMIT


def test_worst_round_trip_errors_are_printed():
    found = {"ratio to M": [], "M to ratio": []}
    for m, text, logarithm in ROWS:
        for name, errors in (("ratio to M", inverse_errors(m, text, logarithm)), ("M to ratio", forward_errors(m, text, logarithm))):
            found[name] += [(error, m, form) for error, form in zip(errors, ("log", "plain")) if error is not None]
    for name, errors in found.items():
        error, m, form = max(errors)
        print(f"round trip, {name}: worst error {error:.2g} in M at M = {m:g} ({form} form)")
        assert error < LIMIT


def test_table_matches_its_generator():
    spec = importlib.util.spec_from_file_location("margin_round_trip", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.table().encode() == TABLE.read_bytes()


# known points

def test_known_points():
    assert margin(0.5) == 0.0
    assert margin(0.15865525393145707) == pytest.approx(1.0, abs=1e-12)
    assert margin(0.8413447460685429) == pytest.approx(-1.0, abs=1e-12)
    assert margin_from_log(math.log(0.15865525393145707)) == pytest.approx(1.0, abs=1e-12)
    assert margin_from_counts(1, 2) == 0.0
    assert read("17/40000") == margin(17 / 40000)
    assert read("3.2e-5") == pytest.approx(margin(3.2e-5), abs=1e-12)


@pytest.mark.parametrize("small, large", [(1e-6, 1e-3), (0.3, 0.7)])
def test_smaller_ratio_gives_larger_margin(small, large):
    assert margin(small) > margin(large)
    assert margin(large) < margin(small)


def test_margin_is_a_plain_float():
    for m in (margin(np.float64(0.01)), margin_from_log(np.float32(-3)), margin_from_counts(np.int64(3), 1000), read("0.25")):
        assert type(m) is float


# refusals and the cases just inside them

@pytest.mark.parametrize("value", [0, 0.0, 1, 1.0, 1 + 1e-12, -1e-12, math.nan, math.inf, -math.inf, True, "x", None])
def test_ratio_refused(value):
    with pytest.raises(MarginError):
        margin(value)


@pytest.mark.parametrize("value", [0.0, 1e-12, math.nan, -math.inf, math.inf, False])
def test_log_ratio_refused(value):
    with pytest.raises(MarginError):
        margin_from_log(value)


@pytest.mark.parametrize("fails, cells", [(0, 100), (100, 100), (101, 100), (-1, 100), (1.5, 100), (1, 0), (True, 10), (1, "10")])
def test_counts_refused(fails, cells):
    with pytest.raises(MarginError):
        margin_from_counts(fails, cells)


@pytest.mark.parametrize("text", ["", "abc", "1/0", "3/2", "1e-5e3", "-0.1", "17/40000/2", "0", "1", "nan", "sNaN", "inf", "1.0000000000000000001", "0/10"])
def test_text_refused(text):
    with pytest.raises(MarginError):
        read(text)


@pytest.mark.parametrize("value", [None, 0.5, b"0.5"])
def test_text_that_is_not_a_string_refused(value):
    with pytest.raises(MarginError):
        read(value)


@pytest.mark.parametrize("value", [math.inf, math.nan, True])
def test_forward_margin_refused(value):
    for forward in (log_ratio, ratio):
        with pytest.raises(MarginError):
            forward(value)


def test_log_ratio_overflow_refused():
    with pytest.raises(MarginError):
        log_ratio(1e200)


def test_just_inside_the_limits():
    assert margin(1e-300) == pytest.approx(37.0471, abs=1e-4)
    assert margin(5e-324) == pytest.approx(38.4674, abs=1e-4)
    assert -8.3 < margin(1 - 1e-16) < 0
    assert margin_from_log(-1e4) == pytest.approx(141.380, abs=1e-3)
    assert margin_from_counts(1, int(1e6)) == pytest.approx(4.753424, abs=1e-6)
    assert margin_from_counts(999999, 1000000) == -margin_from_counts(1, 1000000)
    assert read("1e-400") == pytest.approx(margin_from_log(-400 * math.log(10)), abs=1e-12)
    assert read("0.99999999999999999999") == pytest.approx(-9.262340, abs=1e-6)
