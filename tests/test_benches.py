import re
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import butterfly, spice

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "bitcell_stand_in.spice"
BENCHES = {name: ROOT / "benches" / f"{name}.sp" for name in ("snm", "write", "iread")}
CORNERS = ["tt", "ss", "ff", "fs", "sf"]

PD1 = "Xpd1 q qb VSS VSS sg13_lv_nmos w=0.45u l=0.13u"
PD2 = "Xpd2 qb q VSS VSS sg13_lv_nmos w=0.45u l=0.13u"
PG1 = "Xpg1 BL WL q VSS sg13_lv_nmos w=0.30u"


def cell(folder, *changes):
    text = STAND_IN.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = folder / "bitcell.spice"
    path.write_text(text)
    return path


def read_lobes(folder, netlist, corner="tt"):
    run = spice.run(BENCHES["snm"], netlist, spice.corner(corner), folder=folder)
    return butterfly.mode_lobes(run.folder, "read", spice.corner(corner).vdd)


def test_corners_come_from_the_limits():
    found = {corner.name: (corner.process, corner.vdd, corner.temp) for corner in spice.corners()}
    assert found == {"tt": ("tt", 1.2, 27), "ss": ("ss", 1.2, 125), "ff": ("ff", 1.2, -40),
                     "fs": ("fs", 1.2, 125), "sf": ("sf", 1.2, -40)}


@pytest.mark.parametrize("name", BENCHES)
def test_bench_keeps_the_deck_conventions(name):
    text = BENCHES[name].read_text()
    lines = [line.strip().lower() for line in text.split("\n")]
    assert lines[0] and not lines[0].startswith((".", "*"))
    assert not [line for line in lines if re.match(r"\.(lib|include|inc|temp|subckt|options?\s+seed)\b", line)]
    assert "xdut bl blb wl vdd 0 bitcell" in lines
    assert "vdd vdd 0 {vcell}" in lines if name == "snm" else "vdd vdd 0 {vdd}" in lines
    assert lines[-2:] == [".end", ""]


def test_snm_bias_defaults_to_vdd():
    lines = [line.strip().lower() for line in BENCHES["snm"].read_text().split("\n")]
    assert {".param vcell={vdd}", ".param vwl={vdd}", "vwl wl 0 {vwl}", "vbl bl 0 {vcell}", "vblb blb 0 {vcell}"} <= set(lines)


def test_deck_with_its_own_models_is_refused(tmp_path):
    deck = BENCHES["iread"].read_text().replace(".param vdd=1.2", ".temp 50\n.param vdd=1.2")
    with pytest.raises(spice.SpiceError, match=r"\.temp"):
        spice.run(deck, STAND_IN, spice.corner("tt"), folder=tmp_path)


@pytest.mark.parametrize("name", CORNERS)
def test_figures_at_corner(tmp_path, name):
    corner = spice.corner(name)
    snm = spice.run(BENCHES["snm"], STAND_IN, corner, folder=tmp_path / "snm")
    figures = butterfly.figures(snm.folder)
    write = spice.run(BENCHES["write"], STAND_IN, corner, folder=tmp_path / "write").figure("write_trip_mv")
    read = spice.run(BENCHES["iread"], STAND_IN, corner, folder=tmp_path / "iread").figure("read_current_ua")

    assert 120 < figures["read_snm_mv"] < 350
    assert 350 < figures["hold_snm_mv"] < 600
    assert 200 < write < 500
    assert 30 < read < 150
    for mode in butterfly.MODES:
        lobes = butterfly.mode_lobes(snm.folder, mode, corner.vdd)
        assert abs(lobes.square_q0 - lobes.margin_q0) <= lobes.step
        assert abs(lobes.square_q1 - lobes.margin_q1) <= lobes.step


def test_post_reads_ngspice_output(tmp_path):
    corner = spice.corner("fs")
    snm = spice.run(BENCHES["snm"], STAND_IN, corner, folder=tmp_path)
    environment = {"SIGNOFF_DIR": str(snm.folder), "SIGNOFF_VDD": str(corner.vdd), "SIGNOFF_CORNER": corner.name, "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "-m", "kelbit.butterfly", "post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().split("\n"))}
    expected = butterfly.figures(snm.folder)
    assert printed == pytest.approx(expected, abs=1e-3)


# the last .param vdd of the deck sets both levels unless params give them
@pytest.mark.parametrize("params, vcell, vwl", [(None, 1.08, 1.08), ({"vcell": 0.95, "vwl": 1.32}, 0.95, 1.32), ({"vwl": 1.0}, 1.08, 1.0)])
def test_snm_runs_at_the_given_bias(tmp_path, params, vcell, vwl):
    corner = spice.Corner("tt", "tt", 1.08, 27)
    snm = spice.run(BENCHES["snm"], STAND_IN, corner, folder=tmp_path, params=params)
    assert butterfly.supply(snm.folder) == {"vcell": vcell, "vwl": vwl}
    for mode in butterfly.MODES:
        for forced in ("q", "qb"):
            last = (tmp_path / butterfly.sweep_file(mode, forced)).read_text().strip().split("\n")[-1].split()
            assert float(last[0]) == pytest.approx(vcell, abs=1e-9)
    assert butterfly.figures(snm.folder)["read_snm_mv"] > 0


def test_a_higher_word_line_shrinks_the_read_lobes_only(tmp_path):
    corner = spice.corner("tt")
    figures = {level: butterfly.figures(spice.run(BENCHES["snm"], STAND_IN, corner, folder=tmp_path / str(level), params={"vwl": level}).folder)
               for level in (1.2, 1.32)}
    assert figures[1.32]["read_snm_mv"] < figures[1.2]["read_snm_mv"] - 5
    assert figures[1.32]["hold_snm_mv"] == figures[1.2]["hold_snm_mv"]


@pytest.mark.parametrize("params, message", [
    ({"vcel": 1.0}, "defines the parameter vcel"),
    ({"vdd": 1.0}, "vdd comes from the corner"),
    ({"vcell": float("nan")}, "is not a finite number"),
    ({"vcell": "1.0"}, "is not a finite number"),
    ({"1vcell": 1.0}, "is not a parameter name"),
])
def test_bad_params_are_refused(tmp_path, params, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.run(BENCHES["snm"], STAND_IN, spice.corner("tt"), folder=tmp_path, params=params)
    assert not tmp_path.joinpath("snm.sp").exists()


@pytest.mark.parametrize("weak, smaller", [(PD1, "q0"), (PD2, "q1")])
def test_smaller_lobe_is_on_the_weak_side(tmp_path, weak, smaller):
    netlist = cell(tmp_path, (weak, weak.replace("w=0.45u", "w=0.30u")))
    lobes = read_lobes(tmp_path / "run", netlist)
    small, large = (lobes.margin_q0, lobes.margin_q1) if smaller == "q0" else (lobes.margin_q1, lobes.margin_q0)
    assert small < large - 0.02
    assert lobes.square == pytest.approx(small, abs=lobes.step)


def test_vanished_read_lobe_gives_negative_margin_and_no_read_current(tmp_path):
    netlist = cell(tmp_path, (PD1, "Xpd1 q qb VSS VSS sg13_lv_nmos w=0.15u l=0.5u"), (PG1, "Xpg1 BL WL q VSS sg13_lv_nmos w=1.5u"))
    lobes = read_lobes(tmp_path / "snm", netlist)
    assert lobes.margin_q0 < -0.01
    assert lobes.square_q0 == 0
    assert lobes.margin_q1 > 0.1
    with pytest.raises(spice.SpiceError, match="read_current_ua"):
        spice.run(BENCHES["iread"], netlist, spice.corner("tt"), folder=tmp_path / "iread")


def test_iread_fails_from_a_stored_1(tmp_path):
    deck = BENCHES["iread"].read_text()
    old = ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}"
    assert old in deck
    deck = deck.replace(old, ".nodeset v(xdut.q)={vdd} v(xdut.qb)=0")
    with pytest.raises(spice.SpiceError, match="read_current_ua"):
        spice.run(deck, STAND_IN, spice.corner("tt"), folder=tmp_path)


def test_unknown_kit_fails_clearly(tmp_path):
    with pytest.raises(spice.SpiceError, match="kit 'nokit'"):
        spice.run(BENCHES["iread"], STAND_IN, spice.corner("tt"), folder=tmp_path, kit="nokit")


def test_seed_fixes_the_mismatch_draw(tmp_path):
    corner = spice.corner("tt")

    def current(seed, label):
        return spice.run(BENCHES["iread"], STAND_IN, corner, folder=tmp_path / label, seed=seed).figure("read_current_ua")

    first, again, other = current(11, "first"), current(11, "again"), current(12, "other")
    assert first == again
    assert other != first


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "Fatal error in model", "Timestep too small; time = 1e-9", "doAnalyses: simulation(s) aborted",
                                  "Warning: upper limit of nf exceeded", "Error on line 4: vq xdut.q 0 is not a valid line, ignored"])
def test_ngspice_trouble_is_an_error(line):
    assert spice.errors(f"Circuit: deck\n{line}\nread_current_ua = 54.7\n")


def test_clean_log_and_measure_failures_are_told_apart():
    assert not spice.errors("Circuit: deck\nerrors = 0\nread_current_ua = 54.7\nNo. of Data Rows : 121\n")
    log = "Circuit: deck\nmeas dc trip_v when v(xdut.q)=0.6 fall=1 failed!\n"
    assert not spice.errors(log)
    assert spice.failed_measures(log) == ["trip_v"]
