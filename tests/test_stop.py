import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from kelbit import stop

ROOT = Path(__file__).resolve().parent.parent
DESIGN = str(ROOT / "design" / "bitcell.json")
STAND_IN = str(ROOT / "tests" / "cases" / "bitcell_stand_in.spice")

# the job function that each command's pool runs (sensitivity runs its own in the main process) takes a stand-in that starts
# sleep through the tracked path of spice.run and writes its pid into the run's partial folder; forked workers see the patch
DRIVER = """
import importlib, multiprocessing, sys
from pathlib import Path
from kelbit import stop

multiprocessing.set_start_method("fork")
module, function, folder, entry, *argv = sys.argv[1:]
record = Path(folder + ".partial") / "stand_in"


def stand_in(*arguments, **options):
    record.mkdir(exist_ok=True)
    stop.call(["sh", "-c", 'echo $$ > "$0/$$"; exec sleep 1000', str(record)], None)


setattr(importlib.import_module(module), function, stand_in)
sys.exit(importlib.import_module(entry).main(argv))
"""

# name in the stop line, the name that marks its folders, entry module, arguments, the stand-in's module and function, stand-ins at once
COMMANDS = {
    "mc": ("kelbit mc", "kelbit mc", "kelbit.cli", ["mc", DESIGN, "--runs", "3", "--seed", "1", "--corners", "tt", "-o", "{folder}", "--workers", "2"],
           "kelbit.mc", "one", 2),
    "size": ("kelbit size", "kelbit size", "kelbit.cli", ["size", "cell", "--trials", "2", "--mc-runs", "2", "--corners", "tt", "--folder", "{folder}",
                                                          "--output", "{folder}.json", "--report", "{folder}.md", "--workers", "2"], "kelbit.corners", "one", 2),
    "rtn": ("kelbit rtn", "kelbit rtn", "kelbit.cli", ["rtn", DESIGN, "--traps", "n:0.52,p:1.90", "--disturbs", "16", "--margin", "17,10", "-o", "{folder}",
                                                       "--workers", "2"], "kelbit.rtn.coefficients", "read_margin", 2),
    "coefficients": ("python -m kelbit.rtn.coefficients", "python -m kelbit.rtn.coefficients", "kelbit.rtn.coefficients",
                     [DESIGN, "-o", "{folder}", "--workers", "2"], "kelbit.rtn.coefficients", "read_margin", 2),
    "corners": ("python -m kelbit.corners", "python -m kelbit.corners", "kelbit.corners", ["--netlist", STAND_IN, "--folder", "{folder}", "--workers", "2"],
                "kelbit.corners", "one", 2),
    "sensitivity": ("python -m kelbit.sensitivity", "kelbit sensitivity", "kelbit.sensitivity", [DESIGN, "-o", "{folder}"],
                    "kelbit.sensitivity", "read_lobes", 1),
    "size_bench": ("python -m kelbit.size_bench", "the sizer benchmark", "kelbit.size_bench",
                   ["--folder", "{folder}", "--report", "{folder}.md", "--workers", "2"], "kelbit.corners", "one", 2),
}


def wait_for(condition, polls=2000):
    for _ in range(polls):
        if condition():
            return
        time.sleep(0.05)
    pytest.fail(f"gave up after {polls} polls")


def pids(folder):
    return sorted(int(path.name) for path in folder.glob("*")) if folder.is_dir() else []


def fields(pid):
    """State, parent, process group and session of a process from /proc, or None once it is gone."""
    try:
        return (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[:4]
    except (OSError, IndexError):
        return None


def alive(pid):
    # a zombie runs nothing, and its parent or init reaps it in its own time
    found = fields(pid)
    return found is not None and found[0] != "Z"


def session(leader):
    """The live processes of a session."""
    found = {int(path.name): fields(path.name) for path in Path("/proc").glob("[0-9]*")}
    return [pid for pid, stat in found.items() if stat is not None and stat[0] != "Z" and stat[3] == str(leader)]


def files(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def start(tmp_path, name, output, error):
    """The command in a session of its own, writing into tmp_path/out."""
    _, _, entry, arguments, module, function, _ = COMMANDS[name]
    driver = tmp_path / "driver.py"
    driver.write_text(DRIVER)
    folder = tmp_path / "out"
    argv = [argument.format(folder=folder) for argument in arguments]
    with open(output, "w") as out, open(error, "w") as err:
        return subprocess.Popen([sys.executable, str(driver), module, function, str(folder), entry, *argv], cwd=ROOT, start_new_session=True,
                                stdin=subprocess.DEVNULL, stdout=out, stderr=err, env=os.environ | {"TQDM_DISABLE": "1", "MPLBACKEND": "Agg"})


def end(run):
    for pid in [run.pid, *session(run.pid)]:
        if alive(pid):
            os.kill(pid, signal.SIGKILL)
    run.wait()


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM, signal.SIGHUP], ids=["SIGINT", "SIGTERM", "SIGHUP"])
@pytest.mark.parametrize("name", COMMANDS)
def test_a_stop_ends_every_child_and_keeps_the_last_good_results(tmp_path, name, number):
    label, made_by, *_, count = COMMANDS[name]
    folder, partial = tmp_path / "out", tmp_path / "out.partial"
    folder.mkdir()
    (folder / ".made_by").write_text(made_by + "\n")
    (folder / "summary.json").write_text("{}\n")
    kept = files(folder)
    output, error = tmp_path / "stdout", tmp_path / "stderr"
    run = start(tmp_path, name, output, error)
    try:
        wait_for(lambda: len(pids(partial / "stand_in")) == count or run.poll() is not None)
        assert run.poll() is None, error.read_text()

        # SIGINT and SIGHUP go to the process group as a terminal sends them, SIGTERM to the command alone as kill does
        if number == signal.SIGTERM:
            run.send_signal(number)
        else:
            os.killpg(run.pid, number)
        wait_for(lambda: run.poll() is not None)
        left = session(run.pid)
    finally:
        end(run)

    assert run.returncode == 128 + number
    assert error.read_text() == f"{label}: stopped by {signal.Signals(number).name}; {folder} keeps the last good results and this run's files stay in {partial}\n"
    assert output.read_text() == ""
    assert files(folder) == kept
    assert (partial / ".made_by").read_text() == made_by + "\n"
    started = pids(partial / "stand_in")
    assert len(started) == count
    assert not [pid for pid in started if alive(pid)]
    assert left == []


def test_the_workers_of_a_killed_run_end_with_their_children(tmp_path):
    partial = tmp_path / "out.partial"
    run = start(tmp_path, "mc", tmp_path / "stdout", tmp_path / "stderr")
    try:
        wait_for(lambda: len(pids(partial / "stand_in")) == 2 or run.poll() is not None)
        assert run.poll() is None, (tmp_path / "stderr").read_text()
        run.kill()
        run.wait()
        wait_for(lambda: session(run.pid) == [])
    finally:
        end(run)
    assert not [pid for pid in pids(partial / "stand_in") if alive(pid)]


def test_a_stop_waits_for_the_end_of_a_step_that_must_not_be_cut():
    steps = []
    with pytest.raises(stop.Stopped) as stopped:
        with stop.handled(), stop.deferred():
            os.kill(os.getpid(), signal.SIGINT)
            steps.append("moved")
    assert steps == ["moved"] and stopped.value.code == 130


def test_a_signal_ignored_at_the_start_stays_ignored():
    previous = signal.signal(signal.SIGHUP, signal.SIG_IGN)
    try:
        with stop.handled():
            assert signal.getsignal(signal.SIGHUP) == signal.SIG_IGN
            assert signal.getsignal(signal.SIGTERM) == stop.handler
    finally:
        signal.signal(signal.SIGHUP, previous)
