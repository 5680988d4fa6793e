import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kelbit.layout import array, bitcell, build, lef, tap
from kelbit.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parent.parent
POINT = json.loads((ROOT / "design/bitcell.json").read_text())
G = bitcell.from_design(POINT)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    build.write(POINT, G, folder / "gds", folder / "lef")
    layout = db.Layout()
    layout.read(str(folder / "gds/array8x8.gds"))
    return folder, layout


def merged(shapes, layer, net):
    region = db.Region()
    for name, x1, y1, x2, y2, owner in shapes:
        if name == layer and owner == net:
            region.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return region.merged()


def test_every_cell_placed_once_with_alternate_flips(built):
    _, layout = built
    top = layout.top_cell()
    assert top.name == "array8x8"
    placed = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name
        placed.setdefault(name, []).append(instance.trans)
    assert len(placed["bitcell"]) == 64
    assert len(placed["bitcell_tap"]) == 16

    # mirrored about x in odd words and about y in odd columns, so neighbours share their edge contacts
    for placement in array.placements(G):
        if placement.cell == "bitcell":
            word = int(placement.nets["WL"][2:])
            bit = int(placement.nets["BL"][2:])
            assert (placement.flip_x, placement.flip_y) == (word % 2 == 1, bit % 2 == 1)


def test_cells_tile_without_overlap():
    boxes = []
    for placement in array.placements(G):
        (x1, y1), (x2, y2) = placement.point(0, 0), placement.point(placement.width, placement.height)
        boxes.append(db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000), round(max(x1, x2) * 1000), round(max(y1, y2) * 1000)))
    region = db.Region()
    for box in boxes:
        region.insert(box)
    width, height = array.outline(G)
    assert region.merged().area() == sum(box.area() for box in boxes)
    assert region.merged().bbox() == db.Box(round(array.STUB * 1000), 0, round(width * 1000), round(height * 1000))


def test_tap_carries_both_bit_lines_across():
    size = tap.decap(POINT)
    shapes = tap.shapes(G, size)
    for net in ("BL", "BLB"):
        region = merged(shapes, "Metal2", net)
        assert region.count() == 1
        assert region.bbox().left == 0 and region.bbox().right == round(tap.WIDTH * 1000)


@pytest.mark.parametrize("bit", [0, 7])
def test_bit_lines_run_from_the_port_to_the_far_edge(bit):
    shapes = array.flat(G, tap.decap(POINT))
    width, _ = array.outline(G)
    for net in (f"BL{bit}", f"BLB{bit}"):
        region = merged(shapes, "Metal2", net)
        assert region.count() == 1, f"{net} is in {region.count()} pieces"
        assert (region.bbox().left, region.bbox().right) == (0, round(width * 1000))


@pytest.mark.parametrize("word", [0, 5])
def test_word_line_strap_crosses_every_column(word):
    region = merged(array.flat(G, tap.decap(POINT)), "Metal3", f"WL{word}")
    _, height = array.outline(G)
    assert region.count() == 1
    assert region.bbox().bottom <= 0 and region.bbox().top >= round(height * 1000)


def test_every_port_is_labelled_once_on_its_metal(built):
    _, layout = built
    top = layout.top_cell()
    found = {}
    for layer in ("Metal2", "Metal3"):
        text_layer = layout.find_layer(*LAYERS[layer + ".text"])
        metal = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[layer])))
        for shape in top.shapes(text_layer).each():
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1
            found[shape.text.string] = found.get(shape.text.string, 0) + 1
    assert found == {port: 1 for port in array.ports()}


def test_bit_line_ports_sit_outside_the_taps():
    for layer, name, x, y in array.labels(G):
        if name.startswith("BL"):
            assert 0 < x < array.STUB


def test_array_lef_is_a_block_of_the_outline(built):
    folder, _ = built
    text = lef.read(folder / "lef/array8x8.lef")
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    assert lef.outline(text) == pytest.approx(array.outline(G))
    assert re.findall(r"^\s*PIN (\S+)", text, re.M) == array.ports()


def test_fault_patch_opens_one_access_gate(tmp_path):
    copy = tmp_path / "copy"
    (copy / "kelbit").mkdir(parents=True)
    subprocess.run(["cp", "-r", str(ROOT / "kelbit/layout"), str(copy / "kelbit/layout")], check=True)
    (copy / "kelbit/__init__.py").write_text("")
    (copy / "kelbit/cell.py").write_text((ROOT / "kelbit/cell.py").read_text())
    patched = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(ROOT / "tests/faults/wl_open_gate.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    script = (
        "import json, klayout.db as db\n"
        "from kelbit.layout import array, bitcell, tap\n"
        "point = json.load(open(%r))\n"
        "g = bitcell.from_design(point)\n"
        "layout = db.Layout(); layout.dbu = 0.001\n"
        "cells = {'bitcell': bitcell.draw(layout, g), 'bitcell_tap': tap.draw(layout, g, tap.decap(point))}\n"
        "top = array.draw(layout, g, cells)\n"
        "names = [layout.cell(i.cell_index).name for i in top.each_inst()]\n"
        "via = layout.find_layer(29, 0)\n"
        "print(names.count('bitcell_open'), names.count('bitcell'), layout.cell_by_name('bitcell_open') is not None,\n"
        "      layout.cell(layout.cell_by_name('bitcell_open')).shapes(via).size(), layout.cell(layout.cell_by_name('bitcell')).shapes(via).size())\n"
    ) % str(ROOT / "design/bitcell.json")
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "63", "True", "1", "2"]


# schematic

def load_writer():
    sys.path.insert(0, str(ROOT / "xschem"))
    try:
        import array8x8
    finally:
        sys.path.pop(0)
    return array8x8


def test_committed_schematic_and_symbol_are_the_writer_output():
    writer = load_writer()
    assert (ROOT / "xschem/array8x8.sch").read_text() == writer.schematic()
    assert (ROOT / "xschem/array8x8.sym").read_text() == writer.symbol()
    assert writer.ports() == array.ports()


def test_port_order_agrees_in_schematic_and_symbol():
    schematic = (ROOT / "xschem/array8x8.sch").read_text()
    assert re.findall(r"^C \{i?o?pin\.sym\} .*\blab=(\S+)\}", schematic, re.M) == array.ports()
    symbol = (ROOT / "xschem/array8x8.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", symbol, re.M) == array.ports()


def test_writer_refuses_a_folder_it_cannot_write(tmp_path):
    blocked = tmp_path / "file"
    blocked.write_text("")
    result = subprocess.run([sys.executable, str(ROOT / "xschem/array8x8.py"), str(blocked)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr


def test_netlist_places_every_cell_on_its_lines(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = subprocess.run(["make", "-f", "xschem/netlist.mk", "netlists", f"BUILD={tmp_path / 'build'}", f"PYTHON={sys.executable}"],
                            cwd=ROOT, capture_output=True, text=True, env={"PATH": subprocess.os.environ["PATH"], "HOME": str(home)})
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "build/netlist/array8x8.spice").read_text()
    assert text.splitlines()[0] == " ".join([".subckt", "array8x8", *array.ports()])
    found = re.findall(r"^(x\S+) (.*) (bitcell|bitcell_tap)$", text, re.M)
    expected = {f"xbit{bit}_word{word}": (f"BL{bit} BLB{bit} WL{word} VDD VSS", "bitcell") for bit in range(8) for word in range(8)}
    expected |= {f"xtap{bit}_{side}": ("VDD VSS", "bitcell_tap") for bit in range(8) for side in ("left", "right")}
    assert {name: (nets, cell) for name, nets, cell in found} == expected
    assert len(found) == 80



# a BL and BLB exchange at the ports is invisible to the pattern and, the cell being symmetric, to lvs
def ports_on_own_pins(layout):
    """Whether every BLj and BLBj port label sits on the Metal2 line that holds eight bitcell pins of its own kind."""
    top = layout.top_cell()
    text_layer = layout.find_layer(*LAYERS["Metal2.text"])
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["Metal2"]))).merged()

    def line_at(point):
        found = list(metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).each())
        assert len(found) == 1
        return str(found[0])

    ports = {shape.text.string: line_at(shape.text.trans.disp) for shape in top.shapes(text_layer).each()}
    pins = {"BL": {}, "BLB": {}}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if cell.name == "bitcell":
            for shape in cell.shapes(text_layer).each():
                if shape.text.string in pins:
                    line = line_at(instance.trans * db.Point(shape.text.trans.disp))
                    pins[shape.text.string][line] = pins[shape.text.string].get(line, 0) + 1
    return all({ports[f"{pin}{bit}"] for bit in range(8)} == set(pins[pin]) and set(pins[pin].values()) == {8} for pin in pins)


def test_each_bit_line_port_sits_on_the_line_of_the_cells_own_pin(built):
    assert ports_on_own_pins(built[1])


def test_bit_line_ports_exchanged_in_the_generator_are_caught(tmp_path, monkeypatch):
    drawn = array.labels

    def exchanged(g):
        names = {"BL0": "BLB0", "BLB0": "BL0"}
        return [(layer, names.get(name, name), x, y) for layer, name, x, y in drawn(g)]

    monkeypatch.setattr(array, "labels", exchanged)
    build.write(POINT, G, tmp_path / "gds", tmp_path / "lef")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds/array8x8.gds"))
    assert not ports_on_own_pins(layout)
