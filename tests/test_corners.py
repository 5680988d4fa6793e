import pytest

from kelbit import corners, spice

NETLIST = """.subckt bitcell BL BLB WL VDD VSS
Xpg1 BL WL q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
Xpd1 q qb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
Xpd2 qb q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
.ends
"""


def test_resized_changes_only_the_named_group():
    text = corners.resized(NETLIST, {"pd": (0.60, 0.18)})
    assert "Xpd1 q qb VSS VSS sg13_lv_nmos w=0.6u l=0.18u" in text
    assert "Xpd2 qb q VSS VSS sg13_lv_nmos w=0.6u l=0.18u" in text
    assert "Xpg1 BL WL q VSS sg13_lv_nmos w=0.3u l=0.13u" in text


def test_resized_fails_on_a_device_it_lacks():
    with pytest.raises(ValueError, match="no device pu1"):
        corners.resized(NETLIST, {"pu": (0.30, 0.13)})


@pytest.mark.parametrize("text", ["pd", "pd=0.3", "pd=0.3/", "pd=a/b", "pd:0.3/0.13"])
def test_garbled_sizes_fail(text):
    with pytest.raises(ValueError):
        corners.parse_sizes(text)


def test_sizes_parse():
    assert corners.parse_sizes("pd=0.60/0.18, pu=0.30/0.26") == {"pd": (0.60, 0.18), "pu": (0.30, 0.26)}
    assert corners.parse_sizes("") == {}


def rows(values):
    point = spice.Corner("tt", "tt", 1.2, 27)
    return [(point, dict.fromkeys(corners.COLUMNS, 0.0) | {"read_snm_mv": value}) for value in values]


@pytest.mark.parametrize("values", [(150.0, 120.5), (120.5, 150.0)])
def test_least_is_picked_in_either_order(values):
    text = corners.markdown(rows(values), "command")
    assert "read_snm_mv 120.5" in text.split("Least over these runs:")[1]


def test_missing_netlist_fails(tmp_path):
    assert corners.main(["--netlist", str(tmp_path / "absent.spice"), "--folder", str(tmp_path / "runs")]) == 1
