import math
import re
from pathlib import Path

import numpy as np
import pytest

from kelbit import butterfly, netlist, sensitivity, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "bitcell.json"

CELL = """.subckt bitcell BL BLB WL VDD VSS
*.PININFO BL:B BLB:B WL:I VDD:B VSS:B
Xpg1 BL WL q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xpu1 q qb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Xpd1 q qb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
Xpu2 qb q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Xpd2 qb q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
Xpg2 BLB WL qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
"""
GATES = {"pg1": "WL", "pu1": "qb", "pd1": "qb", "pu2": "q", "pd2": "q", "pg2": "WL"}


def test_each_device_gets_one_gate_source():
    text = sensitivity.gate_sources(CELL)
    for name, gate in GATES.items():
        sources = re.findall(rf"^Vdv_{name} (\S+) (\S+) \{{dv_{name}\}}$", text, re.M)
        assert len(sources) == 1
        inner = f"dv_gate_{name}"

        # the nmos gate is dv below its net and the pmos gate dv above it, so either is weakened
        assert sources[0] == ((inner, gate) if name.startswith("pu") else (gate, inner))
        assert re.search(rf"^X{name} \S+ {inner} ", text, re.M)
        assert f".param dv_{name}=0" in text


def test_gate_sources_on_some_devices_only():
    text = sensitivity.gate_sources(re.sub(r"(?m)^X(?!pd1 |pu2 ).*\n", "", CELL), names=("pd1", "pu2"))
    assert re.findall(r"(?m)^Vdv_(\w+) ", text) == ["pd1", "pu2"]
    assert re.findall(r"(?m)^\.param dv_(\w+)=0$", text) == ["pd1", "pu2"]


@pytest.mark.parametrize("names, message", [(("pd1", "pd3"), "not on pd3"), ((), "not on none")])
def test_gate_sources_refuse_names_outside_the_cell(names, message):
    with pytest.raises(sensitivity.SensitivityError, match=message):
        sensitivity.gate_sources(CELL, names=names)


def test_a_missing_device_is_refused():
    with pytest.raises(sensitivity.SensitivityError, match="no line for Xpd2"):
        sensitivity.gate_sources(re.sub(r"(?m)^Xpd2 .*\n", "", CELL))


def test_sizes_come_from_the_netlist():
    found = {device.name: device for device in sensitivity.devices(CELL)}
    assert (found["pd1"].kind, found["pd1"].w, found["pd1"].l) == ("nmos", 0.45, 0.13)
    assert found["pu2"].kind == "pmos"


def test_kit_coefficients_and_sigma():
    assert sensitivity.coefficients() == {"nmos": 0.0039, "pmos": 0.0022}
    assert sensitivity.sigma_vth(0.0039, 0.45, 0.13) == pytest.approx(0.0039 / math.sqrt(0.0585))
    assert 1e3 * sensitivity.sigma_vth(0.0039, 0.45, 0.13) == pytest.approx(16.12, abs=0.005)


def test_rss_in_either_order():
    assert sensitivity.rss([3.0, -4.0]) == pytest.approx(5.0)
    assert sensitivity.rss([-4.0, 3.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("text, arguments, message", [
    ('{"pd": {"w": 0.45', [], "not valid json"),
    ("design", ["--corner", "hot"], "no corner 'hot'"),
    ("design", ["--vdd", "0"], "--vdd must be a positive number of volts"),
])
def test_refusals(tmp_path, capsys, text, arguments, message):
    cell = tmp_path / "cell.json"
    cell.write_text(DESIGN.read_text() if text == "design" else text)
    assert sensitivity.main([str(cell), "-o", str(tmp_path / "out"), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_weaker_pull_down_shrinks_the_lobe_it_holds(tmp_path):
    shifted = tmp_path / "bitcell_dv.spice"
    shifted.write_text(sensitivity.gate_sources(netlist.build(DESIGN, tmp_path).read_text()))
    corner = spice.corner("tt")
    nominal = sensitivity.read_lobes(shifted, corner, tmp_path / "nominal", {})
    weaker = sensitivity.read_lobes(shifted, corner, tmp_path / "weaker", {"pd1": 0.02})

    # pd1 holds q low against pg1, and it also sets the trip point that the q1 lobe reads against
    assert weaker.margin_q0 < nominal.margin_q0 - 0.004
    assert weaker.margin_q1 > nominal.margin_q1 + 0.004


def test_lesser_of_two_equal_independent_figures():
    # the least of two independent N(mu, s) has mean mu - s / sqrt(pi) and variance s^2 (1 - 1 / pi)
    mean, sigma = sensitivity.lesser(0.2, 0.01, 0.2, 0.01, 0.0)
    assert mean == pytest.approx(0.2 - 0.01 / math.sqrt(math.pi))
    assert sigma == pytest.approx(0.01 * math.sqrt(1 - 1 / math.pi))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lesser_of_far_apart_figures_is_the_lower_one_in_either_order(order):
    figures = [(0.15, 0.01), (0.30, 0.02)]
    first, second = (figures[index] for index in order)
    mean, sigma = sensitivity.lesser(*first, *second, -0.5)
    assert (mean, sigma) == pytest.approx((0.15, 0.01), abs=1e-9)


def test_lesser_of_fully_correlated_equal_figures_is_either():
    assert sensitivity.lesser(0.2, 0.01, 0.2, 0.01, 1.0) == (0.2, 0.01)


@pytest.mark.parametrize("first, second, correlation", [
    ((0.21766, 0.01442), (0.21766, 0.01442), -0.606),
    ((0.200, 0.010), (0.210, 0.020), 0.3),
    ((0.210, 0.020), (0.200, 0.010), 0.3),
])
def test_lesser_agrees_with_a_draw(first, second, correlation):
    generator = np.random.default_rng(7)
    covariance = [[first[1] ** 2, correlation * first[1] * second[1]], [correlation * first[1] * second[1], second[1] ** 2]]
    least = generator.multivariate_normal([first[0], second[0]], covariance, size=400000).min(axis=1)
    mean, sigma = sensitivity.lesser(*first, *second, correlation)
    assert mean == pytest.approx(least.mean(), abs=1e-4)
    assert sigma == pytest.approx(least.std(), abs=1e-4)


def stand_in_lobes(square_q0, square_q1):
    lobes = butterfly.Lobes(square_q0=square_q0, square_q1=square_q1, margin_q0=square_q0, margin_q1=square_q1, step=0.001)
    rows = [sensitivity.Row(sensitivity.Device(name, "nmos", 0.3, 0.13), 0.01,
                            {"margin_q0": q0, "margin_q1": q1, "square_q0": q0, "square_q1": q1})
            for name, q0, q1 in (("pd1", 1.0, 0.0), ("pd2", 0.0, 1.0))]
    return sensitivity.Estimate(lobes, rows, 0.01)


def lesser_row(found):
    text = sensitivity.table(found, spice.corner("tt"), "design/bitcell.json")
    match = re.search(r"^\| read snm, lesser square \| (\S+) \| (\S+) \| (\S+) \|$", text, re.M)
    assert match, text
    return tuple(float(value) for value in match.groups())


def test_the_table_prints_the_lesser_square_by_clark():
    # two independent lobes of 200 and 10 mV, so mean 200 - 10 / sqrt(pi) and sigma 10 sqrt(1 - 1 / pi)
    assert lesser_row(stand_in_lobes(0.2, 0.2)) == pytest.approx((200.0, 194.36, 8.26), abs=0.005)


@pytest.mark.parametrize("squares", [(0.15, 0.30), (0.30, 0.15)])
def test_the_table_takes_the_lower_square_in_either_order(squares):
    assert lesser_row(stand_in_lobes(*squares)) == pytest.approx((150.0, 150.0, 10.0), abs=0.005)


def stand_in_estimate(monkeypatch, fail=False):
    def estimate(design, folder, corner, step):
        (folder / "runs").mkdir()
        (folder / "runs" / "nominal.log").write_text(f"{step}\n")
        if fail:
            raise spice.SpiceError("ngspice failed on deck at tt: timestep too small")
        return "estimate"

    monkeypatch.setattr(sensitivity, "estimate", estimate)
    monkeypatch.setattr(sensitivity, "table", lambda found, corner, design: f"table of {found}")


def test_a_failed_run_keeps_the_last_good_results(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "out"
    stand_in_estimate(monkeypatch)
    assert sensitivity.main([str(DESIGN), "-o", str(folder), "--step", "10"]) == 0
    assert capsys.readouterr().out == "table of estimate\n"
    assert (folder / "runs" / "nominal.log").read_text() == "0.01\n"

    stand_in_estimate(monkeypatch, fail=True)
    assert sensitivity.main([str(DESIGN), "-o", str(folder), "--step", "20"]) == 1
    err = capsys.readouterr().err
    assert err == (f"python -m kelbit.sensitivity: ngspice failed on deck at tt: timestep too small; {folder} keeps the last good results, "
                   f"and this run stays in {tmp_path / 'out.partial'}\n")
    assert (folder / "runs" / "nominal.log").read_text() == "0.01\n"
    assert (tmp_path / "out.partial" / "runs" / "nominal.log").read_text() == "0.02\n"


def test_an_output_folder_that_cannot_be_written_gives_one_line(tmp_path, monkeypatch, capsys):
    stand_in_estimate(monkeypatch)
    (tmp_path / "file").write_text("")
    assert sensitivity.main([str(DESIGN), "-o", str(tmp_path / "file" / "out")]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"python -m kelbit.sensitivity: cannot write {tmp_path / 'file' / 'out.partial'}: Not a directory\n"
    assert printed.out == ""
