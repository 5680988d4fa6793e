from pathlib import Path

import pytest

from kelbit import corners, spice

STAND_IN = Path(__file__).resolve().parent / "cases" / "bitcell_stand_in.spice"

@pytest.mark.parametrize("text", ["pd", "pd=0.3", "pd=0.3/", "pd=a/b", "pd:0.3/0.13"])
def test_garbled_sizes_fail(text):
    with pytest.raises(ValueError):
        corners.parse_sizes(text)


def test_sizes_parse():
    assert corners.parse_sizes("pd=0.60/0.18, pu=0.30/0.26") == {"pd": (0.60, 0.18), "pu": (0.30, 0.26)}
    assert corners.parse_sizes("") == {}


def rows(values):
    point = spice.Corner("tt", "tt", 1.2, 27)
    return [(point, dict.fromkeys(corners.COLUMNS, 0.0) | {"read_snm_mv": value}) for value in values]


@pytest.mark.parametrize("values", [(150.0, 120.5), (120.5, 150.0)])
def test_least_is_picked_in_either_order(values):
    text = corners.markdown(rows(values), "command")
    assert "read_snm_mv 120.5" in text.split("Least over these runs:")[1]


def test_missing_netlist_fails(tmp_path):
    assert corners.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "runs")]) == 1


@pytest.mark.parametrize("supplies, expected", [([1.2], [1.2]), ([1.08, 1.2, 1.08, 1.32], [1.2, 1.08, 1.32]), ([1.32, 1.08], [1.2, 1.32, 1.08])])
def test_each_supply_runs_once_in_the_given_order(supplies, expected):
    found = [(point.name, point.vdd) for point in corners.points(supplies)]
    assert found == [(name, vdd) for name in ("tt", "ss", "ff", "fs", "sf") for vdd in expected]


@pytest.mark.parametrize("printed", ["read_margin_mv = nan", "read_margin_mv = 1e999", "read_margin_mv = 1O.5", "other_mv = 10.5", ""])
def test_post_figure_must_be_finite(tmp_path, monkeypatch, printed):
    monkeypatch.setitem(corners.BENCHES, "iread", ("benches/iread.sp", f"echo '{printed}'", ["read_margin_mv"]))
    with pytest.raises(spice.SpiceError, match="no finite read_margin_mv"):
        corners.one("iread", STAND_IN, spice.corner("tt"), tmp_path)


def test_post_figure_is_returned(tmp_path, monkeypatch):
    monkeypatch.setitem(corners.BENCHES, "iread", ("benches/iread.sp", "echo 'read_margin_mv = 10.5'", ["read_margin_mv", "read_current_ua"]))
    found = corners.one("iread", STAND_IN, spice.corner("tt"), tmp_path)
    assert found["read_margin_mv"] == 10.5
    assert 30 < found["read_current_ua"] < 150


def test_folder_with_files_is_refused(tmp_path, capsys):
    (tmp_path / "old.md").write_text("")
    assert corners.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path), "--workers", "1"]) == 1
    assert f"{tmp_path} already holds files" in capsys.readouterr().err
    assert [path.name for path in tmp_path.iterdir()] == ["old.md"]


def test_garbled_supply_fails(tmp_path, capsys):
    assert corners.main(["--netlist", str(tmp_path / "absent.spice"), "--supply", "1.08,1.3x", "--folder", str(tmp_path / "runs"), "--workers", "1"]) == 1
    assert "'1.3x'" in capsys.readouterr().err


def test_sizes_of_an_unknown_device_fail(tmp_path, capsys):
    assert corners.main(["--sizes", "pq=0.30/0.13", "--folder", str(tmp_path / "runs"), "--workers", "1"]) == 1
    assert "pq is not a device of the design point" in capsys.readouterr().err


def test_sizes_are_netlisted_through_the_schematic(tmp_path):
    from kelbit import netlist
    made = netlist.build_point({"pd": {"w": 0.6, "l": 0.18}, "pg": {"w": 0.3, "l": 0.13}, "pu": {"w": 0.3, "l": 0.13}}, tmp_path)
    text = made.read_text()
    assert text.count("w=0.6u l=0.18u") == 2 and text.count("w=0.3u l=0.13u") == 4


def stand_in_table(monkeypatch, fail=False):
    def table(netlist, supplies, folder, workers):
        (folder / "tt_1.2V").mkdir()
        (folder / "tt_1.2V" / "snm.log").write_text(f"{supplies}\n")
        if fail:
            raise spice.SpiceError("ngspice failed on snm at tt: timestep too small")
        return rows([150.0])

    monkeypatch.setattr(corners, "table", table)


def test_a_failed_run_keeps_the_last_good_results(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "runs"
    stand_in_table(monkeypatch)
    assert corners.main(["--netlist", str(STAND_IN), "--folder", str(folder), "--supply", "1.08"]) == 0
    assert "read_snm_mv 150.0" in capsys.readouterr().out

    stand_in_table(monkeypatch, fail=True)
    assert corners.main(["--netlist", str(STAND_IN), "--folder", str(folder), "--supply", "1.32"]) == 1
    printed = capsys.readouterr()
    assert printed.err == (f"python -m kelbit.corners: ngspice failed on snm at tt: timestep too small; {folder} keeps the last good results, "
                           f"and this run stays in {tmp_path / 'runs.partial'}\n")
    assert printed.out == ""
    assert (folder / "tt_1.2V" / "snm.log").read_text() == "[1.08]\n"
    assert (tmp_path / "runs.partial" / "tt_1.2V" / "snm.log").read_text() == "[1.32]\n"


def test_an_output_folder_that_cannot_be_written_gives_one_line(tmp_path, monkeypatch, capsys):
    stand_in_table(monkeypatch)
    (tmp_path / "file").write_text("")
    assert corners.main(["--netlist", str(STAND_IN), "--folder", str(tmp_path / "file" / "runs")]) == 1
    assert capsys.readouterr().err == f"python -m kelbit.corners: cannot write {tmp_path / 'file' / 'runs.partial'}: Not a directory\n"
