import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ["corners", "gds", "lef", "netlist", "reports", "signoff", "spice", "xschem"]


def project_copy(tmp_path):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    copy = tmp_path / "project"
    (copy / "xschem").mkdir(parents=True)
    for name in ["Makefile", "pyproject.toml", "xschem/netlist.mk"]:
        shutil.copy(ROOT / name, copy / name)
    for name in [*BUILT, "venv"]:
        (copy / "build" / name).mkdir(parents=True)
        (copy / "build" / name / "kept").write_text("")
    return copy


def test_clean_keeps_only_the_python_environment(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["make", "clean"], cwd=copy, check=True, capture_output=True)
    assert [path.name for path in (copy / "build").iterdir()] == ["venv"]
    assert (copy / "build/venv/kept").is_file()


def test_distclean_removes_the_build_folder(tmp_path):
    copy = project_copy(tmp_path)
    subprocess.run(["make", "distclean"], cwd=copy, check=True, capture_output=True)
    assert not (copy / "build").exists()


def test_clean_without_build_folder(tmp_path):
    copy = project_copy(tmp_path)
    shutil.rmtree(copy / "build")
    subprocess.run(["make", "clean"], cwd=copy, check=True, capture_output=True)
    assert not (copy / "build").exists()


@pytest.mark.parametrize("target, command", [("corners", "-m kelbit.corners"), ("mc", "kelbit mc"), ("rtn", "kelbit rtn"),
                                             ("size", "kelbit size"), ("size-bench", "-m kelbit.size_bench"), ("dac", "kelbit dac")])
def test_workers_reaches_every_pool_command(target, command):
    def line(*extra):
        done = subprocess.run(["make", "-n", "-B", target, *extra], cwd=ROOT, check=True, capture_output=True, text=True)
        found = [text for text in done.stdout.splitlines() if command in text]
        assert len(found) == 1, done.stdout
        return found[0]

    assert " --workers 3" in line("WORKERS=3")
    assert "--workers" not in line()


def test_signoff_runs_both_configurations_even_when_the_first_fails():
    done = subprocess.run(["make", "-n", "signoff"], cwd=ROOT, check=True, capture_output=True, text=True)
    line = next(text for text in done.stdout.splitlines() if "signoff run" in text)
    assert "signoff/bitcell.toml signoff/dac.toml" in line and "|| status=1" in line and line.endswith("exit $status")


@pytest.mark.parametrize("target", ["layout", "build/gds/dac6.gds", "build/lef/dac6.lef", "build/lef/bitcell.lef"])
def test_layout_draws_both_design_points(target):
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, check=True, capture_output=True, text=True)
    found = [text for text in done.stdout.splitlines() if "kelbit.layout.build" in text]
    assert found == ["build/venv/bin/python -m kelbit.layout.build design/bitcell.json design/dac.json -o build/gds --lef build/lef"]
