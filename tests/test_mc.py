import concurrent.futures
import csv
import json
from pathlib import Path

import pytest

from kelbit import mc, netlist, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "bitcell.json"
TT = spice.Corner("tt", "tt", 1.2, 27)


def sample(seed, read_snm, margin_q0=None):
    figures = {"read_snm_mv": read_snm, "hold_snm_mv": 450.0, "read_margin_q0_mv": read_snm if margin_q0 is None else margin_q0,
               "read_margin_q1_mv": 260.0}
    return mc.Sample(TT, seed, figures)


@pytest.mark.parametrize("text, arguments, message", [
    ("", [], "not valid json"),
    ('{"pd": {"w": 0.45, ', [], "not valid json"),
    ('{"pd": {"w": 0.45, "l": 0.13}}', [], "missing device 'pg'"),
    (None, [], "design point file not found"),
    ("design", ["--corners", "tt,hot"], "no corner 'hot'"),
    ("design", ["--runs", "1"], "--runs 1: at least 2 samples"),
    ("design", ["--runs", "0"], "--runs 0: at least 2 samples"),
    ("design", ["--runs", "-3"], "--runs -3: at least 2 samples"),
    ("design", ["--seed", "-1"], "--seed -1: a seed must not be negative"),
    ("design", ["--supply", "1.08,1.3x"], "'1.3x' is not a voltage"),
    ("design", ["--supply", "1.08,-1.32"], "'-1.32' is not a positive voltage"),
])
def test_refusals(tmp_path, capsys, text, arguments, message):
    cell = tmp_path / "cell.json"
    if text is not None:
        cell.write_text(DESIGN.read_text() if text == "design" else text)
    given = {"--runs": "3", "--seed": "1"} | dict(zip(arguments[::2], arguments[1::2]))
    argv = [str(cell), "-o", str(tmp_path / "mc"), "--workers", "1", *(item for pair in given.items() for item in pair)]
    assert mc.main(argv) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "mc").exists()


@pytest.mark.parametrize("values", [(150.0, 120.5), (120.5, 150.0)])
def test_least_is_picked_in_either_order(values):
    entry, = mc.summary([sample(seed, value) for seed, value in enumerate(values, 7)])
    assert entry["read_snm"]["least"] == 120.5
    assert entry["read_snm"]["least_seed"] == 7 + values.index(120.5)


def test_mean_and_sigma_over_n_minus_one():
    entry, = mc.summary([sample(1, 230.0, 10.0), sample(2, 240.0, 12.0), sample(3, 250.0, 17.0)])
    assert entry["read_snm"]["mean"] == pytest.approx(240.0)
    assert entry["read_snm"]["sigma"] == pytest.approx(10.0)
    assert entry["read_snm"]["mean_minus_4sigma"] == pytest.approx(200.0)
    assert entry["margin_q0"] == pytest.approx({"mean": 13.0, "sigma": 13 ** 0.5})
    assert (entry["samples"], entry["failed"], entry["seed"], entry["runs"]) == (3, 0, 1, 3)


def test_failed_sample_is_counted_and_fails_the_command(tmp_path, monkeypatch, capsys):
    def run(deck, netlist, corner, folder=None, seed=None, mismatch=None, **rest):
        if seed == 12:
            raise spice.SpiceError("ngspice failed on snm at tt: timestep too small")
        return spice.Run(Path(folder), Path(deck), "", {})

    values = {10: 230.0, 11: 240.0, 13: 250.0}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: values[seed] for name in mc.FIGURES})
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    folder = tmp_path / "mc"
    assert mc.main([str(DESIGN), "--runs", "4", "--seed", "10", "--corners", "tt", "-o", str(folder), "--workers", "1"]) == 1
    assert "tt at 1.2 V, seed 12 failed: ngspice failed on snm at tt: timestep too small" in capsys.readouterr().err

    entry, = json.loads((folder / "summary.json").read_text())["points"]
    assert (entry["runs"], entry["samples"], entry["failed"]) == (4, 3, 1)
    assert entry["failures"] == [{"seed": 12, "reason": "ngspice failed on snm at tt: timestep too small"}]
    assert entry["margin_q0"] == pytest.approx({"mean": 240.0, "sigma": 10.0})
    rows = list(csv.DictReader(open(folder / "samples.csv")))
    assert [(row["seed"], row["status"]) for row in rows] == [("10", "ok"), ("11", "ok"), ("12", "failed"), ("13", "ok")]
    assert rows[2]["read_snm_mv"] == "" and "timestep too small" in rows[2]["reason"]
    assert "seed 12: ngspice failed" in (folder / "summary.md").read_text()
    assert (folder / "tt_1.2V.png").is_file()


def test_same_seed_gives_the_same_figures(tmp_path):
    made = netlist.build(DESIGN, tmp_path)
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        first, again, other = (mc.samples(made, [TT], 2, seed, tmp_path / name, pool) for name, seed in (("first", 5), ("again", 5), ("other", 9)))
    assert all(sample.status == "ok" for sample in first + again + other)
    assert [sample.figures for sample in first] == [sample.figures for sample in again]
    assert first[0].figures != first[1].figures
    assert all(one.figures["read_snm_mv"] != two.figures["read_snm_mv"] for one, two in zip(first, other))
