import math
import re
import subprocess
import sys

import klayout.db as db
import pytest
from kit_drc import kit_markers, write

from kelbit.checks import latchup, open_cell
from kelbit.layout.rules import KitRuleError, kit_values

TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1))]
FIGURE = re.compile(r"tie (\d+\.\d+) um at \((-?\d+\.\d+), (-?\d+\.\d+)\)")




def run(tmp_path, shapes):
    layout, cell = open_cell(write(tmp_path / "case.gds", shapes))
    passed, lines = latchup.check(layout, cell)
    assert len(lines) == 1
    found = FIGURE.search(lines[0])
    figure = tuple(float(value) for value in found.groups()) if found else None
    return passed, figure, lines[0]


def test_limit_matches_kit():
    try:
        kit = kit_values(latchup.LIMITS)
    except KitRuleError as error:
        pytest.fail(f"the kit's layout rules can't be read: {error}")
    assert kit == latchup.LIMITS


@pytest.mark.parametrize("far, passed", [(20.99, True), (21.01, False)])
def test_limit_along_an_axis(tmp_path, far, passed):
    result, (distance, x, _), _ = run(tmp_path, TIE + [("Activ", (19, 0, far, 1))])
    assert result is passed
    assert distance == pytest.approx(far - 1, abs=0.002)
    assert x == pytest.approx(far, abs=0.002)


def test_diagonal_distance(tmp_path):
    passed, (distance, x, y), _ = run(tmp_path, TIE + [("Activ", (12.5, 16.5, 12.99, 16.99))])
    assert passed
    assert distance == pytest.approx(math.hypot(11.99, 15.99), abs=0.003)
    assert (x, y) == pytest.approx((12.99, 16.99), abs=0.002)


@pytest.mark.parametrize("end, passed", [(41, True), (43, False)])
def test_worst_point_between_two_ties(tmp_path, end, passed):
    # N+ butted to a tie at each end is farthest from both half way, not at a corner
    shapes = [("Activ", (0, 0, end, 10)), ("pSD", (-0.1, -0.1, 1, 10.1)), ("pSD", (end - 1, -0.1, end + 0.1, 10.1))]
    result, (distance, x, _), _ = run(tmp_path, shapes)
    assert result is passed
    assert distance == pytest.approx(end / 2 - 1, abs=0.003)
    assert x == pytest.approx(end / 2, abs=0.003)


def test_no_tie(tmp_path):
    passed, figure, line = run(tmp_path, [("Activ", (5, 0, 6, 1))])
    assert not passed and figure is None
    assert "no substrate tie" in line


def test_tie_in_nwell_is_no_tie(tmp_path):
    passed, _, line = run(tmp_path, TIE + [("NWell", (-1, -1, 2, 2)), ("Activ", (5, 0, 6, 1))])
    assert not passed
    assert "no substrate tie" in line


def test_nplus_in_nwell_not_counted(tmp_path):
    shapes = TIE + [("Activ", (5, 0, 6, 1)), ("Activ", (40, 0, 41, 1)), ("NWell", (39, -1, 42, 2))]
    passed, (distance, x, _), _ = run(tmp_path, shapes)
    assert passed
    assert distance == pytest.approx(5, abs=0.002)
    assert x == pytest.approx(6, abs=0.002)


def test_no_nplus(tmp_path):
    passed, figure, line = run(tmp_path, TIE)
    assert passed and figure is None
    assert "no N+ Activ" in line


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("side", [1, -1])
def test_worst_of_two(tmp_path, side, order):
    # near: 10 um from the tie, far: 16 um, on opposite sides
    near = (0.5 + side * 10, 0, 0.5 + side * 10.5, 1)
    far = (0.5 - side * 15.5, 0, 0.5 - side * 16.5, 1)
    boxes = [("Activ", (min(box[0], box[2]), 0, max(box[0], box[2]), 1)) for box in (near, far)]
    passed, (distance, x, _), _ = run(tmp_path, TIE + boxes[::order])
    assert passed
    assert distance == pytest.approx(16, abs=0.002)
    assert x == pytest.approx(0.5 - side * 16.5, abs=0.002)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", *arguments], capture_output=True, text=True)


def test_command_exit_codes(tmp_path):
    inside = write(tmp_path / "inside.gds", TIE + [("Activ", (19, 0, 20.99, 1))])
    past = write(tmp_path / "past.gds", TIE + [("Activ", (19, 0, 21.01, 1))])
    assert command("kelbit.checks.latchup", str(inside)).returncode == 0
    result = command("kelbit.checks.latchup", str(past), "--cell", "top")
    assert result.returncode == 1
    assert "20.010 um" in result.stdout


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def text_file(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    return path


def empty(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    return path


def two_tops(tmp_path):
    path = tmp_path / "tops.gds"
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(path))
    return path


@pytest.mark.parametrize("module", ["kelbit.checks.latchup", "kelbit.checks.wide_space"])
@pytest.mark.parametrize("case", ["missing", "garbled", "text", "empty", "cell", "tops"])
def test_command_refuses_bad_input(tmp_path, module, case):
    arguments = {
        "missing": lambda: [str(tmp_path / "absent.gds")],
        "garbled": lambda: [str(garbled(tmp_path))],
        "text": lambda: [str(text_file(tmp_path))],
        "empty": lambda: [str(empty(tmp_path))],
        "cell": lambda: [str(write(tmp_path / "case.gds", TIE)), "--cell", "array8x8"],
        "tops": lambda: [str(two_tops(tmp_path))],
    }[case]()
    result = command(module, *arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_run_every_layout(tmp_path):
    shapes = TIE + [("Activ", (5, 0, 6, 1)), ("Metal1", (0, 0, 0.31, 1.1))]
    for name in ("array8x8", "bitcell_strip", "dac6"):
        write(tmp_path / f"{name}.gds", shapes, name)
    result = command("kelbit.checks.run", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("LU.b") == 3
    assert result.stdout.count("M1.e") == 3
    assert "lone bitcell carries no substrate tie" in result.stdout


def test_run_fails_without_dac6(tmp_path):
    for name in ("array8x8", "bitcell_strip"):
        write(tmp_path / f"{name}.gds", TIE + [("Activ", (5, 0, 6, 1))], name)
    result = command("kelbit.checks.run", str(tmp_path))
    assert result.returncode == 1
    assert result.stderr == f"kelbit.checks.run: no GDS file at {tmp_path / 'dac6.gds'}\n"


@pytest.mark.parametrize("case", ["missing", "violation"])
def test_run_fails(tmp_path, case):
    write(tmp_path / "array8x8.gds", TIE + [("Activ", (5, 0, 6, 1))], "array8x8")
    if case == "violation":
        write(tmp_path / "bitcell_strip.gds", TIE + [("Activ", (30, 0, 31, 1))], "bitcell_strip")
    result = command("kelbit.checks.run", str(tmp_path))
    assert result.returncode != 0
    assert "Traceback" not in result.stderr




def test_kit_deck_agrees(tmp_path):
    # a just-inside site at the origin and, 100 um away, N+ whose nearest part is just past the limit,
    # because the kit's deck flags only N+ that lies wholly out of reach
    beyond = (121.01, 0, 121.5, 1)
    shapes = TIE + [("Activ", (19, 0, 20.99, 1)), ("Activ", (100, 0, 101, 1)), ("pSD", (99.9, -0.1, 101.1, 1.1)), ("Activ", beyond)]
    gds = write(tmp_path / "kit.gds", shapes)
    passed, (distance, x, y), _ = run(tmp_path, shapes)
    assert not passed
    assert (distance, x) == (pytest.approx(20.5, abs=0.002), pytest.approx(121.5, abs=0.002))

    markers = kit_markers(gds, ["latchup"], tmp_path / "kit")
    assert list(markers) == ["LU.b"]
    (box,) = markers["LU.b"]
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(beyond)
    assert box.contains(db.DPoint(x, y))
