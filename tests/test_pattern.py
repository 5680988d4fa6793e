import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import pattern, spice

ROOT = Path(__file__).resolve().parent.parent
GARBLED = ROOT / "tests" / "cases" / "pattern_garbled.txt"
NETLIST = ROOT / "build" / "netlist" / "array8x8.spice"
VDD = 1.2
THRESHOLD = pattern.THRESHOLD_MV * 1e-3
NAMES = ["v(vdd)"] + [f"v(wl{row})" for row in range(8)] + [f"v(bl{bit})" for bit in range(8)] + [f"v(blb{bit})" for bit in range(8)]


def waves(splits=None, default=0.5):
    """Rows of a wrdata file for the schedule, each read giving the split that splits maps (read, bit) to,
    or default in the direction of the written value."""
    accesses = pattern.schedule()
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
                split = (splits or {}).get((index, bit), default if access.data[bit] else -default)
                lines[bit if split < 0 else 8 + bit] = VDD - abs(split)
        rows.append([instant * 1e-12, VDD] + [VDD if row == high else 0.0 for row in range(8)] + lines)
    return rows


def write(folder, rows, names=NAMES):
    path = Path(folder) / pattern.WAVES
    text = " ".join(["time", *names]) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def post(folder=None, through_environment=False):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    command = [sys.executable, "-m", "kelbit.pattern", "post"]
    if through_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    elif folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(rows):
    return pattern.figures(pattern.decide(pattern.table(NAMES, rows)))


# schedule

def test_schedule_has_28_reads_of_224_bits():
    accesses = pattern.schedule()
    assert len([access for access in accesses if access.kind == "write"]) == 16
    assert len(pattern.reads(accesses)) == 28
    assert sum(len(access.data) for access in pattern.reads(accesses)) == 224


def test_last_eight_cycles_write_the_complement():
    writes = [access for access in pattern.schedule() if access.kind == "write"]
    assert [access.row for access in writes] == [cycle % 8 for cycle in range(16)]
    for first, second in zip(writes[:8], writes[8:]):
        assert second.row == first.row
        assert second.data == tuple(1 - value for value in first.data)


def test_reads_expect_what_was_written():
    accesses = pattern.schedule()
    for cycle in range(16):
        found = [access for access in accesses if access.cycle == cycle]
        assert [access.kind for access in found] == ["write", "read"] + (["read"] if cycle >= 4 else [])
        assert found[1].row == cycle % 8 and found[1].data == found[0].data and found[1].write_cycle == cycle
        if cycle >= 4:
            earlier = found[2]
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
    assert found == {"bit_errors": 0, "bits_checked": 224, "min_split_mv": pytest.approx(500.0, abs=1e-3)}


@pytest.mark.parametrize("place", [(0, 0), (27, 7), (27, 0), (0, 7)])
def test_min_split_picks_the_least_in_either_order(place):
    reads = pattern.reads()
    index, bit = place
    sign = 1 if reads[index].data[bit] else -1
    splits = {place: sign * 0.2, (13, 3): (1 if reads[13].data[3] else -1) * 0.35}
    found = figures(waves(splits))
    assert found["min_split_mv"] == pytest.approx(200.0, abs=1e-3)
    assert found["bit_errors"] == 0


def test_wrong_sign_gives_a_negative_min_split():
    reads = pattern.reads()
    sign = 1 if reads[5].data[2] else -1
    found = figures(waves({(5, 2): -sign * 0.25}))
    assert found["bit_errors"] == 1
    assert found["min_split_mv"] == pytest.approx(-250.0, abs=1e-3)


def test_every_read_and_bit_is_decided_on_its_own():
    reads = pattern.reads()
    splits = {(index, bit): (-1 if reads[index].data[bit] else 1) * 0.3 for index in range(0, 28, 3) for bit in range(index % 8, 8, 4)}
    assert figures(waves(splits))["bit_errors"] == len(splits)


def test_bit_line_swap_is_all_errors():
    rows = waves()
    swapped = [row[:10] + row[18:26] + row[10:18] for row in rows]
    assert figures(swapped)["bit_errors"] == 224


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
        assert done.stdout.split("\n") == ["bit_errors = 1", "bits_checked = 224", "min_split_mv = 50.0", ""]
        assert done.stderr == ""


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
    assert found["bits_checked"] == 224
    assert found["min_split_mv"] > 3 * pattern.THRESHOLD_MV
