import argparse
import bisect
import dataclasses
import math
import os
import sys
from pathlib import Path

from . import BITS, UNITS
from ..pattern import PatternError, vectors

WAVES = "settle.txt"
VOUT = "v(vout)"
VREFH = "v(vrefh)"
VREFL = "v(vrefl)"
INPUTS = [f"v(d{bit})" for bit in range(BITS)]

# the code held before the first edge, then each code in turn; the step to 0 only sets up the next one
START = 31
CODES = (32, 31, 0, 63, 0)
RECORDED = ((31, 32), (32, 31), (0, 63), (63, 0))

# times in ns
DELAY = 10.0
HOLD = 1000.0
EDGE = 0.05
MAX_STEP = 1.0

LOAD = 1e-12
BAND_LSB = 0.5

# a step has settled when VOUT moves less than this over the last half of its hold; a single time constant that
# passes it, having covered at least half its step, ends less than 0.003 LSB short of its final value
STILL_LSB = 0.05


class SettleError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    before: int
    after: int
    edge: float
    end: float

    @property
    def name(self):
        return f"settle_{self.before}_{self.after}_ns"


def schedule(start=START, codes=CODES, delay=DELAY, hold=HOLD):
    """Every code change, its edge and the end of its hold in ns."""
    found, before = [], start
    for index, code in enumerate(codes):
        edge = delay + index * hold
        found.append(Step(before, code, edge, edge + hold))
        before = code
    return found


def recorded(steps=None):
    steps = schedule() if steps is None else steps
    return [step for step in steps if (step.before, step.after) in RECORDED]


def estimate(r_thevenin, r_gates, c_load, steps):
    """Settling of a single time constant to half an LSB of a step of steps LSB, in seconds."""
    if not steps > 0.5:
        raise SettleError(f"a step of {steps:g} LSB is already within half an LSB")
    return (r_thevenin + r_gates) * c_load * math.log(2 * steps)


def thevenin(unit, tap):
    """The source resistance of a tap of an ideal string of UNITS equal units."""
    if not 0 <= tap <= UNITS:
        raise SettleError(f"no tap {tap} in a string of {UNITS} units")
    return unit * tap * (UNITS - tap) / UNITS


# deck

def pwl(bit, steps, start):
    points = [(0.0, (start >> bit) & 1)]
    for step in steps:
        before, after = (step.before >> bit) & 1, (step.after >> bit) & 1
        if before != after:
            points += [(step.edge, before), (step.edge + EDGE, after)]
    level = {0: "0", 1: "{vdd}"}
    pairs = " ".join(f"{time:g}n {level[value]}" for time, value in points)
    return f"vd{bit} d{bit} 0 pwl({pairs})"


def deck(steps=None, start=START):
    steps = schedule() if steps is None else steps
    end = steps[-1].end
    order = ", ".join(str(step.after) for step in steps[:-1]) + f" and {steps[-1].after}"
    lines = [
        "dac6 settling of code steps into 1 pF",
        "* written by kelbit/dac/settle.py (python3 -m kelbit.dac.settle deck) from the schedule that its post reads",
        ".param vdd=1.2 vrefh=1.2 vrefl=0.6",
        "",
        "vrefh vrefh 0 {vrefh}",
        "vrefl vrefl 0 {vrefl}",
        f"xdut {' '.join(f'd{bit}' for bit in reversed(range(BITS)))} vout vrefh vrefl 0 dac6",
        f"cload vout 0 {LOAD * 1e12:g}p",
        "",
        f"* code {start}, then {order}, each held {steps[0].end - steps[0].edge:g} ns",
        *(pwl(bit, steps, start) for bit in reversed(range(BITS))),
        "",
        "* as tight as the transfer bench's, so that a step's final value is the one it settles to",
        ".options reltol=1e-5",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=9",
        f"tran {EDGE:g}n {end:g}n 0 {MAX_STEP:g}n",
        f"wrdata {WAVES} {VOUT} {VREFH} {VREFL} {' '.join(reversed(INPUTS))}",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# post

def load(path, steps=None):
    """Time in s and the bench's vectors, checked to cover the schedule."""
    steps = schedule() if steps is None else steps
    path = Path(path)
    try:
        names, rows = vectors(path)
    except PatternError as error:
        raise SettleError(str(error)) from None
    if names[0] != "time":
        raise SettleError(f"{path}: the first line is no header of vector names starting with time (garbled)")
    missing = [name for name in [VOUT, VREFH, VREFL, *INPUTS] if name not in names]
    if missing:
        raise SettleError(f"{path} holds no {', '.join(missing)} (garbled, or waves from another bench)")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise SettleError(f"{path} holds NaN or infinite values")
    times = [row[0] for row in rows]
    if len(times) < 2:
        raise SettleError(f"{path} holds {len(times)} time points")
    if any(after <= before for before, after in zip(times, times[1:])):
        raise SettleError(f"{path}: time does not rise from row to row (garbled)")
    end = steps[-1].end * 1e-9
    if times[0] > 0 or times[-1] < end * (1 - 1e-6):
        raise SettleError(f"{path} runs from {times[0]:g} to {times[-1]:g} s, short of the schedule's 0 to {end:g} s (truncated?)")
    waves = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    check_codes(waves, steps, path)
    return waves


def sample(times, values, time):
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    before, after = times[index - 1], times[index]
    share = 0.0 if after == before else (time - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def check_codes(waves, steps, source):
    """The D inputs must hold each scheduled code at the end of its hold."""
    times = waves["time"]
    high = max(max(waves[name]) for name in INPUTS)
    if not high > 0:
        raise SettleError(f"{source}: no D input ever rises above 0 V")
    for step in steps:
        applied = sum(1 << bit for bit, name in enumerate(INPUTS) if sample(times, waves[name], step.end * 1e-9) > high / 2)
        if applied != step.after:
            raise SettleError(f"{source}: at {step.end:g} ns the D inputs hold code {applied}, not the scheduled {step.after} (a deck from another schedule?)")


def settling(times, values, edge, end, band):
    """Time from edge until values stay within band of their value at end, in the units of times.

    The crossing is interpolated between the last point outside the band and the next one.
    """
    final = sample(times, values, end)
    first = bisect.bisect_right(times, edge)
    last = bisect.bisect_left(times, end)
    outside = [index for index in range(first, last) if abs(values[index] - final) > band]
    if not outside:
        return None
    index = outside[-1]
    if index + 1 >= len(times):
        return times[index] - edge
    before, after = abs(values[index] - final), abs(values[index + 1] - final)
    share = (before - band) / (before - after) if before != after else 0.0
    return times[index] + share * (times[index + 1] - times[index]) - edge


def movement(times, values, start, end):
    """The largest distance from the value at end over start to end."""
    final = sample(times, values, end)
    inside = [values[index] for index in range(bisect.bisect_left(times, start), bisect.bisect_left(times, end))]
    return max((abs(value - final) for value in [sample(times, values, start), *inside]), default=0.0)


def settle_times(waves, steps=None):
    """The settling time of each recorded step, in ns."""
    steps = schedule() if steps is None else steps
    times, vout = waves["time"], waves[VOUT]
    step_lsb = (waves[VREFH][0] - waves[VREFL][0]) / UNITS
    if not step_lsb > 0:
        raise SettleError("VREFH is not above VREFL")
    found = {}
    for step in recorded(steps):
        edge, end = step.edge * 1e-9, step.end * 1e-9
        moved = (sample(times, vout, end) - sample(times, vout, edge)) / step_lsb
        wanted = step.after - step.before
        if moved * wanted <= 0 or abs(moved) < abs(wanted) / 2:
            raise SettleError(f"the step from code {step.before} to {step.after} moved VOUT by {moved:+.2f} LSB, not about {wanted:+d}")
        drift = movement(times, vout, (edge + end) / 2, end) / step_lsb
        if drift > STILL_LSB:
            raise SettleError(f"the step from code {step.before} to {step.after} has not settled: VOUT still moves by "
                              f"{drift:.3f} LSB over the last half of its {step.end - step.edge:g} ns hold")
        time = settling(times, vout, edge, end, BAND_LSB * step_lsb)
        if time is None:
            raise SettleError(f"VOUT never left the half-LSB band of its final value on the step from code {step.before} to {step.after}")
        found[step.name] = time * 1e9
    return found


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(prog="python3 -m kelbit.dac.settle")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    commands.add_parser("deck", help="print the bench deck, benches/settle.sp")
    post = commands.add_parser("post", help="print the settling times of a finished settle run")
    post.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help=f"run folder (default $SIGNOFF_DIR) holding {WAVES}")
    arguments = parser.parse_args(argv)

    if arguments.command == "deck":
        sys.stdout.write(deck())
        return 0
    try:
        if not arguments.dir:
            raise SettleError("no run folder: set SIGNOFF_DIR or give --dir")
        found = settle_times(load(Path(arguments.dir) / WAVES))
    except (SettleError, OSError) as error:
        print(f"settle {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
