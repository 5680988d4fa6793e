import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from kelbit import spice

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "bitcell_stand_in.spice"
TT = spice.Corner("tt", "tt", 1.2, 27)
CLEAN = "Circuit: deck\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nread_current_ua = 5.47e+01\n"
TRIP_FAILED = "meas dc trip_v when v(xdut.q)=0.6 fall=1 failed!\n"


def figure_of(log, name="read_current_ua"):
    return spice.Run(Path("run"), Path("deck.sp"), log, spice.values(log)).figure(name)


def test_garbled_number_reads_as_nan():
    found = spice.values("read_current_ua = 5x4.7\nq_start = 1.08\n")
    assert math.isnan(found["read_current_ua"])
    assert found["q_start"] == 1.08


def test_figure_is_read():
    assert figure_of(CLEAN) == 54.7


@pytest.mark.parametrize("log", ["read_current_ua = 5x4.7\n", "read_current_ua = 1e999\n", "q_start = 1.08\n"])
def test_figure_refuses_nan_inf_and_absence(log):
    with pytest.raises(spice.SpiceError, match="no finite read_current_ua"):
        figure_of(log)


def test_undefined_parameter_after_its_failed_measure_is_dropped():
    assert not spice.errors(TRIP_FAILED + "Undefined parameter [trip_v]\n")


def test_undefined_parameter_of_a_good_measure_is_reported():
    log = "meas dc q_start find v(xdut.q) at=1.188 failed!\nUndefined parameter [trip_v]\n"
    assert spice.errors(log) == ["Undefined parameter [trip_v]"]


def test_clean_log_has_no_problems():
    assert spice.problems(CLEAN, 0, TT) == []


def test_nonzero_exit_is_a_problem():
    assert spice.problems(CLEAN, 1, TT) == ["exit code 1"]


def test_log_without_analysis_is_a_problem():
    assert spice.problems("Circuit: deck\nread_current_ua = 54.7\n", 0, TT) == ["no analysis ran"]


@pytest.mark.parametrize("temperatures, shown", [((27.0, 27.011), "27.011"), ((27.0, -40.0, 125.0), "125"), ((27.0, 125.0, -40.0), "125"),
                                                 ((27.0, -40.0, 80.0), "-40"), ((27.0, 80.0, -40.0), "-40")])
def test_analysis_at_another_temperature_is_refused(temperatures, shown):
    log = "".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000\n" for value in temperatures)
    assert spice.problems(log, 0, TT) == [f"an analysis ran at {shown} C, not 27 C"]


def test_temperature_within_the_tolerance_is_kept():
    assert spice.problems(CLEAN.replace("TEMP = 27.000000", "TEMP = 27.009000"), 0, TT) == []


def test_failed_measure_is_refused():
    assert spice.problems(CLEAN + TRIP_FAILED, 0, TT) == ["failed measures: trip_v"]


def test_failed_measure_passes_when_it_may_fail():
    assert spice.problems(CLEAN + TRIP_FAILED, 0, TT, may_fail=["TRIP_V"]) == []


@pytest.mark.parametrize("card", [".lib", ".LIB", ".temp"])
def test_deck_with_its_own_lib_or_temp_is_refused(card):
    with pytest.raises(spice.SpiceError, match=rf"own \{card.lower()} line"):
        spice.body(f"bench\n{card} models tt\n.end\n")


def test_deck_without_a_title_is_refused():
    with pytest.raises(spice.SpiceError, match=r"first line is the card \.param"):
        spice.body(".param vdd=1.2\nvdd vdd 0 {vdd}\n.end\n")


def test_body_keeps_the_title_and_drops_the_end():
    assert spice.body("bench\nvdd vdd 0 {vdd}\n.end\n* after\n") == ("bench", "vdd vdd 0 {vdd}")


def test_run_refuses_a_folder_with_files(tmp_path):
    (tmp_path / "hold_q.txt").write_text("old\n")
    with pytest.raises(spice.SpiceError, match=re.escape(f"{tmp_path} already holds files")):
        spice.run(ROOT / "benches" / "iread.sp", STAND_IN, spice.corner("tt"), folder=tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["hold_q.txt"]


def test_absent_or_empty_folder_is_accepted(tmp_path):
    spice.require_empty(tmp_path)
    spice.require_empty(tmp_path / "absent")


def test_file_in_place_of_a_folder_is_refused(tmp_path):
    (tmp_path / "run").write_text("")
    with pytest.raises(spice.SpiceError, match="already holds files"):
        spice.require_empty(tmp_path / "run")


def test_a_published_run_replaces_the_last_one(tmp_path):
    folder = tmp_path / "out"
    first = spice.start(folder, "kelbit test")
    (first / "result.txt").write_text("first\n")
    spice.publish(first, folder)
    second = spice.start(folder, "kelbit test")
    assert (folder / "result.txt").read_text() == "first\n"
    (second / "result.txt").write_text("second\n")
    spice.publish(second, folder)
    assert (folder / "result.txt").read_text() == "second\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_a_failed_run_leaves_the_last_good_results(tmp_path):
    folder = tmp_path / "out"
    good = spice.start(folder, "kelbit test")
    (good / "result.txt").write_text("good\n")
    spice.publish(good, folder)
    failed = spice.start(folder, "kelbit test")
    (failed / "log.txt").write_text("failed\n")
    assert (folder / "result.txt").read_text() == "good\n"
    assert (failed / "log.txt").is_file()

    # the next run clears the failed one's partial folder and nothing else
    again = spice.start(folder, "kelbit test")
    assert sorted(path.name for path in again.iterdir()) == [".lock", ".made_by"]
    assert (folder / "result.txt").read_text() == "good\n"


def test_a_folder_of_another_command_is_refused(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "keep.txt").write_text("")
    with pytest.raises(spice.SpiceError, match="did not write"):
        spice.start(folder, "kelbit test")
    (tmp_path / "other.partial").mkdir()
    (tmp_path / "other.partial" / "keep.txt").write_text("")
    with pytest.raises(spice.SpiceError, match="did not write"):
        spice.start(tmp_path / "other", "kelbit test")
    assert (folder / "keep.txt").is_file() and (tmp_path / "other.partial" / "keep.txt").is_file()


def test_an_old_folder_of_another_command_is_not_removed(tmp_path):
    folder = tmp_path / "out"
    (tmp_path / "out.old").mkdir()
    (tmp_path / "out.old" / "keep.txt").write_text("")
    partial = spice.start(folder, "kelbit test")
    with pytest.raises(spice.SpiceError, match="was not written by this command"):
        spice.publish(partial, folder)
    assert (tmp_path / "out.old" / "keep.txt").is_file()


def test_a_folder_that_cannot_be_written_gives_one_line(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(spice.SpiceError, match=r"^cannot write .*file/out\.partial: Not a directory$"):
        spice.start(tmp_path / "file" / "out", "kelbit test")


def test_writable_takes_absent_paths_in_a_folder(tmp_path):
    spice.writable(tmp_path / "new" / "deeper")
    spice.writable(tmp_path / "new" / "report.md", folder=False)
    (tmp_path / "report.md").write_text("")
    spice.writable(tmp_path / "report.md", folder=False)


def test_writable_refuses_a_path_under_a_file(tmp_path):
    (tmp_path / "file").write_text("")
    for path, folder in ((tmp_path / "file", True), (tmp_path / "file" / "out", True), (tmp_path / "file" / "a" / "b.md", False)):
        with pytest.raises(spice.SpiceError, match=re.escape(f"cannot write {path}: {tmp_path / 'file'} is a file, not a folder")):
            spice.writable(path, folder=folder)


def test_writable_refuses_a_folder_where_a_file_goes(tmp_path):
    with pytest.raises(spice.SpiceError, match=re.escape(f"cannot write {tmp_path}: it is a folder")):
        spice.writable(tmp_path, folder=False)


# a run in another process that holds its partial folder, with a forked child that outlives it as a pool worker can
HOLDER = """
import os, signal, sys
from kelbit import spice

partial = spice.start(sys.argv[1], sys.argv[2])
worker = os.fork()
if worker == 0:
    signal.pause()
    os._exit(0)
(partial / "worker").write_text(f"{worker}\\n")
signal.pause()
"""


def holder(folder, command):
    run = subprocess.Popen([sys.executable, "-c", HOLDER, str(folder), command], cwd=ROOT)
    marker = folder.with_name(folder.name + ".partial") / "worker"
    for _ in range(2000):
        if marker.is_file() and marker.read_text().endswith("\n"):
            return run, int(marker.read_text())
        assert run.poll() is None
        time.sleep(0.05)
    pytest.fail("the holder never started")


def test_a_held_partial_folder_is_refused_until_its_holder_is_killed(tmp_path):
    folder = tmp_path / "out"
    run, worker = holder(folder, "kelbit test")
    try:
        with pytest.raises(spice.SpiceError, match=re.escape(f"{tmp_path / 'out.partial'} is in use by another run of kelbit test (pid {run.pid})")):
            spice.start(folder, "kelbit test")
        assert (tmp_path / "out.partial" / "worker").is_file()

        # the forked child keeps running and holds no lock
        run.kill()
        run.wait()
        partial = spice.start(folder, "kelbit test")
        assert sorted(path.name for path in partial.iterdir()) == [".lock", ".made_by"]
    finally:
        run.kill()
        run.wait()
        os.kill(worker, signal.SIGKILL)


def test_a_second_run_into_a_held_folder_gives_one_line(tmp_path, capsys):
    from kelbit import mc

    folder = tmp_path / "mc"
    run, worker = holder(folder, mc.COMMAND)
    try:
        assert mc.main([str(ROOT / "design" / "bitcell.json"), "--runs", "2", "--seed", "1", "--corners", "tt", "-o", str(folder), "--workers", "1"]) == 1
        assert capsys.readouterr().err == f"kelbit mc: {tmp_path / 'mc.partial'} is in use by another run of kelbit mc (pid {run.pid}), so this one does not start\n"
        assert sorted(path.name for path in (tmp_path / "mc.partial").iterdir()) == [".lock", ".made_by", "worker"]
    finally:
        run.kill()
        run.wait()
        os.kill(worker, signal.SIGKILL)


def test_a_published_deck_runs_by_hand(tmp_path):
    folder = tmp_path / "out"
    partial = spice.start(folder, "kelbit test")
    (partial / "netlist").mkdir()
    netlist = shutil.copy(STAND_IN, partial / "netlist" / "bitcell.spice")
    spice.run(ROOT / "benches" / "iread.sp", netlist, TT, folder=partial / "runs" / "iread")
    spice.publish(partial, folder)

    deck = folder / "runs" / "iread"
    done = subprocess.run(["ngspice", "-b", "iread.sp"], cwd=deck, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert spice.problems(log, done.returncode, TT) == []
    assert 30 < spice.values(log)["read_current_ua"] < 150


def test_a_missing_deck_gives_one_line(tmp_path, capsys):
    assert spice.main([str(tmp_path / "absent.sp"), "--netlist", str(tmp_path / "absent.spice"), "--corner", "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.strip().split("\n") == [f"python -m kelbit.spice: no deck at {tmp_path / 'absent.sp'}"]
