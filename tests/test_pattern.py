import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import pattern, spice

ROOT = Path(__file__).resolve().parent.parent
GARBLED = ROOT / "tests" / "cases" / "pattern_garbled.txt"
FIRST16 = ROOT / "tests" / "cases" / "pattern_first16.txt"
NETLIST = ROOT / "build" / "netlist" / "array8x8.spice"
VDD = 1.2
THRESHOLD = pattern.THRESHOLD_MV * 1e-3
NAMES = ["v(vdd)"] + [f"v(wl{row})" for row in range(8)] + [f"v(bl{bit})" for bit in range(8)] + [f"v(blb{bit})" for bit in range(8)]


def waves(splits=None, default=0.5, accesses=None, residuals=None):
    """Rows of a wrdata file for the schedule, each read giving the split that splits maps (read, bit) to,
    or default in the direction of the written value, after the split that residuals maps it to at its word line's rise."""
    accesses = pattern.schedule() if accesses is None else accesses
    reads = pattern.reads(accesses)
    marks = {instant for access in accesses for instant in (access.start, access.rise, access.fall, access.end)}
    grid = sorted(set(range(0, pattern.stop(accesses) + 1, pattern.STEP // 2)) | marks)
    rows, position = [], 0
    for instant in grid:
        while position + 1 < len(accesses) and accesses[position].end <= instant:
            position += 1
        access = accesses[position]
        high = access.row if access.rise <= instant <= access.fall + pattern.EDGE else None
        lines = [VDD] * 16
        if access.kind == "read" and access.rise <= instant < access.end:
            index = reads.index(access)
            for bit in range(8):
                if instant == access.rise:
                    split = (residuals or {}).get((index, bit), 0.0)
                else:
                    split = (splits or {}).get((index, bit), default if access.data[bit] else -default)
                lines[bit if split < 0 else 8 + bit] = VDD - abs(split)
        rows.append([instant * 1e-12, VDD] + [VDD if row == high else 0.0 for row in range(8)] + lines)
    return rows


def write(folder, rows, names=NAMES):
    path = Path(folder) / pattern.WAVES
    text = " ".join(["time", *names]) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def post(folder=None, through_environment=False, options=()):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    command = [sys.executable, "-m", "kelbit.pattern", "post", *options]
    if through_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    elif folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(rows):
    return pattern.figures(pattern.decide(pattern.table(NAMES, rows)))


# schedule

def test_schedule_has_32_reads_of_256_bits():
    accesses = pattern.schedule()
    assert len([access for access in accesses if access.kind == "write"]) == 16
    assert len(pattern.reads(accesses)) == 32
    assert sum(len(access.data) for access in pattern.reads(accesses)) == 256
    assert len(accesses) == 48 and pattern.stop(accesses) == 26240


def reads_after_writes(accesses):
    """For each write, the reads of its row before the row is written again."""
    counts = {}
    for position, access in enumerate(accesses):
        if access.kind != "write":
            continue
        count = 0
        for later in accesses[position + 1:]:
            if later.row == access.row:
                if later.kind == "write":
                    break
                assert later.data == access.data and later.write_cycle == access.cycle
                count += 1
        counts[access.cycle] = count
    return counts


def test_every_row_is_read_twice_after_each_of_its_writes():
    counts = reads_after_writes(pattern.schedule())
    assert sorted(counts) == list(range(16))
    assert min(counts.values()) == 2


def test_schedule_without_the_closing_reads_reads_rows_4_to_7_once():
    counts = reads_after_writes(pattern.schedule(closing=0))
    assert {cycle for cycle, count in counts.items() if count < 2} == {12, 13, 14, 15}


def test_first_16_cycles_are_those_of_the_schedule_before_the_closing_reads():
    # the record holds the 44 accesses of the 16-cycle schedule as committed before the closing reads were added
    record = [line.split() for line in FIRST16.read_text().strip().split("\n")]
    accesses = [access for access in pattern.schedule() if access.cycle < 16]
    assert len(record) == len(accesses) == 44
    for fields, access in zip(record, accesses):
        found = [access.kind, access.cycle, access.row, "".join(map(str, access.data)), access.start, access.rise, access.fall, access.end, access.write_cycle]
        assert fields == [str(value) for value in found]
    assert accesses == pattern.schedule(closing=0)


def test_closing_cycles_only_read_rows_4_to_7():
    closing = [access for access in pattern.schedule() if access.cycle >= 16]
    assert [(access.kind, access.cycle, access.row, access.write_cycle) for access in closing] == [
        ("read", 16, 4, 12), ("read", 17, 5, 13), ("read", 18, 6, 14), ("read", 19, 7, 15)]
    assert all(access.data == pattern.word(access.row, True) for access in closing)


def test_last_eight_cycles_write_the_complement():
    writes = [access for access in pattern.schedule() if access.kind == "write"]
    assert [access.row for access in writes] == [cycle % 8 for cycle in range(16)]
    for first, second in zip(writes[:8], writes[8:]):
        assert second.row == first.row
        assert second.data == tuple(1 - value for value in first.data)


def test_reads_expect_what_was_written():
    accesses = pattern.schedule()
    for cycle in range(20):
        found = [access for access in accesses if access.cycle == cycle]
        if cycle < 16:
            assert [access.kind for access in found] == ["write", "read"] + (["read"] if cycle >= 4 else [])
            assert found[1].row == cycle % 8 and found[1].data == found[0].data and found[1].write_cycle == cycle
        else:
            assert [access.kind for access in found] == ["read"]
        if cycle >= 4:
            earlier = found[-1]
            assert earlier.row == (cycle - 4) % 8 and earlier.write_cycle == cycle - 4
            assert earlier.data == pattern.word((cycle - 4) % 8, cycle - 4 >= 8)


def test_pattern_tells_every_row_and_column_apart():
    words = [pattern.word(row, False) for row in range(8)]
    assert len(set(words)) == 8
    assert len({tuple(word[bit] for word in words) for bit in range(8)}) == 8
    assert all(0 < sum(word) < 8 for word in words)


def test_access_phases_do_not_overlap():
    accesses = pattern.schedule()
    for access in accesses:
        assert access.start + pattern.PRECHARGE + pattern.EDGE < access.rise < access.fall < access.end
    assert all(before.end == after.start for before, after in zip(accesses, accesses[1:]))


# deck

def test_committed_deck_is_the_generator_output():
    assert (ROOT / "benches" / "pattern.sp").read_text() == pattern.deck()


def test_deck_command_prints_the_committed_deck_by_default():
    done = subprocess.run([sys.executable, "-m", "kelbit.pattern", "deck"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == (ROOT / "benches" / "pattern.sp").read_text()


def test_deck_title_and_tran_cover_the_closing_reads():
    lines = pattern.deck().split("\n")
    assert lines[0] == "array8x8 write and read pattern, 16 write cycles and 4 read-only cycles"
    assert "tran 1p 26240p 0 50p" in lines


def test_deck_pulses_change_only_their_phases():
    pulses = pattern.Pulses(precharge=150, write=125, read=75)
    accesses = pattern.schedule(pulses)
    assert [(access.kind, access.row, access.data) for access in accesses] == [(access.kind, access.row, access.data) for access in pattern.schedule()]
    for access in accesses:
        assert access.rise - access.start == 150 + pattern.EDGE + pattern.SETUP
        assert access.fall - access.rise == (125 if access.kind == "write" else 75)
    text = pattern.deck(pulses)
    assert "python -m kelbit.pattern deck --precharge 150 --write 125 --read 75" in text
    assert "its post is python -m kelbit.pattern post --precharge 150 --write 125 --read 75" in text
    assert f"tran 1p {pattern.stop(accesses)}p 0 50p" in text
    assert pattern.deck(pattern.Pulses()) == pattern.deck()


@pytest.mark.parametrize("name", ["precharge", "write", "read"])
def test_pulse_just_past_and_at_the_edge_length(name):
    assert getattr(pattern.Pulses(**{name: pattern.EDGE}), name) == pattern.EDGE
    with pytest.raises(pattern.PatternError, match=f"the {name} pulse of 19 ps"):
        pattern.Pulses(**{name: pattern.EDGE - 1})


@pytest.mark.parametrize("option, message", [(["--read", "19"], "the read pulse of 19 ps is not"),
                                             (["--write", "x"], "argument --write: invalid int value: 'x'"),
                                             (["--precharge"], "argument --precharge: expected one argument")])
def test_deck_command_refuses_a_bad_pulse_in_one_line(option, message):
    done = subprocess.run([sys.executable, "-m", "kelbit.pattern", "deck", *option], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and message in lines[0]


def test_deck_keeps_the_conventions():
    text = pattern.deck()
    lines = [line.strip().lower() for line in text.split("\n")]
    assert lines[0] and not lines[0].startswith((".", "*"))
    assert not [line for line in lines if re.match(r"\.(lib|include|inc|temp|subckt|options?\s+seed)\b", line)]
    ports = " ".join([f"wl{row}" for row in range(8)] + [f"bl{bit}" for bit in range(8)] + [f"blb{bit}" for bit in range(8)])
    assert f"xdut {ports} vdd 0 array8x8" in lines
    assert "vdd vdd 0 {vdd}" in lines
    assert lines[-2:] == [".end", ""]
    assert "kelbit/pattern.py" in text


def test_deck_builds_its_circuits_from_kit_devices():
    circuit = pattern.deck().split("\n.control")[0].split("\n")[1:]
    lines = [line.split() for line in circuit if line and not line.startswith(("*", "+", "."))]
    assert {fields[0][0].lower() for fields in lines} == {"x", "v"}

    # sources give the supply or a logic level by PWL, on the lines that follow them
    sources = [fields for fields in lines if fields[0].lower().startswith("v")]
    assert sources[0] == ["vdd", "vdd", "0", "{vdd}"]
    assert all(len(fields) == 3 and fields[2] == "0" for fields in sources[1:])

    devices = [fields for fields in lines if fields[0].startswith("X") and fields[0] != "xdut"]
    assert all(fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for fields in devices)
    assert all(fields[4] == ("vdd" if fields[5] == "sg13_lv_pmos" else "0") for fields in devices)
    assert len(devices) == 2 + 8 * 3 + 8 * 2 + 16


# decisions

@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("size, correct", [(THRESHOLD + 1e-3, True), (THRESHOLD, True), (THRESHOLD - 1e-3, False),
                                           (-0.5, False), (0.0, False)])
def test_bit_decision_at_the_threshold(value, size, correct):
    access = pattern.reads()[0]
    bit = pattern.Bit(access, 0, value, size if value else -size)
    assert bit.correct is correct


def test_written_one_just_above_and_below_the_threshold():
    reads = pattern.reads()
    index, bit = next((index, bit) for index, access in enumerate(reads) for bit in range(8) if access.data[bit])
    assert figures(waves({(index, bit): THRESHOLD + 1e-3}))["bit_errors"] == 0
    assert figures(waves({(index, bit): THRESHOLD - 1e-3}))["bit_errors"] == 1
    assert figures(waves({(index, bit): -0.5}))["bit_errors"] == 1


def test_good_run_counts_every_bit():
    found = figures(waves())
    assert found == {"bit_errors": 0, "bits_checked": 256, "min_split_mv": pytest.approx(500.0, abs=1e-3), "residual_split_mv": pytest.approx(0.0, abs=1e-6)}


@pytest.mark.parametrize("place", [(0, 0), (31, 7), (31, 0), (0, 7)])
def test_min_split_picks_the_least_in_either_order(place):
    reads = pattern.reads()
    index, bit = place
    sign = 1 if reads[index].data[bit] else -1
    splits = {place: sign * 0.2, (13, 3): (1 if reads[13].data[3] else -1) * 0.35}
    found = figures(waves(splits))
    assert found["min_split_mv"] == pytest.approx(200.0, abs=1e-3)
    assert found["bit_errors"] == 0


@pytest.mark.parametrize("first, second", [((0, 0), (31, 7)), ((31, 7), (0, 0)), ((4, 2), (4, 3))])
@pytest.mark.parametrize("sign", [1, -1])
def test_residual_split_is_the_greatest_of_either_sign(first, second, sign):
    found = figures(waves(residuals={first: sign * 0.020, second: -sign * 0.035}))
    assert found["residual_split_mv"] == pytest.approx(35.0, abs=1e-3)
    assert found["bit_errors"] == 0 and found["min_split_mv"] == pytest.approx(500.0, abs=1e-3)


def test_wrong_sign_gives_a_negative_min_split():
    reads = pattern.reads()
    sign = 1 if reads[5].data[2] else -1
    found = figures(waves({(5, 2): -sign * 0.25}))
    assert found["bit_errors"] == 1
    assert found["min_split_mv"] == pytest.approx(-250.0, abs=1e-3)


def test_every_read_and_bit_is_decided_on_its_own():
    reads = pattern.reads()
    splits = {(index, bit): (-1 if reads[index].data[bit] else 1) * 0.3 for index in range(0, 32, 3) for bit in range(index % 8, 8, 4)}
    assert figures(waves(splits))["bit_errors"] == len(splits)


def test_bit_line_swap_is_all_errors():
    rows = waves()
    swapped = [row[:10] + row[18:26] + row[10:18] for row in rows]
    assert figures(swapped)["bit_errors"] == 256


def test_word_line_of_another_row_is_refused():
    rows = waves()
    swapped = [row[:2] + [row[3], row[2]] + row[4:] for row in rows]
    with pytest.raises(pattern.PatternError, match="word lines above vdd/2 are \\[1\\]"):
        figures(swapped)


# the post's output and refusals

def test_post_prints_clean_figures(tmp_path):
    write(tmp_path, waves({(3, 4): (1 if pattern.reads()[3].data[4] else -1) * 0.05}))
    for through_environment in (False, True):
        done = post(tmp_path, through_environment)
        assert done.returncode == 0, done.stderr
        assert done.stdout.split("\n") == ["bit_errors = 1", "bits_checked = 256", "min_split_mv = 50.0", "residual_split_mv = 0.0", ""]
        assert done.stderr == ""


def test_post_reads_a_run_of_the_closing_reads_with_its_own_pulses(tmp_path):
    accesses = pattern.schedule(pattern.Pulses(read=75))
    last = len(pattern.reads(accesses)) - 1
    write(tmp_path, waves({(last, 6): -0.3 if accesses[-1].data[6] else 0.3}, accesses=accesses))
    done = post(tmp_path, options=["--read", "75"])
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n") == ["bit_errors = 1", "bits_checked = 256", "min_split_mv = -300.0", "residual_split_mv = 0.0", ""]

    # the bench's own pulses make a longer schedule, so the same file is refused as short
    one_line_failure(post(tmp_path), "short of the schedule's 0 to 2.624e-08 s")


def test_post_refuses_a_run_with_other_pulses_that_covers_the_schedule(tmp_path):
    write(tmp_path, waves(accesses=pattern.schedule(pattern.Pulses(precharge=250))))
    one_line_failure(post(tmp_path), "the word lines above vdd/2 are none")


def one_line_failure(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("pattern post:")
    assert message in lines[0]


def test_post_fails_on_a_missing_file(tmp_path):
    one_line_failure(post(tmp_path), "bitlines.txt is missing")


def test_post_fails_without_a_folder():
    one_line_failure(post(), "no run folder")


def test_post_fails_on_a_run_of_the_schedule_without_the_closing_reads(tmp_path):
    write(tmp_path, waves(accesses=pattern.schedule(closing=0)))
    one_line_failure(post(tmp_path), "short of the schedule's 0 to 2.624e-08 s")


def test_post_refuses_a_bad_pulse_in_one_line(tmp_path):
    write(tmp_path, waves())
    one_line_failure(post(tmp_path, options=["--precharge", "0"]), "the precharge pulse of 0 ps is not")


def test_post_fails_on_a_garbled_file(tmp_path):
    (tmp_path / pattern.WAVES).write_text(GARBLED.read_text())
    one_line_failure(post(tmp_path), "(garbled)")


@pytest.mark.parametrize("damage, message", [
    ("empty", "is empty"),
    ("no header", "no header of vector names"),
    ("column", "holds no v(bl3)"),
    ("short row", "has 25 fields, not 26"),
    ("nan", "NaN or infinite"),
    ("truncated", "short of the schedule"),
    ("hole", "rows missing"),
    ("backwards", "time runs backwards"),
])
def test_post_fails_on_damaged_data(tmp_path, damage, message):
    rows = waves()
    names = NAMES
    if damage == "column":
        names = [name for name in NAMES if name != "v(bl3)"]
        rows = [row[:1 + NAMES.index("v(bl3)")] + row[2 + NAMES.index("v(bl3)"):] for row in rows]
    elif damage == "short row":
        rows[100] = rows[100][:-1]
    elif damage == "nan":
        rows[200][12] = float("nan")
    elif damage == "truncated":
        rows = [row for row in rows if row[0] < pattern.reads()[-1].fall * 1e-12]
    elif damage == "hole":
        read = pattern.reads()[10]
        rows = [row for row in rows if not read.rise * 1e-12 <= row[0] <= read.end * 1e-12]
    elif damage == "backwards":
        rows[300], rows[301] = rows[301], rows[300]
    path = write(tmp_path, rows, names)
    if damage == "empty":
        path.write_text("")
    elif damage == "no header":
        path.write_text("\n".join(path.read_text().split("\n")[1:]))
    one_line_failure(post(tmp_path), message)


def test_post_keeps_to_the_standard_library():
    probe = "import sys, kelbit.pattern; print(sorted(name for name in ('numpy', 'scipy', 'matplotlib') if name in sys.modules))"
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert done.stdout.strip() == "[]"


# one run of the deck on the schematic

def test_deck_at_tt_reads_back_every_bit(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built (make netlists)")
    run = spice.run(ROOT / "benches" / "pattern.sp", NETLIST, spice.corner("tt"), folder=tmp_path / "run")
    found = spice.post(f"{sys.executable} -m kelbit.pattern post", run, spice.corner("tt"))
    assert found["bit_errors"] == 0
    assert found["bits_checked"] == 256
    assert found["min_split_mv"] > 3 * pattern.THRESHOLD_MV
