import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import cell

root = Path(__file__).resolve().parent.parent
committed = root / "design" / "bitcell.json"


FIRST = {"made_by": "kelbit.cell.first_design_point", "pd": {"w": 0.45, "l": 0.13}, "pg": {"w": 0.30, "l": 0.13}, "pu": {"w": 0.30, "l": 0.13}}


def test_first_design_point_gives_the_ratio_equation_sizes():
    assert cell.first_design_point() == FIRST


def test_module_command_prints_the_first_design_point():
    result = subprocess.run(
        [sys.executable, "-m", "kelbit.cell", "first"],
        cwd=root, capture_output=True, text=True, check=True,
    )
    assert json.loads(result.stdout) == FIRST


def test_committed_point_is_the_sizers():
    point = cell.load_design_point(committed)
    assert point["made_by"].startswith("kelbit size cell ")
    assert (point["seed"], point["trials"]) == (1, 200)


def test_first_point_ratios_hold():
    values = cell.check_ratios(cell.first_design_point())
    assert values["cell_ratio"] == pytest.approx(1.5)
    assert values["pull_up_ratio"] <= 1.0 + 1e-9


def test_first_design_point_follows_rules():
    point = cell.first_design_point()
    assert point["pg"]["w"] == pytest.approx(0.16 + 2 * 0.07)
    assert point["pd"]["w"] == pytest.approx(1.5 * point["pg"]["w"])
    for name in ("pd", "pg", "pu"):
        assert point[name]["l"] == pytest.approx(0.13)
    for name in cell.devices:
        steps = point[name]["w"] / cell.grid
        assert steps == pytest.approx(round(steps), abs=1e-6)
    assert point["made_by"] == "kelbit.cell.first_design_point"


def test_command_check_accepts_the_first_point(tmp_path):
    path = tmp_path / "bitcell.json"
    path.write_text(cell.design_point_text(cell.first_design_point()))
    result = subprocess.run(
        [sys.executable, "-m", "kelbit.cell", "check", str(path)],
        cwd=root, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "cell ratio 1.500" in result.stdout


def write_point(tmp_path, point):
    path = tmp_path / "bitcell.json"
    path.write_text(json.dumps(point))
    return path


def test_missing_file_is_reported(tmp_path):
    with pytest.raises(cell.DesignPointError, match="not found"):
        cell.load_design_point(tmp_path / "absent.json")


def test_garbled_file_is_reported(tmp_path):
    path = tmp_path / "bitcell.json"
    path.write_text(committed.read_text()[:40])
    with pytest.raises(cell.DesignPointError, match="not valid json"):
        cell.load_design_point(path)


def test_non_object_is_reported(tmp_path):
    path = write_point(tmp_path, [0.45, 0.13])
    with pytest.raises(cell.DesignPointError, match="json object"):
        cell.load_design_point(path)


def test_block_key_names_the_bitcell_or_is_absent(tmp_path):
    point = json.loads(committed.read_text())
    assert point["block"] == "bitcell"
    assert cell.load_design_point(write_point(tmp_path, point))["block"] == "bitcell"
    del point["block"]
    assert "block" not in cell.load_design_point(write_point(tmp_path, point))


@pytest.mark.parametrize("block", ["dac6", "Bitcell", None])
def test_another_block_is_refused(tmp_path, block):
    point = json.loads(committed.read_text()) | {"block": block}
    path = write_point(tmp_path, point)
    with pytest.raises(cell.DesignPointError, match=f"^{re.escape(str(path))}: describes the block {re.escape(repr(block))}, not the bitcell$"):
        cell.load_design_point(path)


def test_missing_device_is_reported(tmp_path):
    point = cell.first_design_point()
    del point["pu"]
    with pytest.raises(cell.DesignPointError, match="missing device 'pu'"):
        cell.load_design_point(write_point(tmp_path, point))


@pytest.mark.parametrize("value", ["0.45", None, True, -0.45, 0])
def test_bad_width_is_reported(tmp_path, value):
    point = cell.first_design_point()
    point["pd"]["w"] = value
    with pytest.raises(cell.DesignPointError, match="pd.w"):
        cell.load_design_point(write_point(tmp_path, point))


@pytest.mark.parametrize("device", cell.devices)
@pytest.mark.parametrize("key, value, passes", [("w", 0.305, True), ("w", 0.3001, False), ("w", 0.3049, False),
                                                ("l", 0.135, True), ("l", 0.1301, False)])
def test_loader_refuses_a_size_off_the_drawing_grid(tmp_path, device, key, value, passes):
    point = json.loads(committed.read_text())
    point[device][key] = value
    path = write_point(tmp_path, point)
    if passes:
        assert cell.load_design_point(path)[device][key] == value
    else:
        with pytest.raises(cell.DesignPointError, match=f"^{path}: {device}.{key} {value:g} um is off the 0.005 um drawing grid$"):
            cell.load_design_point(path)


def test_commands_refuse_an_off_grid_point_in_one_line(tmp_path):
    point = json.loads(committed.read_text())
    point["pd"]["w"] = 0.3001
    path = write_point(tmp_path, point)
    for command in (["butterfly", str(path), "--mode", "read", "-o", str(tmp_path / "butterfly")],
                    ["layout", str(path), "-o", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]):
        done = subprocess.run([sys.executable, "-m", "kelbit.cli", *command], cwd=root, capture_output=True, text=True)
        assert done.returncode != 0 and done.stdout == ""
        assert done.stderr.count("\n") == 1 and "pd.w 0.3001 um is off the 0.005 um drawing grid" in done.stderr
    assert not (tmp_path / "butterfly").exists() and not (tmp_path / "gds").exists()


def test_loading_leaves_ratios_to_check_ratios(tmp_path):
    point = cell.first_design_point()
    point["pd"] = dict(point["pg"])
    loaded = cell.load_design_point(write_point(tmp_path, point))
    with pytest.raises(cell.DesignPointError, match="cell ratio 1.000"):
        cell.check_ratios(loaded)


def test_strong_pull_up_is_rejected():
    point = cell.first_design_point()
    point["pu"] = {"w": 0.40, "l": 0.13}
    with pytest.raises(cell.DesignPointError, match="pull-up ratio"):
        cell.check_ratios(point)


def test_command_check_reports_garbled_file(tmp_path):
    path = tmp_path / "bitcell.json"
    path.write_text("{ pd: ")
    result = subprocess.run(
        [sys.executable, "-m", "kelbit.cell", "check", str(path)],
        cwd=root, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "not valid json" in result.stderr


@pytest.mark.parametrize("pd_width, pu_width, passes", [
    (0.45, 0.30, True), (0.60, 0.30, True), (0.447, 0.30, False), (0.603, 0.30, False), (0.45, 0.302, False),
])
def test_ratio_limits_just_inside_and_past(pd_width, pu_width, passes):
    point = cell.first_design_point() | {"pd": {"w": pd_width, "l": 0.13}, "pu": {"w": pu_width, "l": 0.13}}
    if passes:
        cell.check_ratios(point)
    else:
        with pytest.raises(cell.DesignPointError):
            cell.check_ratios(point)


# the fault patch, applied to a copy of the package, at the first point (cell ratio 1.5), at a wider pull-down and at the committed point
@pytest.mark.parametrize("pd", [FIRST["pd"], {"w": 0.60, "l": 0.18}, None])
def test_pd_equals_pg_fault_applies_at_any_design_point(tmp_path, pd):
    copy = tmp_path / "copy"
    shutil.copytree(root / "kelbit", copy / "kelbit", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(root / "tests/faults/pd_equals_pg.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert "Reversed" not in patched.stdout

    point = json.loads(committed.read_text()) | ({"pd": pd} if pd else {})
    path = write_point(tmp_path, point)
    code = "import json, sys\nfrom kelbit import cell\nprint(json.dumps(cell.load_design_point(sys.argv[1])))"
    loaded = subprocess.run([sys.executable, "-c", code, str(path)], cwd=copy, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(copy)})
    assert loaded.returncode == 0, loaded.stderr
    assert json.loads(loaded.stdout)["pd"] == point["pg"]
    assert cell.load_design_point(path)["pd"] == point["pd"]


def test_command_check_passes_the_committed_point_and_prints_its_ratios(capsys):
    assert cell.main(["check", str(committed)]) == 0
    printed = capsys.readouterr()
    assert "cell ratio 1.000, pull-up ratio 1.000" in printed.out
    assert printed.err == ""


# the ends of the sizer's space, the last two far past the first point's ratio ranges
@pytest.mark.parametrize("pd, pg, pu", [
    ((0.30, 0.13), (0.30, 0.13), (0.30, 0.13)),
    ((0.80, 0.26), (0.80, 0.26), (0.80, 0.26)),
    ((0.30, 0.13), (0.30, 0.26), (0.80, 0.26)),
    ((0.80, 0.13), (0.30, 0.26), (0.80, 0.13)),
])
def test_points_at_the_ends_of_the_sizers_space_pass(pd, pg, pu):
    point = {device: {"w": w, "l": l} for device, (w, l) in zip(cell.devices, (pd, pg, pu))}
    values = cell.check_sizes(point)
    assert values == pytest.approx(cell.ratios(point))


def test_the_check_follows_the_sizers_space():
    from kelbit import size
    for name, (low, high, step) in size.full_space().items():
        bounds = cell.width_range if name.endswith("_w") else cell.length_range
        assert (low, high, step) == (*bounds, cell.grid)


@pytest.mark.parametrize("device", cell.devices)
@pytest.mark.parametrize("key, value, message", [
    ("w", 0.295, "below the contacted Activ width"), ("w", 0.805, "above the sizer's largest, 0.8 um"),
    ("l", 0.125, "below the least gate length"), ("l", 0.265, "above the sizer's largest, 0.26 um"),
    ("w", 0.302, "off the 0.005 um drawing grid"), ("l", 0.1325, "off the 0.005 um drawing grid"),
])
def test_a_size_just_past_a_limit_fails(tmp_path, capsys, device, key, value, message):
    point = json.loads(committed.read_text())
    point[device][key] = value
    with pytest.raises(cell.DesignPointError, match=f"{device}.{key} {value:g} um is {message}"):
        cell.check_sizes(point)

    path = write_point(tmp_path, point)
    assert cell.main(["check", str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith(f"python -m kelbit.cell: {path}: {device}.{key} {value:g} um is {message}")
    assert printed.err.count("\n") == 1 and printed.out == ""


@pytest.mark.parametrize("text, message", [(None, "design point file not found"), ('{"pd": {"w": 0.3', "not valid json"),
                                           ('{"pd": {"w": 0.3, "l": 0.13}}', "missing device 'pg'")])
def test_command_check_refuses_a_missing_or_garbled_file_in_one_line(tmp_path, capsys, text, message):
    path = tmp_path / "bitcell.json"
    if text is not None:
        path.write_text(text)
    assert cell.main(["check", str(path)]) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("python -m kelbit.cell: ") and message in printed.err
    assert printed.err.count("\n") == 1 and printed.out == ""
