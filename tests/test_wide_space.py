import re

import pytest
from kit_drc import kit_markers, write

from kelbit.checks import open_cell, wide_space
from kelbit.layout.rules import KitRuleError, document_text, parse_values, rules_document

FIGURE = re.compile(r"smallest space (\d+\.\d+) um at \((-?\d+\.\d+), (-?\d+\.\d+)\).*: (pass|fail)$")




def run(tmp_path, shapes):
    """(overall pass, {rule label: line}) for a layout of boxes."""
    layout, cell = open_cell(write(tmp_path / "case.gds", shapes))
    passed, lines = wide_space.check(layout, cell)
    return passed, {line.split()[0]: line for line in lines}


def figure(line):
    found = FIGURE.search(line)
    assert found, line
    distance, x, y, verdict = found.groups()
    return float(distance), float(x), float(y), verdict == "pass"


def pair(layer, width, space, run, neighbour=0.16, x=0, y=0):
    """A line of a width and a neighbour at a space beside it, both as long as the run."""
    return [(layer, (x, y, x + width, y + run)), (layer, (x + width + space, y, x + width + space + neighbour, y + run))]


def jogged(layer, width, space, near=0.0, far=0.0, facing=0.0, neighbour=0.2, length=2.0, flip=False, x=0):
    """A line beside a neighbour over a length, both stepped halfway along.

    Over the upper half the line's facing side steps back by `near` and its other side by `far`, and the neighbour's
    facing side steps back by `facing`. `flip` turns the layout upside down.
    """
    half, left = length / 2, width + space
    boxes = [(0, 0, width, half), (far, half, width - near, length), (left, 0, left + neighbour, half), (left + facing, half, left + facing + neighbour, length)]
    if flip:
        boxes = [(x1, length - y2, x2, length - y1) for x1, y1, x2, y2 in boxes]
    return [(layer, (x1 + x, y1, x2 + x, y2)) for x1, y1, x2, y2 in boxes]


def test_limits_match_kit():
    try:
        text = document_text(rules_document())
    except KitRuleError as error:
        pytest.fail(f"the kit's layout rules can't be read: {error}")
    assert parse_values(text, wide_space.LIMITS) == {name: space for name, (_, _, _, space) in wide_space.LIMITS.items()}

    # width and run sit in the description, which wraps onto the next line
    lines = text.splitlines()
    for name, (_, width, length, _) in wide_space.LIMITS.items():
        start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
        description = lines[start].rsplit(None, 1)[0] + " " + lines[start + 1]
        found = re.search(r"wider than\s+(\d+\.\d+)\s*µm\s+and the parallel run is more than\s+(\d+\.\d+)\s*µm", description)
        assert found, description
        assert (float(found[1]), float(found[2])) == (width, length)


@pytest.mark.parametrize("space, passed", [(0.215, False), (0.225, True)])
def test_metal1(tmp_path, space, passed):
    result, lines = run(tmp_path, pair("Metal1", 0.31, space, 1.1))
    assert result is passed
    distance, x, y, verdict = figure(lines["M1.e"])
    assert (distance, verdict) == (pytest.approx(space), passed)
    assert (x, y) == pytest.approx((0.31 + space / 2, 0.55), abs=0.001)
    assert "no line wider" in lines["M1.f"]


def test_narrow_line_not_counted(tmp_path):
    passed, lines = run(tmp_path, pair("Metal1", 0.29, 0.19, 1.1))
    assert passed
    assert "no line wider than 0.3 um" in lines["M1.e"]


def test_short_wide_part(tmp_path):
    passed, lines = run(tmp_path, [("Metal1", (0, 0, 0.31, 0.31)), ("Metal1", (0.5, -1, 0.66, 1.3))])
    assert passed
    assert "no wide part runs that far" in lines["M1.e"]


@pytest.mark.parametrize("run_length, passed", [(0.9, True), (1.0, True), (1.1, False)])
def test_parallel_run(tmp_path, run_length, passed):
    shapes = [("Metal1", (0, 0, 0.31, 2)), ("Metal1", (0.5, 0.2, 0.66, 0.2 + run_length))]
    result, lines = run(tmp_path, shapes)
    assert result is passed
    if passed:
        assert "no space under" in lines["M1.e"]
    else:
        assert figure(lines["M1.e"])[0] == pytest.approx(0.19)


@pytest.mark.parametrize("layer", ["Metal2", "Metal5"])
@pytest.mark.parametrize("space, passed", [(0.235, False), (0.245, True)])
def test_metal_n(tmp_path, layer, space, passed):
    result, lines = run(tmp_path, pair(layer, 0.40, space, 1.1, neighbour=0.2))
    assert result is passed
    assert figure(lines[f"M{layer[-1]}.e"])[::3] == (pytest.approx(space), passed)
    assert "no line wider than 0.39 um" in lines["M3.e"]


def test_metal_n_line_of_limit_width(tmp_path):
    passed, lines = run(tmp_path, pair("Metal2", 0.39, 0.22, 1.1, neighbour=0.2))
    assert passed
    assert "no line wider than 0.39 um" in lines["M2.e"]


@pytest.mark.parametrize("space, passed", [(0.595, False), (0.605, True)])
def test_ten_micron_line(tmp_path, space, passed):
    result, lines = run(tmp_path, pair("Metal1", 10.1, space, 10.1))
    assert result is passed
    assert figure(lines["M1.f"])[::3] == (pytest.approx(space), passed)
    assert figure(lines["M1.e"])[::3] == (pytest.approx(space), True)


@pytest.mark.parametrize("space, passed", [(4.99, False), (5.01, True)])
def test_top_metal2(tmp_path, space, passed):
    result, lines = run(tmp_path, pair("TopMetal2", 5.1, space, 51, neighbour=2))
    assert result is passed
    assert figure(lines["TM2.bR"])[::3] == (pytest.approx(space), passed)


def test_top_metal2_inductor_left_out(tmp_path):
    shapes = pair("TopMetal2", 5.1, 4.99, 51, neighbour=2) + [("IND", (-1, -1, 6, 52))]
    passed, lines = run(tmp_path, shapes)
    assert passed
    assert "no line wider than 5 um" in lines["TM2.bR"]


@pytest.mark.parametrize("side", [1, -1])
def test_smallest_of_two(tmp_path, side):
    # a 0.31 um line with neighbours at 0.23 um on one side and 0.25 um on the other
    near = (0.31 + 0.23, 0.31 + 0.39) if side > 0 else (-0.23 - 0.16, -0.23)
    far = (-0.25 - 0.16, -0.25) if side > 0 else (0.31 + 0.25, 0.31 + 0.41)
    shapes = [("Metal1", (near[0], 0, near[1], 1.1)), ("Metal1", (0, 0, 0.31, 1.1)), ("Metal1", (far[0], 0, far[1], 1.1))]
    passed, lines = run(tmp_path, shapes)
    assert passed
    distance, x, _, _ = figure(lines["M1.e"])
    assert distance == pytest.approx(0.23)
    assert x == pytest.approx(0.31 + 0.115 if side > 0 else -0.115, abs=0.001)


def test_notch_beside_wide_arm(tmp_path):
    # a U with one wide arm: the notch faces the wide arm over 1.1 um
    shapes = [("Metal1", (0, 0, 0.31, 1.3)), ("Metal1", (0, 0, 0.68, 0.2)), ("Metal1", (0.52, 0, 0.68, 1.3))]
    passed, lines = run(tmp_path, shapes)
    assert not passed
    assert figure(lines["M1.e"])[0] == pytest.approx(0.21)



STEPS = {"near": {"near": 0.005}, "far": {"far": 0.005}, "neighbour": {"facing": 0.005}, "both": {"near": 0.005, "facing": 0.005}}


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("steps", STEPS.values(), ids=STEPS)
@pytest.mark.parametrize("space, passed", [(0.215, False), (0.22, True)])
def test_jogged_metal1(tmp_path, space, passed, steps, flip):
    # a 5 nm step on either side of either line, the closer half first or second
    result, lines = run(tmp_path, jogged("Metal1", 0.31, space, **steps, flip=flip))
    assert result is passed
    distance, x, y, verdict = figure(lines["M1.e"])
    assert (distance, verdict) == (pytest.approx(space), passed)
    middle = 1.0 if steps == STEPS["far"] else 1.5 if flip else 0.5
    assert (x, y) == pytest.approx((0.31 + space / 2, middle), abs=0.001)


@pytest.mark.xfail(strict=True, reason="a step of more than JOG (10 nm) in the space ends the run, as every step does in the kit's deck")
def test_space_step_past_jog(tmp_path):
    # 0.215 um over the lower half and 0.23 um over the upper
    passed, lines = run(tmp_path, jogged("Metal1", 0.31, 0.215, near=0.005, facing=0.01))
    assert not passed


@pytest.mark.parametrize("flip", [False, True])
def test_step_ends_run_from_either_side(tmp_path, flip):
    # 0.23 um over one half and 0.26 um over the other, so neither stretch runs over 1 um
    passed, lines = run(tmp_path, jogged("Metal1", 0.31, 0.23, facing=0.03, flip=flip))
    assert passed
    assert "no space under" in lines["M1.e"]


@pytest.mark.parametrize("side", ["near", "far"])
def test_narrow_half_ends_run(tmp_path, side):
    # a 15 nm step leaves the upper half 0.295 um wide, so the wide line runs 1 um
    passed, lines = run(tmp_path, jogged("Metal1", 0.31, 0.215, **{side: 0.015}))
    assert passed
    assert "no space under" in lines["M1.e"]


@pytest.mark.parametrize("space, passed", [(0.235, False), (0.24, True)])
def test_jogged_metal2(tmp_path, space, passed):
    result, lines = run(tmp_path, jogged("Metal2", 0.40, space, near=0.005))
    assert result is passed
    assert figure(lines["M2.e"])[::3] == (pytest.approx(space), passed)


def test_runs_of_separate_lines_not_joined(tmp_path):
    # two wide lines 3 um apart, each beside a neighbour at 0.215 um over 1 um, the second starting where the first ends
    passed, lines = run(tmp_path, pair("Metal1", 0.31, 0.215, 1.0) + pair("Metal1", 0.31, 0.215, 1.0, x=3, y=1))
    assert passed
    assert "no space under" in lines["M1.e"]




def test_kit_deck_agrees(tmp_path):
    # each rule's just-past layout with its just-inside twin 20 um to the right
    sites = {
        "M1.e": ("Metal1", 0.31, (0.215, 0.225), 1.1, 0.16, 0),
        "M2.e": ("Metal2", 0.40, (0.235, 0.245), 1.1, 0.2, 10),
        "M1.f": ("Metal1", 10.1, (0.595, 0.605), 10.1, 0.16, 20),
        "TM2.bR": ("TopMetal2", 5.1, (4.99, 5.01), 51, 2, 40),
    }
    shapes = []
    for layer, width, spaces, run_length, neighbour, y in sites.values():
        for x, space in zip((0, 40), spaces):
            shapes += pair(layer, width, space, run_length, neighbour, x, y)
    gds = write(tmp_path / "kit.gds", shapes)
    passed, lines = run(tmp_path, shapes)
    assert not passed

    markers = kit_markers(gds, ["metal1", "metaln", "topmetal2"], tmp_path / "kit")
    wide = {name: boxes for name, boxes in markers.items() if name in lines}
    assert sorted(wide) == sorted(sites)
    for name, (_, _, spaces, _, _, _) in sites.items():
        distance, x, y, verdict = figure(lines[name])
        assert (distance, verdict) == (pytest.approx(spaces[0]), False)
        (box,) = wide[name]
        assert (box.center().x, box.center().y) == pytest.approx((x, y), abs=0.001)
        assert box.width() == pytest.approx(spaces[0])



def test_kit_deck_on_jogged_lines(tmp_path):
    # the kit's deck measures each edge pair alone, so it flags a stepped line only where one stretch runs over 1 um
    sites = {"near": 0, "far": 10, "neighbour": 20, "both": 30}
    shapes = [shape for name, x in sites.items() for shape in jogged("Metal1", 0.31, 0.215, **STEPS[name], x=x)]
    shapes += jogged("Metal1", 0.31, 0.22, near=0.005, x=40) + jogged("Metal2", 0.40, 0.235, near=0.005, x=50)
    shapes += jogged("Metal1", 0.31, 0.215, near=0.005, length=2.4, x=60)
    gds = write(tmp_path / "kit.gds", shapes)
    markers = kit_markers(gds, ["metal1", "metaln"], tmp_path / "kit")
    assert sorted(markers) == ["M1.e"]
    found = sorted((box.left, box.bottom, box.right, box.top) for box in markers["M1.e"])

    # the edge of the 1.2 um stretch, with the neighbour's edge taken out to 0.22 um euclidean
    assert found == [pytest.approx((10.31, 0, 10.525, 2)), pytest.approx((60.31, 0, 60.525, 1.247), abs=0.001)]

    for name, x in sites.items():
        passed, lines = run(tmp_path, jogged("Metal1", 0.31, 0.215, **STEPS[name], x=x))
        assert not passed, name
