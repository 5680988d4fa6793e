import json
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kelbit.layout import bitcell, build, lef, primitives

ROOT = Path(__file__).resolve().parent.parent
POINT = json.loads((ROOT / "design/bitcell.json").read_text())


def cell_area_limit():
    limits = tomllib.loads((ROOT / "signoff/bitcell.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "cell_area")


def test_outline_against_rule_budget():
    # along the bit line: four halves of a contacted gate pitch, Cnt.a / 2 + Cnt.f + Gat.a / 2 = 0.255 um each
    # across it: 2 x (band 0.28 + pd 0.45 + NW.d 0.31 + NW.c 0.31 + pu 0.30 + half gap 0.36)
    g = bitcell.from_design(POINT)
    assert g.width == pytest.approx(1.02, abs=1e-9)
    assert g.height == pytest.approx(4.02, abs=1e-9)
    assert build.bounding_box(POINT) == pytest.approx((1.02, 4.02))


def test_outline_is_drawn_boundary(tmp_path):
    point, g = build.load(ROOT / "design/bitcell.json")
    build.write(point, g, tmp_path / "gds", tmp_path / "lef")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds/bitcell.gds"))
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(189, 0))).bbox().to_dtype(layout.dbu)
    assert (boundary.width(), boundary.height()) == pytest.approx(build.bounding_box(point))
    assert lef.outline((tmp_path / "lef/bitcell.lef").read_text()) == pytest.approx((boundary.width(), boundary.height()))


def test_committed_outline_meets_cell_area():
    area, ok = lef.area_within((ROOT / "lef/bitcell.lef").read_text(), cell_area_limit())
    assert ok, f"{area} um2"
    assert area == pytest.approx(1.02 * 4.02)


@pytest.mark.parametrize("width, height, expected", [(1.0, 5.0, True), (1.0, 5.001, False), (2.5, 2.0, True), (2.0, 2.5005, False)])
def test_area_limit_edges(width, height, expected):
    text = f"MACRO x\n  SIZE {width} BY {height} ;\nEND x\n"
    assert lef.area_within(text, 5.0)[1] is expected


@pytest.mark.parametrize("text", ["", "MACRO x\nEND x\n", "SIZE 1.0 BY ;\n", "SIZE a BY 2 ;\n", "SIZE 1 BY 2 ;\nSIZE 1 BY 2 ;\n", "SIZE 0 BY 2 ;\n"])
def test_garbled_lef_fails(text):
    with pytest.raises(ValueError):
        lef.area_within(text, 5.0)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(OSError):
        lef.area_within((tmp_path / "absent.lef").read_text(), 5.0)


@pytest.mark.parametrize("change, message", [
    ({"pg": {"w": 0.25, "l": 0.13}}, "narrower than a contacted"),
    ({"pd": {"w": 0.30, "l": 0.13}, "pg": {"w": 0.35, "l": 0.13}}, "at least as wide"),
    ({"pu": {"w": 0.30, "l": 0.12}}, "below Gat.a"),
])
def test_geometry_refuses_sizes_it_cannot_draw(change, message):
    with pytest.raises(ValueError, match=message):
        bitcell.from_design(POINT | change)


def test_missing_design_point_fails(tmp_path):
    with pytest.raises(SystemExit, match="can't use the design point"):
        build.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"pd": {"w": 0.45}')
    with pytest.raises(SystemExit, match="can't use the design point"):
        build.load(tmp_path / "garbled.json")


def test_substrate_tie_below_psd_area_is_refused():
    with pytest.raises(ValueError, match="pSD.k"):
        primitives.substrate_tie(primitives.Shapes(), 0, 0, 0.30, 0.30, [], "VSS")
    primitives.substrate_tie(primitives.Shapes(), 0, 0, 0.60, 0.40, [], "VSS")


def test_lower_half_and_its_turn_swap_the_nets():
    g = bitcell.from_design(POINT)
    nets = bitcell.nets(g)
    assert {"BL", "BLB", "WL", "VDD", "VSS", "q", "qb"} <= set(nets)
    turned = sorted((round(g.width - x2, 3), round(g.height - y2, 3), round(g.width - x1, 3), round(g.height - y1, 3)) for x1, y1, x2, y2 in nets["BLB"]["Metal2"])
    assert sorted(tuple(round(value, 3) for value in box) for box in nets["BL"]["Metal2"]) == turned


@pytest.mark.parametrize("decap, message", [({"w": 0.30, "l": 0.60}, "length"), ({"w": 0.50, "l": 0.30}, "width")])
def test_tap_refuses_a_decoupling_device_it_cannot_hold(decap, message):
    from kelbit.layout import tap

    with pytest.raises(ValueError, match=message):
        tap.shapes(bitcell.from_design(POINT), decap)
