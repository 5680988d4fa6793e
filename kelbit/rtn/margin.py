import decimal
import math
import numbers
import re
import sys

from scipy import special

COUNTS = re.compile(r"\s*([0-9]+)\s*/\s*([0-9]+)\s*")

# digits for the log of a ratio read as text
LOG_CONTEXT = decimal.Context(prec=34)

NONE_FAILED = "a fail-bit ratio of 0 means no cell failed, so equation 11 gives no finite margin"
ALL_FAILED = "a fail-bit ratio of 1 means every cell failed, so equation 11 gives no finite margin"


class MarginError(ValueError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MarginError(f"{what} must be a number, not {value!r}")
    value = float(value)
    if math.isnan(value):
        raise MarginError(f"{what} is nan")
    return value


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MarginError(f"the {what} must be a whole number, not {value!r}")
    if isinstance(value, numbers.Integral):
        value = int(value)
    elif float(value).is_integer():
        value = int(float(value))
    else:
        raise MarginError(f"the {what} must be a whole number, not {value!r}")
    if value < 0:
        raise MarginError(f"the {what} must be at least 0, not {value}")
    return value


def finite(m):
    m = float(m)
    if not math.isfinite(m):
        raise MarginError(f"equation 11 gave M = {m}")

    # the sum turns the -0.0 of a ratio of exactly one half into 0.0
    return m + 0.0


def between(value, shown):
    """Refuses a ratio that is not strictly between 0 and 1, naming the cases that mean no cell or every cell failed."""
    if value == 0:
        raise MarginError(NONE_FAILED)
    if value == 1:
        raise MarginError(ALL_FAILED)
    if not 0 < value < 1:
        raise MarginError(f"a fail-bit ratio must lie between 0 and 1, not {shown}")


def margin(ratio):
    """M of equation 11, the margin in sigma whose normal tail 1 - Phi(M) equals the fail-bit ratio."""
    ratio = number(ratio, "a fail-bit ratio")
    between(ratio, repr(ratio))
    return finite(-special.ndtri(ratio))


def margin_from_log(log_ratio):
    """M of equation 11 from the natural log of the fail-bit ratio, finite for ratios far below the smallest double."""
    log_ratio = number(log_ratio, "the log of a fail-bit ratio")
    if log_ratio == -math.inf:
        raise MarginError("a log ratio of -inf means no cell failed, so equation 11 gives no finite margin")
    if log_ratio == 0:
        raise MarginError("a log ratio of 0 means every cell failed, so equation 11 gives no finite margin")
    if log_ratio > 0:
        raise MarginError(f"the log of a fail-bit ratio must be below 0, not {log_ratio!r}")
    return finite(-special.ndtri_exp(log_ratio))


def margin_from_counts(fails, cells):
    """M of equation 11 from the fail-bit count of an array and its cell count."""
    fails, cells = whole(fails, "fail-bit count"), whole(cells, "cell count")
    if cells == 0:
        raise MarginError("a cell count of 0 gives no fail-bit ratio")
    if fails > cells:
        raise MarginError(f"{fails} fail bits is more than the {cells} cells")
    if fails == 0:
        raise MarginError(f"no cell of {cells} failed, so equation 11 gives no finite margin")
    if fails == cells:
        raise MarginError(f"all {cells} cells failed, so equation 11 gives no finite margin")

    # take the passing cells above one half, because their count is exact and 1 - fails / cells is not
    if 2 * fails > cells:
        return -margin_from_counts(cells - fails, cells)

    # a quotient below the normal doubles has lost digits, so such a count goes through the logs
    quotient = fails / cells
    if quotient >= sys.float_info.min:
        return margin(quotient)
    return margin_from_log(math.log(fails) - math.log(cells))


def log_ratio(m):
    """The natural log of the fail-bit ratio 1 - Phi(M) at a margin of M sigma."""
    m = number(m, "a margin M")
    if not math.isfinite(m):
        raise MarginError(f"a margin M must be finite, not {m}")
    found = float(special.log_ndtr(-m))
    if not math.isfinite(found):
        raise MarginError(f"a margin M of {m:g} is too large for a finite log ratio")
    return found


def ratio(m):
    """The fail-bit ratio 1 - Phi(M) at a margin of M sigma, which underflows to 0 above M of about 38.5."""
    m = number(m, "a margin M")
    if not math.isfinite(m):
        raise MarginError(f"a margin M must be finite, not {m}")
    return float(special.ndtr(-m))


def read(text):
    """M of equation 11 from a fail-bit ratio written as a decimal (3.2e-5) or as FAILS/CELLS (17/40000)."""
    if not isinstance(text, str):
        raise MarginError(f"a fail-bit ratio to read must be text, not {text!r}")

    counts = COUNTS.fullmatch(text)
    if counts:
        try:
            fails, cells = int(counts[1]), int(counts[2])
        except ValueError:
            raise MarginError(f"the counts in {text[:40]!r} have too many digits") from None
        return margin_from_counts(fails, cells)
    if "/" in text:
        raise MarginError(f"cannot read {text!r} as FAILS/CELLS in whole numbers")

    try:
        value = decimal.Decimal(text)
    except decimal.InvalidOperation:
        raise MarginError(f"cannot read {text!r} as a fail-bit ratio or as FAILS/CELLS") from None

    if value.is_nan():
        raise MarginError(f"{text!r} is nan, not a fail-bit ratio")
    between(value, text.strip())

    # go through the log of the exact decimal so that ratios below the smallest double or
    # within a rounding of 1 keep their digits
    return margin_from_log(float(value.ln(LOG_CONTEXT)))
