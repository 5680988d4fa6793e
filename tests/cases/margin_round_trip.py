# writes margin_round_trip.csv beside it, the fail-bit ratio 1 - Phi(M) and its log from mpmath
import decimal
import pathlib

import mpmath

DIGITS = 60
MARGINS = sorted({*(f"{step / 2:g}" for step in range(77)), "0.1", "1.7", "5.3", "12.14", "37.9"}, key=float)
TABLE = pathlib.Path(__file__).with_suffix(".csv")


def digits(value):
    return f"{decimal.Decimal(mpmath.nstr(value, 40)):.24e}"


def table():
    lines = [f"# written by {pathlib.Path(__file__).name} with mpmath at {DIGITS} digits; do not edit", "M,ratio,log_ratio"]
    with mpmath.workdps(DIGITS):
        for m in MARGINS:
            ratio = mpmath.erfc(mpmath.mpf(m) / mpmath.sqrt(2)) / 2
            lines.append(f"{m},{digits(ratio)},{digits(mpmath.log(ratio))}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    TABLE.write_text(table(), newline="\n")
