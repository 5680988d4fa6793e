import json
import multiprocessing
import re

import optuna
import pytest

from kelbit import size, spec, spice
from kelbit.layout.build import drawn_area
from kelbit.netlist import NetlistError

ROWS = spec.rows((*size.BENCHES, "bitcell"))
ROW = {row.name: row for row in ROWS}
GOOD = {"read_snm_mv": 200.0, "hold_snm_mv": 400.0, "write_trip_mv": 300.0, "read_current_ua": 40.0}


def outcome(area=3.8, **changed):
    return size.Outcome(area=area, figures={"layout": {"area_um2": area}, "tt 1.2 V": GOOD | changed})


def constraint(name, result, margin=size.MARGIN):
    constraints, _ = size.judge(result, ROWS, margin)
    return constraints[ROWS.index(ROW[name])]


@pytest.mark.parametrize("figure, row, limit", [("read_snm_mv", "read_snm", 120), ("hold_snm_mv", "hold_snm", 300),
                                                ("write_trip_mv", "write_trip", 200), ("read_current_ua", "read_current", 15)])
def test_a_trial_just_past_a_row_with_its_margin_is_infeasible(figure, row, limit):
    edge = limit * (1 + size.MARGIN)
    assert constraint(row, outcome(**{figure: edge - 0.01})) > 0
    assert constraint(row, outcome(**{figure: edge + 0.01})) < 0
    assert not size.feasible(size.judge(outcome(**{figure: edge - 0.01}), ROWS)[0])
    assert size.feasible(size.judge(outcome(**{figure: edge + 0.01}), ROWS)[0])


def test_the_area_row_takes_no_margin():
    assert constraint("cell_area", outcome(area=5.001)) > 0
    assert constraint("cell_area", outcome(area=4.999)) < 0


def test_zero_margin_judges_at_the_limit():
    assert constraint("read_snm", outcome(read_snm_mv=119.99), margin=0) > 0
    assert constraint("read_snm", outcome(read_snm_mv=120.01), margin=0) < 0


@pytest.mark.parametrize("first, second", [(150.0, 130.0), (130.0, 150.0)])
def test_the_least_value_over_points_is_judged(first, second):
    result = size.Outcome(area=3.8, figures={"layout": {"area_um2": 3.8}, "tt 1.2 V": GOOD | {"read_snm_mv": first},
                                             "fs 1.08 V": GOOD | {"read_snm_mv": second}})
    _, worst = size.judge(result, ROWS)
    assert worst["read_snm"]["value"] == 130.0
    assert worst["read_snm"]["where"] == ("fs 1.08 V" if second < first else "tt 1.2 V")


def test_a_failed_run_misses_its_bench_rows():
    result = outcome()
    result.failures["fs 1.08 V write"] = "ngspice failed"
    constraints, worst = size.judge(result, ROWS)
    assert constraints[ROWS.index(ROW["write_trip"])] == 1.0
    assert constraints[ROWS.index(ROW["read_snm"])] < 0
    assert worst["write_trip"]["where"] == "fs 1.08 V write"


def test_a_refused_point_misses_every_row():
    constraints, _ = size.judge(size.Outcome(refused="layout: too narrow"), ROWS)
    assert constraints == [1.0] * len(ROWS)


class Stored:
    def __init__(self, number, value, constraints, **attributes):
        self.number, self.value = number, value
        self.user_attrs = {"constraints": constraints} | attributes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ranked_puts_the_least_area_first(order):
    trials = [Stored(0, 4.1, [-0.1] * len(ROWS)), Stored(1, 3.8, [-0.1] * len(ROWS))]
    trials = [trials[index] for index in order]
    assert [trial.number for trial in size.ranked(trials)] == [1, 0]


def test_ranked_leaves_out_infeasible_and_refused_trials():
    trials = [Stored(0, 3.0, [0.01] + [-0.1] * (len(ROWS) - 1)), Stored(1, 3.5, [1.0] * len(ROWS), refused="layout: x"),
              Stored(2, 4.0, [-0.1] * len(ROWS))]
    assert [trial.number for trial in size.ranked(trials)] == [2]


@pytest.mark.parametrize("slack", [(-0.2, -0.05), (-0.05, -0.2)])
def test_binding_is_the_row_with_least_slack(slack):
    constraints = [-0.5] * len(ROWS)
    constraints[0], constraints[2] = slack
    expected = ROWS[0].name if slack[0] > slack[1] else ROWS[2].name
    assert size.binding(Stored(0, 3.8, constraints), ROWS) == expected


def stand_in(point, number):
    """Figures that grow with the cell ratio and the drawn area from the real generator."""
    try:
        area = drawn_area(point)
    except ValueError as error:
        return size.Outcome(refused=f"layout: {error}")
    ratio = (point["pd"]["w"] / point["pd"]["l"]) / (point["pg"]["w"] / point["pg"]["l"])
    figures = GOOD | {"read_snm_mv": 100 + 40 * ratio, "read_current_ua": 100 * point["pg"]["w"] / point["pg"]["l"] / 10}
    return size.Outcome(area=area, figures={"layout": {"area_um2": area}, "tt 1.2 V": figures})


def test_the_optimiser_records_refusals_and_finds_a_feasible_point(tmp_path):
    storage = size.storage_for(str(tmp_path / "study.journal"), tmp_path)
    study = size.study_for(storage, "test", 3)
    size.optimise(study, 25, size.full_space(), stand_in, ROWS)
    trials = size.done(study)
    assert len(trials) == 25
    assert trials[0].user_attrs["point"]["pd"] == {"w": 0.45, "l": 0.13}
    refused = [trial for trial in trials if "refused" in trial.user_attrs]
    assert refused and all(trial.user_attrs["refused"].startswith("layout: ") for trial in refused)
    best = size.ranked(trials)[0]
    assert best.value <= trials[0].value


def worker(path, seed, trials):
    storage = size.storage_for(path, None)
    study = size.study_for(storage, "shared", seed)
    size.optimise(study, trials, size.full_space(), stand_in, ROWS, descent=0)


def test_two_workers_share_one_file_storage(tmp_path):
    path = str(tmp_path / "shared.journal")
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=worker, args=(path, seed, 16)) for seed in (1, 2)]
    for process in workers:
        process.start()
    for process in workers:
        process.join(120)
        assert process.exitcode == 0
    study = optuna.load_study(study_name="shared", storage=size.storage_for(path, None))
    complete = size.done(study)
    assert sorted(trial.number for trial in complete) == list(range(16))
    others = [trial for trial in study.trials if trial.number >= 16]
    assert all(trial.state == optuna.trial.TrialState.PRUNED for trial in others)


def test_simulation_of_the_design_point_at_tt(tmp_path):
    from concurrent.futures import ProcessPoolExecutor
    points = size.supply_points(["tt"], 1.2, [])
    with ProcessPoolExecutor(max_workers=2) as pool:
        result = size.Simulation(tmp_path, points, pool)({"pd": {"w": 0.45, "l": 0.13}, "pg": {"w": 0.3, "l": 0.13}, "pu": {"w": 0.3, "l": 0.13}}, 0)
    assert result.refused is None and not result.failures
    assert result.area == pytest.approx(4.1004)
    assert 200 < result.figures["tt 1.2 V"]["read_snm_mv"] < 300
    assert size.feasible(size.judge(result, ROWS)[0])


def test_the_simulation_refuses_what_the_generator_refuses(tmp_path):
    result = size.Simulation(tmp_path, [], None)({"pd": {"w": 0.3, "l": 0.13}, "pg": {"w": 0.45, "l": 0.13}, "pu": {"w": 0.3, "l": 0.13}}, 0)
    assert result.refused.startswith("layout: the pull-down must be at least as wide")
    assert not (tmp_path / "trial_0000").exists()


def trip_wires(monkeypatch):
    def tripped(*arguments, **keywords):
        raise AssertionError("a trial or a mismatch check started")

    monkeypatch.setattr(size, "Simulation", tripped)
    monkeypatch.setattr(size, "mismatch", tripped)


def outputs(tmp_path, folder="runs", output="cell.json", report="size.md"):
    return ["--folder", str(tmp_path / folder), "--output", str(tmp_path / output), "--report", str(tmp_path / report)]


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,xx"], "unknown corner xx"),
    (["--corners", ""], "unknown corner (none given)"),
    (["--trials", "0"], "--trials must be at least 1"),
    (["--trials", "-3"], "--trials must be at least 1"),
    (["--vdd", "0"], "--vdd must be positive"),
    (["--margin", "1.5"], "--margin is a fraction"),
    (["--mc-runs", "1"], "--mc-runs must be at least 2"),
])
def test_bad_arguments_fail_before_any_run(tmp_path, monkeypatch, capsys, arguments, message):
    # a broken guard must fail in seconds: the run is small and any trial or mismatch check trips the test
    trip_wires(monkeypatch)
    given = {"--trials": "2", "--mc-runs": "2", "--corners": "tt"} | dict(zip(arguments[::2], arguments[1::2]))
    assert size.main(["cell", *outputs(tmp_path), "--workers", "1", *(item for pair in given.items() for item in pair)]) == 1
    assert message in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == []


def test_a_used_folder_is_refused(tmp_path, monkeypatch, capsys):
    trip_wires(monkeypatch)
    (tmp_path / "runs").mkdir()
    (tmp_path / "runs" / "old.txt").write_text("")
    assert size.main(["cell", *outputs(tmp_path), "--trials", "1", "--mc-runs", "2", "--corners", "tt"]) == 1
    assert "already holds files" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["runs"]


def stand_in_sizing(monkeypatch, passes=True):
    """The sizer's run with the stand-in benches and a mismatch check that passes or not, on threads."""
    def simulation(folder, points, pool):
        def evaluate(point, number):
            place = folder / f"trial_{number:04d}"
            place.mkdir()
            (place / "point.txt").write_text(size.sizes(point) + "\n")
            return stand_in(point, number)
        return evaluate

    def mismatch(point, folder, points, pool, runs, progress=None):
        for _ in range(runs * len(points)):
            progress()
        checked = {"tt 1.2 V": {"mean": 200.0, "sigma": 10.0, "mean_minus_4sigma": 160.0 if passes else 20.0, "failed": 0}}
        return passes, checked

    monkeypatch.setattr(size, "Simulation", simulation)
    monkeypatch.setattr(size, "mismatch", mismatch)
    monkeypatch.setattr(size.concurrent.futures, "ProcessPoolExecutor", size.concurrent.futures.ThreadPoolExecutor)


def results(tmp_path):
    found = {}
    for path in sorted(tmp_path.rglob("*")):
        if path.is_file():
            found[str(path.relative_to(tmp_path))] = path.read_bytes()
    return found


SMALL = ["cell", "--trials", "4", "--mc-runs", "2", "--corners", "tt", "--workers", "1"]


def test_a_good_run_publishes_its_folder_and_writes_its_outputs(tmp_path, monkeypatch, capsys):
    stand_in_sizing(monkeypatch)
    assert size.main([*SMALL, *outputs(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cell.json", "runs", "size.md", "size.png"]
    point = json.loads((tmp_path / "cell.json").read_text())
    assert point["made_by"].startswith("kelbit size cell --trials 4")
    assert point["block"] == "bitcell"
    assert (tmp_path / "runs" / "cell.json").read_bytes() == (tmp_path / "cell.json").read_bytes()
    assert (tmp_path / "runs" / "size.md").read_bytes() == (tmp_path / "size.md").read_bytes()
    assert (tmp_path / "runs" / "trial_0000" / "point.txt").is_file()


@pytest.mark.parametrize("failure", ["no trial passes", "bad netlist"])
def test_a_failed_run_keeps_the_last_good_results(tmp_path, monkeypatch, capsys, failure):
    stand_in_sizing(monkeypatch)
    assert size.main([*SMALL, *outputs(tmp_path)]) == 0
    good = results(tmp_path)
    capsys.readouterr()

    if failure == "no trial passes":
        stand_in_sizing(monkeypatch, passes=False)
    else:
        def refused(point, folder, points, pool, runs, progress=None):
            raise NetlistError("xschem wrote no netlist")
        monkeypatch.setattr(size, "mismatch", refused)
    assert size.main([*SMALL, *outputs(tmp_path)]) == 1

    partial = tmp_path / "runs.partial"
    assert {name: data for name, data in results(tmp_path).items() if not name.startswith("runs.partial")} == good
    # the progress bars share stderr, and the message is its one last line
    err = capsys.readouterr().err
    assert err.endswith(f"keep the last good results, and this run stays in {partial}\n")
    assert [line for line in err.splitlines() if line.startswith("kelbit size:")] == [err.splitlines()[-1]]
    assert "Traceback" not in err
    err = err.splitlines()[-1]
    if failure == "no trial passes":
        assert f"no trial passed the rows and the mismatch check (see {partial / 'size.md'})" in err
        assert "misses" in (partial / "size.md").read_text() and (partial / "size.png").is_file()
        assert not (partial / "cell.json").exists()
    else:
        assert "xschem wrote no netlist" in err


@pytest.mark.parametrize("where", ["folder", "output", "report"])
def test_an_output_that_cannot_be_written_gives_one_line_before_any_run(tmp_path, monkeypatch, capsys, where):
    trip_wires(monkeypatch)
    (tmp_path / "file").write_text("")
    names = {"folder": "runs", "output": "cell.json", "report": "size.md"}
    names[where] = "file/" + names[where]
    assert size.main([*SMALL, *outputs(tmp_path, **names)]) == 1
    printed = capsys.readouterr()
    blocked = tmp_path / names[where] if where != "folder" else tmp_path / "file" / "runs.partial"
    reason = "Not a directory" if where == "folder" else f"{tmp_path / 'file'} is a file, not a folder"
    assert printed.err == f"kelbit size: cannot write {blocked}: {reason}\n"
    assert printed.out == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]


def test_an_output_that_is_a_folder_is_refused(tmp_path, monkeypatch, capsys):
    trip_wires(monkeypatch)
    (tmp_path / "cell.json").mkdir()
    assert size.main([*SMALL, *outputs(tmp_path)]) == 1
    assert capsys.readouterr().err == f"kelbit size: cannot write {tmp_path / 'cell.json'}: it is a folder\n"


def test_the_bar_ends_at_the_trials_that_ran(tmp_path, capsys):
    def everything_meets(point, number):
        area = drawn_area(point)
        return size.Outcome(area=area, figures={"layout": {"area_um2": area}, "tt 1.2 V": dict(GOOD)})

    study = size.study_for(optuna.storages.InMemoryStorage(), "descent", 1)
    progress = size.Progress(40)
    size.optimise(study, 40, size.full_space(), everything_meets, ROWS, progress=progress, descent=1.0)
    progress.end(study, 40)
    ran = len(size.done(study))
    assert ran < 40
    assert (progress.bar.n, progress.bar.total) == (ran, ran)
    assert progress.bar.postfix.endswith("descent ended")
    progress.close()
    assert f"{ran}/{ran}" in capsys.readouterr().err.split("\r")[-1]


def test_the_bar_of_a_full_search_keeps_its_total(capsys):
    study = size.study_for(optuna.storages.InMemoryStorage(), "full", 1)
    progress = size.Progress(3)
    size.optimise(study, 3, size.full_space(), stand_in, ROWS, progress=progress, descent=0)
    progress.end(study, 3)
    assert (progress.bar.n, progress.bar.total) == (3, 3)
    assert "descent ended" not in progress.bar.postfix
    progress.close()


def test_the_mismatch_check_shows_its_runs(tmp_path, monkeypatch, capsys):
    stand_in_sizing(monkeypatch)
    assert size.main([*SMALL, *outputs(tmp_path)]) == 0
    err = capsys.readouterr().err
    assert re.search(r"mismatch of trial \d+: 100%\|\S*\| 6/6 ", err)


def test_supply_points_run_each_supply_once():
    found = [(point.name, point.vdd) for point in size.supply_points(["tt", "fs"], 1.2, [1.08, 1.2, 1.32])]
    assert found == [("tt", 1.2), ("tt", 1.08), ("tt", 1.32), ("fs", 1.2), ("fs", 1.08), ("fs", 1.32)]
    assert spice.corner("fs").temp == [point for point in size.supply_points(["fs"], 1.2, [])][0].temp


LEAST = {device: {"w": 0.30, "l": 0.13} for device in ("pd", "pg", "pu")}


def test_no_neighbour_below_the_least_point():
    assert size.neighbours(LEAST, size.full_space()) == []


def test_neighbours_put_the_largest_cut_first_and_leave_out_refusals():
    point = {"pd": {"w": 0.305, "l": 0.135}, "pg": {"w": 0.305, "l": 0.13}, "pu": {"w": 0.30, "l": 0.13}}
    found = size.neighbours(point, size.full_space())
    keys = [size.rank_key(drawn_area(moved), moved) for moved in found]
    assert keys == sorted(keys)
    # pd alone at 0.300 would be narrower than pg and is refused, pg alone and both together are kept
    assert {"pd": {"w": 0.30, "l": 0.135}, "pg": {"w": 0.305, "l": 0.13}, "pu": point["pu"]} not in found
    assert {"pd": {"w": 0.30, "l": 0.135}, "pg": {"w": 0.30, "l": 0.13}, "pu": point["pu"]} in found
    assert found[0] == {"pd": {"w": 0.305, "l": 0.13}, "pg": point["pg"], "pu": point["pu"]}


def test_the_descent_walks_to_the_least_feasible_point_and_stops(tmp_path):
    def everything_meets(point, number):
        area = drawn_area(point)
        return size.Outcome(area=area, figures={"layout": {"area_um2": area}, "tt 1.2 V": dict(GOOD)})

    study = size.study_for(optuna.storages.InMemoryStorage(), "descent", 1)
    size.optimise(study, 40, size.full_space(), everything_meets, ROWS, descent=1.0)
    trials = size.done(study)
    assert size.ranked(trials)[0].user_attrs["point"] == LEAST
    assert len(trials) < 40
    assert all(trial.user_attrs.get("descent") for trial in trials[1:])


def test_the_descent_stops_at_a_row(tmp_path):
    def thin_pull_down_misses(point, number):
        area = drawn_area(point)
        snm = 200.0 if point["pd"]["w"] >= 0.40 else 110.0
        return size.Outcome(area=area, figures={"layout": {"area_um2": area}, "tt 1.2 V": GOOD | {"read_snm_mv": snm}})

    study = size.study_for(optuna.storages.InMemoryStorage(), "descent", 1)
    size.optimise(study, 40, size.full_space(), thin_pull_down_misses, ROWS, descent=1.0)
    best = size.ranked(size.done(study))[0].user_attrs["point"]
    assert best == {"pd": {"w": 0.40, "l": 0.13}, "pg": LEAST["pg"], "pu": LEAST["pu"]}
