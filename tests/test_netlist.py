import json
import re
from pathlib import Path

import pytest

from kelbit import cell, netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "bitcell.json"


def device_lines(path):
    return [line for line in path.read_text().splitlines() if line.upper().startswith("X")]


def test_design_point_sizes_reach_the_netlist(tmp_path):
    point = cell.load_design_point(DESIGN)
    wider = json.loads(json.dumps(point))
    wider["pd"]["w"] = round(point["pd"]["w"] + 0.05, 3)
    found = netlist.build_point(wider, tmp_path)
    assert found == tmp_path / "netlist" / "bitcell.spice"
    assert json.loads((tmp_path / "cell.json").read_text())["pd"]["w"] == wider["pd"]["w"]
    pull_downs = [line for line in device_lines(found) if line.upper().startswith("XPD")]
    assert len(pull_downs) == 2
    assert all(f"w={wider['pd']['w']:g}u" in line for line in pull_downs)


def test_bitcell_and_tap_in_one_call(tmp_path):
    found = netlist.build(DESIGN, tmp_path, ("bitcell", "bitcell_tap"))
    assert [path.name for path in found] == ["bitcell.spice", "bitcell_tap.spice"]


@pytest.mark.parametrize("text, message", [
    (None, "design point file not found"),
    ("{", "not valid json"),
    ('{"pd": {"w": 0.45, "l": 0.13}}', "missing device 'pg'"),
])
def test_bad_design_point_is_refused(tmp_path, text, message):
    design = tmp_path / "cell.json"
    if text is not None:
        design.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.build(design, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no schematic for nocell"):
        netlist.build(DESIGN, tmp_path, ("bitcell", "nocell"))


def test_make_failure_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "RULES", "xschem/no_such_rules.mk")
    with pytest.raises(netlist.NetlistError, match="netlisting .* failed"):
        netlist.build(DESIGN, tmp_path)


def test_main_prints_the_netlists(tmp_path, capsys):
    assert netlist.main([str(DESIGN), "-o", str(tmp_path), "--cells", "bitcell,bitcell_tap"]) == 0
    assert capsys.readouterr().out.split() == [str(tmp_path / "netlist" / "bitcell.spice"), str(tmp_path / "netlist" / "bitcell_tap.spice")]
    assert netlist.main([str(tmp_path / "none.json"), "-o", str(tmp_path)]) == 1


@pytest.mark.parametrize("below", ["out", "out/deeper", ""])
def test_a_folder_under_a_file_is_refused(tmp_path, capsys, below):
    blocking = tmp_path / "file"
    blocking.write_text("")
    folder = blocking / below if below else blocking
    message = f"cannot write {folder}: {blocking} is a file, not a folder"
    with pytest.raises(netlist.NetlistError, match=f"^{re.escape(message)}$"):
        netlist.build(DESIGN, folder)
    with pytest.raises(netlist.NetlistError, match=f"^{re.escape(message)}$"):
        netlist.build_point(cell.load_design_point(DESIGN), folder)
    assert netlist.main([str(DESIGN), "-o", str(folder)]) == 1
    assert capsys.readouterr().err == f"python -m kelbit.netlist: {message}\n"
    assert blocking.read_text() == ""
