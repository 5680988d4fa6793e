import argparse
import bisect
import math
import re
import sys
from pathlib import Path

from . import pattern

COMMAND = "python -m kelbit.droop"
SWEEP = "read_sweep.txt"

# the capacitance bench: the array written with the words that it holds in the worst read, then every bit line
# drained by a constant current between two levels
DRAIN_UA = 10.0
HIGH = 1.1
LOW = 0.6
DRAIN_PS = 1000
MAX_STEP_PS = 5

# BL3 in the read of row 7 in cycle 7 is the least split at ss, and BL4 of the next column faces it
LINE = "bl3"
FACING = "bl4"

# integration step in seconds
STEP = 0.1e-12

# q above half the sweep's 1.2 V supply means the swept cell has flipped
FLIPPED = 0.6


class DroopError(ValueError):
    pass


# capacitance deck

def writes():
    """The writes of rows 0 to 7 with the words of the pattern's first eight cycles, back to back, in ps."""
    found, time = [], 0
    for row in range(pattern.WORDS):
        rise = time + pattern.PRECHARGE + pattern.EDGE + pattern.SETUP
        fall = rise + pattern.WRITE
        found.append((row, pattern.word(row, False), time, rise, fall))
        time = fall + pattern.EDGE + pattern.HOLD
    return found, time


def capacitance_deck():
    accesses, drain = writes()
    end = drain + pattern.PRECHARGE + pattern.EDGE + DRAIN_PS
    ports = [f"wl{row}" for row in range(pattern.WORDS)] + [f"bl{bit}" for bit in range(pattern.BITS)] + [f"blb{bit}" for bit in range(pattern.BITS)]
    bitlines = [f"{kind}{bit}" for kind in ("bl", "blb") for bit in range(pattern.BITS)]
    lines = [f"array8x8 bit-line capacitance, every bit line drained with {DRAIN_UA:g} uA",
             f"* written by kelbit/droop.py ({COMMAND} deck) with the bench devices of kelbit/pattern.py",
             "* rows 0 to 7 are written first with the words that the array holds in the read of row 7 in cycle 7",
             f"* the first run drains every line, the second holds {FACING}, which faces {LINE}, at vdd while they drain",
             ".param vdd=1.2",
             "",
             "vdd vdd 0 {vdd}",
             f"xdut {' '.join(ports)} vdd 0 array8x8",
             "",
             "* precharge and equalise before each write and before the drain",
             "vprecharge precharge 0",
             pattern.pwl([(start, start + pattern.PRECHARGE) for _, _, start, _, _ in accesses] + [(drain, drain + pattern.PRECHARGE)], "0", "{vdd}", end),
             pattern.device("pre_p", "pre", "precharge", "vdd", "vdd", "pmos", pattern.PRECHARGE_PMOS_SIZE),
             pattern.device("pre_n", "pre", "precharge", "0", "0", "nmos", pattern.PRECHARGE_NMOS_SIZE)]
    for bit in range(pattern.BITS):
        lines += [pattern.device(f"pre_bl{bit}", f"bl{bit}", "pre", "vdd", "vdd", "pmos", pattern.PRECHARGE_SIZE),
                  pattern.device(f"pre_blb{bit}", f"blb{bit}", "pre", "vdd", "vdd", "pmos", pattern.PRECHARGE_SIZE),
                  pattern.device(f"equalise{bit}", f"bl{bit}", "pre", f"blb{bit}", "vdd", "pmos", pattern.EQUALISER_SIZE)]

    lines += ["", "* word-line drivers, inputs active low"]
    for row, _, _, rise, fall in accesses:
        lines += [f"vword{row} word{row} 0", pattern.pwl([(rise, fall)], "{vdd}", "0", end),
                  pattern.device(f"word_p{row}", f"wl{row}", f"word{row}", "vdd", "vdd", "pmos", pattern.WORD_PMOS_SIZE),
                  pattern.device(f"word_n{row}", f"wl{row}", f"word{row}", "0", "0", "nmos", pattern.WORD_NMOS_SIZE)]

    lines += ["", "* write drivers"]
    for bit in range(pattern.BITS):
        for line, value in ((f"bl{bit}", 0), (f"blb{bit}", 1)):
            pulses = [(rise, fall) for _, data, _, rise, fall in accesses if data[bit] == value]
            lines += [f"vwrite_{line} write_{line} 0", pattern.pwl(pulses, "0", "{vdd}", end),
                      pattern.device(f"write_{line}", line, f"write_{line}", "0", "0", "nmos", pattern.DRIVER_SIZE)]

    on = drain + pattern.PRECHARGE
    lines += ["", "* drains, on as the last precharge ends"]
    lines += [f"idrain_{line} {line} 0 pwl(0 0 {on}p 0 {on + pattern.EDGE}p {DRAIN_UA:g}u)" for line in bitlines]

    # an ideal switch, so that the hold cannot disturb the writes of that column
    lines += ["", f"* the hold on {FACING}, closed with the drains and open in the first run through rhold",
              f"shold {FACING} held hold 0 holding", "rhold held vhold 1e12", "vhold vhold 0 {vdd}",
              f"vhold_control hold 0 pwl(0 0 {on}p 0 {on + pattern.EDGE}p {{vdd}})",
              ".model holding sw vt=0.6 vh=0 ron=1 roff=1e12"]

    def measures(measured, suffix):
        found = []
        for line in measured:
            name = f"{line}{suffix}"
            found += [f"meas tran {name}_high when v({line})={HIGH:g} fall=1 from={on}p",
                      f"meas tran {name}_low when v({line})={LOW:g} fall=1 from={on}p",
                      f"let c_{name}_ff = 1e15 * {DRAIN_UA:g}e-6 * ({name}_low - {name}_high) / {HIGH - LOW:g}",
                      f"print c_{name}_ff"]
        return found

    lines += ["", ".options klu method=gear reltol=1e-4", ".control",
              f"tran 1p {end}p 0 {MAX_STEP_PS}p", *measures(bitlines, ""),
              "alter rhold = 1", f"tran 1p {end}p 0 {MAX_STEP_PS}p", *measures([LINE], "_held"),
              f"let coupling_{LINE}_{FACING}_ff = c_{LINE}_held_ff - tran1.c_{LINE}_ff", f"print coupling_{LINE}_{FACING}_ff",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


# extracted coupling

def coupling(netlist, first, second):
    """The capacitance in farads between every piece of two nets in a netlist from Magic (NET__* for the pieces)."""
    path = Path(netlist)
    if not path.is_file():
        raise DroopError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not re.search(r"(?im)^\s*\.subckt\b", text):
        raise DroopError(f"{path} holds no .subckt (not a netlist)")

    def net(name):
        return name.split("__", 1)[0].lower()

    total = 0.0
    for number, line in enumerate(text.split("\n"), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise DroopError(f"{path}:{number} is a capacitor with {len(fields)} fields (garbled)")
        try:
            value = float(fields[3])
        except ValueError:
            raise DroopError(f"{path}:{number} gives the capacitor {fields[3]!r}, not a number in farads (garbled)") from None
        if {net(fields[1]), net(fields[2])} == {first.lower(), second.lower()}:
            total += value
    return total


# sweep table

def load_columns(path, wanted, kind):
    """The named columns of a wrdata file, as lists of floats."""
    try:
        names, rows = pattern.vectors(path)
    except pattern.PatternError as error:
        raise DroopError(f"the {kind} {error}") from None
    missing = [name for name in wanted if name not in names]
    if missing:
        raise DroopError(f"the {kind} {path} holds no {', '.join(missing)} (garbled, or another bench's output)")
    if any(not all(map(math.isfinite, row)) for row in rows):
        raise DroopError(f"the {kind} {path} holds NaN or infinite values")
    if len(rows) < 2:
        raise DroopError(f"the {kind} {path} holds {len(rows)} rows")
    return {name: [row[names.index(name)] for row in rows] for name in wanted}


class Table:
    """The cell's read current in amperes on a regular grid of word-line and bit-line voltage, interpolated bilinearly."""

    def __init__(self, word, bit, current):
        self.word, self.bit, self.current = word, bit, current

    @staticmethod
    def index(axis, value, name):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise DroopError(f"the {name} reaches {value:.4f} V, outside the sweep's {axis[0]:g} to {axis[-1]:g} V")
        return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)

    def __call__(self, word, bit):
        row, column = self.index(self.word, word, "word line"), self.index(self.bit, bit, "bit line")
        across = (word - self.word[row]) / (self.word[row + 1] - self.word[row])
        along = (bit - self.bit[column]) / (self.bit[column + 1] - self.bit[column])
        low = self.current[row][column] + along * (self.current[row][column + 1] - self.current[row][column])
        high = self.current[row + 1][column] + along * (self.current[row + 1][column + 1] - self.current[row + 1][column])
        return low + across * (high - low)


def grid(word, bit, current, source="the sweep"):
    """A Table from three equal-length columns that cover a full grid of word-line and bit-line voltage."""
    words = sorted({round(value, 9) for value in word})
    bits = sorted({round(value, 9) for value in bit})
    if len(words) < 2 or len(bits) < 2:
        raise DroopError(f"{source} holds {len(words)} word-line and {len(bits)} bit-line values; a grid needs two of each")
    if len(word) != len(words) * len(bits):
        raise DroopError(f"{source} holds {len(word)} points, not the {len(words)} by {len(bits)} of a full grid (truncated?)")
    table = {}
    for one, other, value in zip(word, bit, current):
        table[(round(one, 9), round(other, 9))] = value
    if len(table) != len(word):
        raise DroopError(f"{source} repeats a point of the grid (garbled)")
    return Table(words, bits, [[table[(one, other)] for other in bits] for one in words])


def load_sweep(path):
    """The read current of benches/read_sweep.sp: the current out of BL, positive, with q still low at every point."""
    columns = load_columns(path, ["v(wl)", "v(bl)", "i(vbl)", "v(xdut.q)"], "sweep table")
    flipped = [index for index, value in enumerate(columns["v(xdut.q)"]) if value > FLIPPED]
    if flipped:
        first = flipped[0]
        raise DroopError(f"the cell of the sweep {path} flipped (q = {columns['v(xdut.q)'][first]:.3f} V at WL {columns['v(wl)'][first]:g} V, "
                         f"BL {columns['v(bl)'][first]:g} V), so its current is no read current")
    return grid(columns["v(wl)"], columns["v(bl)"], [-value for value in columns["i(vbl)"]], f"the sweep table {path}")


# waveforms

class Wave:
    def __init__(self, times, values):
        self.times, self.values = times, values

    def __call__(self, time):
        return pattern.sample({"time": self.times, "wave": self.values}, "wave", time)


def load_waves(path, names, start, decision):
    """The named vectors of the pattern bench's bitlines.txt as waves, covering start to decision without gaps."""
    columns = load_columns(path, ["time", *names], "waveform file")
    times = columns["time"]
    for before, after in zip(times, times[1:]):
        if after < before:
            raise DroopError(f"{path}: time runs backwards at {after:g} s (garbled)")
    if times[0] > start or times[-1] < decision:
        raise DroopError(f"{path} runs from {times[0]:g} to {times[-1]:g} s and misses the read from {start:g} to {decision:g} s (truncated?)")
    inside = [time for time in times if start <= time <= decision]
    edges = [times[bisect.bisect_right(times, start) - 1], *inside, times[bisect.bisect_left(times, decision)]]
    for before, after in zip(edges, edges[1:]):
        if after - before > 1.5 * pattern.STEP * 1e-12:
            raise DroopError(f"{path}: no points between {before:g} and {after:g} s, wider than the bench's {pattern.STEP} ps step (rows missing)")
    return {name: Wave(times, columns[name]) for name in names}


# integration

def integrate(current, word, start, decision, level, capacitance, step=STEP):
    """The bit line at the decision, from level at start, under dV/dt = -current(word(t), V) / capacitance, by RK4."""
    if capacitance <= 0:
        raise DroopError(f"the capacitance is {capacitance:g} F; it must be positive")
    if decision <= start:
        raise DroopError(f"the decision at {decision:g} s is not after the start at {start:g} s")
    count = max(1, math.ceil((decision - start) / step - 1e-9))
    step = (decision - start) / count

    def slope(time, voltage):
        return -current(word(time), voltage) / capacitance

    voltage = level
    for index in range(count):
        time = start + index * step
        first = slope(time, voltage)
        second = slope(time + step / 2, voltage + step / 2 * first)
        third = slope(time + step / 2, voltage + step / 2 * second)
        fourth = slope(time + step, voltage + step * third)
        voltage += step / 6 * (first + 2 * second + 2 * third + fourth)
    return voltage


def crossing(wave, level, start, end):
    """The first time after start at which wave rises through level, interpolated."""
    times = wave.times
    for index in range(max(bisect.bisect_left(times, start), 1), len(times)):
        if times[index] > end:
            break
        before, after = wave.values[index - 1], wave.values[index]
        if before < level <= after:
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    raise DroopError(f"the word line does not rise through {level:g} V between {start:g} and {end:g} s")


def read_access(cycle, row):
    found = [access for access in pattern.reads() if access.cycle == cycle and access.row == row]
    if not found:
        raise DroopError(f"the pattern reads no row {row} in cycle {cycle}")
    return found[0]


def predict(table, word, bit, partner, access, capacitance, coupling_capacitance, vdd):
    """The drop of the falling bit line over a read, predicted and simulated, and the steps from a single slope to the prediction.

    The integration starts at the word-line driver's input edge (access.rise), where the word line is still low,
    and ends at the decision, the end of the driver's input pulse (access.fall)."""
    start, decision = access.rise * 1e-12, access.fall * 1e-12
    if word(start) > vdd / 2 or word(decision) < vdd / 2:
        raise DroopError(f"the word line is at {word(start):.3f} V at the read's start and {word(decision):.3f} V at its decision, "
                         "not low and then high (a run of another schedule?)")
    level = bit(start)
    total = capacitance + coupling_capacitance
    half = crossing(word, vdd / 2, start, decision)
    full = table(vdd, level)

    def held(word_voltage, _):
        return table(word_voltage, level)

    instants = [time for time in partner.times if start <= time <= decision] + [decision]
    return {
        "start_s": start, "decision_s": decision, "start_v": level, "half_s": half,
        "rise_s": crossing(word, 0.9 * vdd, start, decision) - crossing(word, 0.1 * vdd, start, decision),
        "capacitance_f": total,
        "read_current_a": full,
        "decision_current_a": table(vdd, bit(decision)),
        "single_slope_v": full * (decision - half) / capacitance,
        "slow_rise_v": level - integrate(held, word, start, decision, level, capacitance),
        "droop_v": level - integrate(table, word, start, decision, level, capacitance),
        "predicted_v": level - integrate(table, word, start, decision, level, total),
        "simulated_v": level - bit(decision),
        "partner_rise_v": max(partner(time) for time in instants) - partner(start),
        "split_v": partner(decision) - bit(decision),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the bit-line drop of a read, integrated from the cell's swept current")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="print the bit-line capacitance deck, benches/bitline_cap.sp")
    pair = commands.add_parser("coupling", help="print the extracted capacitance between two nets of a Magic netlist")
    pair.add_argument("netlist")
    pair.add_argument("first")
    pair.add_argument("second")
    calculation = commands.add_parser("predict", help="integrate the swept read current over a pattern run's word line")
    calculation.add_argument("--sweep", required=True, help=f"the {SWEEP} of a run of benches/read_sweep.sp")
    calculation.add_argument("--waves", required=True, help=f"the {pattern.WAVES} of a run of benches/pattern.sp")
    calculation.add_argument("--capacitance", type=float, required=True, help="the bit line's capacitance in fF, all lines falling together")
    calculation.add_argument("--coupling", type=float, required=True, help="its capacitance in fF to the facing line, which stays high")
    calculation.add_argument("--cycle", type=int, default=7)
    calculation.add_argument("--row", type=int, default=7)
    calculation.add_argument("--bit", type=int, default=3)
    calculation.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args(argv)

    if arguments.command == "deck":
        sys.stdout.write(capacitance_deck())
        return 0
    try:
        if arguments.command == "coupling":
            print(f"coupling_{arguments.first.lower()}_{arguments.second.lower()}_ff = "
                  f"{1e15 * coupling(arguments.netlist, arguments.first, arguments.second):.4f}")
            return 0

        for name in ("capacitance", "coupling"):
            value = getattr(arguments, name)
            if not math.isfinite(value) or value < 0 or (name == "capacitance" and value == 0):
                raise DroopError(f"--{name} {value:g} fF is not a {'positive' if name == 'capacitance' else 'non-negative'} capacitance")
        if not 0 <= arguments.bit < pattern.BITS:
            raise DroopError(f"there is no bit {arguments.bit}; the array has {pattern.BITS}")
        access = read_access(arguments.cycle, arguments.row)
        if access.data[arguments.bit]:
            raise DroopError(f"bit {arguments.bit} of row {arguments.row} holds 1 in cycle {arguments.cycle}, so BLB falls; the sweep is of the BL side")
        table = load_sweep(arguments.sweep)
        names = [f"v(wl{arguments.row})", f"v(bl{arguments.bit})", f"v(blb{arguments.bit})"]
        waves = load_waves(arguments.waves, names, access.rise * 1e-12, access.fall * 1e-12)
        found = predict(table, *(waves[name] for name in names), access, arguments.capacitance * 1e-15, arguments.coupling * 1e-15, arguments.vdd)
    except (DroopError, OSError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    print(f"read of row {arguments.row} in cycle {arguments.cycle}, bl{arguments.bit} falling, from {1e12 * found['start_s']:.0f} ps to the decision at {1e12 * found['decision_s']:.0f} ps")
    print(f"start_v = {found['start_v']:.4f}")
    print(f"word_line_half_ps = {1e12 * found['half_s']:.1f}")
    print(f"word_line_rise_ps = {1e12 * found['rise_s']:.1f}")
    print(f"read_current_ua = {1e6 * found['read_current_a']:.2f}")
    print(f"decision_current_ua = {1e6 * found['decision_current_a']:.2f}")
    print(f"capacitance_ff = {1e15 * found['capacitance_f']:.3f}")
    print(f"single_slope_drop_v = {found['single_slope_v']:.4f}")
    print(f"slow_rise_drop_v = {found['slow_rise_v']:.4f}")
    print(f"droop_drop_v = {found['droop_v']:.4f}")
    print(f"predicted_drop_v = {found['predicted_v']:.4f}")
    print(f"simulated_drop_v = {found['simulated_v']:.4f}")
    print(f"partner_rise_v = {found['partner_rise_v']:.4f}")
    print(f"split_mv = {1e3 * found['split_v']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
