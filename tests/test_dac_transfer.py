import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import dac, spec, spice
from kelbit.dac import transfer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GENERATOR = CASES / "dac_transfer_cases.py"
DECK = ROOT / "benches" / "transfer.sp"
NETLIST = ROOT / "build" / "netlist" / "dac6.spice"
LIMITS = ROOT / "signoff" / "dac.limits.toml"

VREFH, VREFL = 1.2, 0.6
LSB = (VREFH - VREFL) / 63


def cases():
    found = importlib.util.spec_from_file_location("dac_transfer_cases", GENERATOR)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def ideal():
    return [VREFL + code * LSB for code in range(64)]


def with_unit(unit, share, resistance=1000.0):
    """Tap voltages of a string whose unit joining tap unit - 1 to tap unit is off by share."""
    units = [resistance] * 63
    units[unit - 1] *= 1 + share
    return transfer.string(units, VREFH, VREFL)


def row(name):
    found = [row for row in spec.rows(["transfer"], LIMITS) if row.name == name]
    assert len(found) == 1
    return found[0]


def meets(name, value):
    # both bounds, since the error rows are two-sided
    limit = row(name)
    return (limit.low is None or value >= limit.low) and (limit.high is None or value <= limit.high)


# the string and the figures

def test_ideal_string_taps_are_the_divider():
    taps = transfer.string([1234.5] * 63, VREFH, VREFL)
    assert len(taps) == 64
    for tap, voltage in enumerate(taps):
        assert voltage == pytest.approx(VREFL + (VREFH - VREFL) * tap / 63, abs=1e-12)


def test_string_of_the_wrong_length_is_refused():
    with pytest.raises(transfer.TransferError, match="62 units, not 63"):
        transfer.string([1.0] * 62, VREFH, VREFL)


def test_ideal_transfer_has_no_error():
    found = transfer.figures(ideal(), VREFH, VREFL)
    assert found["min_step_lsb"] == pytest.approx(1, abs=1e-9)
    for name in ("zero_error_lsb", "full_scale_error_lsb", "dnl_lsb", "inl_lsb"):
        assert found[name] == pytest.approx(0, abs=1e-9)


def test_unit_raised_by_a_quarter():
    # unit 20 (tap 19 to tap 20) at 1.25 R, so the string is 63.25 R and the endpoints stay on VREFL and VREFH:
    # the endpoint line's LSB is the ideal 0.6 V / 63, tap k is k / 63.25 of the span below unit 20 and (k + 0.25) / 63.25 above
    # DNL at code 20: 1.25 * 63 / 63.25 - 1 = 15.5 / 63.25 = 0.2450593, every other step 63 / 63.25 - 1 = -0.0039526
    # INL at code 20: 20.25 * 63 / 63.25 - 20 = 10.75 / 63.25 = 0.1699605, the largest (code 19 gives -4.75 / 63.25)
    vout = with_unit(20, 0.25)
    found = transfer.figures(vout, VREFH, VREFL)
    assert found["dnl_lsb"] == pytest.approx(0.2450593, abs=1e-7)
    assert found["dnl_code"] == 20
    assert found["inl_lsb"] == pytest.approx(0.1699605, abs=1e-7)
    assert found["inl_code"] == 20
    assert found["min_step_lsb"] == pytest.approx(63 / 63.25, abs=1e-9)
    assert found["zero_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["full_scale_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert transfer.dnl(vout)[0] == pytest.approx(-0.25 / 63.25, abs=1e-9)
    assert transfer.inl(vout)[19] == pytest.approx(-4.75 / 63.25, abs=1e-9)


def test_unit_lowered_by_a_quarter():
    # unit 20 at 0.75 R, the string 62.75 R
    # DNL at code 20: 0.75 * 63 / 62.75 - 1 = -15.5 / 62.75 = -0.2470120, every other step 63 / 62.75 - 1 = +0.0039841
    # INL at code 20: 19.75 * 63 / 62.75 - 20 = -10.75 / 62.75 = -0.1713147, code 19 only +4.75 / 62.75 = 0.0756972
    vout = with_unit(20, -0.25)
    found = transfer.figures(vout, VREFH, VREFL)
    assert transfer.worst(transfer.dnl(vout)) == (19, pytest.approx(-0.2470120, abs=1e-7))
    assert found["dnl_lsb"] == pytest.approx(0.2470120, abs=1e-7)
    assert found["dnl_code"] == 20
    assert transfer.worst(transfer.inl(vout)) == (20, pytest.approx(-0.1713147, abs=1e-7))
    assert found["inl_lsb"] == pytest.approx(0.1713147, abs=1e-7)
    assert found["min_step_lsb"] == pytest.approx(0.75 * 63 / 62.75, abs=1e-9)
    assert transfer.inl(vout)[19] == pytest.approx(0.0756972, abs=1e-7)


@pytest.mark.parametrize("step, passes", [(0.5001, True), (0.4999, False)])
def test_min_step_at_the_monotonic_row(step, passes):
    vout = ideal()
    vout[30] -= (1 - step) * LSB
    found = transfer.figures(vout, VREFH, VREFL)
    assert found["min_step_lsb"] == pytest.approx(step, abs=1e-9)
    assert meets("monotonic", found["min_step_lsb"]) is passes


@pytest.mark.parametrize("error, passes", [(0.4999, True), (0.5001, False), (-0.4999, True), (-0.5001, False)])
def test_zero_error_at_its_row(error, passes):
    vout = ideal()
    vout[0] += error * LSB
    found = transfer.figures(vout, VREFH, VREFL)
    assert found["zero_error_lsb"] == pytest.approx(error, abs=1e-9)
    assert meets("zero_error", found["zero_error_lsb"]) is passes


@pytest.mark.parametrize("error, passes", [(0.4999, True), (0.5001, False), (-0.4999, True), (-0.5001, False)])
def test_full_scale_error_at_its_row(error, passes):
    vout = ideal()
    vout[63] += error * LSB
    found = transfer.figures(vout, VREFH, VREFL)
    assert found["full_scale_error_lsb"] == pytest.approx(error, abs=1e-9)
    assert meets("full_scale_error", found["full_scale_error_lsb"]) is passes


@pytest.mark.parametrize("first, second, code", [(0.3, 0.2, 10), (0.2, 0.3, 40)])
def test_dnl_picks_the_larger_raised_unit_in_either_order(first, second, code):
    units = [1000.0] * 63
    units[10 - 1] *= 1 + first
    units[40 - 1] *= 1 + second
    found = transfer.figures(transfer.string(units, VREFH, VREFL), VREFH, VREFL)

    # the string is 63.5 units, so a unit raised by 0.3 gives 1.3 * 63 / 63.5 - 1 = 0.2897638
    assert found["dnl_code"] == code
    assert found["dnl_lsb"] == pytest.approx(1.3 * 63 / 63.5 - 1, abs=1e-9)


@pytest.mark.parametrize("first, second, code, value", [(0.3, -0.35, 40, -0.35), (-0.35, 0.3, 10, -0.35),
                                                         (0.35, -0.3, 10, 0.35), (-0.3, 0.35, 40, 0.35)])
def test_inl_picks_the_larger_magnitude_in_either_order(first, second, code, value):
    vout = ideal()
    vout[10] += first * LSB
    vout[40] += second * LSB
    assert transfer.worst(transfer.inl(vout)) == (code, pytest.approx(value, abs=1e-9))
    found = transfer.figures(vout, VREFH, VREFL)
    assert found["inl_code"] == code
    assert found["inl_lsb"] == pytest.approx(abs(value), abs=1e-9)


def test_flat_transfer_is_refused():
    with pytest.raises(transfer.TransferError, match="no slope"):
        transfer.figures([0.9] * 64, VREFH, VREFL)


def test_wrong_code_count_and_nan_are_refused():
    with pytest.raises(transfer.TransferError, match="63 codes, not 64"):
        transfer.figures(ideal()[:63], VREFH, VREFL)
    vout = ideal()
    vout[5] = math.nan
    with pytest.raises(transfer.TransferError, match="not finite"):
        transfer.figures(vout, VREFH, VREFL)


# the post on the committed tables

def post(folder=None):
    environment = {"PATH": "/usr/bin:/bin"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "kelbit.dac.transfer", "post"], cwd=ROOT, env=environment, capture_output=True, text=True)


def place(tmp_path, case):
    (tmp_path / transfer.TABLE).write_text(cases().path(case).read_text())
    return tmp_path


def one_line_failure(done, message):
    assert done.returncode != 0
    assert done.stdout == ""
    lines = done.stderr.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("transfer post:")
    assert message in lines[0]


def test_committed_cases_are_the_generator_output():
    module = cases()
    for name, text in module.tables().items():
        assert module.path(name).read_text() == text, name


def test_post_prints_the_figures_and_every_code(tmp_path):
    done = post(place(tmp_path, "ideal"))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    lines = done.stdout.split("\n")
    assert lines[:5] == ["min_step_lsb = 1.000000", "zero_error_lsb = 0.000000", "full_scale_error_lsb = 0.000000",
                         "dnl_lsb = 0.000000", "inl_lsb = 0.000000"]
    codes = [line for line in lines if line.startswith("vout_")]
    assert len(codes) == 64
    assert codes[0] == "vout_00 = 0.6000000" and codes[20] == "vout_20 = 0.7904762" and codes[63] == "vout_63 = 1.2000000"
    assert all(re.fullmatch(r"[a-z_0-9]+ = [-+0-9.e]+", line) for line in lines if line)


@pytest.mark.parametrize("case, message", [
    ("truncated", "has 4 fields, not 11 (garbled or truncated)"),
    ("garbled", "is not 11 numbers (garbled)"),
    ("missing_code", "lacks 1 of the 64 codes (17)"),
    ("repeated_code", "code 17 appears twice"),
    ("nan", "NaN or infinite"),
])
def test_post_fails_on_a_damaged_table(tmp_path, case, message):
    one_line_failure(post(place(tmp_path, case)), message)


def test_post_fails_on_a_missing_table(tmp_path):
    one_line_failure(post(tmp_path), "transfer.txt is missing")


def test_post_fails_without_a_folder():
    one_line_failure(post(), "no run folder")


def test_post_fails_on_an_empty_or_header_only_table(tmp_path):
    (tmp_path / transfer.TABLE).write_text("")
    one_line_failure(post(tmp_path), "is empty")
    (tmp_path / transfer.TABLE).write_text(cases().path("ideal").read_text().split("\n")[0] + "\n")
    one_line_failure(post(tmp_path), "holds no codes")


def test_post_fails_on_a_table_without_vout(tmp_path):
    text = cases().path("ideal").read_text().replace("v(vout)", "v(vx)", 1)
    (tmp_path / transfer.TABLE).write_text(text)
    one_line_failure(post(tmp_path), "holds no v(vout)")


def test_post_fails_on_a_code_that_the_inputs_do_not_apply(tmp_path):
    module = cases()
    rows = [module.row(code) for code in range(64)]
    rows[5][module.NAMES.index("v(d0)")] = 0.0
    (tmp_path / transfer.TABLE).write_text(module.text(rows))
    one_line_failure(post(tmp_path), "code 5 reached the D inputs as 4")


def test_post_fails_on_a_moving_reference(tmp_path):
    module = cases()
    rows = [module.row(code) for code in range(64)]
    rows[9][module.NAMES.index("v(vrefh)")] = 1.19
    (tmp_path / transfer.TABLE).write_text(module.text(rows))
    one_line_failure(post(tmp_path), "v(vrefh) moves between codes")


def test_post_keeps_to_the_standard_library():
    probe = "import sys, kelbit.dac.transfer; print(sorted(name for name in ('numpy', 'scipy', 'matplotlib', 'klayout') if name in sys.modules))"
    done = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True)
    assert done.stdout.strip() == "[]"


# the deck

def test_deck_keeps_the_conventions():
    text = DECK.read_text()
    lines = [line.strip().lower() for line in text.split("\n")]
    assert lines[0] and not lines[0].startswith((".", "*"))
    assert not [line for line in lines if re.match(r"\.(lib|include|inc|temp|subckt|options?\s+seed)\b", line)]
    ports = " ".join(port.lower() for port in dac.ports())
    assert ports == "d[5] d[4] d[3] d[2] d[1] d[0] vout vrefh vrefl vss"
    assert "xdut d5 d4 d3 d2 d1 d0 vout vrefh vrefl 0 dac6" in lines
    assert {".param vdd=1.2 vrefh=1.2 vrefl=0.6", "vrefh vrefh 0 {vrefh}", "vrefl vrefl 0 {vrefl}", "cload vout 0 1p"} <= set(lines)
    assert ".options reltol=1e-5" in lines
    assert f"wrdata {transfer.TABLE} v(code) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vout) v(vrefh) v(vrefl)" in lines
    assert lines[-2:] == [".end", ""]


# one run on the schematic

def test_deck_at_tt_on_the_schematic(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built (make netlists)")
    corner = spice.corner("tt", LIMITS)
    run = spice.run(DECK, NETLIST, corner, folder=tmp_path / "run")
    found = spice.post(f"{sys.executable} -m kelbit.dac.transfer post", run, corner)

    # equal units at tt leave only the solver's tolerance, which at the default reltol alone gave 0.04 LSB of DNL
    assert 0.98 < found["min_step_lsb"] < 1.02
    assert abs(found["zero_error_lsb"]) < 0.02
    assert abs(found["full_scale_error_lsb"]) < 0.02
    assert found["dnl_lsb"] < 0.02
    assert found["inl_lsb"] < 0.02
    assert found["vout_00"] == pytest.approx(VREFL, abs=LSB / 10)
    assert found["vout_63"] == pytest.approx(VREFH, abs=LSB / 10)
