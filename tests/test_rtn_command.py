import io
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import spice
from kelbit.cell import load_design_point
from kelbit.rtn import command, sampling
from kelbit.rtn.margin import margin_from_counts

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
    return {"corner": "tt", "vdd": 1.2, "vcell": 1.2, "vwl": 1.2, "seed": 11, "runs": 40, "samples": 40, "margin_q0": {"mean": 212.0, "sigma": 15.0}} | change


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


@pytest.mark.parametrize("text, passes", [(str(2 ** 62), True), (str(2 ** 62 + 2 ** 10), False), ("1e30", False)])
def test_read_counts_just_past_the_largest_are_called_too_large(text, passes):
    if passes:
        assert command.parse_disturbs(text) == [2 ** 62]
    else:
        with pytest.raises(command.CommandError, match=r"reads is too large, the largest accepted being 4\.61169e\+18$"):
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


@pytest.mark.parametrize("change", [{"samples": None}, {"seed": None}, {"runs": None}, {"samples": "40"}, {"samples": 40.5}, {"samples": True},
                                    {"seed": -1}, {"samples": 1}, {"samples": 41}])
def test_summary_without_its_samples_and_seeds_is_refused(tmp_path, change):
    entry = {key: value for key, value in (point() | change).items() if value is not None}
    with pytest.raises(command.CommandError, match="sample"):
        command.read_margin(summary(tmp_path, [entry]), load_design_point(DESIGN), spice.corner("tt"), 1.2, 1.2)


def test_summary_names_its_seeds_and_failed_runs(tmp_path):
    found = command.read_margin(summary(tmp_path, [point(seed=500, runs=42)]), load_design_point(DESIGN), spice.corner("tt"), 1.2, 1.2)
    assert (found.first_seed, found.last_seed, found.samples, found.runs) == (500, 541, 40, 42)
    assert found.source == f"{command.relative(tmp_path / 'summary.json')}, seeds 500 to 541, 40 samples of 42 runs"


def test_summary_without_a_sample_count_fails_the_command_in_one_line(tmp_path, capsys):
    entry = {key: value for key, value in point().items() if key != "samples"}
    assert run(tmp_path, "--mc", str(summary(tmp_path, [entry])), margin=None) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("kelbit rtn: ") and "sample count" in error and "Traceback" not in error


def test_stored_summary_without_a_sample_count_is_run_again(tmp_path, monkeypatch):
    entry = {key: value for key, value in point().items() if key != "samples"}
    monkeypatch.setattr(command, "MC_SUMMARY", summary(tmp_path, [entry]))
    ran = []

    def stand_in(cell, corner, vcell, vwl, folder, workers):
        ran.append(folder)
        folder.mkdir(parents=True)
        made = folder / "summary.json"
        made.write_text(json.dumps({"design": json.loads(command.MC_SUMMARY.read_text())["design"], "points": [point()]}))
        return made

    monkeypatch.setattr(command, "run_mc", stand_in)
    assert run(tmp_path, margin=None) == 0
    assert len(ran) == 1


# the command

def test_sampled_form_writes_its_report(tmp_path, capsys):
    assert run(tmp_path, "--form", "sampled") == 0
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    assert found["form"] == "sampled"
    assert [row["disturbs"] for row in found["fbc"]] == [16, 10000]
    assert found["first_read"] <= found["fbc"][0]["fbc"] <= found["fbc"][1]["fbc"]
    assert found["coefficients"]["pd1"] < 0 < found["coefficients"]["pg1"]
    assert found["command"].startswith("kelbit rtn ")
    for name in ("report.md", "densities.png", "fbc.png", "margin.png"):
        assert (tmp_path / "rtn" / name).is_file()
    assert "example inputs only" in capsys.readouterr().out

    # M(N) from the counts, falling as N grows, and its loss in sigma and mV
    rows = found["margin_n"]
    assert [row["disturbs"] for row in rows] == [1, 16, 10000]
    assert rows[0]["margin"] == pytest.approx(margin_from_counts(found["first_read"], 3000))
    assert rows[0]["margin"] >= rows[1]["margin"] >= rows[2]["margin"]
    assert rows[2]["delta_mv"] == pytest.approx(rows[2]["delta_sigma"] * 10.0)


def test_integrated_form_is_the_default_and_gives_m_at_each_n(tmp_path, capsys):
    assert run(tmp_path, margin="217,12") == 0
    printed = capsys.readouterr().out
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    assert found["form"] == "integrated"
    rows = found["margin_n"]
    assert [row["disturbs"] for row in rows] == [1, 16, 10000]
    assert rows[0]["margin"] == pytest.approx(217 / 12)
    for row in rows[1:]:
        assert 0 < row["delta_sigma"] < 1 and row["low"] <= row["margin"] <= row["high"]
        assert row["high"] - row["low"] <= 2 * found["tolerance"] * (1 + 1e-6)
    assert found["trend"]["slope_sigma"] < 0 and found["trend"]["residual_sigma"] is None
    assert (tmp_path / "rtn" / "margin.png").is_file() and not (tmp_path / "rtn" / "fbc.png").exists()
    assert "M falls" in printed and "No cell failed" not in printed


def test_sampled_form_at_the_nominal_margin_says_why_it_gives_no_m(tmp_path, capsys):
    assert run(tmp_path, "--form", "sampled", margin="217,12") == 0
    printed = capsys.readouterr().out
    assert "Equation 11 gives no M" in printed and "cannot resolve" in printed and "--form integrated" in printed
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    assert all(row["margin"] is None and row["delta_sigma"] is None for row in found["margin_n"])
    assert found["trend"] is None


@pytest.mark.parametrize("extra, message", [
    (["--traps", "n:0.52"], "gives no p mean"),
    (["--disturbs", "0,16"], "below 1"),
    (["--margin", "17,0"], "sigma must be above 0"),
    (["--confidence", "1"], "between 0 and 1"),
    (["--cells", "0"], "--cells"),
    (["--vcell", "0.95"], "not at tt, 0.95 V"),
    (["--corner", "nokit"], "no corner 'nokit'"),
    (["--tolerance", "0"], "--tolerance must be above 0"),
    (["--tolerance", "x"], "--tolerance"),
    (["--form", "nokit"], "invalid choice"),
    (["--trap-area", "0"], "--trap-area must be above 0"),
    (["--trap-area", "-0.039"], "--trap-area must be above 0"),
    (["--trap-area", "x"], "--trap-area: 'x' is not a number"),
    (["--trap-area", "nan"], "--trap-area: 'nan' is not a finite number"),
    (["--interval", "0"], "--interval must be above 0"),
])
def test_bad_input_fails_with_a_message(tmp_path, capsys, extra, message):
    assert run(tmp_path, *extra) in (1, 2)
    assert message in capsys.readouterr().err


def test_missing_and_garbled_cell_fail(tmp_path, capsys):
    arguments = ["--traps", "n:0.52,p:1.90", "--disturbs", "16", "--margin", "17,10", "--coefficients", str(CASE), "-o", str(tmp_path / "out")]
    assert command.main([str(tmp_path / "absent.json"), *arguments]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"pd\": ")
    assert command.main([str(garbled), *arguments]) == 1
    assert capsys.readouterr().err.count("kelbit rtn:") == 2


@pytest.mark.parametrize("summary", [None, "{\"points\": "])
def test_missing_or_garbled_mc_summary_leaves_no_run_folder(tmp_path, capsys, summary):
    path = tmp_path / "summary.json"
    if summary is not None:
        path.write_text(summary)
    arguments = [str(DESIGN), "--traps", "n:0.52,p:1.90", "--disturbs", "16", "--mc", str(path), "--coefficients", str(CASE),
                 "-o", str(tmp_path / "rtn")]
    assert command.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("kelbit rtn: ") and str(path) in error
    assert not (tmp_path / "rtn.partial").exists() and not (tmp_path / "rtn").exists()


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


# the straight line of M against log N

def rows(*pairs):
    return [{"disturbs": disturbs, "margin": margin} for disturbs, margin in pairs]


def test_trend_through_points_on_a_line_in_either_order():
    points = [(16, 5.0 - 0.1 * math.log10(16)), (10 ** 4, 4.6), (10 ** 13, 3.7), (1, 9.0)]
    for order in (points, points[::-1]):
        found = command.trend(rows(*order))
        assert found["points"] == 3
        assert found["slope_sigma"] == pytest.approx(-0.1) and found["intercept_sigma"] == pytest.approx(5.0)
        assert found["residual_sigma"] == pytest.approx(0.0, abs=1e-12)
        assert (found["from_log10"], found["to_log10"]) == (pytest.approx(math.log10(16)), 13.0)


def test_trend_residual_of_a_known_bend():
    # three points at log N = 1, 2, 3 with the middle one 0.3 above the line through the ends
    found = command.trend(rows((10, 3.0), (100, 2.3), (1000, 1.0)))
    assert found["slope_sigma"] == pytest.approx(-1.0)
    assert found["residual_sigma"] == pytest.approx(math.sqrt((0.1 ** 2 + 0.2 ** 2 + 0.1 ** 2) / 3))


def test_trend_needs_two_margins_above_one_read():
    assert command.trend(rows((1, 5.0), (16, 4.9))) is None
    assert command.trend(rows((16, 4.9), (10 ** 4, None))) is None
    assert command.trend(rows((16, 4.9), (10 ** 4, 4.5)))["residual_sigma"] is None


def test_losses_against_the_first_read():
    found = command.with_losses(rows((1, 2.0), (16, 1.9), (10 ** 4, None)), 12.0)
    assert [row["delta_sigma"] for row in found] == [0.0, pytest.approx(0.1), None]
    assert found[1]["delta_mv"] == pytest.approx(1.2)
    assert all(row["delta_sigma"] is None for row in command.with_losses(rows((1, None), (16, 1.9)), 12.0))


def test_integrated_form_far_below_zero_fails_with_a_message(tmp_path, capsys):
    assert run(tmp_path, "--margin=-200,1", margin=None) == 1
    assert "use the sampled form" in capsys.readouterr().err


# the trap area and the read interval

def test_trap_area_scales_the_expected_counts(tmp_path):
    assert run(tmp_path, "--form", "sampled", "--trap-area", "0.078") == 0
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    population = found["population"]
    assert population["trap_area_um2"] == 0.078
    for row in found["devices"]:
        mean = population["traps"][row["kind"]]
        assert row["area_um2"] == pytest.approx(0.039)
        assert row["traps_expected"] == pytest.approx(mean * population["ratio"] / 2)
    assert "gate area of 0.078 um2" in found["notes"][0] and "example inputs only" in found["notes"][0]
    assert "W L / 0.078 um2" in (tmp_path / "rtn" / "report.md").read_text()


def test_default_interval_is_thirty_thousand_reads_a_second(tmp_path):
    assert run(tmp_path, "--form", "sampled") == 0
    population = json.loads((tmp_path / "rtn" / "rtn.json").read_text())["population"]
    assert population["interval_s"] == 1 / 30000
    assert population["trap_area_um2"] == 0.039
    # 1e13 reads then span about ten years, as in the chapter, section 5
    assert 1e13 * population["interval_s"] / (365.25 * 86400) == pytest.approx(10.56, abs=0.01)


# the output folder

def test_failed_run_keeps_the_last_results(tmp_path, capsys):
    assert run(tmp_path, "--form", "sampled") == 0
    kept = (tmp_path / "rtn" / "rtn.json").read_text()
    assert run(tmp_path, "--margin=-200,1", margin=None) == 1
    assert "use the sampled form" in capsys.readouterr().err
    assert (tmp_path / "rtn" / "rtn.json").read_text() == kept
    assert (tmp_path / "rtn.partial").is_dir()

    # the next good run takes the place of the last
    assert run(tmp_path, "--form", "sampled", "--seed", "2") == 0
    assert json.loads((tmp_path / "rtn" / "rtn.json").read_text())["seed"] == 2
    assert not (tmp_path / "rtn.partial").exists()


def test_folder_under_a_file_gives_one_line(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    arguments = [str(DESIGN), "--traps", "n:0.52,p:1.90", "--disturbs", "16", "--margin", "17,10", "--coefficients", str(CASE),
                 "--cells", "100", "-o", str(tmp_path / "file" / "rtn")]
    assert command.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("kelbit rtn: cannot write ") and "Not a directory" in error
    assert "Errno" not in error and "Traceback" not in error


def test_folder_of_another_command_is_refused(tmp_path, capsys):
    (tmp_path / "rtn").mkdir()
    (tmp_path / "rtn" / "notes.txt").write_text("kept\n")
    assert run(tmp_path) == 1
    assert "did not write" in capsys.readouterr().err
    assert (tmp_path / "rtn" / "notes.txt").read_text() == "kept\n"


# run as a module, as python -m, with the arguments after the program name
def test_module_reads_its_arguments_from_the_command_line(tmp_path):
    arguments = [str(DESIGN), "--traps", "n:0.52,p:1.90", "--disturbs", "16", "--margin", "17,10", "--coefficients", str(CASE),
                 "--form", "sampled", "--cells", "200", "--density", "20", "-o", str(tmp_path / "rtn")]
    done = subprocess.run([sys.executable, "-m", "kelbit.rtn.command", *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "OMP_NUM_THREADS": "1", "MPLBACKEND": "Agg"})
    assert done.returncode == 0, done.stderr
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    assert found["cell"] == "design/bitcell.json" and found["cells"] == 200


# the plots

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_plots_name_the_design_point_and_bias(tmp_path):
    assert run(tmp_path, "--form", "sampled", "--disturbs", "16,1e4,1e13") == 0
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    heading = command.title(found)
    assert heading.startswith("design/bitcell.json (pd 0.30/0.13, pg 0.30/0.13, pu 0.30/0.13 um)")
    assert "tt, cell supply 1.2 V, word line 1.2 V" in heading and "kelbit rtn" not in heading
    # the densities hold the first cells only, so their title leaves out the count that M(N) is taken over
    assert heading.endswith("sampled form, 3000 cells") and command.title(found, cells=False).endswith("sampled form")
    for name in ("densities.png", "margin.png", "fbc.png"):
        width, height = png_size(tmp_path / "rtn" / name)
        assert width <= 10 * 110, name
    width, height = png_size(tmp_path / "rtn" / "densities.png")
    assert height > width


def test_density_titles_give_the_cells_drawn():
    assert command.density_title(16, {"cells": 1000, "zero": 68, "at_limit": 0}) == "N = 16: histogram of the 932 of 1000 cells that lose anything"
    assert command.density_title(1e13, {"cells": 1000, "zero": 0, "at_limit": 3}) == (
        "N = 1e+13: histogram of the 1000 of 1000 cells that lose anything, 3 at the node limit")


def test_densities_share_one_axis_up_to_the_largest_loss():
    import numpy as np

    losses = {16: np.array([0.0, 0.5, 2.0]), 10000: np.array([]), 10 ** 13: np.array([1.0, 7.5, 3.0])}
    edges = command.loss_edges(losses, 2.5)
    assert len(edges) == command.BINS + 1 and edges[0] == 0 and edges[-1] == pytest.approx(3.0)
    assert command.loss_edges({16: np.zeros(3)}, 2.5)[-1] > 0


@pytest.mark.parametrize("margins", [(17.3, 17.2, 17.1, 16.8), (17.3, 16.8, 17.1, 17.2)])
def test_fit_legend_says_that_n_1_is_left_out(margins):
    rows = [{"disturbs": disturbs, "margin": margin} for disturbs, margin in zip((1, 16, 10 ** 4, 10 ** 13), margins)]
    found = command.trend(rows)
    assert found["points"] == 3 and found["from_log10"] == pytest.approx(math.log10(16))
    legend = command.fit_legend(found, 12.5)
    assert legend.startswith("straight line through the 3 values of N above 1, N = 1 left out: ")
    assert f"{found['slope_sigma']:+.4f} sigma ({found['slope_sigma'] * 12.5:+.3f} mV) a decade" in legend


# the Monte Carlo interval of M

def test_report_names_the_summary_and_the_interval_of_m(tmp_path, capsys):
    path = summary(tmp_path, [point(margin_q0={"mean": 17.0, "sigma": 10.0})])
    assert run(tmp_path, "--mc", str(path), margin=None) == 0
    printed = capsys.readouterr().out
    report = (tmp_path / "rtn" / "report.md").read_text()
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    for text in (printed, report):
        assert f"from {command.relative(path)}, seeds 11 to 50, 40 samples." in text
        assert "(95 %)" in text and "chi-square with 39 degrees of freedom" in text
    assert found["mc_interval"]["samples"] == 40 and len(found["mc_interval"]["corners"]) == 4
    for row in found["margin_n"]:
        assert row["mc_low"] < row["margin"] < row["mc_high"]
        shown = f"{row['mc_low']:.2f} to {row['mc_high']:.2f}"
        assert f"| {row['margin']:.4f} | {shown} |" in report and f"{row['margin']:.4f}  {shown:>18}" in printed

    # at the first read M is the mean over the sigma, so the corners give the interval in closed form
    ends = sampling.ends(17.0, 10.0, 40)
    first = found["margin_n"][0]
    assert (first["mc_low"], first["mc_high"]) == (pytest.approx(ends.mean_low / ends.sigma_high), pytest.approx(ends.mean_high / ends.sigma_low))


def test_sampled_form_gives_the_interval_from_the_same_cells(tmp_path):
    path = summary(tmp_path, [point(margin_q0={"mean": 17.0, "sigma": 10.0})])
    assert run(tmp_path, "--mc", str(path), "--form", "sampled", margin=None) == 0
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    for row in found["margin_n"]:
        assert row["mc_low"] < row["margin"] < row["mc_high"]
    assert "drawn again from the same seed" in (tmp_path / "rtn" / "report.md").read_text()


def test_margin_by_hand_has_no_interval(tmp_path, capsys):
    assert run(tmp_path, margin="217,12") == 0
    printed = capsys.readouterr().out
    report = (tmp_path / "rtn" / "report.md").read_text()
    for text in (printed, report):
        assert "from --margin 217,12. No sample count is known" in text and "no Monte Carlo interval of M can be given" in text
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    assert found["mc_interval"] is None and found["margin"]["samples"] is None
    assert all(row["mc_low"] is None and row["mc_high"] is None for row in found["margin_n"])
    assert (tmp_path / "rtn" / "margin.png").is_file()


@pytest.mark.parametrize("joined", [False, True])
def test_report_and_terminal_name_no_machine_path(tmp_path, capsys, joined):
    path = summary(tmp_path, [point()])
    options = {"--mc": str(path), "--coefficients": str(CASE), "-o": str(tmp_path / "rtn")}
    if joined:
        words = [f"{name}={value}" if name.startswith("--") else name + value for name, value in options.items()]
    else:
        words = [word for pair in options.items() for word in pair]
    assert command.main([str(DESIGN), "--traps", "n:0.52,p:1.90", "--disturbs", "16", "--cells", "2000", "--density", "20", *words]) == 0
    printed = capsys.readouterr().out
    report = (tmp_path / "rtn" / "report.md").read_text()
    for text in (printed, report):
        assert not re.search(r"(^|[\s`(=])/\w", text, re.M)
        assert "design/bitcell.json" in text and command.relative(path) in text
    assert "coefficients_tt.json" in printed and "Coefficients from tests/cases/coefficients_tt.json." in report
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    assert (found["cell"], found["coefficients_source"], found["margin"]["summary"]) == ("design/bitcell.json", "tests/cases/coefficients_tt.json",
                                                                                         command.relative(path))


def test_margin_of_an_mc_run_names_the_published_summary(tmp_path, monkeypatch):
    def stand_in(cell, corner, vcell, vwl, folder, workers):
        made = summary(tmp_path, [point(vcell=vcell, vwl=vwl)])
        folder.mkdir(parents=True)
        return Path(made.rename(folder / "summary.json"))

    monkeypatch.setattr(command, "MC_SUMMARY", tmp_path / "absent.json")
    monkeypatch.setattr(command, "run_mc", stand_in)
    assert run(tmp_path, "--form", "sampled", margin=None) == 0
    found = json.loads((tmp_path / "rtn" / "rtn.json").read_text())
    published = command.relative(tmp_path / "rtn" / "mc" / "summary.json")
    assert found["margin"]["source"] == f"{published}, seeds 11 to 50, 40 samples"
    assert (found["margin"]["summary"], found["margin"]["samples"], found["margin"]["first_seed"], found["margin"]["last_seed"]) == (published, 40, 11, 50)
    assert (tmp_path / "rtn" / "mc" / "summary.json").is_file()


# progress

class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_a_run_at_a_terminal_shows_the_fit_and_the_draws(tmp_path, monkeypatch):
    import concurrent.futures

    from kelbit.butterfly import Lobes
    from kelbit.rtn import coefficients

    slopes = json.loads(CASE.read_text())["coefficients"]

    def read_margin(cell, corner, folder, params, seed=None, readback=()):
        margin = 0.2 + sum(slopes[name] * params.get(f"dv_{name}", 0.0) for name in slopes)
        return Lobes(0.2, 0.2, margin, 0.2, 0.001), {}

    monkeypatch.setattr(coefficients, "read_margin", read_margin)
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    monkeypatch.setattr(sys, "stderr", Terminal())
    arguments = [str(DESIGN), "--traps", "n:0.52,p:1.90", "--disturbs", "16", "--margin", "217,12", "--cells", "3000", "--density", "40",
                 "-o", str(tmp_path / "rtn")]
    assert command.main(arguments) == 0
    shown = sys.stderr.getvalue()
    assert "kelbit rtn fit: 100%" in shown and f"{coefficients.FIT_RUNS}/{coefficients.FIT_RUNS}" in shown
    assert "kelbit rtn: 100%" in shown
