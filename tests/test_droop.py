import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import droop, pattern, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BITCELL = ROOT / "build" / "netlist" / "bitcell.spice"
VDD = 1.2
ACCESS = droop.read_access(7, 7)
RISE, FALL = ACCESS.rise * 1e-12, ACCESS.fall * 1e-12
SWEEP_NAMES = ["v-sweep", "v(wl)", "v(bl)", "i(vbl)", "v(xdut.q)"]


def sweep(folder, current, words=(-0.1, 0.5, 1.3), bits=(0.0, 0.7, 1.4), q=0.0):
    """A sweep table in the form of benches/read_sweep.sp, current(wl, bl) in amperes out of BL."""
    rows = [[bit, word, bit, -current(word, bit), q] for word in words for bit in bits]
    path = Path(folder) / droop.SWEEP
    path.write_text(" ".join(SWEEP_NAMES) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def trapezoid(time, rise=RISE, fall=FALL, edge=pattern.EDGE * 1e-12):
    if time <= rise or time >= fall + edge:
        return 0.0
    if time < rise + edge:
        return VDD * (time - rise) / edge
    if time <= fall:
        return VDD
    return VDD * (fall + edge - time) / edge


def waves(folder, word=trapezoid, bit=lambda time: VDD, partner=lambda time: VDD, step=1e-12, span=(RISE - 100e-12, FALL + 100e-12)):
    count = round((span[1] - span[0]) / step)
    times = [span[0] + index * step for index in range(count + 1)]
    path = Path(folder) / pattern.WAVES
    lines = ["time v(vdd) v(wl7) v(bl3) v(blb3)"] + [f"{time:.12e} {VDD} {word(time):.12e} {bit(time):.12e} {partner(time):.12e}" for time in times]
    path.write_text("\n".join(lines) + "\n")
    return path


def predict(*arguments):
    return subprocess.run([sys.executable, "-m", "kelbit.droop", "predict", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {fields[0]: float(fields[2]) for fields in (line.split() for line in done.stdout.split("\n")) if len(fields) == 3 and fields[1] == "="}


def one_line_failure(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith(f"{droop.COMMAND}:"), done.stderr
    assert message in lines[0]


# the integration against closed forms

def test_constant_current_over_a_constant_word_line_gives_it_over_c():
    end = droop.integrate(lambda word, bit: 20e-6, lambda time: VDD, 0.0, 200e-12, 1.2, 8e-15)
    assert 1.2 - end == pytest.approx(20e-6 * 200e-12 / 8e-15, rel=1e-12)


def test_a_current_that_doubles_gives_twice_the_drop():
    def once(word, bit):
        return 20e-6 * word / VDD

    def twice(word, bit):
        return 2 * once(word, bit)

    single = 1.2 - droop.integrate(once, lambda time: 0.9, 0.0, 100e-12, 1.2, 8e-15)
    assert single == pytest.approx(20e-6 * 0.75 * 100e-12 / 8e-15, rel=1e-12)
    assert 1.2 - droop.integrate(twice, lambda time: 0.9, 0.0, 100e-12, 1.2, 8e-15) == pytest.approx(2 * single, rel=1e-12)
    assert 1.2 - droop.integrate(once, lambda time: 0.9, 0.0, 100e-12, 1.2, 4e-15) == pytest.approx(2 * single, rel=1e-12)


def test_prediction_starts_at_the_driver_edge_and_ends_at_the_decision(tmp_path):
    table = droop.load_sweep(sweep(tmp_path, linear(20e-6)))
    names = ["v(wl7)", "v(bl3)", "v(blb3)"]
    loaded = droop.load_waves(waves(tmp_path), names, RISE, FALL)
    found = droop.predict(table, *(loaded[name] for name in names), ACCESS, 7.5e-15, 0.5e-15, VDD)
    assert (found["start_s"], found["decision_s"]) == (RISE, FALL)
    assert found["predicted_v"] == pytest.approx(hand_drop(20e-6, 8e-15), rel=1e-9)
    assert found["droop_v"] == pytest.approx(hand_drop(20e-6, 7.5e-15), rel=1e-9)
    assert found["half_s"] == pytest.approx(RISE + 10e-12, rel=1e-12)
    assert found["decision_current_a"] == pytest.approx(20e-6, rel=1e-12)


def test_a_current_that_falls_with_the_bit_line_follows_the_exponential():
    # I = V / R discharges as exp(-t / RC)
    end = droop.integrate(lambda word, bit: bit / 20e3, lambda time: VDD, 0.0, 200e-12, 1.2, 8e-15)
    assert end == pytest.approx(1.2 * 2.718281828459045 ** (-200e-12 / (20e3 * 8e-15)), rel=1e-9)


def test_the_table_interpolates_a_plane_exactly():
    table = droop.grid([0.0, 0.0, 1.0, 1.0], [0.0, 2.0, 0.0, 2.0], [1.0, 5.0, 3.0, 7.0])
    assert table(0.25, 0.5) == pytest.approx(1.0 + 2 * 0.25 + 2 * 0.5)
    assert table(1.0, 2.0) == 7.0
    with pytest.raises(droop.DroopError, match="word line reaches 1.0001"):
        table(1.0001, 1.0)
    with pytest.raises(droop.DroopError, match="bit line reaches -0.0001"):
        table(0.5, -0.0001)


# the command on generated runs

def hand_drop(current_at_vdd, capacitance):
    # the trapezoid's area up to the decision: half an edge of ramp, then flat to the end of the input pulse
    return current_at_vdd * (FALL - RISE - pattern.EDGE * 1e-12 / 2) / capacitance


def linear(current_at_vdd):
    return lambda word, bit: current_at_vdd * word / VDD


def test_command_integrates_from_the_driver_edge_to_the_decision(tmp_path):
    found = figures(predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0))
    assert found["predicted_drop_v"] == pytest.approx(hand_drop(20e-6, 8e-15), abs=1e-4)

    # a start or a decision at the word line's vdd/2 crossing in place of the driver's edges moves the drop by 6 mV or more
    assert 20e-6 * 2.5e-12 / 8e-15 > 50 * 1e-4


def test_command_drop_falls_as_the_word_line_comes_later(tmp_path):
    early = figures(predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0))
    late_folder = tmp_path / "late"
    late_folder.mkdir()
    late = figures(predict("--sweep", sweep(late_folder, linear(20e-6)), "--waves", waves(late_folder, word=lambda time: trapezoid(time, rise=RISE + 50e-12)),
                           "--capacitance", 8, "--coupling", 0))
    assert early["predicted_drop_v"] - late["predicted_drop_v"] == pytest.approx(20e-6 * 50e-12 / 8e-15, abs=1e-4)


def test_command_adds_the_coupling_once_and_a_halved_capacitance_doubles_the_drop(tmp_path):
    arguments = ["--sweep", sweep(tmp_path, linear(20e-6)), "--waves", waves(tmp_path)]
    whole = figures(predict(*arguments, "--capacitance", 8, "--coupling", 0))
    split = figures(predict(*arguments, "--capacitance", 7.5, "--coupling", 0.5))
    half = figures(predict(*arguments, "--capacitance", 4, "--coupling", 0))
    assert split["predicted_drop_v"] == pytest.approx(whole["predicted_drop_v"], abs=1e-9)
    assert split["capacitance_ff"] == 8.0
    assert half["predicted_drop_v"] == pytest.approx(2 * whole["predicted_drop_v"], abs=1e-4)

    # the single slope leaves the coupling out
    assert split["single_slope_drop_v"] == pytest.approx(20e-6 * (FALL - (RISE + 10e-12)) / 7.5e-15, abs=1e-4)


def test_command_reads_the_simulated_drop_and_the_partner_rise(tmp_path):
    def bit(time):
        return VDD - 0.3 * min(max((time - RISE) / (FALL - RISE), 0.0), 1.0)

    def partner(time, first=0.03, second=0.01):
        return VDD + (first if abs(time - (RISE + 50e-12)) < 1e-13 else 0.0) + (second if abs(time - (RISE + 150e-12)) < 1e-13 else 0.0)

    arguments = ["--sweep", sweep(tmp_path, linear(20e-6)), "--capacitance", 8, "--coupling", 0]
    found = figures(predict(*arguments, "--waves", waves(tmp_path, bit=bit, partner=partner)))
    assert found["simulated_drop_v"] == pytest.approx(0.3, abs=1e-9)
    assert found["partner_rise_v"] == pytest.approx(0.03, abs=1e-9)
    assert found["split_mv"] == pytest.approx(300.0, abs=1e-6)

    # the greatest rise is taken in either order
    other = tmp_path / "other"
    other.mkdir()
    found = figures(predict(*arguments, "--waves", waves(other, bit=bit, partner=lambda time: partner(time, first=0.01, second=0.03))))
    assert found["partner_rise_v"] == pytest.approx(0.03, abs=1e-9)


def test_command_refuses_a_word_line_of_another_read(tmp_path):
    done = predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", waves(tmp_path, word=lambda time: trapezoid(time, rise=RISE + 600e-12, fall=FALL + 600e-12)),
                   "--capacitance", 8, "--coupling", 0)
    one_line_failure(done, "not low and then high")


def test_command_refuses_a_read_where_blb_falls(tmp_path):
    done = predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0, "--bit", 2)
    one_line_failure(done, "so BLB falls")


# broken inputs

def test_command_fails_on_a_missing_sweep(tmp_path):
    one_line_failure(predict("--sweep", tmp_path / "none.txt", "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0), "is missing")


def test_command_fails_on_a_garbled_sweep(tmp_path):
    one_line_failure(predict("--sweep", CASES / "droop_sweep_garbled.txt", "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0), "(garbled)")


def test_command_fails_on_a_missing_waveform(tmp_path):
    one_line_failure(predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", tmp_path / "none.txt", "--capacitance", 8, "--coupling", 0), "is missing")


def test_command_fails_on_a_garbled_waveform(tmp_path):
    one_line_failure(predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", CASES / "pattern_garbled.txt", "--capacitance", 8, "--coupling", 0), "(garbled)")


@pytest.mark.parametrize("damage, message", [
    ("empty", "is empty"),
    ("column", "holds no i(vbl)"),
    ("short row", "has 4 fields, not 5"),
    ("nan", "NaN or infinite"),
    ("truncated", "not the 3 by 3 of a full grid"),
    ("repeated", "repeats a point"),
])
def test_command_fails_on_a_damaged_sweep(tmp_path, damage, message):
    lines = sweep(tmp_path, linear(20e-6)).read_text().split("\n")
    if damage == "empty":
        lines = []
    elif damage == "column":
        lines[0] = lines[0].replace("i(vbl)", "i(vblb)")
    elif damage == "short row":
        lines[3] = " ".join(lines[3].split()[:4])
    elif damage == "nan":
        lines[3] = lines[3].replace(lines[3].split()[3], "nan")
    elif damage == "truncated":
        lines = lines[:-2] + [""]
    elif damage == "repeated":
        lines[2] = lines[1]
    (tmp_path / droop.SWEEP).write_text("\n".join(lines))
    one_line_failure(predict("--sweep", tmp_path / droop.SWEEP, "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0), message)


@pytest.mark.parametrize("q, fails", [(0.61, True), (0.59, False)])
def test_command_refuses_a_sweep_whose_cell_flipped(tmp_path, q, fails):
    done = predict("--sweep", sweep(tmp_path, linear(20e-6), q=q), "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0)
    if fails:
        one_line_failure(done, "flipped")
    else:
        assert done.returncode == 0, done.stderr


def test_command_refuses_a_word_line_beyond_the_sweep(tmp_path):
    done = predict("--sweep", sweep(tmp_path, linear(20e-6), words=(-0.1, 0.5, 1.1)), "--waves", waves(tmp_path), "--capacitance", 8, "--coupling", 0)
    one_line_failure(done, "outside the sweep")


@pytest.mark.parametrize("gap, fails", [(76e-12, True), (74e-12, False)])
def test_command_refuses_a_hole_in_the_read(tmp_path, gap, fails):
    path = waves(tmp_path)
    lines = path.read_text().split("\n")
    kept = [lines[0]] + [line for line in lines[1:] if line and not RISE + 100e-12 < float(line.split()[0]) < RISE + 100e-12 + gap - 1e-13]
    path.write_text("\n".join(kept) + "\n")
    done = predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", path, "--capacitance", 8, "--coupling", 0)
    if fails:
        one_line_failure(done, "rows missing")
    else:
        assert done.returncode == 0, done.stderr


def test_command_fails_on_a_waveform_that_ends_before_the_decision(tmp_path):
    path = waves(tmp_path, span=(RISE - 100e-12, FALL - 20e-12))
    one_line_failure(predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", path, "--capacitance", 8, "--coupling", 0), "truncated?")


@pytest.mark.parametrize("capacitance, coupling", [(0, 0.5), (-1, 0.5), (8, -0.1), ("nan", 0)])
def test_command_refuses_a_capacitance_that_is_no_capacitance(tmp_path, capacitance, coupling):
    done = predict("--sweep", sweep(tmp_path, linear(20e-6)), "--waves", waves(tmp_path), "--capacitance", capacitance, "--coupling", coupling)
    one_line_failure(done, "fF is not a")


# the extracted coupling

NETLIST = """* a net in pieces, as Magic writes it
.subckt pair BL3 BL4 VSS
R0 BL3 BL3__a 10
C0 BL3 BL4 1e-16
C1 BL3__a BL4__b 2.5e-16
C2 BL4__b BL3 1e-16
C3 BL3 VSS 3e-15
C4 BL33 BL4 7e-16
.ends
"""


def test_coupling_sums_every_piece_in_either_order(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST)
    assert droop.coupling(path, "bl3", "BL4") == pytest.approx(4.5e-16)
    assert droop.coupling(path, "BL4", "BL3") == pytest.approx(4.5e-16)


def test_coupling_fails_on_a_garbled_or_missing_netlist(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(NETLIST.replace("2.5e-16", "2.5e-1x"))
    done = subprocess.run([sys.executable, "-m", "kelbit.droop", "coupling", str(path), "bl3", "bl4"], cwd=ROOT, capture_output=True, text=True)
    one_line_failure(done, "(garbled)")
    done = subprocess.run([sys.executable, "-m", "kelbit.droop", "coupling", str(tmp_path / "none.spice"), "bl3", "bl4"], cwd=ROOT, capture_output=True, text=True)
    one_line_failure(done, "is missing")


# the decks

def test_committed_capacitance_deck_is_the_generator_output():
    assert (ROOT / "benches" / "bitline_cap.sp").read_text() == droop.capacitance_deck()


def test_capacitance_deck_writes_the_words_of_the_worst_read_first():
    accesses, drain = droop.writes()
    assert [row for row, *_ in accesses] == list(range(8))
    assert [data for _, data, *_ in accesses] == [access.data for access in pattern.schedule() if access.kind == "write"][:8]
    assert ACCESS.data == accesses[7][1]
    assert drain == accesses[-1][4] + pattern.EDGE + pattern.HOLD


def test_decks_keep_the_conventions():
    for text in (droop.capacitance_deck(), (ROOT / "benches" / "read_sweep.sp").read_text()):
        lines = [line.strip().lower() for line in text.split("\n")]
        assert lines[0] and not lines[0].startswith((".", "*"))
        assert not [line for line in lines if line.startswith((".lib", ".include", ".temp", ".subckt"))]
        assert ".options klu method=gear reltol=1e-4" in lines
        assert lines[-2:] == [".end", ""]


def test_capacitance_deck_on_the_bench_devices_alone(tmp_path):
    empty = tmp_path / "empty.spice"
    ports = " ".join([f"WL{row}" for row in range(8)] + [f"BL{bit}" for bit in range(8)] + [f"BLB{bit}" for bit in range(8)] + ["VDD", "VSS"])
    empty.write_text(f".subckt array8x8 {ports}\n.ends\n")
    run = spice.run(ROOT / "benches" / "bitline_cap.sp", empty, spice.corner("ss"), folder=tmp_path / "run")
    values = [run.figure(f"c_{kind}{bit}_ff") for kind in ("bl", "blb") for bit in range(8)]
    assert 1.0 < min(values) and max(values) - min(values) < 0.01
    assert abs(run.figure("coupling_bl3_bl4_ff")) < 0.01


def test_sweep_deck_meets_the_read_current_bench(tmp_path):
    if not BITCELL.is_file():
        pytest.fail(f"{BITCELL} is not built (make netlists)")
    corner = spice.corner("ss")
    run = spice.run(ROOT / "benches" / "read_sweep.sp", BITCELL, corner, folder=tmp_path / "sweep")
    table = droop.load_sweep(run.file(droop.SWEEP))
    read = spice.run(ROOT / "benches" / "iread.sp", BITCELL, corner, folder=tmp_path / "iread")
    assert 1e6 * table(VDD, VDD) == pytest.approx(read.figure("read_current_ua"), rel=1e-3)
    assert table(0.0, VDD) < 1e-3 * table(VDD, VDD)
