import dataclasses
from pathlib import Path

import pytest

from kelbit import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "bitcell_stand_in.spice"
WRITE = ROOT / "benches" / "write.sp"


def write_deck(old, new):
    text = WRITE.read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("name", ["tt", "ss", "ff", "fs", "sf"])
def test_dc_trip_matches_slow_ramp(tmp_path, name):
    corner = spice.corner(name)
    dc = spice.run(WRITE, STAND_IN, corner, folder=tmp_path / "dc").figure("write_trip_mv")
    ramp = spice.run(CASES / "write_ramp.sp", STAND_IN, corner, folder=tmp_path / "ramp").figure("ramp_trip_mv")
    assert 100 < dc < corner.vdd * 1e3 / 2
    assert dc == pytest.approx(ramp, abs=10)


def test_write_fails_from_a_stored_0(tmp_path):
    deck = write_deck(".nodeset v(xdut.q)={vdd} v(xdut.qb)=0", ".nodeset v(xdut.q)=0 v(xdut.qb)={vdd}")
    with pytest.raises(spice.SpiceError, match="trip_v"):
        spice.run(deck, STAND_IN, spice.corner("tt"), folder=tmp_path)


def test_write_gate_voids_the_figure(tmp_path):
    # the start value is read at BL = 0.1 V instead, where the cell has flipped, to reach the gate
    deck = write_deck("q_start find v(xdut.q) at={0.99*vdd}", "q_start find v(xdut.q) at=0.1")
    with pytest.raises(spice.SpiceError, match="write_trip_mv"):
        spice.run(deck, STAND_IN, spice.corner("tt"), folder=tmp_path)


def test_corner_supply_overrides_the_deck_default(tmp_path):
    corner = dataclasses.replace(spice.corner("sf"), vdd=1.08)
    done = spice.run(WRITE, STAND_IN, corner, folder=tmp_path)
    assert done.figure("q_start") == pytest.approx(1.08, abs=0.005)
