import multiprocessing

import optuna
import pytest

from kelbit import size, spec, spice
from kelbit.layout.build import drawn_area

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


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,xx"], "unknown corner xx"),
    (["--corners", ""], "unknown corner (none given)"),
    (["--trials", "0"], "--trials must be at least 1"),
    (["--trials", "-3"], "--trials must be at least 1"),
    (["--vdd", "0"], "--vdd must be positive"),
    (["--margin", "1.5"], "--margin is a fraction"),
    (["--mc-runs", "1"], "--mc-runs must be at least 2"),
])
def test_bad_arguments_fail_before_any_run(tmp_path, capsys, arguments, message):
    assert size.main(["cell", "--folder", str(tmp_path / "runs"), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_a_used_folder_is_refused(tmp_path, capsys):
    (tmp_path / "old.txt").write_text("")
    assert size.main(["cell", "--folder", str(tmp_path), "--trials", "1"]) == 1
    assert "already holds files" in capsys.readouterr().err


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
