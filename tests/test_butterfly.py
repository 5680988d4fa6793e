import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kelbit import butterfly

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STEP = 1e-3
SWEEP = np.round(np.arange(round(VDD / STEP) + 1) * STEP, 9)

# piecewise-linear inverters, each given by its knees (input, output)
#
# steep_a drives qb from q, 1.2 V up to q = 0.5, then down to 0 at q = 0.7 (qb = 4.2 - 6 q).
# steep_b drives q from qb, 1.2 V up to qb = 0.3, then down to 0 at qb = 0.5 (qb = 0.5 - q / 6).
# with a = steep_a and b = steep_b, the largest square of the q0 lobe has its lower left corner
# on the knee (0, 0.5) of b and its upper right corner on the slope of a, where
# 0.5 + s = 4.2 - 6 s, so s = 3.7 / 7. the q1 lobe has its lower left corner on the knee
# (0.7, 0) of a and its upper right corner on the slope of b, where s = 0.5 - (0.7 + s) / 6,
# so s = 2.3 / 7. swapping the two inverters mirrors the butterfly about q = qb and swaps the lobes.
#
# disturbed_a is steep_a with its low level raised to 0.6 V (qb = 2.7 - 3 q from q = 0.5 to 0.7).
# against steep_b the q1 lobe is gone. the q0 square runs from (0, 0.5) to the slope of a,
# where 0.5 + s = 2.7 - 3 s, so s = 0.55. beside the lost q1 lobe the curves come closest where
# the knee (0.7, 0.6) of a faces the slope of b along the diagonal, at (0.7 - d, 0.6 - d) with
# 0.6 - d = 0.5 - (0.7 - d) / 6, so d = 1.3 / 7 and the signed margin is -1.3 / 7.
STEEP_A = [(0.0, 1.2), (0.5, 1.2), (0.7, 0.0), (1.2, 0.0)]
STEEP_B = [(0.0, 1.2), (0.3, 1.2), (0.5, 0.0), (1.2, 0.0)]
DISTURBED_A = [(0.0, 1.2), (0.5, 1.2), (0.7, 0.6), (1.2, 0.6)]

# folded rises six times as fast as its input up to 0.2 V, so q - qb runs backwards there, and
# still follows its input exactly up to 0.2 V, so q - qb stands still; np.interp needs both refused
FOLDED = [(0.0, 0.0), (0.2, 1.2), (0.5, 1.2), (0.7, 0.0), (1.2, 0.0)]
STILL = [(0.0, 0.0), (0.2, 0.2), (1.2, 0.0)]

LARGE, SMALL = 3.7 / 7, 2.3 / 7
KEPT, LOST = 0.55, -1.3 / 7
TOLERANCE = 0.2e-3


def curve(knees, sweep=SWEEP):
    inputs, outputs = zip(*knees)
    return np.interp(sweep, inputs, outputs)


def butterfly_of(qb_of_q, q_of_qb):
    return butterfly.lobes(SWEEP, curve(qb_of_q), SWEEP, curve(q_of_qb))


def write_supply(folder, vcell=VDD, vwl=VDD):
    (folder / butterfly.SUPPLY).write_text(f"vcell = {vcell:g}\nvwl = {vwl:g}\n")


def write_sweeps(folder, read, hold=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_supply(folder)
    for mode, (qb_of_q, q_of_qb) in (("read", read), ("hold", hold or read)):
        for forced, other, knees in (("q", "qb", qb_of_q), ("qb", "q", q_of_qb)):
            rows = [f" {x:.8e}  {x:.8e}  {y:.8e}" for x, y in zip(SWEEP, curve(knees))]
            text = f" v-sweep  v(xdut.{forced})  v(xdut.{other})\n" + "\n".join(rows) + "\n"
            (folder / butterfly.sweep_file(mode, forced)).write_text(text)
    return folder


def write_sweep(path, sweep, forced=None):
    forced = sweep if forced is None else forced
    rows = [f" {x:.8e}  {f:.8e}  {y:.8e}" for x, f, y in zip(sweep, forced, curve(STEEP_A, sweep))]
    path.write_text(" v-sweep  v(xdut.q)  v(xdut.qb)\n" + "\n".join(rows) + "\n")
    return path


def post(folder, vdd=VDD):
    environment = {"SIGNOFF_VDD": f"{vdd:g}", "PATH": "/usr/bin:/bin"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "kelbit.butterfly", "post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("curves, q0, q1", [((STEEP_A, STEEP_B), LARGE, SMALL), ((STEEP_B, STEEP_A), SMALL, LARGE)])
def test_square_and_margin_of_unequal_lobes(curves, q0, q1):
    lobes = butterfly_of(*curves)
    assert lobes.square_q0 == pytest.approx(q0, abs=TOLERANCE)
    assert lobes.square_q1 == pytest.approx(q1, abs=TOLERANCE)
    assert lobes.margin_q0 == pytest.approx(q0, abs=TOLERANCE)
    assert lobes.margin_q1 == pytest.approx(q1, abs=TOLERANCE)
    assert lobes.square == pytest.approx(SMALL, abs=TOLERANCE)


def test_square_equals_margin_within_step():
    for qb_of_q, q_of_qb in ((STEEP_A, STEEP_B), (STEEP_B, STEEP_A), (DISTURBED_A, STEEP_B)):
        lobes = butterfly_of(qb_of_q, q_of_qb)
        assert abs(lobes.square_q0 - lobes.margin_q0) <= lobes.step
        if lobes.margin_q1 > 0:
            assert abs(lobes.square_q1 - lobes.margin_q1) <= lobes.step


def test_vanished_q1_lobe():
    lobes = butterfly_of(DISTURBED_A, STEEP_B)
    assert lobes.margin_q0 == pytest.approx(KEPT, abs=TOLERANCE)
    assert lobes.margin_q1 == pytest.approx(LOST, abs=TOLERANCE)
    assert lobes.square_q0 == pytest.approx(KEPT, abs=TOLERANCE)
    assert lobes.square_q1 == pytest.approx(0.0, abs=TOLERANCE)


def test_vanished_q0_lobe():
    lobes = butterfly_of(STEEP_B, DISTURBED_A)
    assert lobes.margin_q0 == pytest.approx(LOST, abs=TOLERANCE)
    assert lobes.margin_q1 == pytest.approx(KEPT, abs=TOLERANCE)
    assert lobes.square_q0 == pytest.approx(0.0, abs=TOLERANCE)
    assert lobes.square_q1 == pytest.approx(KEPT, abs=TOLERANCE)


@pytest.mark.parametrize("read, hold", [((STEEP_B, STEEP_A), (STEEP_A, STEEP_B)), ((STEEP_A, STEEP_B), (STEEP_B, STEEP_A))])
def test_post_prints_the_figures(tmp_path, read, hold):
    write_sweeps(tmp_path, read, hold)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
    assert list(printed) == list(butterfly.FIGURES)
    q0, q1 = (SMALL, LARGE) if read[0] is STEEP_B else (LARGE, SMALL)
    assert printed["read_snm_mv"] == pytest.approx(SMALL * 1e3, abs=0.2)
    assert printed["hold_snm_mv"] == pytest.approx(SMALL * 1e3, abs=0.2)
    assert printed["read_margin_q0_mv"] == pytest.approx(q0 * 1e3, abs=0.2)
    assert printed["read_margin_q1_mv"] == pytest.approx(q1 * 1e3, abs=0.2)


def test_post_uses_numpy_and_the_standard_library_only():
    probe = "import sys, kelbit.butterfly; print(sorted({name.split('.')[0] for name in sys.modules} & {'scipy', 'matplotlib', 'klayout'}))"
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert done.stdout.strip() == "[]"


def lines_of(path):
    return path.read_text().split("\n")


def missing(path):
    path.unlink()


def empty(path):
    path.write_text("")


def truncated(path):
    path.write_text("\n".join(lines_of(path)[:700]) + "\n")


def cut_in_a_line(path):
    path.write_text(path.read_text()[:30000])


def garbled(path):
    lines = lines_of(path)
    lines[400] = " 3.99e-01  3.99e-01  1.1x9e+00"
    path.write_text("\n".join(lines))


def binary(path):
    path.write_bytes(bytes(range(256)) * 8)


def not_monotonic(path):
    lines = lines_of(path)
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines))


def too_short(path):
    rows = [f" {x:.8e}  {x:.8e}  {VDD - x:.8e}" for x in np.linspace(0, VDD, 13)]
    path.write_text(" v-sweep  v(xdut.q)  v(xdut.qb)\n" + "\n".join(rows) + "\n")


def with_nan(path):
    lines = lines_of(path)
    lines[500] = " 4.99e-01  4.99e-01  nan"
    path.write_text("\n".join(lines))


@pytest.mark.parametrize("damage", [missing, empty, truncated, cut_in_a_line, garbled, binary, not_monotonic, too_short, with_nan])
def test_post_refuses_bad_data(tmp_path, damage):
    write_sweeps(tmp_path, (STEEP_A, STEEP_B))
    damage(tmp_path / butterfly.sweep_file("read", "q"))
    done = post(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "snm post:" in done.stderr


@pytest.mark.parametrize("text, message", [
    (None, "supply.txt is missing"),
    ("", "gives no vcell or vwl"),
    ("vcell = 1.2\n", "gives no vwl"),
    ("vwl = 1.2\n", "gives no vcell"),
    ("vcell = 1.2x\nvwl = 1.2\n", "vcell = '1.2x' is not a positive number of volts"),
    ("vcell = 0\nvwl = 1.2\n", "vcell = '0' is not a positive number of volts"),
    ("vcell = -1.2\nvwl = 1.2\n", "vcell = '-1.2' is not a positive number of volts"),
    ("vcell = nan\nvwl = 1.2\n", "vcell = 'nan' is not a positive number of volts"),
    ("vcell = 1.2\nvwl = 1.2\nvcell = 1.2\n", "is not 'vcell = V' or 'vwl = V', each given once"),
    ("vdd = 1.2\nvcell = 1.2\nvwl = 1.2\n", "is not 'vcell = V' or 'vwl = V', each given once"),
    ("vcell 1.2\nvwl = 1.2\n", "is not 'vcell = V' or 'vwl = V', each given once"),
])
def test_post_refuses_a_missing_or_garbled_supply(tmp_path, text, message):
    write_sweeps(tmp_path, (STEEP_A, STEEP_B))
    if text is None:
        (tmp_path / butterfly.SUPPLY).unlink()
    else:
        (tmp_path / butterfly.SUPPLY).write_text(text)
    done = post(tmp_path)
    assert done.returncode == 1
    assert "snm post:" in done.stderr and message in done.stderr
    assert " = " not in done.stdout


# sweeps to 1.0 V pass against a supply file of 1.0 V whatever SIGNOFF_VDD says, and fail against one of 1.2 V
@pytest.mark.parametrize("vcell, kept", [(1.0, True), (1.2, False)])
def test_post_takes_the_cell_supply_from_the_run(tmp_path, vcell, kept):
    sweep = np.round(np.arange(1001) * STEP, 9)
    scaled = [(x / 1.2, y / 1.2) for x, y in STEEP_A]
    rows = [f" {x:.8e}  {x:.8e}  {y:.8e}" for x, y in zip(sweep, curve(scaled, sweep))]
    for mode in butterfly.MODES:
        for forced, other in (("q", "qb"), ("qb", "q")):
            (tmp_path / butterfly.sweep_file(mode, forced)).write_text(f" v-sweep  v(xdut.{forced})  v(xdut.{other})\n" + "\n".join(rows) + "\n")
    write_supply(tmp_path, vcell, 1.3)
    done = post(tmp_path, vdd=1.2)
    if kept:
        assert done.returncode == 0, done.stderr
        assert done.stdout.startswith("read_snm_mv = ")
    else:
        assert done.returncode == 1
        assert "not from 0 to vdd = 1.2 V" in done.stderr


# one forced point moved, in units of the 1 % of vdd allowed
@pytest.mark.parametrize("offset, kept", [(0.99, True), (1.01, False), (-1.01, False)])
def test_load_sweep_refuses_a_forced_node_off_the_sweep(tmp_path, offset, kept):
    forced = SWEEP.copy()
    forced[600] += offset * 0.01 * VDD
    path = write_sweep(tmp_path / "read_q.txt", SWEEP, forced)
    if kept:
        assert butterfly.load_sweep(path, VDD)[2] == pytest.approx(STEP)
    else:
        with pytest.raises(butterfly.ButterflyError, match="the forced node does not follow the sweep"):
            butterfly.load_sweep(path, VDD)


def test_load_sweep_refuses_a_late_start(tmp_path):
    path = write_sweep(tmp_path / "read_q.txt", SWEEP[100:])
    with pytest.raises(butterfly.ButterflyError, match="the sweep runs from 0.1 to 1.2 V"):
        butterfly.load_sweep(path, VDD)


# first and last points moved, in steps; a negative last drops the point at vdd first
@pytest.mark.parametrize("first, last, kept", [(0.49, 0.0, True), (0.51, 0.0, False), (-0.51, 0.0, False),
                                               (0.0, -1.0, True), (0.0, -1.02, False), (0.0, 1.02, False)])
def test_load_sweep_ends_at_their_edges(tmp_path, first, last, kept):
    sweep = SWEEP[:-1].copy() if last < 0 else SWEEP.copy()
    sweep[0], sweep[-1] = first * STEP, VDD + last * STEP
    path = write_sweep(tmp_path / "read_q.txt", sweep)
    if kept:
        assert butterfly.load_sweep(path, VDD)[2] == pytest.approx(STEP)
    else:
        with pytest.raises(butterfly.ButterflyError, match="the sweep runs from"):
            butterfly.load_sweep(path, VDD)


# a step of 2**-10 V keeps every point and difference exact, so the start can sit on the edge itself
@pytest.mark.parametrize("first, kept", [(0.5, True), (0.5 + 2**-20, False)])
def test_load_sweep_start_at_exactly_half_a_step(tmp_path, first, kept):
    step = 2**-10
    sweep = np.arange(round(VDD / step) + 1) * step
    sweep[0] = first * step
    rows = [f" {float(x)!r}  {float(x)!r}  {float(y)!r}" for x, y in zip(sweep, curve(STEEP_A, sweep))]
    path = tmp_path / "read_q.txt"
    path.write_text(" v-sweep  v(xdut.q)  v(xdut.qb)\n" + "\n".join(rows) + "\n")
    if kept:
        assert butterfly.load_sweep(path, VDD)[2] == step
    else:
        with pytest.raises(butterfly.ButterflyError, match="the sweep runs from"):
            butterfly.load_sweep(path, VDD)


# a step of 100 x 2**-17 V makes 1.01 steps exactly 101 x 2**-17 V, which 1.2 V takes and gives back
# exactly, so the last point can sit on the edge itself, above or below vdd; one unit in the last place
# further must fail
@pytest.mark.parametrize("side, past, kept", [(1, 0, True), (-1, 0, True), (1, 1, False), (-1, 1, False)])
def test_load_sweep_end_at_exactly_the_edge(tmp_path, side, past, kept):
    step, edge = 100 * 2**-17, 101 * 2**-17
    end = VDD + side * (edge + past * 2**-52)
    sweep = np.append(np.arange(int(end // step)) * step, end)
    assert 1.01 * step == edge and np.median(np.diff(sweep)) == step
    assert bool(abs(sweep[-1] - VDD) == edge) is kept
    rows = [f" {float(x)!r}  {float(x)!r}  {float(y)!r}" for x, y in zip(sweep, curve(STEEP_A, sweep))]
    path = tmp_path / "read_q.txt"
    path.write_text(" v-sweep  v(xdut.q)  v(xdut.qb)\n" + "\n".join(rows) + "\n")
    if kept:
        assert butterfly.load_sweep(path, VDD)[2] == step
    else:
        with pytest.raises(butterfly.ButterflyError, match="the sweep runs from"):
            butterfly.load_sweep(path, VDD)


@pytest.mark.parametrize("knees", [FOLDED, STILL])
def test_lobes_refuse_a_curve_folding_back(knees):
    with pytest.raises(butterfly.ButterflyError, match="qb against q folds back"):
        butterfly_of(knees, STEEP_B)
    with pytest.raises(butterfly.ButterflyError, match="q against qb folds back"):
        butterfly_of(STEEP_A, knees)


# both inverters stuck at vdd meet at a single point of the diagonal, and apart once the q sweep is halved
@pytest.mark.parametrize("length", [len(SWEEP), 600])
def test_lobes_refuse_curves_without_a_shared_stretch(length):
    stuck = np.full(len(SWEEP), VDD)
    with pytest.raises(butterfly.ButterflyError, match="share no stretch"):
        butterfly.lobes(SWEEP[:length], stuck[:length], SWEEP, stuck)


def test_post_refuses_a_run_without_folder():
    done = post(None)
    assert done.returncode == 1
    assert "snm post: no run folder: set SIGNOFF_DIR or give --dir" in done.stderr
    assert " = " not in done.stdout


def test_post_refuses_a_folder_that_does_not_exist(tmp_path):
    done = post(tmp_path / "absent")
    assert done.returncode == 1
    assert "snm post:" in done.stderr
    assert f"{tmp_path / 'absent'}" in done.stderr
    assert " = " not in done.stdout


# the plot's words

DESIGN = {"pd": {"w": 0.3, "l": 0.13}, "pg": {"w": 0.305, "l": 0.13}, "pu": {"w": 0.3, "l": 0.18}}


@pytest.mark.parametrize("mode, word_line", [("read", "word line 1.1 V"), ("hold", "word line off")])
def test_title_names_the_design_point_corner_and_levels(mode, word_line):
    from kelbit import spice

    heading = butterfly.title(mode, "design/bitcell.json", DESIGN, spice.corner("ss"), {"vcell": 1.08, "vwl": 1.1})
    lines = heading.split("\n")
    assert lines[0] == f"{mode} butterfly of design/bitcell.json"
    assert lines[1] == "pd 0.30/0.13, pg 0.305/0.13, pu 0.30/0.18 um (W/L)"
    assert lines[2].startswith("corner ss, ") and lines[2].endswith(f"cell supply 1.08 V, {word_line}")


# the square is the side, the separation over root two the margin, each figure under its own lobe,
# in both orders of unequal lobes and with one lobe gone
def lobe_figures(text, start):
    assert text.startswith(start) and text.endswith(" mV")
    named = [part.split(" ") for part in text[len(start):-len(" mV")].split(", ")]
    assert [name for name, _ in named] == ["q0", "q1"]
    return [float(value) for _, value in named]


@pytest.mark.parametrize("curves, squares, margins", [
    ((STEEP_A, STEEP_B), (LARGE, SMALL), (LARGE, SMALL)),
    ((STEEP_B, STEEP_A), (SMALL, LARGE), (SMALL, LARGE)),
    ((DISTURBED_A, STEEP_B), (KEPT, 0.0), (KEPT, LOST)),
])
def test_legend_gives_each_lobe_its_square_and_margin(curves, squares, margins):
    texts = butterfly.legend_texts("read", butterfly_of(*curves), True)
    shown = lobe_figures(texts["square"], "largest square, its side the lobe's SNM: ")
    assert shown == pytest.approx([1e3 * value for value in squares], abs=0.2)
    shown = lobe_figures(texts["separation"], "greatest separation d along the diagonal, d/\u221a2 the signed margin: ")
    assert shown == pytest.approx([1e3 * value for value in margins], abs=0.2)
    start = "read SNM, the smaller square: "
    assert texts["snm"].startswith(start) and float(texts["snm"][len(start):-3]) == pytest.approx(1e3 * min(squares), abs=0.2)


def test_legend_without_signed_margins_has_no_separation():
    assert "separation" not in butterfly.legend_texts("hold", butterfly_of(STEEP_A, STEEP_B), False)
