import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest

from kelbit import butterfly, cell, cli, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "bitcell.json"
VDD = 1.2
SWEEP = np.round(np.arange(1201) * 1e-3, 9)

# the inverters of test_butterfly: with steep_a driving qb and steep_b driving q, the q0 square
# has its lower left corner at (0, 0.5) and side 3.7 / 7, the q1 square its lower left corner at
# (0.7, 0) and side 2.3 / 7
STEEP_A = [(0.0, 1.2), (0.5, 1.2), (0.7, 0.0), (1.2, 0.0)]
STEEP_B = [(0.0, 1.2), (0.3, 1.2), (0.5, 0.0), (1.2, 0.0)]
LARGE, SMALL = 3.7 / 7, 2.3 / 7


def curve(knees):
    inputs, outputs = zip(*knees)
    return np.interp(SWEEP, inputs, outputs)


def run(tmp_path, cell, *arguments):
    return butterfly.command([str(cell), "-o", str(tmp_path / "out"), *arguments])


@pytest.mark.parametrize("text, arguments, message", [
    ("", ["--mode", "read"], "not valid json"),
    ('{"pd": {"w": 0.45', ["--mode", "read"], "not valid json"),
    ('{"pd": {"w": 0.45, "l": 0.13}}', ["--mode", "hold"], "missing device 'pg'"),
    (None, ["--mode", "read"], "design point file not found"),
    ("design", ["--mode", "read", "--corner", "hot"], "no corner 'hot'"),
    ("design", ["--mode", "read", "--vdd", "-1.2"], "--vdd must be a positive number of volts"),
    ("design", ["--mode", "read", "--vdd", "0"], "--vdd must be a positive number of volts"),
    ("design", ["--mode", "read", "--vdd", "nan"], "--vdd must be a positive number of volts"),
])
def test_refusals(tmp_path, capsys, text, arguments, message):
    cell = tmp_path / "cell.json"
    if text is not None:
        cell.write_text(DESIGN.read_text() if text == "design" else text)
    assert run(tmp_path, cell, *arguments) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("arguments", [["--mode", "write"], [], ["--mode", "read", "--vdd", "1.2x"]])
def test_bad_arguments_exit_with_the_usage(tmp_path, capsys, arguments):
    assert run(tmp_path, DESIGN, *arguments) == 2
    assert "usage: kelbit butterfly" in capsys.readouterr().err


def test_states_that_invert_pass():
    butterfly.check_states("read", SWEEP, curve(STEEP_A), SWEEP, curve(STEEP_B), VDD)


@pytest.mark.parametrize("forced, end, message", [
    ("q", 0, "with q forced to 0 V, qb landed at 0.400 V, not above vdd/2"),
    ("q", -1, "with q forced to vdd = 1.2 V, qb landed at 0.800 V, not below vdd/2"),
    ("qb", 0, "with qb forced to 0 V, q landed at 0.400 V, not above vdd/2"),
    ("qb", -1, "with qb forced to vdd = 1.2 V, q landed at 0.800 V, not below vdd/2"),
])
def test_state_that_lands_wrong_is_refused(forced, end, message):
    qb_read, q_read = curve(STEEP_A), curve(STEEP_B)
    wrong = qb_read if forced == "q" else q_read
    wrong[end] = 0.4 if end == 0 else 0.8
    with pytest.raises(butterfly.ButterflyError, match=message.replace("(", r"\(")):
        butterfly.check_states("read", SWEEP, qb_read, SWEEP, q_read, VDD)


def test_swapped_ports_are_refused():
    # a buffer where an inverter belongs: qb follows q
    with pytest.raises(butterfly.ButterflyError, match="does not invert"):
        butterfly.check_states("hold", SWEEP, SWEEP.copy(), SWEEP, curve(STEEP_B), VDD)


@pytest.mark.parametrize("curves, lobe, corner, side", [
    ((STEEP_A, STEEP_B), "q0", (0.0, 0.5), LARGE),
    ((STEEP_A, STEEP_B), "q1", (0.7, 0.0), SMALL),
    ((STEEP_B, STEEP_A), "q1", (0.5, 0.0), LARGE),
    ((STEEP_B, STEEP_A), "q0", (0.0, 0.7), SMALL),
])
def test_square_centre_is_where_the_square_sits(curves, lobe, corner, side):
    found = butterfly.lobes(SWEEP, curve(curves[0]), SWEEP, curve(curves[1]))
    centre = getattr(found, f"centre_{lobe}")
    assert getattr(found, f"square_{lobe}") == pytest.approx(side, abs=2e-3)
    assert centre == pytest.approx((corner[0] + side / 2, corner[1] + side / 2), abs=2e-3)


def test_curves_are_written_as_q_against_qb(tmp_path):
    qb_read, q_read = curve(STEEP_A), curve(STEEP_B)
    q_path, qb_path = butterfly.write_curves(tmp_path, "read", SWEEP, qb_read, SWEEP, q_read)
    rows = list(csv.DictReader(open(q_path)))
    assert rows[600] == {"q_v": f"{0.6:.6e}", "qb_v": f"{0.6:.6e}"}
    rows = list(csv.DictReader(open(qb_path)))
    # steep_b falls from 1.2 V at qb = 0.3 to 0 at qb = 0.5, so it gives q = 0.6 V at qb = 0.4 V
    assert (float(rows[400]["q_v"]), float(rows[400]["qb_v"])) == pytest.approx((0.6, 0.4))


@pytest.mark.parametrize("mode, signed", [("read", True), ("hold", False)])
def test_design_point_through_the_cli(tmp_path, capsys, monkeypatch, mode, signed):
    folder = tmp_path / "out"
    argv = ["butterfly", str(DESIGN), "--mode", mode, "--corner", "tt", "-o", str(folder)] + (["--signed"] if signed else [])
    titles, plot = [], butterfly.plot
    monkeypatch.setattr(butterfly, "plot", lambda path, title, *rest: titles.append(title) or plot(path, title, *rest))
    assert cli.main(argv) == 0
    sizes = cell.sizes_text(cell.load_design_point(DESIGN))
    assert titles == [f"{mode} butterfly of {DESIGN}\n{sizes} (W/L)\n"
                      f"corner tt, {spice.corner('tt').temp:g} C, cell supply 1.2 V, {'word line 1.2 V' if mode == 'read' else 'word line off'}"]
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    figures = {name: float(value) for name, value in shown.items()}
    assert ("margin_q0_mv" in figures) == signed
    assert figures[f"{mode}_snm_mv"] == min(figures["square_q0_mv"], figures["square_q1_mv"])
    # a symmetric cell without mismatch: the two lobes agree within the sweep step
    assert figures["square_q0_mv"] == pytest.approx(figures["square_q1_mv"], abs=2.0)
    if signed:
        # with both lobes open the signed margin is the square within a step (the rule of test_butterfly)
        assert figures["margin_q0_mv"] == pytest.approx(figures["square_q0_mv"], abs=2.0)
    low, high = (100.0, 400.0) if mode == "read" else (300.0, 600.0)
    assert low < figures[f"{mode}_snm_mv"] < high
    name = f"{mode}_tt_1.2V"
    for path in written(folder / name):
        assert path.stat().st_size > 0
    assert math.isfinite(float(next(csv.DictReader(open(folder / name / f"{name}_q_forced.csv")))["qb_v"]))


def written(folder):
    name = folder.name
    return [folder / f"{name}_q_forced.csv", folder / f"{name}_qb_forced.csv", folder / f"{name}_butterfly.png",
            folder / "netlist" / "bitcell.spice", folder / "run" / "snm.log"]


def contents(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.mark.parametrize("mode, corner, vdd, name", [
    ("read", "tt", 1.2, "read_tt_1.2V"), ("hold", "ff", 1.08, "hold_ff_1.08V"), ("read", "sf", 1.32, "read_sf_1.32V"),
])
def test_run_name_holds_mode_corner_and_supply(mode, corner, vdd, name):
    assert butterfly.run_name(mode, corner, vdd) == name


def test_runs_at_other_modes_corners_and_supplies_keep_their_files(tmp_path, capsys):
    folder = tmp_path / "out"
    assert run(tmp_path, DESIGN, "--mode", "read") == 0
    first = contents(folder / "read_tt_1.2V")
    assert run(tmp_path, DESIGN, "--mode", "hold", "--corner", "ff", "--vdd", "1.08") == 0
    assert run(tmp_path, DESIGN, "--mode", "read", "--corner", "tt", "--vdd", "1.08") == 0
    assert sorted(path.name for path in folder.iterdir()) == ["hold_ff_1.08V", "read_tt_1.08V", "read_tt_1.2V"]
    assert contents(folder / "read_tt_1.2V") == first
    for name in ("hold_ff_1.08V", "read_tt_1.08V", "read_tt_1.2V"):
        assert all(path.is_file() for path in written(folder / name)), name
    printed = capsys.readouterr().out
    assert f"wrote {folder / 'read_tt_1.2V' / 'read_tt_1.2V_q_forced.csv'}, " in printed
    assert ".partial" not in printed


def test_a_rerun_replaces_its_own_files(tmp_path):
    folder = tmp_path / "out" / "read_tt_1.2V"
    assert run(tmp_path, DESIGN, "--mode", "read") == 0
    (folder / "stale.txt").write_text("")
    assert run(tmp_path, DESIGN, "--mode", "read", "--signed") == 0
    assert not (folder / "stale.txt").exists()
    assert all(path.is_file() for path in written(folder))


def narrow(tmp_path):
    point = json.loads(DESIGN.read_text())
    point["pg"]["w"] = 0.25
    path = tmp_path / "narrow.json"
    path.write_text(json.dumps(point))
    return path


def failing_simulation(*arguments, **keywords):
    raise spice.SpiceError("ngspice failed on snm at tt: no analysis ran")


@pytest.mark.parametrize("failure, message", [
    ("narrow", "narrower than a contacted Activ stripe"),
    ("simulation", "no analysis ran"),
])
def test_a_failed_run_keeps_the_last_good_files(tmp_path, capsys, monkeypatch, failure, message):
    folder = tmp_path / "out" / "read_tt_1.2V"
    assert run(tmp_path, DESIGN, "--mode", "read") == 0
    good = contents(folder)
    capsys.readouterr()

    cell = DESIGN
    if failure == "narrow":
        cell = narrow(tmp_path)
    else:
        monkeypatch.setattr(spice, "run", failing_simulation)
    assert run(tmp_path, cell, "--mode", "read") == 1
    error = capsys.readouterr().err
    assert error.startswith("kelbit butterfly: ") and message in error
    assert contents(folder) == good


def test_a_folder_another_command_wrote_is_refused(tmp_path, capsys):
    folder = tmp_path / "out" / "read_tt_1.2V"
    folder.mkdir(parents=True)
    (folder / "notes.txt").write_text("kept")
    assert run(tmp_path, DESIGN, "--mode", "read") == 1
    assert "did not write" in capsys.readouterr().err
    assert [path.name for path in folder.iterdir()] == ["notes.txt"]


@pytest.mark.parametrize("below", ["out", "out/deeper", ""])
def test_a_folder_under_a_file_is_refused_in_one_line(tmp_path, capsys, below):
    blocking = tmp_path / "file"
    blocking.write_text("")
    folder = blocking / below if below else blocking
    assert butterfly.command([str(DESIGN), "--mode", "read", "-o", str(folder)]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"kelbit butterfly: cannot write {folder}: {blocking} is a file, not a folder\n"
    assert printed.out == ""
    assert blocking.read_text() == ""
