import math

import numpy as np
import pytest

from kelbit.rtn import check, fast, integrated, markov
from kelbit.rtn.population import EXAMPLE_TRAP_AREA, KINDS, NAMES, ROLES, Device, Population, PopulationError

TRAPS = {"n": 0.52, "p": 1.90}
CELLS = 20000
PD = [NAMES.index("pd1"), NAMES.index("pd2")]


def population(pd=0.3, trap_area=EXAMPLE_TRAP_AREA):
    devices = tuple(Device(name, KINDS[name], pd if ROLES[name] == "pd" else 0.3, 0.13, check.COEFFICIENTS[name]) for name in NAMES)
    return Population(devices, TRAPS, 0.04, 1e-9, 1e-6, 1e4, trap_area=trap_area).check()


def closed_form(stated, device):
    return TRAPS[device.kind] * stated.ratio * device.w * device.l / stated.trap_area


def fast_counts(stated):
    drawn = fast.draw(stated, 10.0, 5.0, CELLS, np.random.default_rng(3))
    return np.bincount(drawn.device, minlength=len(NAMES)) / CELLS


def markov_counts(stated):
    drawn = markov.draw(stated, 10.0, 5.0, CELLS, 3)
    return np.bincount(drawn.device, minlength=len(NAMES)) / CELLS


def integrated_counts(stated):
    weighted = integrated.draw(stated, 10.0, 5.0, CELLS, np.random.default_rng(3), 10 ** 4, 0.5)
    return weighted.trap_count / CELLS


DRAWS = {"fast": fast_counts, "markov": markov_counts, "integrated": integrated_counts}


@pytest.mark.parametrize("pd", [0.3, 0.6])
@pytest.mark.parametrize("method", DRAWS)
def test_mean_count_a_device_follows_its_area(method, pd):
    stated = population(pd)
    found = DRAWS[method](stated)
    for index, device in enumerate(stated.devices):
        expected = closed_form(stated, device)
        assert found[index] == pytest.approx(expected, abs=4 * math.sqrt(expected / CELLS)), device.name


@pytest.mark.parametrize("method", DRAWS)
def test_twice_the_width_holds_twice_the_traps(method):
    narrow, wide = (DRAWS[method](population(pd))[PD].sum() for pd in (0.3, 0.6))
    error = 4 * math.sqrt(narrow / CELLS) / narrow * 2
    assert wide / narrow == pytest.approx(2.0, abs=error)
    assert abs(wide / narrow - 1.0) > 10 * error


def test_trap_area_of_the_measured_devices_divides_the_count():
    stated, larger = population(), population(trap_area=2 * EXAMPLE_TRAP_AREA)
    for device, other in zip(stated.devices, larger.devices):
        assert other.kind == device.kind and larger.mean_count(other) == pytest.approx(stated.mean_count(device) / 2)
    found = markov_counts(larger)
    for index, device in enumerate(larger.devices):
        expected = closed_form(larger, device)
        assert found[index] == pytest.approx(expected, abs=4 * math.sqrt(expected / CELLS))


def test_example_device_keeps_the_window_count():
    stated = population()
    assert stated.mean_count(stated.devices[0]) == pytest.approx(0.52 * stated.ratio, rel=1e-12)


# the chain draws its counts with its own code, so it must not lean on mean_count
def test_markov_draw_does_not_call_mean_count(monkeypatch):
    stated = population(0.6)

    def refused(self, device):
        raise AssertionError("the Markov chain called Population.mean_count")

    monkeypatch.setattr(Population, "mean_count", refused)
    drawn = markov.draw(stated, 10.0, 5.0, 200, 3)
    assert drawn.cell.size > 0


@pytest.mark.parametrize("area", [0.0, -0.039, math.nan, math.inf, "0.039", True, None])
def test_bad_trap_area_is_refused(area):
    with pytest.raises(PopulationError, match="trap_area"):
        population(trap_area=area)


def test_least_trap_area_just_above_zero_is_taken():
    assert population(trap_area=1e-12).trap_area == 1e-12


def test_check_setting_widens_the_pull_downs_only():
    stated = check.setting(0.6)
    for device in stated.devices:
        assert (device.w, device.l) == ((0.6 if ROLES[device.name] == "pd" else 0.3), 0.13)
    assert stated.interval == 1e-6 and stated.trap_area == check.TRAP_AREA == EXAMPLE_TRAP_AREA


@pytest.mark.parametrize("arguments, message", [
    (["--pd", "0"], "--pd '0' is not a positive number"),
    (["--pd", "x"], "--pd 'x' is not a number"),
    (["--trap-area", "-1"], "--trap-area '-1' is not a positive number"),
    (["--trap-area", "nan"], "--trap-area 'nan' is not a positive number"),
])
def test_check_refuses_a_bad_size_or_trap_area(capsys, arguments, message):
    assert check.main(["--cells", "10", *arguments]) == 1
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1
