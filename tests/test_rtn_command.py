import json
from pathlib import Path

import pytest

from kelbit import spice
from kelbit.cell import load_design_point
from kelbit.rtn import command

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "bitcell.json"
CASE = ROOT / "tests" / "cases" / "coefficients_tt.json"


def run(tmp_path, *extra, margin="17,10"):
    arguments = [str(DESIGN), "--traps", "n:0.52,p:1.90", "--disturbs", "16,1e4", "--coefficients", str(CASE),
                 "--cells", "3000", "--density", "40", "-o", str(tmp_path / "rtn")]
    if margin:
        arguments += ["--margin", margin]
    return command.main(arguments + list(extra))


def summary(tmp_path, points, design=None):
    point = load_design_point(DESIGN)
    record = {"command": "kelbit mc", "design": design or {"file": str(DESIGN), **{role: point[role] for role in ("pd", "pg", "pu")}},
              "points": points}
    path = tmp_path / "summary.json"
    path.write_text(json.dumps(record))
    return path


def point(**change):
    return {"corner": "tt", "vdd": 1.2, "vcell": 1.2, "vwl": 1.2, "samples": 40, "margin_q0": {"mean": 212.0, "sigma": 15.0}} | change


# parsing

@pytest.mark.parametrize("text", ["n:0.52", "n0.52,p:1.9", "n:0.52,q:1.9", "n:0.52,n:0.6,p:1.9", "n:-0.1,p:1.9", "n:x,p:1.9", "n:nan,p:1.9"])
def test_malformed_traps_are_refused(text):
    with pytest.raises(command.CommandError):
        command.parse_traps(text)


def test_traps_in_either_order():
    assert command.parse_traps("p:1.90,n:0.52") == command.parse_traps("n:0.52, p:1.90") == {"n": 0.52, "p": 1.90}


@pytest.mark.parametrize("text", ["0", "16,0", "1.5", "abc", "16,,1e4", "-3"])
def test_bad_read_counts_are_refused(text):
    with pytest.raises(command.CommandError):
        command.parse_disturbs(text)


def test_read_counts_are_sorted_and_one_is_allowed():
    assert command.parse_disturbs("1e13,16,1e4,1") == [1, 16, 10000, 10 ** 13]


@pytest.mark.parametrize("text", ["17", "17,0", "17,-1", "17,x", "17,10,3", "inf,10"])
def test_bad_margins_are_refused(text):
    with pytest.raises(command.CommandError):
        command.parse_margin(text)


@pytest.mark.parametrize("text", ["1,1e4", "1e4,1,4.6", "0,1e4,4.6", "1,1e4,0"])
def test_bad_windows_are_refused(text):
    with pytest.raises(command.CommandError):
        command.parse_window(text)


# the mc summary of S1

def test_summary_gives_the_q0_lobe(tmp_path):
    corner = spice.corner("tt")
    found = command.read_margin(summary(tmp_path, [point(corner="ss"), point()]), load_design_point(DESIGN), corner, 1.2, 1.2)
    assert (found.mean, found.sigma) == (212.0, 15.0)


@pytest.mark.parametrize("points", [[point(vcell=0.95)], [point(vwl=1.32)], [point(corner="fs")], [point(margin_q0={"mean": 212.0, "sigma": 0.0})],
                                    [point(margin_q0={"mean": 212.0})], [{"corner": "tt"}], []])
def test_summary_without_the_bias_or_a_sigma_is_refused(tmp_path, points):
    with pytest.raises(command.CommandError):
        command.read_margin(summary(tmp_path, points), load_design_point(DESIGN), spice.corner("tt"), 1.2, 1.2)


def test_summary_of_other_sizes_is_refused(tmp_path):
    other = {"file": "x.json", "pd": {"w": 0.45, "l": 0.13}, "pg": {"w": 0.3, "l": 0.13}, "pu": {"w": 0.3, "l": 0.13}}
    with pytest.raises(command.CommandError, match="sizes"):
        command.read_margin(summary(tmp_path, [point()], other), load_design_point(DESIGN), spice.corner("tt"), 1.2, 1.2)


@pytest.mark.parametrize("text", [None, "{", "[1, 2]", "{\"points\": 3}"])
def test_missing_or_garbled_summary_is_refused(tmp_path, text):
    path = tmp_path / "summary.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(command.CommandError):
        command.read_margin(path, load_design_point(DESIGN), spice.corner("tt"), 1.2, 1.2)


# the command

def test_command_writes_its_report(tmp_path, capsys):
    assert run(tmp_path) == 0
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    assert [row["disturbs"] for row in found["fbc"]] == [16, 10000]
    assert found["first_read"] <= found["fbc"][0]["fbc"] <= found["fbc"][1]["fbc"]
    assert found["coefficients"]["pd1"] < 0 < found["coefficients"]["pg1"]
    assert found["command"].startswith("kelbit rtn ")
    for name in ("report.md", "densities.png", "fbc.png"):
        assert (tmp_path / "rtn" / name).is_file()
    assert "example inputs only" in capsys.readouterr().out


def test_nominal_margin_says_that_nothing_fails(tmp_path, capsys):
    assert run(tmp_path, margin="217,12") == 0
    printed = capsys.readouterr().out
    assert "No cell failed" in printed and "kelbit:rtn:fast:nominal_tail" in printed


@pytest.mark.parametrize("extra, message", [
    (["--traps", "n:0.52"], "gives no p mean"),
    (["--disturbs", "0,16"], "below 1"),
    (["--margin", "17,0"], "sigma must be above 0"),
    (["--confidence", "1"], "between 0 and 1"),
    (["--cells", "0"], "--cells"),
    (["--vcell", "0.95"], "not at tt, 0.95 V"),
    (["--corner", "nokit"], "no corner 'nokit'"),
])
def test_bad_input_fails_with_a_message(tmp_path, capsys, extra, message):
    assert run(tmp_path, *extra) == 1
    assert message in capsys.readouterr().err


def test_missing_and_garbled_cell_fail(tmp_path, capsys):
    arguments = ["--traps", "n:0.52,p:1.90", "--disturbs", "16", "--margin", "17,10", "--coefficients", str(CASE), "-o", str(tmp_path / "out")]
    assert command.main([str(tmp_path / "absent.json"), *arguments]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"pd\": ")
    assert command.main([str(garbled), *arguments]) == 1
    assert capsys.readouterr().err.count("kelbit rtn:") == 2


def test_garbled_coefficients_fail(tmp_path, capsys):
    garbled = tmp_path / "coefficients.json"
    garbled.write_text(CASE.read_text()[:200])
    assert run(tmp_path, "--coefficients", str(garbled)) == 1
    assert "coefficients" in capsys.readouterr().err


# the worst-loss density

def test_gamma_fit_recovers_a_known_shape():
    import numpy as np

    values = np.concatenate([np.zeros(500), np.random.default_rng(4).gamma(3.0, 0.5, 20000)])
    entry = command.density_entry(values, 10.0, 2)
    assert entry["gamma"]["shape"] == pytest.approx(3.0, rel=0.05)
    assert entry["gamma"]["mean_mv"] == pytest.approx(1.5, rel=0.02)
    assert entry["gamma"]["mean_sigma"] == pytest.approx(0.15, rel=0.02)
    assert (entry["zero"], entry["cells"], entry["at_limit"]) == (500, 20500, 2)
    assert entry["largest_mv"] == values.max()


def test_gamma_fit_needs_three_different_losses():
    import numpy as np

    assert command.gamma_fit(np.array([0.0, 0.0, 1.0, 2.0])) is None
    assert command.gamma_fit(np.array([1.0, 1.0, 1.0])) is None
    assert command.gamma_fit(np.array([0.5, 1.0, 2.0])) is not None
