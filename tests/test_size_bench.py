import pytest

from kelbit import size, size_bench
from kelbit.cell import first_design_point
from kelbit.layout.build import drawn_area

GOOD = {"read_snm_mv": 200.0, "hold_snm_mv": 400.0, "write_trip_mv": 300.0, "read_current_ua": 40.0}
SPACE = size_bench.grid_space()
POINTS = size_bench.grid_points(SPACE)


def rows():
    from kelbit import spec
    return spec.rows((*size.BENCHES, "bitcell"))


def stand_in(point):
    # read SNM grows with the pull-down: only pd widths of 0.35 um and up meet the row with its margin
    snm = 100.0 + 600.0 * (point["pd"]["w"] - 0.30)
    area = drawn_area(point)
    return size.Outcome(area=area, figures={"layout": {"area_um2": area}, "tt 1.2 V": GOOD | {"read_snm_mv": snm}})


def table(points=POINTS):
    return {size_bench.key(point): stand_in(point) for point in points}


def test_the_grid_has_36_points_on_the_drawing_grid():
    assert len(POINTS) == 36
    assert len({size_bench.key(point) for point in POINTS}) == 36
    assert sorted({point["pd"]["w"] for point in POINTS}) == [0.30, 0.35, 0.40, 0.45]
    assert sorted({point["pg"]["l"] for point in POINTS}) == [0.13, 0.155, 0.18]
    assert sorted({point["pu"]["l"] for point in POINTS}) == [0.13, 0.195, 0.26]
    assert size_bench.key(first_design_point()) in {size_bench.key(point) for point in POINTS}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_best_is_the_least_area_feasible_point_in_either_order(order):
    small, large = [point for point in POINTS if point["pg"]["l"] == 0.13 and point["pu"]["l"] == 0.13 and point["pd"]["w"] in (0.35, 0.45)]
    chosen = [small, large]
    found = size_bench.best(table([chosen[index] for index in order]), rows())
    assert found == size_bench.key(small)


def test_best_skips_an_infeasible_smaller_point():
    smallest = [point for point in POINTS if point["pd"]["w"] == 0.30 and point["pg"]["l"] == 0.13 and point["pu"]["l"] == 0.13]
    found = size_bench.best(table(), rows())
    assert found != size_bench.key(smallest[0])
    assert dict((device, w) for device, w, _ in found)["pd"] == 0.35


def test_no_feasible_point_is_an_error():
    bad = {point: size.Outcome(refused="layout: refused") for point in table()}
    assert size_bench.best(bad, rows()) is None
    with pytest.raises(size_bench.BenchError, match="no point of the scan meets every row"):
        size_bench.trials_to_reach(bad, SPACE, rows(), seed=1)


def test_a_point_missing_from_the_scan_is_an_error():
    lookup = size_bench.Lookup({})
    with pytest.raises(size_bench.BenchError, match="not in the scan"):
        lookup(first_design_point(), 0)


def test_the_first_point_counts_as_one_trial_when_it_is_the_best():
    # with every point feasible and equal in area apart from the first design point, made smallest, the enqueued trial reaches it
    found = table()
    first = size_bench.key(first_design_point())
    for point, outcome in found.items():
        outcome.figures["tt 1.2 V"]["read_snm_mv"] = 200.0
        outcome.area = 3.5 if point == first else 4.5
    count, target = size_bench.trials_to_reach(found, SPACE, rows(), seed=1)
    assert (count, target) == (1, first)


def test_the_sizer_reaches_the_stand_in_best():
    found = table()
    count, target = size_bench.trials_to_reach(found, SPACE, rows(), seed=1)
    assert dict((device, w) for device, w, _ in target)["pd"] == 0.35
    assert count is not None and 1 < count <= size_bench.CEILING


def test_the_report_is_written_two_new_folders_deep(tmp_path):
    path = tmp_path / "reports" / "bench" / "size_bench.md"
    size_bench.write_report(path, "text\n")
    assert path.read_text() == "text\n"
    assert sorted(item.name for item in path.parent.iterdir()) == ["size_bench.md"]


def stand_in_scan(monkeypatch, reach=True):
    def scan(points, folder, pool, supply_points):
        (folder / "trial_0000").mkdir()
        return table(points)

    monkeypatch.setattr(size_bench, "scan", scan)
    monkeypatch.setattr(size_bench, "SEEDS", (1, 2))
    if not reach:
        monkeypatch.setattr(size_bench, "trials_to_reach", lambda *arguments: (None, None))


def bench(tmp_path, report="size_bench.md"):
    return size_bench.main(["--folder", str(tmp_path / "runs"), "--report", str(tmp_path / report), "--workers", "1"])


def test_the_benchmark_writes_its_report_in_new_folders(tmp_path, monkeypatch, capsys):
    stand_in_scan(monkeypatch)
    assert bench(tmp_path, "reports/bench/size_bench.md") == 0
    text = (tmp_path / "reports" / "bench" / "size_bench.md").read_text()
    assert text.startswith("Made by `python -m kelbit.size_bench --folder ")
    assert (tmp_path / "runs" / "size_bench.md").read_text() == text
    assert (tmp_path / "runs" / "scan.json").is_file() and (tmp_path / "runs" / "trial_0000").is_dir()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["reports", "runs"]


@pytest.mark.parametrize("failure", ["not reached", "scan failed"])
def test_a_failed_benchmark_keeps_the_last_good_results(tmp_path, monkeypatch, capsys, failure):
    stand_in_scan(monkeypatch)
    assert bench(tmp_path) == 0
    good = {str(path.relative_to(tmp_path)): path.read_bytes() for path in tmp_path.rglob("*") if path.is_file()}
    capsys.readouterr()

    if failure == "not reached":
        stand_in_scan(monkeypatch, reach=False)
    else:
        def scan(points, folder, pool, supply_points):
            raise size_bench.BenchError("trial 0 asked for a point that is not in the scan")
        monkeypatch.setattr(size_bench, "scan", scan)
    assert bench(tmp_path) == 1

    partial = tmp_path / "runs.partial"
    kept = {str(path.relative_to(tmp_path)): path.read_bytes() for path in tmp_path.rglob("*") if path.is_file() and partial not in path.parents}
    assert kept == good
    err = capsys.readouterr().err
    assert err.startswith("python -m kelbit.size_bench: ") and err.count("\n") == 1
    assert err.endswith(f"keep the last good results, and this run stays in {partial}\n")
    if failure == "not reached":
        assert f"did not reach the least-area point in {size_bench.CEILING} trials with seed 1 (see {partial / 'size_bench.md'})" in err
        assert "not reached in 200" in (partial / "size_bench.md").read_text()


@pytest.mark.parametrize("where", ["folder", "report"])
def test_an_output_that_cannot_be_written_gives_one_line_before_the_scan(tmp_path, monkeypatch, capsys, where):
    def scan(*arguments):
        raise AssertionError("the scan started")

    monkeypatch.setattr(size_bench, "scan", scan)
    (tmp_path / "file").write_text("")
    folder, report = (tmp_path / "file" / "runs", tmp_path / "size_bench.md") if where == "folder" else (tmp_path / "runs", tmp_path / "file" / "size_bench.md")
    assert size_bench.main(["--folder", str(folder), "--report", str(report), "--workers", "1"]) == 1
    printed = capsys.readouterr()
    reason = f"cannot write {tmp_path / 'file' / 'runs.partial'}: Not a directory" if where == "folder" else \
        f"cannot write {report}: {tmp_path / 'file'} is a file, not a folder"
    assert printed.err == f"python -m kelbit.size_bench: {reason}\n"
    assert printed.out == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]
