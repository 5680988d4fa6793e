import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kelbit import corners
from kelbit.layout import bitcell, build, lef, primitives, tap
from kelbit.layout.rules import rule

ROOT = Path(__file__).resolve().parent.parent
POINT = json.loads((ROOT / "design/bitcell.json").read_text())


def resized(text):
    """The design point with the devices of a --sizes text, such as pd=0.30/0.13,pu=0.30/0.26."""
    sizes = corners.parse_sizes("" if text == "(none)" else text)
    return POINT | {device: {"w": width, "l": length} for device, (width, length) in sizes.items()}


def attempts():
    """Every design point of the attempts table in design/bitcell.md, with and without the fault."""
    text = (ROOT / "design/bitcell.md").read_text().split("## The pd_equals_pg fault")[1]
    found = []
    for line in text.split("\n"):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and " and " in cells[1]:
            found += [part.strip().strip("`") for part in cells[1].split(" and ")]
    assert len(found) >= 10, "the attempts table of design/bitcell.md was not found"
    return found


PULL_DOWN_WIDTHS = [0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60]


def cell_area_limit():
    limits = tomllib.loads((ROOT / "signoff/bitcell.limits.toml").read_text())
    return next(row["max"] for row in limits["spec"] if row["name"] == "cell_area")


def test_outline_against_rule_budget():
    # along the bit line: four halves of a contacted gate pitch, Cnt.a / 2 + Cnt.f + Gat.a / 2 = 0.255 um each
    # across it: 2 x (band 0.28 + pd 0.30 + NW.d 0.31 + NW.c 0.31 + pu 0.30 + half gap 0.36)
    g = bitcell.from_design(POINT)
    assert g.width == pytest.approx(1.02, abs=1e-9)
    assert g.height == pytest.approx(3.72, abs=1e-9)
    assert build.bounding_box(POINT) == pytest.approx((1.02, 3.72))


def test_outline_is_drawn_boundary(tmp_path):
    point, g = build.load(ROOT / "design/bitcell.json")
    build.write(point, g, tmp_path / "gds", tmp_path / "lef")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds/bitcell.gds"))
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(189, 0))).bbox().to_dtype(layout.dbu)
    assert (boundary.width(), boundary.height()) == pytest.approx(build.bounding_box(point))
    assert lef.outline((tmp_path / "lef/bitcell.lef").read_text()) == pytest.approx((boundary.width(), boundary.height()))


def test_committed_outline_meets_cell_area():
    area, ok = lef.area_within(lef.read(ROOT / "lef/bitcell.lef"), cell_area_limit())
    assert ok, f"{area} um2"
    assert area == pytest.approx(1.02 * 3.72)


@pytest.mark.parametrize("width, height, expected", [(1.0, 5.0, True), (1.0, 5.001, False), (2.5, 2.0, True), (2.0, 2.5005, False)])
def test_area_limit_edges(width, height, expected):
    text = f"MACRO x\n  SIZE {width} BY {height} ;\nEND x\n"
    assert lef.area_within(text, 5.0)[1] is expected


@pytest.mark.parametrize("text", ["", "MACRO x\nEND x\n", "SIZE 1.0 BY ;\n", "SIZE a BY 2 ;\n", "SIZE 1 BY 2 ;\nSIZE 1 BY 2 ;\n", "SIZE 0 BY 2 ;\n"])
def test_garbled_lef_fails(text):
    with pytest.raises(ValueError):
        lef.area_within(text, 5.0)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(ValueError, match="can't read the LEF view"):
        lef.read(tmp_path / "absent.lef")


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


@pytest.mark.parametrize("width, passes", [(0.445, True), (0.435, False)])
def test_substrate_tie_psd_area_edge(width, passes):
    # pSD.c1 all round: (0.445 + 0.06) x (0.44 + 0.06) = 0.2525 um2 and 0.2475 um2 against 0.25
    if passes:
        primitives.substrate_tie(primitives.Shapes(), 0, 0, width, 0.44, [], "VSS")
    else:
        with pytest.raises(ValueError, match="pSD.k"):
            primitives.substrate_tie(primitives.Shapes(), 0, 0, width, 0.44, [], "VSS")


@pytest.mark.parametrize("extra, passes", [(0.015, True), (0.025, False)])
def test_vss_rail_room_edge(extra, passes):
    # at the narrowest cell the VSS rail has 0.02 um of room, which a larger VDD pad uses up
    class Padded(bitcell.Geometry):
        vdd_pad_below = bitcell.Geometry.vdd_pad_below + extra

    narrow = [0.30, 0.30, 0.30, 0.13, 0.13, 0.13]
    if passes:
        Padded(*narrow)
    else:
        with pytest.raises(ValueError, match="no room for the VSS rail"):
            Padded(*narrow)


def test_lower_half_and_its_turn_swap_the_nets():
    g = bitcell.from_design(POINT)
    nets = bitcell.nets(g)
    assert {"BL", "BLB", "WL", "VDD", "VSS", "q", "qb"} <= set(nets)
    turned = sorted((round(g.width - x2, 3), round(g.height - y2, 3), round(g.width - x1, 3), round(g.height - y1, 3)) for x1, y1, x2, y2 in nets["BLB"]["Metal2"])
    assert sorted(tuple(round(value, 3) for value in box) for box in nets["BL"]["Metal2"]) == turned


def test_keep_clear_is_the_bitcell_reach_into_the_tap():
    # Activ of the shared edge contacts: Cnt.a / 2 + Cnt.c = 0.15 um past the edge, and Act.b = 0.21 um more
    g = bitcell.from_design(POINT)
    spaces = {"Activ": "Act.b", "GatPoly": "Gat.b", "Cont": "Cnt.b", "Metal1": "M1.b"}
    reach = {layer: max(x2 for name, _, _, x2, _, _ in bitcell.whole(g) if name == layer) - g.width for layer in spaces}
    assert reach["Activ"] + rule("Act.b") == pytest.approx(0.36)
    assert tap.KEEP_CLEAR == pytest.approx(0.36)
    for layer, space in spaces.items():
        nearest = max(x2 for name, _, _, x2, _, _ in tap.shapes(g, tap.decap(POINT)) if name == layer)
        assert tap.WIDTH - nearest >= reach[layer] + rule(space) - 1e-9, layer


@pytest.mark.parametrize("length, fits", [(0.52, True), (0.53, False)])
def test_tap_decap_length_edge(length, fits):
    # the contacted device spans L + 2 x 0.34 um about x = 0.64 um, and may reach 1.60 - 0.36 um
    g = bitcell.from_design(POINT)
    size = {"w": 0.30, "l": length}
    if fits:
        tap.shapes(g, size)
    else:
        with pytest.raises(ValueError, match="length"):
            tap.shapes(g, size)


# the committed point (pull-down 0.30 um) and the first point of the ratio equations (0.45 um)
@pytest.mark.parametrize("pull_down, room, width, message", [
    (0.30, 0.31, 0.315, "below the tap's top edge"), (0.30, 0.31, 0.295, "narrower than a contacted"),
    (0.45, 0.46, 0.465, "below the tap's top edge"), (0.45, 0.46, 0.295, "narrower than a contacted"),
])
def test_tap_refuses_a_decoupling_width_it_cannot_hold(pull_down, room, width, message):
    point = POINT | {"pd": {"w": pull_down, "l": 0.13}}
    g = bitcell.from_design(point)
    assert tap.decap(point) == {"w": pytest.approx(room), "l": 0.30}
    tap.shapes(g, {"w": room, "l": 0.30})
    with pytest.raises(ValueError, match=message):
        tap.shapes(g, {"w": width, "l": 0.30})


def test_tap_decap_fills_the_room_above_the_n_well():
    # W = height - well + NW.d up to height - Gat.b / 2 - Gat.c, that is pd + 0.01 um
    for width in PULL_DOWN_WIDTHS:
        point = POINT | {"pd": {"w": width, "l": 0.13}}
        assert tap.decap(point) == {"w": pytest.approx(width + 0.01), "l": 0.30}


def drawn_decap(shapes):
    """(W, L) of the gate that crosses the decoupling device's Activ, read from the shapes."""
    gates = [shape for shape in shapes if shape[0] == "GatPoly"]
    for _, x1, y1, x2, y2, _ in (shape for shape in shapes if shape[0] == "Activ"):
        for _, gx1, gy1, gx2, gy2, _ in gates:
            if x1 < gx1 and gx2 < x2 and gy1 <= y1 and y2 <= gy2:
                return round(y2 - y1, 3), round(gx2 - gx1, 3)
    raise AssertionError("no gate crosses an Activ of the tap")


@pytest.mark.parametrize("sizes", [f"pd={width:.2f}/0.13" for width in PULL_DOWN_WIDTHS] + attempts())
def test_bitcell_and_tap_build_at_every_design_point(tmp_path, sizes):
    point = resized(sizes)
    g = bitcell.from_design(point)
    build.write(point, g, tmp_path / "gds", tmp_path / "lef")
    for name in ("bitcell", "bitcell_tap"):
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        assert layout.top_cell().name == name
    size = tap.decap(point)
    assert drawn_decap(tap.shapes(g, size)) == (size["w"], size["l"])
    assert lef.outline(lef.read(tmp_path / "lef" / "bitcell_tap.lef")) == pytest.approx((tap.WIDTH, g.height))


def views(folder):
    return {path.name: path.read_bytes() for path in sorted(Path(folder).iterdir())}


def lef_views(folder):
    return {name: text for name, text in views(folder).items() if name.endswith(".lef")}


def test_write_gives_exactly_the_named_views(tmp_path):
    point, g = build.load(ROOT / "design/bitcell.json")
    build.write(point, g, tmp_path / "gds", tmp_path / "lef")
    assert sorted(views(tmp_path / "gds")) == sorted(build.GDS)
    assert sorted(views(tmp_path / "lef")) == sorted(build.LEF)


def test_layout_replaces_its_views_whole(tmp_path, capsys):
    gds, lef_folder = tmp_path / "gds", tmp_path / "lef"
    arguments = [str(ROOT / "design/bitcell.json"), "-o", str(gds), "--lef", str(lef_folder)]
    build.main(arguments)
    first = lef_views(lef_folder)
    (gds / "stale.gds").write_text("")
    build.main(arguments)
    assert sorted(views(gds)) == sorted([".made_by", *build.GDS])
    assert sorted(views(lef_folder)) == sorted([".made_by", *build.LEF])
    assert lef_views(lef_folder) == first
    assert sorted(path.name for path in tmp_path.iterdir()) == ["gds", "lef"]
    assert capsys.readouterr().out.count("bitcell 1.020 x 3.720 um") == 2


def failing_strip(*arguments, **keywords):
    raise ValueError("no strip")


def test_a_failed_layout_keeps_the_last_views(tmp_path, monkeypatch):
    gds, lef_folder = tmp_path / "gds", tmp_path / "lef"
    arguments = [str(ROOT / "design/bitcell.json"), "-o", str(gds), "--lef", str(lef_folder)]
    build.main(arguments)
    kept = views(gds), views(lef_folder)

    # the strip is drawn after the bitcell's and tap's files are written
    monkeypatch.setattr(build.array, "draw_strip", failing_strip)
    with pytest.raises(SystemExit, match="^kelbit layout: no strip$"):
        build.main(arguments)
    assert (views(gds), views(lef_folder)) == kept
    assert (tmp_path / "gds.partial" / "bitcell.gds").is_file()


def test_views_an_earlier_layout_wrote_without_a_marker_are_replaced(tmp_path):
    gds, lef_folder = tmp_path / "gds", tmp_path / "lef"
    for folder, names in ((gds, build.GDS), (lef_folder, build.LEF)):
        folder.mkdir()
        for name in names:
            (folder / name).write_text("old")
    build.main([str(ROOT / "design/bitcell.json"), "-o", str(gds), "--lef", str(lef_folder)])
    assert (gds / "bitcell.gds").read_bytes() != b"old"
    assert (lef_folder / "bitcell.lef").read_text().startswith(lef.WRITTEN)


def test_a_folder_with_a_file_the_layout_does_not_write_is_refused(tmp_path):
    gds, lef_folder = tmp_path / "gds", tmp_path / "lef"
    gds.mkdir()
    for name in [*build.GDS, "notes.txt"]:
        (gds / name).write_text("old")
    with pytest.raises(SystemExit, match=f"^kelbit layout: {re.escape(str(gds))} already holds files that kelbit layout did not write"):
        build.main([str(ROOT / "design/bitcell.json"), "-o", str(gds), "--lef", str(lef_folder)])
    assert sorted(views(gds)) == sorted([*build.GDS, "notes.txt"])
    assert not lef_folder.exists()


def test_one_folder_for_both_views(tmp_path):
    folder = tmp_path / "views"
    build.main([str(ROOT / "design/bitcell.json"), "-o", str(folder), "--lef", str(tmp_path / "." / "views")])
    assert sorted(views(folder)) == sorted([".made_by", *build.GDS, *build.LEF])


@pytest.mark.parametrize("gds, lef_folder", [("views", "views/lef"), ("views/gds", "views")])
def test_folders_one_inside_the_other_are_refused(tmp_path, gds, lef_folder):
    with pytest.raises(SystemExit, match="lie one inside the other"):
        build.main([str(ROOT / "design/bitcell.json"), "-o", str(tmp_path / gds), "--lef", str(tmp_path / lef_folder)])
    assert not (tmp_path / "views").exists()


# the GDS folder under a file, then the LEF folder, and the GDS folder a file itself
@pytest.mark.parametrize("gds, lef_folder, named", [
    ("file/gds", "lef", "file/gds"), ("gds", "file/deeper/lef", "file/deeper/lef"), ("file", "lef", "file"),
])
def test_a_folder_under_a_file_is_refused_in_one_line(tmp_path, gds, lef_folder, named):
    (tmp_path / "file").write_text("")
    command = [sys.executable, "-m", "kelbit.layout.build", str(ROOT / "design/bitcell.json"), "-o", str(tmp_path / gds), "--lef", str(tmp_path / lef_folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 1
    assert done.stderr == f"kelbit layout: cannot write {tmp_path / named}: {tmp_path / 'file'} is a file, not a folder\n"
    assert done.stdout == ""
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]
