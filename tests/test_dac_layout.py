import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from kit_drc import kit_markers

import kelbit.dac
from kelbit import cli
from kelbit.checks import latchup, open_cell
from kelbit.layout import build, dac, lef, primitives
from kelbit.layout.rules import LAYERS, rule

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design/dac.json"
CELL = ROOT / "design/bitcell.json"


def loaded(**sizes):
    point = kelbit.dac.load_design_point(DESIGN)
    for device, (width, length) in sizes.items():
        point[device] = {"w": width, "l": length}
    return point


def region(shapes, layer):
    found = db.Region()
    for name, x1, y1, x2, y2, _ in shapes:
        if name == layer:
            found.insert(db.Box(primitives.nm(x1), primitives.nm(y1), primitives.nm(x2), primitives.nm(y2)))
    return found.merged()


def layer_region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def bodies(layout, cell):
    """Boxes in um of the poly that SalBlock covers, one for each resistor."""
    body = layer_region(layout, cell, "GatPoly") & layer_region(layout, cell, "SalBlock")
    return sorted(polygon.bbox().to_dtype(layout.dbu) for polygon in body.each())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac6")
    point = loaded()
    build.write_dac(point, folder / "gds", folder / "lef")
    layout = db.Layout()
    layout.read(str(folder / "gds/dac6.gds"))
    return folder, layout, layout.cell("dac6")


# the rppd primitive

@pytest.mark.parametrize("width, length", [(0.5, 4.0), (0.505, 0.5), (1.0, 2.0), (2.0, 10.0)])
def test_rppd_body_is_the_salblock_length_by_the_width(width, length):
    shapes = primitives.Shapes()
    heads = primitives.rppd(shapes, 3.0, 1.0, width, length, ("a", "b"))
    body = region(shapes, "GatPoly") & region(shapes, "SalBlock")
    assert body.count() == 1
    box = body.bbox().to_dtype(0.001)
    assert (box.width(), box.height()) == (pytest.approx(width), pytest.approx(length))
    assert (region(shapes, "PolyRes") ^ body).is_empty()

    # contacts exactly Rppd.c from the SalBlock, inside the GatPoly by Cnt.d, the implants around it all
    salblock = region(shapes, "SalBlock").bbox().to_dtype(0.001)
    for x, y, net in heads:
        edge = salblock.bottom if net == "a" else salblock.top
        assert abs(y - edge) - rule("Cnt.a") / 2 == pytest.approx(rule("Rppd.c"))
    poly = region(shapes, "GatPoly")
    assert (region(shapes, "Cont") - poly.sized(-primitives.nm(rule("Cnt.d")))).is_empty()
    assert (poly.sized(primitives.nm(rule("Rppd.b"))) - region(shapes, "pSD")).is_empty()
    assert (poly.sized(primitives.nm(rule("Rppd.d"))) - region(shapes, "EXTBlock")).is_empty()


@pytest.mark.parametrize("width, length, passes, rule_name", [
    (0.5, 0.5, True, ""), (0.495, 4.0, False, "Rppd.a"), (0.5, 0.495, False, "Rppd.e"),
])
def test_rppd_refuses_a_size_below_the_rules(width, length, passes, rule_name):
    shapes = primitives.Shapes()
    if passes:
        assert len(primitives.rppd(shapes, 0, 0, width, length, ("a", "b"))) == 2
    else:
        with pytest.raises(ValueError, match=re.escape(rule_name)):
            primitives.rppd(shapes, 0, 0, width, length, ("a", "b"))


# the drawn string

def test_every_unit_and_both_dummies_are_drawn_at_the_design_size(drawn):
    _, layout, cell = drawn
    found = bodies(layout, cell)
    unit = loaded()["unit"]
    assert len(found) == kelbit.dac.UNITS + 2
    assert {(round(box.width(), 3), round(box.height(), 3)) for box in found} == {(unit["w"], unit["l"])}


def opening(unit):
    original = kelbit.dac.load_design_point

    def load(path):
        point = original(path)
        point["open"] = {unit}
        return point
    return load


def test_a_unit_opened_in_the_loader_is_missing_from_the_drawing(tmp_path, monkeypatch):
    monkeypatch.setattr(kelbit.dac, "load_design_point", opening(17))
    build.main([str(DESIGN), "-o", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    layout = db.Layout()
    layout.read(str(tmp_path / "gds/dac6.gds"))
    cell = layout.cell("dac6")
    found = bodies(layout, cell)
    f = dac.Floorplan(kelbit.dac.load_design_point(DESIGN))
    assert len(found) == kelbit.dac.UNITS + 1
    assert not [box for box in found if box.contains(db.DPoint(f.x(17), f.body + 0.1))]
    assert [box for box in found if box.contains(db.DPoint(f.x(16), f.body + 0.1))]

    # the straps of taps 16 and 17 still reach over the opened unit's heads
    metal = layer_region(layout, cell, "Metal1")
    for y in (f.strap_low, f.strap_high):
        spot = db.Box(primitives.nm(f.x(17)) - 1, primitives.nm(y) - 1, primitives.nm(f.x(17)) + 1, primitives.nm(y) + 1)
        assert metal.interacting(db.Region(spot)).count() == 1


def test_each_tap_reaches_its_level_zero_column():
    shapes = dac.shapes(loaded())
    f = dac.Floorplan(loaded())
    for tap in range(kelbit.dac.TAPS):
        x = f.column(tap // 2, 0 if tap % 2 == 0 else 2)
        y = f.strap_low if tap % 2 == 0 else f.strap_high
        net = kelbit.dac.tap(tap)
        assert [shape for shape in shapes if shape[0] == "Via1" and shape[5] == net and shape[1] < x < shape[3] and shape[2] < y < shape[4]]


def test_the_tree_fills_each_position_of_its_rows_once():
    positions = [dac.in_order(level, index) for level in range(1, dac.LEVELS) for index in range(2 ** (dac.LEVELS - 1 - level))]
    assert sorted(positions) == list(range(2 ** (dac.LEVELS - 1) - 1))


def test_every_port_is_labelled_once_on_its_own_metal():
    point = loaded()
    shapes = dac.shapes(point)
    found = {}
    for layer, text, x, y in dac.labels(point):
        found[text] = found.get(text, 0) + 1
        assert [shape for shape in shapes if shape[0] == layer and shape[5] == text and shape[1] <= x <= shape[3] and shape[2] <= y <= shape[4]], text
    assert found == {port: 1 for port in kelbit.dac.ports()}


# sizes that the generator cannot draw

@pytest.mark.parametrize("device", dac.SWITCHES)
@pytest.mark.parametrize("width, length, message", [
    (0.30, 0.13, None), (0.295, 0.13, "narrower than a contacted Activ stripe"), (0.30, 0.125, "below Gat.a"),
])
def test_a_transistor_it_cannot_draw_is_refused_by_name(device, width, length, message):
    point = loaded(**{device: (width, length)})
    if message is None:
        assert dac.shapes(point)
    else:
        with pytest.raises(ValueError, match=f"^{device}.* {message}"):
            dac.Floorplan(point)


@pytest.mark.parametrize("width, length, message", [(0.5, 0.5, None), (0.495, 4.0, "unit.w = 0.495 um is below Rppd.a"),
                                                    (0.5, 0.495, "unit.l = 0.495 um is below Rppd.e")])
def test_a_unit_it_cannot_draw_is_refused_by_name(width, length, message):
    point = loaded(unit=(width, length))
    if message is None:
        assert dac.shapes(point)
    else:
        with pytest.raises(ValueError, match=f"^{re.escape(message)}$"):
            dac.Floorplan(point)


def test_the_command_refuses_a_size_in_one_line(tmp_path):
    point = json.loads(DESIGN.read_text()) | {"switch_p": {"w": 0.25, "l": 0.13}}
    path = tmp_path / "dac.json"
    path.write_text(json.dumps(point))
    done = layout_command(tmp_path, path)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == f"kelbit layout: can't use the design point {path}: switch_p.w = 0.25 um is narrower than a contacted Activ stripe (Cnt.a + 2 Cnt.c)\n"
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


# the command

def layout_command(tmp_path, *paths):
    arguments = [sys.executable, "-m", "kelbit.cli", "layout", *map(str, paths), "-o", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def point_with_block(tmp_path, source, block, name):
    point = json.loads(source.read_text())
    point["block"] = block
    path = tmp_path / name
    path.write_text(json.dumps(point))
    return path


def refused(tmp_path, *paths):
    done = layout_command(tmp_path, *paths)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and "Traceback" not in done.stderr
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()
    assert not [path for path in tmp_path.iterdir() if path.name.endswith(".partial")]
    return done.stderr


@pytest.mark.parametrize("block", ["sram", 6, None])
def test_the_command_refuses_an_unknown_block(tmp_path, block):
    path = point_with_block(tmp_path, DESIGN, block, "dac.json")
    message = refused(tmp_path, CELL, path)
    assert message == f"kelbit layout: {path} describes the block {block!r}, and kelbit layout draws bitcell and dac6\n"


def test_the_command_refuses_a_swapped_pair(tmp_path):
    cell = point_with_block(tmp_path, CELL, "dac6", "cell.json")
    dac_file = point_with_block(tmp_path, DESIGN, "bitcell", "dac.json")
    assert refused(tmp_path, cell, dac_file) == f"kelbit layout: can't use the design point: {cell}: None bits, where dac6 has 6\n"
    assert refused(tmp_path, dac_file, cell) == f"kelbit layout: can't use the design point: {dac_file}: missing device 'pd'\n"


def test_the_command_refuses_two_points_of_one_block(tmp_path):
    copy = point_with_block(tmp_path, DESIGN, "dac6", "copy.json")
    assert refused(tmp_path, DESIGN, CELL, copy) == f"kelbit layout: {DESIGN} and {copy} both describe dac6; give one design point for each block\n"

    # an older bitcell point without the key describes the bitcell too
    older = json.loads(CELL.read_text())
    del older["block"]
    path = tmp_path / "older.json"
    path.write_text(json.dumps(older))
    assert refused(tmp_path, CELL, path) == f"kelbit layout: {CELL} and {path} both describe bitcell; give one design point for each block\n"


def views(folder):
    return sorted(path.name for path in Path(folder).iterdir())


def test_the_command_as_typed_draws_both_blocks_in_either_order(tmp_path, capsys):
    first, second = tmp_path / "first", tmp_path / "second"
    assert not cli.main(["layout", str(CELL), str(DESIGN), "-o", str(first / "gds"), "--lef", str(first / "lef")])
    assert not cli.main(["layout", str(DESIGN), str(CELL), "-o", str(second / "gds"), "--lef", str(second / "lef")])
    printed = capsys.readouterr().out.splitlines()
    width, height = dac.outline(kelbit.dac.load_design_point(DESIGN))
    assert printed[0].startswith("bitcell ") and printed[1].startswith(f"dac6 {width:.3f} x {height:.3f} um")
    assert views(first / "gds") == sorted([".made_by", *build.GDS, *build.DAC_GDS])
    assert views(first / "lef") == sorted([".made_by", *build.LEF, *build.DAC_LEF])
    for name in views(first / "lef"):
        assert (first / "lef" / name).read_bytes() == (second / "lef" / name).read_bytes(), name

    # a GDS file carries the time it was written, so the drawings are compared
    for name in build.GDS + build.DAC_GDS:
        layouts = []
        for folder in (first, second):
            layouts.append(db.Layout())
            layouts[-1].read(str(folder / "gds" / name))
        assert db.LayoutDiff().compare(*layouts), name


def test_the_command_draws_only_the_blocks_named(tmp_path):
    done = layout_command(tmp_path, DESIGN)
    assert done.returncode == 0, done.stderr
    assert views(tmp_path / "gds") == [".made_by", "dac6.gds"]
    assert views(tmp_path / "lef") == [".made_by", "dac6.lef"]

    # a later run for the bitcell alone replaces the folders whole
    done = layout_command(tmp_path, CELL)
    assert done.returncode == 0, done.stderr
    assert "dac6.gds" not in views(tmp_path / "gds")


# LEF

def test_lef_is_a_block_of_the_outline_with_each_pin_direction(drawn):
    folder, _, _ = drawn
    text = lef.read(folder / "lef/dac6.lef")
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert lef.outline(text) == pytest.approx(dac.outline(loaded()))
    pins = re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", text, re.M)
    expected = [(f"D[{bit}]", "INPUT", "SIGNAL") for bit in (5, 4, 3, 2, 1, 0)]
    expected += [("VOUT", "OUTPUT", "ANALOG"), ("VREFH", "INOUT", "ANALOG"), ("VREFL", "INOUT", "ANALOG"), ("VSS", "INOUT", "GROUND")]
    assert pins == expected


def test_committed_lef_is_the_built_one(drawn):
    folder, _, _ = drawn
    assert (ROOT / "lef/dac6.lef").read_text() == (folder / "lef/dac6.lef").read_text()


# rules

def test_own_latch_up_script_passes(drawn):
    folder, _, _ = drawn
    passed, lines = latchup.check(*open_cell(folder / "gds/dac6.gds", "dac6"))
    assert passed, lines


@pytest.mark.parametrize("case", ["committed", "resized with a unit opened"])
def test_kit_deck_is_clean(tmp_path, case):
    if case == "committed":
        point = loaded()
    else:
        point = loaded(unit=(1.0, 2.0), switch_n=(5.0, 0.15), switch_p=(0.3, 0.13), inverter_n=(0.5, 0.2), inverter_p=(3.0, 0.15))
        point["open"] = {1, 40}
    build.write_dac(point, tmp_path / "gds", tmp_path / "lef")
    markers = kit_markers(tmp_path / "gds/dac6.gds", None, tmp_path / "kit")
    assert markers == {}


def test_a_file_that_is_no_design_point_is_named_as_such_beside_a_good_one(tmp_path):
    garbled = tmp_path / "transfer.sp"
    garbled.write_text("dac6 transfer\n")
    with pytest.raises(SystemExit) as stop:
        cli.main(["layout", str(CELL), str(garbled), "-o", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    assert str(stop.value.code).startswith(f"kelbit layout: can't use the design point: {garbled}: not valid json")
    assert not (tmp_path / "gds").exists()
