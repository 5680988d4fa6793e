import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import dac, spice
from kelbit.dac import settle

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "settle.sp"
NETLIST = ROOT / "build" / "netlist" / "dac6.spice"
DESIGN = ROOT / "design" / "dac.json"
LIMITS = ROOT / "signoff" / "dac.limits.toml"

VREFH, VREFL, VDD = 1.2, 0.6, 1.2
LSB = (VREFH - VREFL) / 63
NAMES = ["time", settle.VOUT, settle.VREFH, settle.VREFL, *reversed(settle.INPUTS)]

# the estimate may miss the simulation by this factor either way, which still catches an error of 2
ESTIMATE_FACTOR = 1.5


def level(code):
    return VREFL + code * LSB


def grid(edge, end):
    # fine after the edge, where the answers lie, and coarse in the tail
    fine = [edge + 0.05 * index for index in range(1, 4000)]
    coarse = [edge + 200 + 5 * index for index in range(int((end - edge - 200) / 5))]
    return [time for time in fine + coarse if time < end]


def waves(shapes=None, steps=None, start=settle.START):
    """Rows of a settle run in seconds and volts; shapes maps a step to its output at a time after its edge in ns.

    A step without a shape follows a single time constant of 10 ns from the level it held to its code's level.
    """
    steps = settle.schedule() if steps is None else steps
    shapes = shapes or {}
    rows = [[0.0, level(start), VREFH, VREFL, *(VDD * ((start >> bit) & 1) for bit in reversed(range(dac.BITS)))]]
    held = level(start)
    for step in steps:
        shape = shapes.get((step.before, step.after), exponential(10.0))
        inputs = [VDD * ((step.after >> bit) & 1) for bit in reversed(range(dac.BITS))]
        previous = rows[-1][4:]
        rows.append([step.edge * 1e-9, held, VREFH, VREFL, *previous])
        for time in grid(step.edge, step.end):
            rows.append([time * 1e-9, shape(held, level(step.after), time - step.edge), VREFH, VREFL, *inputs])
        held = shape(held, level(step.after), step.end - step.edge)
    rows.append([steps[-1].end * 1e-9, held, VREFH, VREFL, *rows[-1][4:]])
    return rows


def exponential(tau):
    return lambda initial, final, time: final + (initial - final) * math.exp(-time / tau)


def ramp(length):
    return lambda initial, final, time: initial + (final - initial) * min(time / length, 1.0)


def table(rows, names=NAMES):
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def write(folder, rows, names=NAMES):
    lines = [" " + "".join(f"{name:<17}" for name in names)]
    lines += [" " + "".join(f"{value:.9e}  " for value in row) for row in rows]
    path = folder / settle.WAVES
    path.write_text("\n".join(lines) + "\n")
    return path


# the hand estimate

def test_estimate_by_hand():
    # six gates of 1.6 kohm from tap 0 into 1 pF, a 63 LSB step: 9.6 ns times ln 126 = 4.8363
    assert settle.estimate(0.0, 6 * 1600.0, 1e-12, 63) == pytest.approx(9.6e-9 * 4.836282, rel=1e-6)
    assert settle.estimate(18.2e3, 9.0e3, 1e-12, 1) == pytest.approx(27.2e-9 * math.log(2), rel=1e-12)


def test_estimate_refuses_a_step_already_inside_the_band():
    with pytest.raises(settle.SettleError, match="already within half an LSB"):
        settle.estimate(0.0, 1e3, 1e-12, 0.5)


def test_thevenin_of_the_ends_and_the_middle():
    assert settle.thevenin(1000.0, 0) == 0
    assert settle.thevenin(1000.0, 63) == 0
    assert settle.thevenin(1000.0, 31) == pytest.approx(1000.0 * 31 * 32 / 63)
    assert settle.thevenin(1000.0, 1) == pytest.approx(1000.0 * 62 / 63)
    with pytest.raises(settle.SettleError, match="no tap 64"):
        settle.thevenin(1000.0, 64)


# the reader

@pytest.mark.parametrize("initial, final", [(level(63), level(0)), (level(0), level(63))])
def test_settling_of_an_exponential_in_either_direction(initial, final):
    tau = 10.0
    times = [0.01 * index for index in range(100001)]
    values = [final + (initial - final) * math.exp(-time / tau) for time in times]
    found = settle.settling(times, values, 0.0, 1000.0, LSB / 2)
    assert found == pytest.approx(tau * math.log(126), abs=1e-3)


def test_settle_times_of_a_synthetic_run():
    shapes = {(31, 32): exponential(2.0), (32, 31): exponential(5.0), (0, 63): exponential(8.0), (63, 0): exponential(12.0)}
    found = settle.settle_times(table(waves(shapes)))
    assert list(found) == ["settle_31_32_ns", "settle_32_31_ns", "settle_0_63_ns", "settle_63_0_ns"]
    assert found["settle_31_32_ns"] == pytest.approx(2.0 * math.log(2), abs=1e-3)
    assert found["settle_32_31_ns"] == pytest.approx(5.0 * math.log(2), abs=1e-3)
    assert found["settle_0_63_ns"] == pytest.approx(8.0 * math.log(126), abs=1e-3)
    assert found["settle_63_0_ns"] == pytest.approx(12.0 * math.log(126), abs=1e-3)


@pytest.mark.parametrize("pair", [(63, 0), (0, 63), (31, 32), (32, 31)])
def test_step_that_never_settles_fails(pair):
    with pytest.raises(settle.SettleError, match=f"from code {pair[0]} to {pair[1]} has not settled"):
        settle.settle_times(table(waves({pair: exponential(800.0)})))


@pytest.mark.parametrize("drift, passes", [(0.0499, True), (0.0501, False)])
def test_drift_over_the_last_half_of_the_hold_just_inside_and_past_its_limit(drift, passes):
    # settled to the code's level in some 50 ns, then a straight drift over the last half of the hold
    half = settle.HOLD / 2
    settled = exponential(10.0)
    shape = lambda initial, final, time: settled(initial, final, time) - drift * LSB * max(time - half, 0.0) / half
    rows = waves({(63, 0): shape})
    if passes:
        # the band lies about the drifted end, so the exponential enters it at 63 exp(-t / 10 ns) = 0.5 - drift
        assert settle.settle_times(table(rows))["settle_63_0_ns"] == pytest.approx(10.0 * math.log(63 / (0.5 - drift)), abs=1e-3)
    else:
        with pytest.raises(settle.SettleError, match="from code 63 to 0 has not settled: VOUT still moves by 0.050 LSB"):
            settle.settle_times(table(rows))


def test_step_that_does_not_move_fails():
    with pytest.raises(settle.SettleError, match="from code 0 to 63 moved VOUT by \\+0.00 LSB, not about \\+63"):
        settle.settle_times(table(waves({(0, 63): lambda initial, final, time: initial})))


def test_step_the_wrong_way_fails():
    with pytest.raises(settle.SettleError, match="from code 63 to 0 moved VOUT by \\+1.00 LSB, not about -63"):
        settle.settle_times(table(waves({(63, 0): lambda initial, final, time: initial + LSB * min(time, 1.0)})))


# the post

def post(folder=None):
    environment = {"PATH": "/usr/bin:/bin"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "kelbit.dac.settle", "post"], cwd=ROOT, env=environment, capture_output=True, text=True)


def one_line_failure(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("settle post:")
    assert message in lines[0]


def test_post_prints_the_four_times(tmp_path):
    write(tmp_path, waves({(63, 0): exponential(12.0)}))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == ["settle_31_32_ns = 6.93", "settle_32_31_ns = 6.93", "settle_0_63_ns = 48.36",
                                       "settle_63_0_ns = 58.04", ""]
    assert done.stderr == ""


def test_post_fails_on_a_missing_file(tmp_path):
    one_line_failure(post(tmp_path), "settle.txt is missing")


def test_post_fails_without_a_folder():
    one_line_failure(post(), "no run folder")


def test_post_fails_on_a_step_that_never_settles(tmp_path):
    write(tmp_path, waves({(63, 0): exponential(800.0)}))
    one_line_failure(post(tmp_path), "the step from code 63 to 0 has not settled")


@pytest.mark.parametrize("damage, message", [
    ("garbled", "is not 10 numbers (garbled)"),
    ("short row", "has 9 fields, not 10"),
    ("truncated", "short of the schedule"),
    ("nan", "NaN or infinite"),
    ("column", "holds no v(vout)"),
    ("backwards", "time does not rise"),
    ("schedule", "hold code 31, not the scheduled 0"),
])
def test_post_fails_on_damaged_waves(tmp_path, damage, message):
    rows = waves()
    names = NAMES
    if damage == "truncated":
        rows = [row for row in rows if row[0] < 4500e-9]
    elif damage == "nan":
        rows[700][1] = math.nan
    elif damage == "column":
        names = ["time", "v(vx)", *NAMES[2:]]
    elif damage == "backwards":
        rows[300], rows[301] = rows[301], rows[300]
    elif damage == "schedule":
        # the run of another schedule, one that goes from 31 back to 31 where this one goes to 0
        other = settle.schedule(codes=(32, 31, 31, 63, 0))
        rows = waves(steps=other)
    path = write(tmp_path, rows, names)
    text = path.read_text()
    if damage == "garbled":
        lines = text.split("\n")
        lines[500] = lines[500].replace("e-", "#-", 1)
        path.write_text("\n".join(lines))
    elif damage == "short row":
        lines = text.split("\n")
        lines[500] = lines[500].rsplit(maxsplit=1)[0]
        path.write_text("\n".join(lines))
    one_line_failure(post(tmp_path), message)


def test_post_keeps_to_the_standard_library():
    probe = "import sys, kelbit.dac.settle; print(sorted(name for name in ('numpy', 'scipy', 'matplotlib', 'klayout') if name in sys.modules))"
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert done.stdout.strip() == "[]"


# the deck

def test_committed_deck_is_the_generator_output():
    assert DECK.read_text() == settle.deck()


def test_deck_keeps_the_conventions():
    lines = [line.strip().lower() for line in DECK.read_text().split("\n")]
    assert lines[0] and not lines[0].startswith((".", "*"))
    assert not [line for line in lines if re.match(r"\.(lib|include|inc|temp|subckt|options?\s+seed)\b", line)]
    assert "xdut d5 d4 d3 d2 d1 d0 vout vrefh vrefl 0 dac6" in lines
    assert {".param vdd=1.2 vrefh=1.2 vrefl=0.6", "vrefh vrefh 0 {vrefh}", "vrefl vrefl 0 {vrefl}", "cload vout 0 1p", ".options reltol=1e-5"} <= set(lines)
    assert lines[-2:] == [".end", ""]


def test_schedule_holds_every_step_alike():
    steps = settle.schedule()
    assert [(step.before, step.after) for step in steps] == [(31, 32), (32, 31), (31, 0), (0, 63), (63, 0)]
    assert [(step.before, step.after) for step in settle.recorded(steps)] == list(settle.RECORDED)
    assert all(step.end - step.edge == settle.HOLD for step in steps)
    assert all(after.edge == before.end for before, after in zip(steps, steps[1:]))


def test_deck_switches_every_input_at_the_scheduled_edges():
    lines = DECK.read_text().split("\n")
    for bit in range(dac.BITS):
        source = next(line for line in lines if line.startswith(f"vd{bit} "))
        points = re.findall(r"(\S+)n (0|\{vdd\})", source)
        changes = [float(time) for (time, value), (_, previous) in zip(points[1:], points) if value != previous]
        wanted = [step.edge + settle.EDGE for step in settle.schedule() if (step.before ^ step.after) >> bit & 1]
        assert changes == pytest.approx(wanted), bit


# one run on the schematic, its 63 to 0 step against the hand estimate

GATE = """\
.subckt gate a b on off vrefh vss
XMn a on b vss sg13_lv_nmos w={n[w]}u l={n[l]}u ng=1 m=1
XMp a off b vrefh sg13_lv_pmos w={p[w]}u l={p[l]}u ng=1 m=1
.ends
.subckt unit a b vss
XR1 a b vss rppd w={unit[w]}e-6 l={unit[l]}e-6 m=1 b=0
.ends
"""

OPERATING_POINT = """\
one switch of the tree, on at the tap voltage, and one string unit
.param vdd=1.2
.param vtap=0.6

vrefh vrefh 0 1.2
vgate a 0 {vtap}
vgate_b b 0 {vtap-1m}
xgate a b vrefh 0 vrefh 0 gate
vunit c 0 {vtap}
vunit_b d 0 {vtap-1m}
xunit c d 0 unit

.control
op
let r_gate_ohm = 1e-3 / i(vgate_b)
let r_unit_ohm = 1e-3 / i(vunit_b)
echo "r_gate_ohm = $&r_gate_ohm"
echo "r_unit_ohm = $&r_unit_ohm"
.endc

.end
"""


def switch_and_unit(folder, corner):
    point = dac.load_design_point(DESIGN)
    folder.mkdir(parents=True)
    netlist = folder / "gate.spice"
    netlist.write_text(GATE.format(n=point["switch_n"], p=point["switch_p"], unit=point["unit"]))
    run = spice.run(OPERATING_POINT, netlist, corner, folder=folder / "op")
    return run.figure("r_gate_ohm"), run.figure("r_unit_ohm")


def test_settling_at_tt_on_the_schematic_against_the_estimate(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built (make netlists)")
    corner = spice.corner("tt", LIMITS)
    run = spice.run(DECK, NETLIST, corner, folder=tmp_path / "run")
    found = spice.post(f"{sys.executable} -m kelbit.dac.settle post", run, corner)
    assert set(found) == {"settle_31_32_ns", "settle_32_31_ns", "settle_0_63_ns", "settle_63_0_ns"}
    assert all(value > 0 for value in found.values())

    # tap 0 is VREFL itself, so the six gates alone drive the load
    gate, unit = switch_and_unit(tmp_path / "switch", corner)
    assert 100 < gate < 100e3 and 100 < unit < 100e3
    estimate = 1e9 * settle.estimate(settle.thevenin(unit, 0), dac.BITS * gate, settle.LOAD, 63)
    assert 1 / ESTIMATE_FACTOR < found["settle_63_0_ns"] / estimate < ESTIMATE_FACTOR
