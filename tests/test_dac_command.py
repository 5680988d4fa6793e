import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import spice
from kelbit.dac import UNITS, command, sizing

ROOT = Path(__file__).resolve().parent.parent
TT = spice.Corner("tt", "tt", 1.2, 27, "typ")


def kelbit_dac(tmp_path, *arguments):
    outputs = ["-o", str(tmp_path / "dac.json"), "--report", str(tmp_path / "reports/dac.md"), "--folder", str(tmp_path / "runs")]
    return subprocess.run([sys.executable, "-m", "kelbit.cli", "dac", *arguments, *outputs], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("arguments, message", [
    (["--bits", "5"], "--bits 5: dac6 has 6 bits, the only width that the block supports"),
    (["--bits", "six"], "--bits 'six' is not a number"),
    (["--span", "1.2:0.6"], "--span 1.2:0.6 is reversed; give the low end first"),
    (["--span", "0.6:0.6"], "--span 0.6:0.6 is empty"),
    (["--span=-0.1:1.2"], "--span -0.1:1.2 lies outside 0 to vdd (1.2 V)"),
    (["--span", "0.6:1.3"], "--span 0.6:1.3 lies outside 0 to vdd (1.2 V)"),
    (["--span", "0.6-1.2"], "--span '0.6-1.2' is not LOW:HIGH in volts, such as 0.6:1.2"),
    (["--span", "0.6:1.2x"], "--span's high end '1.2x' is not a number"),
    (["--span", "nan:1.2"], "--span's low end 'nan' is not a finite number"),
    (["--res", "rhigh"], "--res 'rhigh': the string is drawn only in rppd"),
    (["--current", "0"], "--current must be positive, got 0"),
])
def test_bad_input_is_refused_in_one_line_and_writes_nothing(tmp_path, arguments, message):
    done = kelbit_dac(tmp_path, *arguments)
    assert done.returncode == 1
    assert done.stderr == f"kelbit dac: {message}\n"
    assert sorted(tmp_path.iterdir()) == []


def test_an_unwritable_output_is_refused_before_any_run(tmp_path):
    (tmp_path / "file").write_text("")
    done = subprocess.run([sys.executable, "-m", "kelbit.cli", "dac", "-o", str(tmp_path / "file/dac.json"), "--folder", str(tmp_path / "runs")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("kelbit dac: cannot write") and done.stderr.count("\n") == 1
    assert not (tmp_path / "runs").exists()


def test_thevenin_of_a_uniform_string_against_the_divider():
    # tap 1 of 63 units of 1 kohm: 1 kohm beside 62 kohm in parallel
    assert sizing.thevenin(1000, 1) == pytest.approx(1000 * 62000 / 63000)
    assert sizing.thevenin(1000, 0) == 0 and sizing.thevenin(1000, UNITS) == 0
    assert sizing.worst_thevenin(1000) == pytest.approx(31 * 32 / 63 * 1000)


def test_unit_length_meets_the_current_at_the_lowest_corner():
    # 0.6 V over 63 units at 5 uA is 1904.76 ohm a unit; 140 ohm of heads and 450 ohm/um need 3.921 um, so 3.93
    lines = {"high": (140.0, 570.0), "low": (140.0, 450.0)}
    assert sizing.unit_length(lines, (0.6, 1.2), 5.0) == 3.93
    assert sizing.unit_length(dict(reversed(list(lines.items()))), (0.6, 1.2), 5.0) == 3.93

    # just past: a string of 3.92 um units draws more than 5 uA at the low corner
    assert 0.6 / (63 * (140 + 450 * 3.92)) > 5e-6 >= 0.6 / (63 * (140 + 450 * 3.93))


def test_unit_length_refuses_a_string_that_needs_too_long_a_unit():
    with pytest.raises(sizing.SizingError, match="longer than 40 um"):
        sizing.unit_length({"tt": (140.0, 10.0)}, (0.6, 1.2), 5.0)


def test_switch_width_is_the_narrowest_that_holds_at_every_slow_corner():
    # the tree is six gates; 1 um gives 7 and 6 kohm gates, 2 um 5 and 3 kohm
    sweeps = {"ss_cold": {1.0: [7000, 6000], 2.0: [5000, 3000]}, "fs_cold": {1.0: [2000, 2000], 2.0: [1000, 1000]}}
    assert sizing.switch_width(sweeps, {"ss_cold": 36000, "fs_cold": 36000}, 6) == 2.0
    assert sizing.switch_width(sweeps, {"ss_cold": 42000, "fs_cold": 12000}, 6) == 1.0

    # just past: 1 um misses at ss by one ohm, and 2 um at fs
    assert sizing.switch_width(sweeps, {"ss_cold": 41999, "fs_cold": 12000}, 6) == 2.0
    with pytest.raises(sizing.SizingError, match="no switch width up to 2 um"):
        sizing.switch_width(sweeps, {"ss_cold": 42000, "fs_cold": 5999}, 6)
    with pytest.raises(sizing.SizingError, match="no switch width up to 2 um"):
        sizing.switch_width(sweeps, {"ss_cold": 29999, "fs_cold": 36000}, 6)


def test_resistor_instances_are_found_in_a_netlist_and_nowhere_else():
    assert spice.RESISTOR.search("XRunit1 VREFL t1 VSS rppd w=0.5u l=3.88u m=1 b=0")
    assert spice.RESISTOR.search("xr2 a b vss rhigh w=0.5e-6 l=1e-6")
    assert not spice.RESISTOR.search("XM1 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1")
    assert not spice.RESISTOR.search("* XR1 a b vss rppd, a comment")
    assert not spice.RESISTOR.search("xdut d5 d4 d3 d2 d1 d0 vout vrefh vrefl 0 dac6")


@pytest.mark.parametrize("values, worst", [([1.0, 5.0, 3.0], (1, 5.0)), ([5.0, 1.0, 3.0], (0, 5.0)), ([3.0, 1.0, 5.0], (2, 5.0))])
def test_worst_code_is_the_largest_in_any_order(values, worst):
    assert sizing.worst_code(values) == worst


def test_unit_resistance_from_the_kit_model_against_the_sheet_and_heads(tmp_path):
    # the kit gives 260 ohm/square and 35 ohm um over the width at each head; the subcircuit widens the body
    # by 0.006 um and the model's xw by 0.006 um more
    offset, slope = sizing.unit_line(tmp_path, TT)
    assert slope == pytest.approx(260 / 0.512, rel=0.002)
    assert offset == pytest.approx(2 * 35 / 0.5, rel=0.01)


def test_string_point_against_the_hand_divider(tmp_path):
    found = sizing.string_point(tmp_path, TT, 2.0)
    unit = 2 * 35 / 0.5 + 260 * 2.0 / 0.512
    assert found["unit_ohm"] == pytest.approx(unit, rel=0.005)
    assert found["string_ua"] == pytest.approx(0.6 / (63 * unit) * 1e6, rel=0.005)
    assert found["thevenin_ohm"] == pytest.approx(unit * 31 * 32 / 63, rel=0.005)


def test_gate_resistance_falls_with_width_and_is_worst_low_in_the_span(tmp_path):
    cold = spice.Corner("ss_cold", "ss", 1.2, -40, "wcs")
    found = sizing.gate_resistance(tmp_path, cold, widths=[1.0, 2.0])
    assert len(found[1.0]) == UNITS + 1
    assert all(narrow > wide for narrow, wide in zip(found[1.0], found[2.0]))
    code, _ = sizing.worst_code(found[2.0])
    assert code < 16


def test_a_missing_gate_sweep_fails(tmp_path, monkeypatch):
    real = sizing.gate_deck
    monkeypatch.setattr(sizing, "gate_deck", lambda span, widths: real(span, widths).replace("wrdata gate_001.txt", "wrdata other_001.txt"))
    cold = spice.Corner("ss_cold", "ss", 1.2, -40, "wcs")
    with pytest.raises(sizing.SizingError, match="gate_001.txt is missing"):
        sizing.gate_resistance(tmp_path, cold, widths=[1.0, 2.0])


def test_resistor_corner_reaches_the_deck_header():
    ss = spice.Corner("ss", "ss", 1.2, 125, "wcs")
    header = spice.header(ss, resistors=True)
    assert "cornerRES.lib res_wcs\n" in header and "cornerMOSlv.lib mos_ss\n" in header
    assert "cornerRES.lib res_wcs_mismatch" in spice.header(ss, seed=3, resistors=True)
    assert "cornerRES" not in spice.header(ss)
    with pytest.raises(spice.SpiceError, match="resistor corner 'nokit'"):
        spice.header(spice.Corner("ss", "ss", 1.2, 125, "nokit"), resistors=True)


def test_resistor_corners_come_from_the_limits():
    found = {corner.name: corner.res for corner in spice.corners(command.LIMITS)}
    assert found == {"tt": "typ", "ss": "wcs", "ff": "bcs", "fs": "wcs", "sf": "bcs"}


@pytest.mark.parametrize("value, miss", [(0.4999, -0.0001), (0.5001, 0.0001), (-0.4999, -0.0001), (-0.5001, 0.0001), (0.0, -0.5)])
def test_a_row_with_both_bounds_is_missed_past_either(value, miss):
    from kelbit.spec import Row
    row = Row("zero_error", "transfer", "zero_error_lsb", -0.5, 0.5, "LSB")
    assert row.miss(value) == pytest.approx(miss)


def test_transfer_figures_need_every_row_and_every_code():
    found = {name: 0.1 for name in command.ROWS} | {f"vout_{code:02d}": 0.6 + code * 0.6 / UNITS for code in range(UNITS + 1)}
    rows, codes = command.transfer_figures(found)
    assert rows == {name: 0.1 for name in command.ROWS} and len(codes) == UNITS + 1
    with pytest.raises(command.DacError, match="printed no inl_lsb"):
        command.transfer_figures({key: value for key, value in found.items() if key != "inl_lsb"})
    with pytest.raises(command.DacError, match="every code's VOUT"):
        command.transfer_figures({key: value for key, value in found.items() if key != "vout_40"})
    with pytest.raises(command.DacError, match="every code's VOUT"):
        command.transfer_figures(found | {"vout_07": float("nan")})


OUTPUT_DECK = """dac6 output resistance at one code
.param vdd=1.2
vrefh vrefh 0 1.2
vrefl vrefl 0 0.6
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 {vdd}
vd1 d1 0 0
vd0 d0 0 0
xdut d5 d4 d3 d2 d1 d0 vout vrefh vrefl 0 dac6
iprobe 0 vout 0
.options reltol=1e-6
.control
op
alter iprobe dc=100n
op
let output = (op2.v(vout) - op1.v(vout)) / 100n
echo "output_ohm = $&output"
.endc
.end
"""


def test_tree_and_string_against_the_output_resistance_of_the_schematic(tmp_path):
    # at code 4, slow and cold, the sizer's figures add up to what the whole block shows at VOUT
    netlist = ROOT / "build/netlist/dac6.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is not built (make netlists)")
    point = __import__("kelbit.dac", fromlist=["load_design_point"]).load_design_point(ROOT / "design/dac.json")
    cold = spice.Corner("ss_cold", "ss", 1.2, -40, "wcs")
    gate = sizing.gate_resistance(tmp_path / "gate", cold, widths=[point["switch_n"]["w"]])[point["switch_n"]["w"]]
    string = sizing.string_point(tmp_path / "string", cold, point["unit"]["l"])
    predicted = sizing.tree(gate, 6)[4] + sizing.thevenin(string["unit_ohm"], 4)
    run = spice.run(OUTPUT_DECK, netlist, cold, tmp_path / "output")
    assert run.figure("output_ohm") == pytest.approx(predicted, rel=0.05)
