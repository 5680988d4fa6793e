import json
import math
from pathlib import Path

import numpy as np
import pytest

from kelbit import butterfly, sensitivity, spice
from kelbit.rtn import coefficients
from kelbit.rtn.coefficients import CoefficientsError, Fit

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "bitcell.json"
TT = spice.corner("tt")
DOMINANT = ("pg1", "pd1", "pd2", "pu2")

# one device of each kind under a cell name, so that gate_sources treats it as in the cell
LONE = {
    "nmos": ("pd1", "Xpd1 d g s b sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1", {"d": 0.6, "g": 0.6, "s": 0.0}),
    "pmos": ("pu1", "Xpu1 d g s b sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1", {"d": 0.6, "g": 0.6, "s": 1.2}),
}


def lone_current(folder, kind, params=None, delvto=None):
    name, line, levels = LONE[kind]
    cell = folder / f"{kind}.spice"
    cell.write_text(sensitivity.gate_sources(f".subckt lone d g s b\n{line}\n.ends\n", names=(name,)))
    alter = "" if delvto is None else f"alter {coefficients.instance(name, kind)}[delvto] = {delvto}\n"
    deck = "\n".join([f"lone {kind}", *(f"v{node} {node} 0 {volts}" for node, volts in levels.items()), "xdut d g s s lone",
                      ".control", f"{alter}op", "let drain = abs(i(vd))", "print drain", ".endc", ".end", ""])
    label = "_".join([kind, *(f"{key}{value:+g}" for key, value in (params or {}).items()), "" if delvto is None else f"delvto{delvto:+g}"])
    return spice.run(deck, cell, TT, folder=folder / label, params=params).figure("drain")


@pytest.mark.parametrize("kind", LONE)
def test_a_positive_gate_source_weakens_a_lone_device(tmp_path, kind):
    name = LONE[kind][0]
    nominal = lone_current(tmp_path, kind)
    weaker = lone_current(tmp_path, kind, {f"dv_{name}": 0.02})
    stronger = lone_current(tmp_path, kind, {f"dv_{name}": -0.02})
    assert weaker < 0.9 * nominal
    assert stronger > 1.1 * nominal


# the regression turns delvto into a threshold magnitude shift by DELVTO_SENSE, so that sense is held here
@pytest.mark.parametrize("kind", LONE)
def test_delvto_in_its_sense_acts_as_the_gate_source(tmp_path, kind):
    name = LONE[kind][0]
    nominal = lone_current(tmp_path, kind)
    source = lone_current(tmp_path, kind, {f"dv_{name}": 0.02})
    drawn = lone_current(tmp_path, kind, delvto=0.02 * coefficients.DELVTO_SENSE[kind])
    assert drawn < 0.9 * nominal
    assert drawn == pytest.approx(source, rel=0.005)


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    return coefficients.fit(DESIGN, TT, tmp_path_factory.mktemp("fit"), workers=3)


def test_signs_on_the_side_holding_0(fitted):
    found = fitted
    assert found.coefficients["pd1"] < 0
    assert found.coefficients["pg1"] > 0
    assert (found.vcell, found.vwl, found.corner) == (1.2, 1.2, TT)


def test_read_deck_gives_the_bench_margin(fitted):
    # design/bitcell.json records the full snm bench's read_margin_q0_mv at tt, 1.2 V
    found = fitted
    recorded = json.loads(DESIGN.read_text())["figures"]["tt 1.2 V"]["read_margin_q0_mv"]
    assert found.nominal == pytest.approx(recorded, abs=5e-4)


def test_combined_shift_meets_its_linear_prediction(fitted):
    found = fitted
    combined = found.combined
    expected = np.random.default_rng(coefficients.COMBINED_SEED).normal(0.0, 10.0, 6)
    assert [combined.shifts[name] for name in coefficients.NAMES] == pytest.approx(expected.tolist())
    assert combined.predicted == pytest.approx(found.nominal + sum(found.coefficients[name] * combined.shifts[name] for name in coefficients.NAMES))

    # the shift moves the margin well beyond the tolerance, so the check has something to miss
    assert abs(combined.simulated - found.nominal) > 3 * coefficients.COMBINED_TOLERANCE_MV
    assert abs(combined.difference) <= coefficients.COMBINED_TOLERANCE_MV


# about 30 s with three workers on this machine
def test_regression_agrees_on_the_dominant_coefficients(fitted, tmp_path):
    found = fitted
    regression = coefficients.regress(DESIGN, TT, tmp_path, samples=200, seed=1, workers=3)
    rows = {row.name: row for row in coefficients.compare(found, regression)}
    for name in DOMINANT:
        assert rows[name].qualifies, f"{name}: {rows[name]}"
        assert rows[name].agrees, f"{name}: {rows[name]}"


def test_line_fit_of_a_straight_line_and_of_a_bent_one():
    shifts = coefficients.SHIFTS_MV
    slope, residual, error = coefficients.line_fit(shifts, [3.0 - 0.4 * x for x in shifts])
    assert (slope, residual, error) == pytest.approx((-0.4, 0.0, 0.0), abs=1e-12)

    # a parabola adds nothing to the slope over points symmetric about 0 and leaves its own rms residual
    bent = [3.0 - 0.4 * x + 0.001 * x * x for x in shifts]
    slope, residual, error = coefficients.line_fit(shifts, bent)
    squares = np.array(shifts) ** 2
    assert slope == pytest.approx(-0.4)
    assert residual == pytest.approx(0.001 * np.sqrt(np.mean((squares - squares.mean()) ** 2)))
    assert error > 0


def test_least_squares_recovers_known_slopes():
    rng = np.random.default_rng(7)
    x = rng.normal(0.0, 20.0, (200, 6))
    slopes = np.array([0.44, 0.0, -0.38, -0.18, 0.44, 0.0])
    intercept, found, errors, residual = coefficients.least_squares(x, 217.0 + x @ slopes)
    assert intercept == pytest.approx(217.0)
    assert found == pytest.approx(slopes, abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_least_squares_error_is_the_textbook_one_for_one_regressor():
    rng = np.random.default_rng(3)
    x = rng.normal(0.0, 1.0, 50)
    y = 1.0 + 2.0 * x + rng.normal(0.0, 0.5, 50)
    _, (slope,), (error,), residual = coefficients.least_squares(x[:, None], y)
    fitted = np.polyfit(x, y, 1)
    spread = y - np.polyval(fitted, x)
    assert slope == pytest.approx(fitted[0])
    assert residual == pytest.approx(math.sqrt(spread @ spread / 48))
    assert error == pytest.approx(residual / math.sqrt(np.sum((x - x.mean()) ** 2)))


# six slopes and an intercept need eight samples for one degree of freedom
@pytest.mark.parametrize("count, kept", [(8, True), (7, False)])
def test_least_squares_needs_a_degree_of_freedom(count, kept):
    x = np.random.default_rng(5).normal(0.0, 1.0, (count, 6))
    y = x.sum(axis=1) + np.arange(count) % 2
    if kept:
        assert len(coefficients.least_squares(x, y)[1]) == 6
    else:
        with pytest.raises(CoefficientsError, match="no degree of freedom"):
            coefficients.least_squares(x, y)


def test_least_squares_refuses_collinear_regressors():
    x = np.random.default_rng(5).normal(0.0, 1.0, (30, 6))
    x[:, 3] = 2 * x[:, 1]
    with pytest.raises(CoefficientsError, match="collinear"):
        coefficients.least_squares(x, x.sum(axis=1))


def stand_in_fit(**changes):
    values = {name: 0.0 for name in coefficients.NAMES}
    found = Fit({"file": "design/bitcell.json", "pd": {"w": 0.3, "l": 0.13}, "pg": {"w": 0.3, "l": 0.13}, "pu": {"w": 0.3, "l": 0.13}},
                TT, 1.2, 1.2, 217.5, values | changes, dict(values), dict(values), coefficients.SHIFTS_MV,
                {name: [217.5] * 7 for name in coefficients.NAMES}, coefficients.Combined(1, 10.0, dict(values), 217.5, 217.5))
    return found


def stand_in_regression(values, error):
    return coefficients.Regression(1, 200, 217.5, {name: values.get(name, 0.0) for name in coefficients.NAMES},
                                   {name: error for name in coefficients.NAMES}, 3.0, [], [])


# 0.5 is four errors of 0.125 exactly, and 0.49 falls short
@pytest.mark.parametrize("value, qualifies", [(0.5, True), (-0.5, True), (0.49, False), (-0.49, False)])
def test_a_coefficient_qualifies_at_four_errors(value, qualifies):
    row, = [row for row in coefficients.compare(stand_in_fit(pd1=value), stand_in_regression({"pd1": value}, 0.125)) if row.name == "pd1"]
    assert row.qualifies is qualifies
    assert row.agrees is (True if qualifies else None)


# the tolerance is three errors of 0.125, 0.375, and the series value lies on either side of the regression's
@pytest.mark.parametrize("series, agrees", [(0.125, True), (0.875, True), (0.12, False), (0.88, False)])
def test_the_routes_agree_within_three_errors(series, agrees):
    row, = [row for row in coefficients.compare(stand_in_fit(pg1=series), stand_in_regression({"pg1": 0.5}, 0.125)) if row.name == "pg1"]
    assert row.tolerance == pytest.approx(0.375)
    assert row.agrees is agrees


@pytest.mark.parametrize("error", [0.0, float("nan"), -0.1])
def test_compare_refuses_a_regression_without_errors(error):
    with pytest.raises(CoefficientsError, match="standard error of pg1"):
        coefficients.compare(stand_in_fit(), stand_in_regression({}, error))


def test_fit_round_trip(tmp_path):
    found = stand_in_fit(pg1=0.44, pd1=-0.37)
    path = tmp_path / "coefficients.json"
    path.write_text(found.to_json())
    again = Fit.from_json(path)
    assert again == found
    assert again.coefficients["pd1"] == -0.37 and again.corner == TT


def garble(record, key, value):
    record = json.loads(json.dumps(record))
    target = record
    *path, last = key.split(".")
    for part in path:
        target = target[part]
    if value is None:
        del target[last]
    else:
        target[last] = value
    return json.dumps(record)


@pytest.mark.parametrize("text, message", [
    (None, "coefficients file not found"),
    ("", "not valid json"),
    ('{"coefficients": {"pg1": 0.4', "not valid json"),
    ("[1, 2]", "expected a json object"),
    (("coefficients", None), "KeyError"),
    (("coefficients.pd2", None), "coefficients must name exactly"),
    (("coefficients.pd1", "-0.37"), "coefficients.pd1 is '-0.37', not a finite number"),
    (("coefficients.pd1", None), "coefficients must name exactly"),
    (("residual.pg2", -1.0), "negative"),
    (("vcell", 0), "vcell is 0, not positive"),
    (("vwl", "1.2"), "vwl is '1.2', not a finite number"),
    (("corner.vdd", None), "KeyError"),
    (("margins.pg1", [1.0, 2.0]), "margins must give 7 values"),
    (("design.pu", None), "design must give the file and the sizes"),
])
def test_from_json_refuses_a_missing_or_garbled_file(tmp_path, text, message):
    path = tmp_path / "coefficients.json"
    if isinstance(text, tuple):
        text = garble(stand_in_fit().record(), *text)
    if text is not None:
        path.write_text(text)
    with pytest.raises(CoefficientsError, match=message):
        Fit.from_json(path)


def test_nan_in_the_file_is_refused(tmp_path):
    path = tmp_path / "coefficients.json"
    path.write_text(stand_in_fit().to_json().replace('"pg1": 0.0', '"pg1": NaN', 1))
    with pytest.raises(CoefficientsError, match="not a finite number"):
        Fit.from_json(path)


@pytest.mark.parametrize("vcell", [0, -0.9, float("nan"), float("inf"), "1.2", True])
def test_fit_refuses_a_bad_cell_supply(tmp_path, vcell):
    with pytest.raises(CoefficientsError, match="vcell must be a positive number of volts"):
        coefficients.fit(DESIGN, TT, tmp_path, vcell=vcell)
    assert not any(tmp_path.iterdir())


# the regression's count limit sits at 20 samples
@pytest.mark.parametrize("samples, kept", [(20, True), (19, False)])
def test_regression_sample_limit(samples, kept):
    if kept:
        assert coefficients.sample_count(samples) == samples
    else:
        with pytest.raises(CoefficientsError, match="at least 20 samples, not 19"):
            coefficients.sample_count(samples)


def test_read_deck_keeps_the_read_sweeps_only():
    text = coefficients.read_deck([("pd1", "nmos")])
    assert "read_q.txt" in text and "read_qb.txt" in text and "supply.txt" in text
    assert "hold_" not in text
    assert "let delvto_pd1 = @n.xdut.xpd1.nsg13_lv_nmos[delvto]\nprint delvto_pd1\n.endc" in text


def test_read_deck_refuses_a_bench_without_a_hold_section(tmp_path, monkeypatch):
    deck = tmp_path / "snm.sp"
    deck.write_text(butterfly.DECK.read_text().replace("* hold", "* second"))
    monkeypatch.setattr(butterfly, "DECK", deck)
    with pytest.raises(CoefficientsError, match="no '\\* hold' section"):
        coefficients.read_deck()


@pytest.mark.parametrize("text, arguments, message", [
    (None, [], "design point file not found"),
    ('{"pd": {"w": 0.3', [], "not valid json"),
    ("design", ["--vcell", "0"], "--vcell '0' is not a positive, finite voltage"),
    ("design", ["--vcell", "-1.2"], "--vcell '-1.2' is not a positive, finite voltage"),
    ("design", ["--vcell", "1.2V"], "--vcell '1.2V' is not a voltage"),
    ("design", ["--vwl", "nan"], "--vwl 'nan' is not a positive, finite voltage"),
    ("design", ["--corner", "hot"], "no corner 'hot'"),
    ("design", ["--samples", "19"], "--samples 19: the regression needs at least 20 samples"),
    ("design", ["--seed", "-1"], "--seed -1: a seed must not be negative"),
    ("design", ["--workers", "0"], "--workers 0: at least 1 worker is needed"),
])
def test_command_refusals(tmp_path, capsys, text, arguments, message):
    cell = tmp_path / "cell.json"
    if text is not None:
        cell.write_text(DESIGN.read_text() if text == "design" else text)
    assert coefficients.main([str(cell), "-o", str(tmp_path / "out"), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# one worker is the least that gather takes, and it runs the calls in order
def test_gather_with_one_worker(tmp_path):
    from kelbit import netlist

    plain = netlist.build(DESIGN, tmp_path)
    levels = {"vcell": 1.2, "vwl": 1.2}
    found = coefficients.gather([(plain, TT, tmp_path / "one", levels)], 1)
    recorded = json.loads(DESIGN.read_text())["figures"]["tt 1.2 V"]["read_margin_q0_mv"]
    assert len(found) == 1 and 1e3 * found[0][0].margin_q0 == pytest.approx(recorded, abs=5e-4)
    with pytest.raises(CoefficientsError, match="at least 1 worker is needed, not 0"):
        coefficients.gather([(plain, TT, tmp_path / "none", levels)], 0)


# the output folder, with stand-ins for the ngspice runs

def old_results(folder):
    folder.mkdir()
    (folder / ".made_by").write_text(coefficients.COMMAND + "\n")
    (folder / "coefficients.json").write_text("{\"old\": true}\n")


@pytest.mark.parametrize("regressed, code", [(0.5, 0), (2.0, 1)])
def test_results_replace_the_last_only_when_the_routes_agree(tmp_path, monkeypatch, capsys, regressed, code):
    folder = tmp_path / "out"
    old_results(folder)
    monkeypatch.setattr(coefficients, "fit", lambda *given: stand_in_fit(pg1=0.5))
    monkeypatch.setattr(coefficients, "regress", lambda *given: stand_in_regression({"pg1": regressed}, 0.05))
    assert coefficients.main([str(DESIGN), "-o", str(folder)]) == code
    written = folder if code == 0 else tmp_path / "out.partial"
    assert json.loads((written / "coefficients.json").read_text())["coefficients"]["pg1"] == 0.5
    if code:
        assert (folder / "coefficients.json").read_text() == "{\"old\": true}\n"
        assert "pg1 differs by +1.5000" in capsys.readouterr().err
    else:
        assert not (tmp_path / "out.partial").exists()


def test_failed_fit_keeps_the_last_results(tmp_path, monkeypatch, capsys):
    def failing(*given, **named):
        raise CoefficientsError("the stand-in fit failed")

    folder = tmp_path / "out"
    old_results(folder)
    monkeypatch.setattr(coefficients, "fit", failing)
    assert coefficients.main([str(DESIGN), "-o", str(folder)]) == 1
    assert capsys.readouterr().err == f"{coefficients.COMMAND}: the stand-in fit failed\n"
    assert (folder / "coefficients.json").read_text() == "{\"old\": true}\n"


def test_folder_under_a_file_gives_one_line(tmp_path, capsys):
    (tmp_path / "file").write_text("")
    assert coefficients.main([str(DESIGN), "-o", str(tmp_path / "file" / "out")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and f"{coefficients.COMMAND}: cannot write " in error and "Not a directory" in error
    assert "Errno" not in error and "Traceback" not in error


@pytest.mark.parametrize("error, message", [
    (OSError(13, "Permission denied", "build/coefficients/coefficients.json"), "build/coefficients/coefficients.json: Permission denied"),
    (OSError(28, "No space left on device"), "No space left on device"),
    (coefficients.CoefficientsError("--samples 3: too few"), "--samples 3: too few"),
])
def test_an_error_is_said_in_one_line_naming_its_file(error, message):
    assert coefficients.said(error) == message
