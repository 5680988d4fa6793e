import concurrent.futures
import csv
import io
import json
import sys
from pathlib import Path

import numpy as np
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
    ("design", ["--vcell", "0"], "--vcell '0' is not a positive, finite voltage"),
    ("design", ["--vcell", "-0.9"], "--vcell '-0.9' is not a positive, finite voltage"),
    ("design", ["--vcell", "nan"], "--vcell 'nan' is not a positive, finite voltage"),
    ("design", ["--vcell", "inf"], "--vcell 'inf' is not a positive, finite voltage"),
    ("design", ["--vcell", "0.9V"], "--vcell '0.9V' is not a voltage"),
    ("design", ["--vwl", "1.3x"], "--vwl '1.3x' is not a voltage"),
    ("design", ["--vwl", "-1.32"], "--vwl '-1.32' is not a positive, finite voltage"),
])
def test_refusals(tmp_path, capsys, text, arguments, message):
    cell = tmp_path / "cell.json"
    if text is not None:
        cell.write_text(DESIGN.read_text() if text == "design" else text)
    given = {"--runs": "3", "--seed": "1"} | dict(zip(arguments[::2], arguments[1::2]))
    argv = [str(cell), "-o", str(tmp_path / "mc"), "--workers", "1", *(item for pair in given.items() for item in pair)]
    assert mc.main(argv) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "mc").exists() and not (tmp_path / "mc.partial").exists()


@pytest.mark.parametrize("values", [(150.0, 120.5), (120.5, 150.0)])
def test_least_is_picked_in_either_order(values):
    entry, = mc.summary([sample(seed, value) for seed, value in enumerate(values, 7)])
    assert entry["read_snm"]["least"] == 120.5
    assert entry["read_snm"]["least_seed"] == 7 + values.index(120.5)


@pytest.mark.parametrize("seeds", [(12, 13, 14), (14, 13, 12)])
def test_first_seed_is_the_least_in_either_order(seeds):
    # kelbit rtn names the seeds behind a margin as this seed to seed + runs - 1
    entry, = mc.summary([sample(seed, 200.0 + seed) for seed in seeds])
    assert (entry["seed"], entry["runs"], entry["samples"]) == (12, 3, 3)


def test_mean_and_sigma_over_n_minus_one():
    entry, = mc.summary([sample(1, 230.0, 10.0), sample(2, 240.0, 12.0), sample(3, 250.0, 17.0)])
    assert entry["read_snm"]["mean"] == pytest.approx(240.0)
    assert entry["read_snm"]["sigma"] == pytest.approx(10.0)
    assert entry["read_snm"]["mean_minus_4sigma"] == pytest.approx(200.0)
    assert entry["margin_q0"] == pytest.approx({"mean": 13.0, "sigma": 13 ** 0.5})
    assert (entry["samples"], entry["failed"], entry["seed"], entry["runs"]) == (3, 0, 1, 3)


def stand_in_run(vcell=1.2, vwl=1.2, fail=()):
    def run(deck, netlist, corner, folder=None, seed=None, mismatch=None, **rest):
        if seed in fail:
            raise spice.SpiceError("ngspice failed on snm at tt: timestep too small")
        Path(folder).mkdir(parents=True)
        (Path(folder) / "supply.txt").write_text(f"vcell = {vcell}\nvwl = {vwl}\n")
        return spice.Run(Path(folder), Path(deck), "", {})
    return run


def test_failed_sample_is_counted_and_fails_the_command(tmp_path, monkeypatch, capsys):
    run = stand_in_run(fail=(12,))

    values = {10: 230.0, 11: 240.0, 13: 250.0}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: values[seed] for name in mc.FIGURES})
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    # a run with a failed sample is no good result, so it stays in the partial folder
    folder = tmp_path / "mc.partial"
    assert mc.main([str(DESIGN), "--runs", "4", "--seed", "10", "--corners", "tt", "-o", str(tmp_path / "mc"), "--workers", "1"]) == 1
    assert "tt at 1.2 V, seed 12 failed: ngspice failed on snm at tt: timestep too small" in capsys.readouterr().err
    assert not (tmp_path / "mc").exists()

    entry, = json.loads((folder / "summary.json").read_text())["points"]
    assert (entry["runs"], entry["samples"], entry["failed"]) == (4, 3, 1)
    assert entry["failures"] == [{"seed": 12, "reason": "ngspice failed on snm at tt: timestep too small"}]
    assert entry["margin_q0"] == pytest.approx({"mean": 240.0, "sigma": 10.0})
    rows = list(csv.DictReader(open(folder / "samples.csv")))
    assert [(row["seed"], row["status"]) for row in rows] == [("10", "ok"), ("11", "ok"), ("12", "failed"), ("13", "ok")]
    assert rows[2]["read_snm_mv"] == "" and "timestep too small" in rows[2]["reason"]
    assert "seed 12: ngspice failed" in (folder / "summary.md").read_text()
    assert (folder / "tt_1.2V.png").is_file()


def test_summary_records_the_bias_and_the_design_point(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", stand_in_run(0.95, 1.32))
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: 200.0 + seed for name in mc.FIGURES})
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    folder = tmp_path / "mc"
    argv = [str(DESIGN), "--runs", "2", "--seed", "1", "--corners", "tt", "--vcell", "0.95", "--vwl", "1.32", "-o", str(folder), "--workers", "1"]
    assert mc.main(argv) == 0

    summary = json.loads((folder / "summary.json").read_text())
    entry, = summary["points"]
    assert (entry["vdd"], entry["vcell"], entry["vwl"]) == (1.2, 0.95, 1.32)
    assert summary["design"] == {"file": str(DESIGN), "pd": {"w": 0.3, "l": 0.13}, "pg": {"w": 0.3, "l": 0.13}, "pu": {"w": 0.3, "l": 0.13}}
    rows = list(csv.DictReader(open(folder / "samples.csv")))
    assert [(row["vcell"], row["vwl"]) for row in rows] == [("0.95", "1.32")] * 2
    assert "| tt | tt | 1.2 | 0.95 | 1.32 | 27 |" in (folder / "summary.md").read_text()


# the run's own record of its levels may differ from the request by 1e-5 of it, on either side
@pytest.mark.parametrize("ran, kept", [(0.950009, True), (0.949991, True), (0.950011, False), (0.949989, False)])
def test_a_run_at_another_bias_fails(tmp_path, monkeypatch, ran, kept):
    monkeypatch.setattr(spice, "run", stand_in_run(ran, 1.32))
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: 200.0 for name in mc.FIGURES})
    found = mc.one(tmp_path / "bitcell.spice", TT, 1, tmp_path / "run", vcell=0.95, vwl=1.32)
    if kept:
        assert found.status == "ok", found.reason
    else:
        assert found.status == "failed"
        assert f"the deck ran at vcell {ran:g} V, not 0.95 V" in found.reason


def test_a_run_without_its_supply_record_fails(tmp_path, monkeypatch):
    def run(deck, netlist, corner, folder=None, **rest):
        Path(folder).mkdir(parents=True)
        return spice.Run(Path(folder), Path(deck), "", {})

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: 200.0 for name in mc.FIGURES})
    found = mc.one(tmp_path / "bitcell.spice", TT, 1, tmp_path / "run")
    assert found.status == "failed"
    assert "supply.txt is missing" in found.reason


def test_default_bias_follows_vdd(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", stand_in_run(1.08, 1.08))
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: 200.0 for name in mc.FIGURES})
    found = mc.one(tmp_path / "bitcell.spice", spice.Corner("tt", "tt", 1.08, 27), 1, tmp_path / "run")
    assert (found.status, found.vcell, found.vwl) == ("ok", 1.08, 1.08)


def test_a_sample_at_a_low_cell_supply_runs(tmp_path):
    made = netlist.build(DESIGN, tmp_path)
    low = mc.one(made, TT, 3, tmp_path / "low", vcell=1.0, vwl=1.2)
    nominal = mc.one(made, TT, 3, tmp_path / "nominal")
    assert (low.status, low.vcell, low.vwl) == ("ok", 1.0, 1.2), low.reason
    assert low.figures["hold_snm_mv"] < nominal.figures["hold_snm_mv"] - 20


def test_same_seed_gives_the_same_figures(tmp_path):
    made = netlist.build(DESIGN, tmp_path)
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        first, again, other = (mc.samples(made, [TT], 2, seed, tmp_path / name, pool) for name, seed in (("first", 5), ("again", 5), ("other", 9)))
    assert all(sample.status == "ok" for sample in first + again + other)
    assert [sample.figures for sample in first] == [sample.figures for sample in again]
    assert first[0].figures != first[1].figures
    assert all(one.figures["read_snm_mv"] != two.figures["read_snm_mv"] for one, two in zip(first, other))


def stand_in_samples(monkeypatch, fail=()):
    monkeypatch.setattr(spice, "run", stand_in_run(fail=fail))
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: 200.0 + seed for name in mc.FIGURES})
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)


def test_a_failed_run_keeps_the_last_good_results(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "mc"

    def argv(seed):
        return [str(DESIGN), "--runs", "3", "--seed", str(seed), "--corners", "tt", "-o", str(folder), "--workers", "1"]

    stand_in_samples(monkeypatch)
    assert mc.main(argv(1)) == 0
    good = {path.name: path.read_bytes() for path in folder.iterdir() if path.is_file()}
    assert "summary.json" in good and not (tmp_path / "mc.partial").exists()

    stand_in_samples(monkeypatch, fail=(2,))
    assert mc.main(argv(1)) == 1
    assert {path.name: path.read_bytes() for path in folder.iterdir() if path.is_file()} == good
    assert json.loads((tmp_path / "mc.partial" / "summary.json").read_text())["points"][0]["failed"] == 1
    err = capsys.readouterr().err
    assert f"samples failed, so {folder} keeps the last good results and this run stays in {tmp_path / 'mc.partial'}" in err

    # a good run after it replaces the results and clears the partial folder
    stand_in_samples(monkeypatch)
    assert mc.main(argv(2)) == 0
    assert json.loads((folder / "summary.json").read_text())["points"][0]["seed"] == 2
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mc"]


def test_a_bad_design_point_after_a_good_run_keeps_it(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "mc"
    stand_in_samples(monkeypatch)
    assert mc.main([str(DESIGN), "--runs", "2", "--seed", "1", "--corners", "tt", "-o", str(folder), "--workers", "1"]) == 0
    good = (folder / "summary.json").read_bytes()
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"pd": ')
    assert mc.main([str(garbled), "--runs", "2", "--seed", "1", "--corners", "tt", "-o", str(folder), "--workers", "1"]) == 1
    assert "not valid json" in capsys.readouterr().err
    assert (folder / "summary.json").read_bytes() == good


def test_an_output_folder_that_cannot_be_written_gives_one_line(tmp_path, monkeypatch, capsys):
    (tmp_path / "file").write_text("")
    stand_in_samples(monkeypatch)
    assert mc.main([str(DESIGN), "--runs", "2", "--seed", "1", "--corners", "tt", "-o", str(tmp_path / "file" / "mc"), "--workers", "1"]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"kelbit mc: cannot write {tmp_path / 'file' / 'mc.partial'}: Not a directory\n"
    assert printed.out == ""


def test_an_output_folder_that_is_a_file_is_called_a_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "mc").write_text("kept\n")
    stand_in_samples(monkeypatch)
    assert mc.main([str(DESIGN), "--runs", "2", "--seed", "1", "--corners", "tt", "-o", str(tmp_path / "mc"), "--workers", "1"]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"kelbit mc: {tmp_path / 'mc'} is a file, not a folder; give an absent or empty folder\n"
    assert (tmp_path / "mc").read_text() == "kept\n" and not (tmp_path / "mc.partial").exists()


def test_the_rtn_command_reads_the_published_summary(tmp_path, monkeypatch):
    from kelbit.rtn import command
    run = stand_in_run(vcell=1.0, vwl=1.2)
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "post", lambda command, done, corner, seed: {name: 200.0 + seed % 7 for name in mc.FIGURES})
    monkeypatch.setattr(concurrent.futures, "ProcessPoolExecutor", concurrent.futures.ThreadPoolExecutor)
    path = command.run_mc(DESIGN, spice.corner("tt"), 1.0, 1.2, tmp_path / "rtn" / "mc", 1)
    assert path == tmp_path / "rtn" / "mc" / "summary.json" and path.is_file()
    assert sorted(item.name for item in (tmp_path / "rtn").iterdir()) == ["mc"]


def test_the_worst_seed_is_labelled_so():
    entries = mc.summary([sample(seed, value) for seed, value in ((3, 150.0), (4, 120.5), (5, 160.0))])
    header, row = mc.table(entries).split("\n")[1:3]
    columns = header.split("  ")
    assert "worst seed" in header and columns[-1].strip() == "worst seed"
    assert row.split()[-1] == "4"
    assert "| least (mV) | worst seed |" in mc.markdown(entries, "kelbit mc", {"file": "x", **json.loads(DESIGN.read_text())})


def test_progress_counts_every_sample(tmp_path, monkeypatch):
    stand_in_samples(monkeypatch)
    done = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = mc.samples(tmp_path / "bitcell.spice", [TT, spice.Corner("ss", "ss", 1.2, 125)], 3, 1, tmp_path, pool, progress=lambda: done.append(1))
    assert len(done) == len(found) == 6


class Terminal(io.StringIO):
    def isatty(self):
        return True


def test_a_run_at_a_terminal_shows_its_samples(tmp_path, monkeypatch):
    stand_in_samples(monkeypatch)
    monkeypatch.setattr(sys, "stderr", Terminal())
    assert mc.main([str(DESIGN), "--runs", "3", "--seed", "1", "--corners", "tt,ss", "-o", str(tmp_path / "mc"), "--workers", "2"]) == 0
    shown = sys.stderr.getvalue()
    assert "kelbit mc: 100%" in shown and "6/6" in shown


# the plot's words and range

RECORD = {"file": "design/bitcell.json", "pd": {"w": 0.3, "l": 0.13}, "pg": {"w": 0.305, "l": 0.13}, "pu": {"w": 0.3, "l": 0.18}}


@pytest.mark.parametrize("count, runs, drawn", [(40, 40, "40 samples"), (39, 40, "the 39 samples of 40 that ran")])
def test_plot_title_names_the_design_point_bias_and_samples(count, runs, drawn):
    assert mc.plot_title(TT, 0.95, 1.32, RECORD, count, runs) == (
        "design/bitcell.json, pd 0.30/0.13, pg 0.305/0.13, pu 0.30/0.18 um (W/L)\n"
        f"corner tt, 27 C, vdd 1.2 V, cell supply 0.95 V, word line 1.32 V, {drawn}")


def test_panel_title_gives_mean_sigma_and_the_4_sigma_line():
    values = np.array([230.0, 240.0, 250.0])
    assert mc.panel_title("read_margin_q1_mv", values) == "signed margin of q1\nmean 240.0 mV, sigma 10.00 mV\nmean - 4 sigma 200.0 mV"


# the least 4-sigma line and the greatest sample come from different columns, in both orders
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_span_holds_the_samples_and_each_4_sigma_line_only(order):
    narrow, wide = np.array([200.0, 205.0, 210.0]), np.array([190.0, 220.0, 250.0])
    columns = [(narrow, wide)[index] for index in order]
    low, high = mc.span(columns)
    # the wide column's line is 220 - 4 x 30 mV, and 4 % of the width is added on each side, so that
    # neither end runs on to a mean plus 4 sigma
    assert (low, high) == pytest.approx((100.0 - 0.04 * 150.0, 250.0 + 0.04 * 150.0))
