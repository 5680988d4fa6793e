import argparse
import math
import os
import sys
from pathlib import Path

from . import BITS, TAPS, UNITS
from ..pattern import PatternError, vectors

TABLE = "transfer.txt"
CODE = "v(code)"
VOUT = "v(vout)"
VREFH = "v(vrefh)"
VREFL = "v(vrefl)"
INPUTS = [f"v(d{bit})" for bit in range(BITS)]

# the references are ideal bench sources, so any movement between codes means a garbled table
REFERENCE_TOLERANCE = 1e-6


class TransferError(ValueError):
    pass


def lsb(vrefh, vrefl):
    """The ideal step, in volts."""
    return (vrefh - vrefl) / UNITS


def string(resistances, vrefh, vrefl):
    """The unloaded tap voltages of a string of UNITS resistors, unit k joining tap k - 1 to tap k."""
    if len(resistances) != UNITS:
        raise TransferError(f"a string of {len(resistances)} units, not {UNITS}")
    total = sum(resistances)
    voltages, below = [vrefl], 0.0
    for resistance in resistances:
        below += resistance
        voltages.append(vrefl + (vrefh - vrefl) * below / total)
    return voltages


def steps(vout):
    return [after - before for before, after in zip(vout, vout[1:])]


def endpoint_lsb(vout):
    """The step of the line through the first and last code, in volts."""
    step = (vout[-1] - vout[0]) / UNITS
    if step == 0:
        raise TransferError("code 0 and code 63 give the same output, so the endpoint line has no slope")
    return step


def dnl(vout):
    """The error of each step against the endpoint line, in its LSB; entry k - 1 is the step from code k - 1 to k."""
    step = endpoint_lsb(vout)
    return [difference / step - 1 for difference in steps(vout)]


def inl(vout):
    """The error of each code against the endpoint line, in its LSB."""
    step = endpoint_lsb(vout)
    return [(value - vout[0]) / step - code for code, value in enumerate(vout)]


def worst(errors):
    """The index and signed value of the error of largest magnitude, the first one on a tie."""
    index = max(range(len(errors)), key=lambda place: (abs(errors[place]), -place))
    return index, errors[index]


def figures(vout, vrefh, vrefl):
    if len(vout) != TAPS:
        raise TransferError(f"{len(vout)} codes, not {TAPS}")
    if not all(math.isfinite(value) for value in [*vout, vrefh, vrefl]):
        raise TransferError("an output or reference voltage is not finite")
    ideal = lsb(vrefh, vrefl)
    if not ideal > 0:
        raise TransferError(f"VREFH {vrefh:g} V is not above VREFL {vrefl:g} V")

    dnl_step, dnl_value = worst(dnl(vout))
    inl_code, inl_value = worst(inl(vout))
    return {
        "min_step_lsb": min(steps(vout)) / ideal,
        "zero_error_lsb": (vout[0] - vrefl) / ideal,
        "full_scale_error_lsb": (vout[-1] - vrefh) / ideal,
        "dnl_lsb": abs(dnl_value),
        "inl_lsb": abs(inl_value),
        "dnl_code": dnl_step + 1,
        "inl_code": inl_code,
    }


def read(path):
    """Each code's output voltage, in code order, and the two references, from the bench's wrdata table."""
    path = Path(path)
    try:
        names, rows = vectors(path)
    except PatternError as error:
        raise TransferError(str(error)) from None
    missing = [name for name in [CODE, VOUT, VREFH, VREFL, *INPUTS] if name not in names]
    if missing:
        raise TransferError(f"{path} holds no {', '.join(missing)} (garbled, or a table from another bench)")
    if not rows:
        raise TransferError(f"{path} holds no codes (truncated)")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise TransferError(f"{path} holds NaN or infinite values")
    column = {name: [row[names.index(name)] for row in rows] for name in [CODE, VOUT, VREFH, VREFL, *INPUTS]}

    # the code as the sweep gave it, then as the D inputs applied it
    found = {}
    high = max(max(column[name]) for name in INPUTS)
    if not high > 0:
        raise TransferError(f"{path}: no D input ever rises above 0 V")
    for index, value in enumerate(column[CODE]):
        code = round(value)
        if abs(value - code) > 1e-6 or not 0 <= code < TAPS:
            raise TransferError(f"{path}: the code {value:g} is not a whole number from 0 to {TAPS - 1}")
        if code in found:
            raise TransferError(f"{path}: code {code} appears twice")
        applied = sum(1 << bit for bit, name in enumerate(INPUTS) if column[name][index] > high / 2)
        if applied != code:
            raise TransferError(f"{path}: code {code} reached the D inputs as {applied}")
        found[code] = index
    absent = [code for code in range(TAPS) if code not in found]
    if absent:
        shown = ", ".join(map(str, absent[:5])) + (" ..." if len(absent) > 5 else "")
        raise TransferError(f"{path} lacks {len(absent)} of the {TAPS} codes ({shown}), truncated or a partial sweep")

    for name in (VREFH, VREFL):
        if max(column[name]) - min(column[name]) > REFERENCE_TOLERANCE:
            raise TransferError(f"{path}: {name} moves between codes (garbled)")
    vout = [column[VOUT][found[code]] for code in range(TAPS)]
    return vout, column[VREFH][0], column[VREFL][0]


def report(vout, found):
    lines = [f"{name} = {found[name]:.6f}" for name in ("min_step_lsb", "zero_error_lsb", "full_scale_error_lsb", "dnl_lsb", "inl_lsb")]
    lines += [f"dnl_code = {found['dnl_code']}", f"inl_code = {found['inl_code']}"]
    lines += [f"vout_{code:02d} = {value:.7f}" for code, value in enumerate(vout)]
    return "\n".join(lines) + "\n"


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(prog="python3 -m kelbit.dac.transfer")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    post = commands.add_parser("post", help="print the figures of a finished transfer run")
    post.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help=f"run folder (default $SIGNOFF_DIR) holding {TABLE}")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise TransferError("no run folder: set SIGNOFF_DIR or give --dir")
        vout, vrefh, vrefl = read(Path(arguments.dir) / TABLE)
        text = report(vout, figures(vout, vrefh, vrefl))
    except (TransferError, OSError) as error:
        print(f"transfer {arguments.command}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
