import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit.rtn import check

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def found():
    return check.compare()


def test_first_read_fails_two_to_seven_percent(found):
    for count in found["first_read"].values():
        assert 0.02 * found["cells"] <= count <= 0.07 * found["cells"]


def test_markov_increase_is_large_enough_to_compare(found):
    last = found["rows"][-1]
    assert last["disturbs"] == 10000 and last["markov_increase"] >= 50


@pytest.mark.parametrize("row", range(len(check.DISTURBS)))
@pytest.mark.parametrize("kind", ["", "_increase"])
def test_fast_method_within_a_factor_of_two_of_the_markov_chain(found, row, kind):
    entry = found["rows"][row]
    fast, chain = entry["fast" + kind], entry["markov" + kind]
    assert chain > 0 and 0.5 <= fast / chain <= 2.0, check.table(found)


@pytest.mark.parametrize("row", range(len(check.DISTURBS)))
def test_markov_chain_on_the_fast_cells_within_a_factor_of_two(found, row):
    entry = found["rows"][row]
    assert 0.5 <= entry["fast_increase"] / entry["markov_same_cells_increase"] <= 2.0, check.table(found)


def test_set_chance_against_the_joint_chain():
    found = check.joint()
    assert found["sets"] >= 80
    assert found["rms"] < 0.06 and found["flips"] <= 0.03 * found["sets"], found


def test_joint_chain_of_one_trap_follows_equation_7():
    bad, decay = 1 / (1 + 2.718281828459045 ** 1.0), 2.718281828459045 ** (-1e-6 / 4e-6)
    assert check.product_chain([4e-6], [1.0], 1e-6, 10) == pytest.approx(1 - (1 - bad * (1 - decay)) ** 9)


# the swapped-occupancy fault, applied to a copy of the package
def test_swapped_occupancy_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "kelbit", copy / "kelbit", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests/faults/rtn_swapped_occupancy.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    code = ("import json, numpy\nfrom kelbit.rtn import check, fast\n"
            "population = check.setting()\n"
            "draw = fast.draw(population, 17.0, 10.0, 20000, numpy.random.default_rng(1))\n"
            "above = draw.energy > 0\n"
            "print(json.dumps({'compare': check.compare(), 'bad_above': float(draw.start_bad[above].mean()),"
            " 'expected': population.fraction_bad(above=True)}))")
    done = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy), "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout)
    ratios = [row["fast_increase"] / row["markov_increase"] for row in found["compare"]["rows"]]
    assert max(ratios) > 2.0, check.table(found["compare"])
    assert found["bad_above"] > 10 * found["expected"]


# the check holds the fast method at the confidence that kelbit rtn takes by default
def test_check_runs_at_the_command_default_confidence(tmp_path):
    from kelbit.rtn import command

    arguments = [str(ROOT / "design" / "bitcell.json"), "--traps", "n:0.52,p:1.90", "--disturbs", "16", "--margin", "17,10",
                 "--coefficients", str(ROOT / "tests" / "cases" / "coefficients_tt.json"), "--form", "sampled", "--cells", "200",
                 "--density", "0", "-o", str(tmp_path / "rtn")]
    assert command.main(arguments) == 0
    default = json.loads((tmp_path / "rtn" / "rtn.json").read_text())["confidence"]
    found = check.compare(cells=200, disturbs=(16,))
    assert found["confidence"] == default == 0.5


def test_wider_pull_downs_are_named_in_the_command():
    found = check.compare(cells=200, disturbs=(16,), pd=0.6, trap_area=0.078)
    assert found["command"] == f"{check.COMMAND} --cells 200 --seed 1 --pd 0.6 --trap-area 0.078"
    assert (found["pd_um"], found["trap_area_um2"], found["interval_s"]) == (0.6, 0.078, 1e-6)


# seed 0 is a seed like any other, and a negative one is refused
@pytest.mark.parametrize("seed, code", [("0", 0), ("-1", 1)])
def test_seed_zero_is_taken_and_a_negative_seed_refused(tmp_path, seed, code, capsys):
    record = tmp_path / "check.json"
    assert check.main(["--cells", "20", "--seed", seed, "--json", str(record)]) == code
    if code:
        assert "--seed at least 0" in capsys.readouterr().err and not record.exists()
    else:
        assert json.loads(record.read_text())["seed"] == 0
