import argparse
import bisect
import dataclasses
import math
import os
import sys
from pathlib import Path

WAVES = "bitlines.txt"
BITS = 8
WORDS = 8
CYCLES = 16
LAG = 4

# read-only cycles after the last write, so that the rows of the last LAG writes are read a second time too
CLOSING = LAG

# least split, in the written direction, that a latch sense amplifier is taken to resolve
THRESHOLD_MV = 100.0

# timing in ps
EDGE = 20
PRECHARGE = 200
SETUP = 50
WRITE = 250
READ = 200
HOLD = 40
STEP = 50

# sizes in um, w and l
PRECHARGE_SIZE = (0.5, 0.13)
EQUALISER_SIZE = (0.5, 0.13)
PRECHARGE_PMOS_SIZE = (4.0, 0.13)
PRECHARGE_NMOS_SIZE = (2.0, 0.13)
DRIVER_SIZE = (1.0, 0.13)
WORD_PMOS_SIZE = (2.0, 0.13)
WORD_NMOS_SIZE = (1.0, 0.13)


class PatternError(ValueError):
    pass


# pulse lengths in ps, the bench's own by default
@dataclasses.dataclass(frozen=True)
class Pulses:
    precharge: int = PRECHARGE
    write: int = WRITE
    read: int = READ

    def __post_init__(self):
        for name in ("precharge", "write", "read"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < EDGE:
                raise PatternError(f"the {name} pulse of {value!r} ps is not a whole number of at least {EDGE} ps, the logic edge")

    def changed(self):
        return {name: getattr(self, name) for name in ("precharge", "write", "read") if getattr(self, name) != getattr(Pulses, name)}


# times in ps, the precharge from start and the word-line pulse from rise to fall
@dataclasses.dataclass(frozen=True)
class Access:
    kind: str
    cycle: int
    row: int
    data: tuple
    start: int
    rise: int
    fall: int
    end: int
    write_cycle: int


def word(row, complement):
    """The bits of a row, 0 to 7: a checkerboard with its diagonal flipped, so that every row and every column differs."""
    return tuple(((row + bit) % 2) ^ (row == bit) ^ complement for bit in range(BITS))


def schedule(pulses=Pulses(), closing=CLOSING):
    """Cycle c below CYCLES writes row c mod 8 and reads it back, and from cycle LAG on every cycle, the closing ones
    included, reads row (c - LAG) mod 8."""
    accesses, memory, time = [], {}, 0
    for cycle in range(CYCLES + closing):
        row = cycle % WORDS
        steps = ([("write", row), ("read", row)] if cycle < CYCLES else []) + ([("read", (cycle - LAG) % WORDS)] if cycle >= LAG else [])
        for kind, target in steps:
            rise = time + pulses.precharge + EDGE + SETUP
            fall = rise + (pulses.write if kind == "write" else pulses.read)
            end = fall + EDGE + HOLD
            if kind == "write":
                memory[target] = (word(target, cycle >= WORDS), cycle)
            data, write_cycle = memory[target]
            accesses.append(Access(kind, cycle, target, data, time, rise, fall, end, write_cycle))
            time = end
    return accesses


def reads(accesses=None):
    return [access for access in (schedule() if accesses is None else accesses) if access.kind == "read"]


def stop(accesses=None):
    return (schedule() if accesses is None else accesses)[-1].end


# deck

def pwl(intervals, idle, active, end):
    points = [(0, idle)]
    for on, off in intervals:
        points += [(on, idle), (on + EDGE, active), (off, active), (off + EDGE, idle)]
    if intervals and intervals[0][0] == 0:
        points = [(0, active)] + points[3:]
    points.append((end + EDGE, idle))
    pairs = [f"{time}p {level}" for time, level in points]
    lines, line = [], "+ pwl("
    for pair in pairs:
        if len(line) + len(pair) > 100:
            lines.append(line.rstrip())
            line = "+ "
        line += pair + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def device(name, drain, gate, source, body, kind, size):
    return f"X{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={size[0]:g}u l={size[1]:g}u ng=1 m=1"


def deck(pulses=Pulses()):
    accesses = schedule(pulses)
    end = stop(accesses)
    writes = [access for access in accesses if access.kind == "write"]
    ports = [f"wl{row}" for row in range(WORDS)] + [f"bl{bit}" for bit in range(BITS)] + [f"blb{bit}" for bit in range(BITS)]
    options = "".join(f" --{name} {value}" for name, value in pulses.changed().items())
    lines = [
        f"array8x8 write and read pattern, {CYCLES} write cycles and {CLOSING} read-only cycles",
        f"* written by kelbit/pattern.py (python -m kelbit.pattern deck{options}) from the schedule that its post reads",
        f"* cycle c below {CYCLES} writes row c mod 8 and reads it back, and from cycle {LAG} on every cycle also reads row (c - {LAG}) mod 8,",
        f"* so cycles {CYCLES} to {CYCLES + CLOSING - 1} only read and every row is read twice after each of its writes",
    ]
    if options:
        lines.append(f"* pulses of precharge {pulses.precharge} ps, write {pulses.write} ps and read {pulses.read} ps, "
                     f"so its post is python -m kelbit.pattern post{options}")
    lines += [
        ".param vdd=1.2",
        "",
        "vdd vdd 0 {vdd}",
        f"xdut {' '.join(ports)} vdd 0 array8x8",
        "",
        "* precharge and equalise, the pmos gates driven low through an inverter",
        "vprecharge precharge 0",
        pwl([(access.start, access.start + pulses.precharge) for access in accesses], "0", "{vdd}", end),
        device("pre_p", "pre", "precharge", "vdd", "vdd", "pmos", PRECHARGE_PMOS_SIZE),
        device("pre_n", "pre", "precharge", "0", "0", "nmos", PRECHARGE_NMOS_SIZE),
    ]
    for bit in range(BITS):
        lines += [device(f"pre_bl{bit}", f"bl{bit}", "pre", "vdd", "vdd", "pmos", PRECHARGE_SIZE),
                  device(f"pre_blb{bit}", f"blb{bit}", "pre", "vdd", "vdd", "pmos", PRECHARGE_SIZE),
                  device(f"equalise{bit}", f"bl{bit}", "pre", f"blb{bit}", "vdd", "pmos", EQUALISER_SIZE)]

    lines += ["", "* word-line drivers, inputs active low"]
    for row in range(WORDS):
        pulses = [(access.rise, access.fall) for access in accesses if access.row == row]
        lines += [f"vword{row} word{row} 0", pwl(pulses, "{vdd}", "0", end),
                  device(f"word_p{row}", f"wl{row}", f"word{row}", "vdd", "vdd", "pmos", WORD_PMOS_SIZE),
                  device(f"word_n{row}", f"wl{row}", f"word{row}", "0", "0", "nmos", WORD_NMOS_SIZE)]

    # a write pulls the bit line of the other value low and leaves its partner floating at the precharge level
    lines += ["", "* write drivers"]
    for bit in range(BITS):
        for line, value in ((f"bl{bit}", 0), (f"blb{bit}", 1)):
            pulses = [(access.rise, access.fall) for access in writes if access.data[bit] == value]
            lines += [f"vwrite_{line} write_{line} 0", pwl(pulses, "0", "{vdd}", end),
                      device(f"write_{line}", line, f"write_{line}", "0", "0", "nmos", DRIVER_SIZE)]

    vectors = ["v(vdd)"] + [f"v({port})" for port in ports]
    lines += ["", "* klu for speed on the extracted netlist, gear and a tighter reltol where the defaults stalled on it",
              ".options klu method=gear reltol=1e-4", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              f"tran 1p {end}p 0 {STEP}p",
              f"wrdata {WAVES} {' '.join(vectors)}", ".endc", "", ".end", ""]
    return "\n".join(lines)


# post

def vectors(path):
    """The lower-case vector names of a wrdata file's header and its rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1) if line.strip()]
    if not lines:
        raise PatternError(f"{path} is empty")
    names = [name.lower() for name in lines[0][1]]

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise PatternError(f"{path}:{number} has {len(fields)} fields, not {len(names)} (garbled or truncated)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PatternError(f"{path}:{number} is not {len(names)} numbers (garbled)") from None
    return names, rows


def load(path, accesses=None):
    """Time and the named vectors of a wrdata file, in seconds and volts."""
    names, rows = vectors(path)
    if names[0] != "time":
        raise PatternError(f"{path}: the first line is no header of vector names starting with time (garbled)")
    return table(names[1:], rows, path, accesses)


def table(names, rows, source="the waveforms", accesses=None):
    """The vectors by name, with time, after checking that they cover the whole schedule without gaps."""
    end = stop(accesses)
    wanted = ["v(vdd)"] + [f"v({kind}{index})" for kind, count in (("wl", WORDS), ("bl", BITS), ("blb", BITS)) for index in range(count)]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise PatternError(f"{source} holds no {', '.join(missing)}")
    if any(not all(map(math.isfinite, row)) for row in rows):
        raise PatternError(f"{source} holds NaN or infinite values")

    times = [row[0] for row in rows]
    if len(times) < 2:
        raise PatternError(f"{source} holds {len(times)} time points")
    for before, after in zip(times, times[1:]):
        if after < before:
            raise PatternError(f"{source}: time runs backwards at {after:g} s (garbled)")
        if after - before > 1.5 * STEP * 1e-12:
            raise PatternError(f"{source}: no points between {before:g} and {after:g} s, wider than the {STEP} ps step (rows missing)")
    if times[0] > 0 or times[-1] < end * 1e-12 * (1 - 1e-6):
        raise PatternError(f"{source} runs from {times[0]:g} to {times[-1]:g} s, short of the schedule's 0 to {end * 1e-12:g} s (truncated?)")
    return {name: [row[index] for row in rows] for index, name in enumerate(["time", *names])}


def sample(waves, name, time):
    times = waves["time"]
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    before, after = times[index - 1], times[index]
    share = 0.0 if after == before else (time - before) / (after - before)
    column = waves[name]
    return column[index - 1] + share * (column[index] - column[index - 1])


def check_word_lines(waves, accesses):
    """At the end of every pulse the scheduled word line must be the only one above vdd/2."""
    for access in accesses:
        time = access.fall * 1e-12
        half = sample(waves, "v(vdd)", time) / 2
        high = [row for row in range(WORDS) if sample(waves, f"v(wl{row})", time) > half]
        if high != [access.row]:
            raise PatternError(f"at {time:g} s, the end of cycle {access.cycle}'s {access.kind} of row {access.row}, "
                               f"the word lines above vdd/2 are {high or 'none'} (a deck from another schedule, or a pulse too short for its word line)")


@dataclasses.dataclass(frozen=True)
class Bit:
    access: Access
    bit: int
    value: int
    split: float
    residual: float = 0.0

    @property
    def margin(self):
        """The split in the direction of the written value, in volts, negative when the bit reads the wrong way."""
        return self.split if self.value else -self.split

    @property
    def correct(self):
        return self.margin >= THRESHOLD_MV * 1e-3


def decide(waves, accesses=None):
    accesses = schedule() if accesses is None else accesses
    check_word_lines(waves, accesses)
    found = []
    for access in reads(accesses):
        # the split that the precharge left, at the word line's rise, and the one read, at its fall
        splits = [[sample(waves, f"v(bl{bit})", time * 1e-12) - sample(waves, f"v(blb{bit})", time * 1e-12) for bit in range(BITS)]
                  for time in (access.rise, access.fall)]
        for bit in range(BITS):
            found.append(Bit(access, bit, access.data[bit], splits[1][bit], splits[0][bit]))
    return found


def figures(bits):
    if not bits:
        raise PatternError("no bit was compared")
    return {"bit_errors": sum(not bit.correct for bit in bits), "bits_checked": len(bits),
            "min_split_mv": 1e3 * min(bit.margin for bit in bits), "residual_split_mv": 1e3 * max(abs(bit.residual) for bit in bits)}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv=None):
    parser = Parser(prog="python3 -m kelbit.pattern")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)
    deck_command = commands.add_parser("deck", help="print the bench deck, benches/pattern.sp with the default pulses")
    post = commands.add_parser("post", help="print the figures of a finished pattern run")
    post.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help=f"run folder (default $SIGNOFF_DIR) holding {WAVES}")
    for command in (deck_command, post):
        for name, value in (("precharge", PRECHARGE), ("write", WRITE), ("read", READ)):
            command.add_argument(f"--{name}", type=int, default=value, metavar="PS", help=f"{name} pulse in ps (default {value}), the same for deck and post")
    arguments = parser.parse_args(argv)

    try:
        pulses = Pulses(arguments.precharge, arguments.write, arguments.read)
        if arguments.command == "deck":
            sys.stdout.write(deck(pulses))
            return 0
        if not arguments.dir:
            raise PatternError("no run folder: set SIGNOFF_DIR or give --dir")
        accesses = schedule(pulses)
        found = figures(decide(load(Path(arguments.dir) / WAVES, accesses), accesses))
    except (PatternError, OSError) as error:
        print(f"pattern {arguments.command}: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {found['bit_errors']}")
    print(f"bits_checked = {found['bits_checked']}")
    print(f"min_split_mv = {found['min_split_mv']:.1f}")
    print(f"residual_split_mv = {found['residual_split_mv']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
