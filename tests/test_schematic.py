import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit.layout import tap

root = Path(__file__).resolve().parent.parent
schematics = root / "xschem"
set_sizes = schematics / "set_sizes.py"
design = json.loads((root / "design" / "bitcell.json").read_text())

# drain, gate, source, body, model, design point device
bitcell_devices = {
    "pd1": ("q", "qb", "VSS", "VSS", "sg13_lv_nmos", "pd"),
    "pd2": ("qb", "q", "VSS", "VSS", "sg13_lv_nmos", "pd"),
    "pu1": ("q", "qb", "VDD", "VDD", "sg13_lv_pmos", "pu"),
    "pu2": ("qb", "q", "VDD", "VDD", "sg13_lv_pmos", "pu"),
    "pg1": ("BL", "WL", "q", "VSS", "sg13_lv_nmos", "pg"),
    "pg2": ("BLB", "WL", "qb", "VSS", "sg13_lv_nmos", "pg"),
}
tap_devices = {
    "dcap": ("VSS", "VDD", "VSS", "VSS", "sg13_lv_nmos", "tap_decap"),
}
cells = {
    "bitcell": (["BL", "BLB", "WL", "VDD", "VSS"], bitcell_devices),
    "bitcell_tap": (["VDD", "VSS"], tap_devices),
}


def size_of(point, kind):
    return tap.decap(point) if kind == "tap_decap" else point[kind]


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def instances(text):
    found = {}
    pattern = r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{([^}]*)\}"
    for symbol, attributes in re.findall(pattern, text, re.MULTILINE):
        fields = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', attributes))
        found.setdefault(fields["name"], []).append((symbol, fields))
    return found


def kit_devices(text):
    return {
        name: entries[0][1]
        for name, entries in instances(text).items()
        if "sg13g2_pr/" in entries[0][0]
    }


def run_set_sizes(*arguments):
    return subprocess.run(
        [sys.executable, str(set_sizes), *map(str, arguments)],
        cwd=root, capture_output=True, text=True,
    )


# committed schematics

@pytest.mark.parametrize("cell", cells)
def test_committed_sizes_equal_design_point(cell):
    devices = cells[cell][1]
    found = kit_devices((schematics / f"{cell}.sch").read_text())
    assert sorted(found) == sorted(devices)
    for name, fields in found.items():
        size = size_of(design, devices[name][5])
        assert microns(fields["w"]) == pytest.approx(size["w"], abs=1e-9), name
        assert microns(fields["l"]) == pytest.approx(size["l"], abs=1e-9), name
        assert fields["ng"] == "1"
        assert fields["model"] == devices[name][4]


@pytest.mark.parametrize("cell", cells)
def test_device_names_are_unique(cell):
    for name, entries in instances((schematics / f"{cell}.sch").read_text()).items():
        assert len(entries) == 1, name


@pytest.mark.parametrize("cell", cells)
def test_port_order_agrees_in_schematic_and_symbol(cell):
    ports = cells[cell][0]
    schematic = (schematics / f"{cell}.sch").read_text()
    pins = re.findall(r"^C \{i?o?pin\.sym\} .*\blab=(\S+)\}", schematic, re.MULTILINE)
    assert pins == ports
    symbol = (schematics / f"{cell}.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", symbol, re.MULTILINE) == ports


def test_committed_schematics_are_already_sized(tmp_path):
    result = run_set_sizes("-o", tmp_path)
    assert result.returncode == 0, result.stderr
    for cell in cells:
        assert (tmp_path / f"{cell}.sch").read_text() == (schematics / f"{cell}.sch").read_text()


# every block is read to its own closing brace, whatever the parity of its length, and past an escaped one
@pytest.mark.parametrize("attributes", ["name=M1", "name=M12", "name=M1 w=0.3u", "name=M1 w=0.3u l=1", "value=\\}x name=M1"])
def test_attribute_block_ends_at_its_own_brace(attributes):
    spec = importlib.util.spec_from_file_location("set_sizes", set_sizes)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    text = f"C {{sg13_lv_nmos.sym}} 0 0 0 0 {{{attributes}}}\nC {{sg13_lv_pmos.sym}} 0 40 0 0 {{name=M9}}\n"
    assert [text[start:end] for start, end in module.attribute_spans(text)] == [attributes, "name=M9"]


# set_sizes

def changed_design(tmp_path):
    point = json.loads(json.dumps(design))
    point["pd"]["w"] = 0.6
    point["pu"]["l"] = 0.15
    path = tmp_path / "changed.json"
    path.write_text(json.dumps(point))
    return point, path


def test_set_sizes_follows_a_changed_design_point(tmp_path):
    point, path = changed_design(tmp_path)
    before = {cell: (schematics / f"{cell}.sch").read_text() for cell in cells}

    result = run_set_sizes("--design", path, "-o", tmp_path / "out")
    assert result.returncode == 0, result.stderr

    for cell, (ports, devices) in cells.items():
        text = (tmp_path / "out" / f"{cell}.sch").read_text()
        assert text != before[cell]
        for name, fields in kit_devices(text).items():
            size = size_of(point, devices[name][5])
            assert microns(fields["w"]) == pytest.approx(size["w"]), name
            assert microns(fields["l"]) == pytest.approx(size["l"]), name

        # only the size lines move
        changed = [
            (old, new)
            for old, new in zip(before[cell].splitlines(), text.splitlines())
            if old != new
        ]
        assert len(text.splitlines()) == len(before[cell].splitlines())
        assert all(re.fullmatch(r"[wl]=\S+", new) for _, new in changed)
        assert (schematics / f"{cell}.sch").read_text() == before[cell]


def test_set_sizes_rewrites_in_place(tmp_path):
    point, path = changed_design(tmp_path)
    copy = tmp_path / "bitcell.sch"
    shutil.copy(schematics / "bitcell.sch", copy)
    result = run_set_sizes("--design", path, copy)
    assert result.returncode == 0, result.stderr
    assert microns(kit_devices(copy.read_text())["pd2"]["w"]) == pytest.approx(0.6)


def test_set_sizes_reports_a_missing_device(tmp_path):
    copy = tmp_path / "bitcell.sch"
    copy.write_text((schematics / "bitcell.sch").read_text().replace("name=pg2", "name=pg3"))
    result = run_set_sizes("-o", tmp_path / "out", copy)
    assert result.returncode == 1
    assert "not found: pg2" in result.stderr
    assert not (tmp_path / "out").exists()


def test_set_sizes_reports_malformed_json(tmp_path):
    path = tmp_path / "bitcell.json"
    path.write_text('{"pd": {"w": 0.45,')
    result = run_set_sizes("--design", path, "-o", tmp_path / "out")
    assert result.returncode == 1
    assert "not valid json" in result.stderr
    assert not (tmp_path / "out").exists()


def test_set_sizes_reports_a_missing_size(tmp_path):
    point = json.loads(json.dumps(design))
    del point["pg"]["l"]
    path = tmp_path / "bitcell.json"
    path.write_text(json.dumps(point))
    result = run_set_sizes("--design", path, "-o", tmp_path / "out")
    assert result.returncode == 1
    assert "pg.l" in result.stderr


def damaged_schematic(tmp_path, old, new):
    # the last occurrence, so that dropping a brace leaves the final block open
    head, found, tail = (schematics / "bitcell.sch").read_text().rpartition(old)
    assert found, old
    copy = tmp_path / "bitcell.sch"
    copy.write_text(head + new + tail)
    return copy


@pytest.mark.parametrize("old, new, message", [
    ("name=pd1\nl=0.13u\n", "name=pd1\n", "pd1 has no l attribute"),
    ("name=pu2\nl=0.13u\nw=0.3u\n", "name=pu2\nl=0.13u\n", "pu2 has no w attribute"),
    ("name=pg2", "name=pg1", "pg1 appears more than once"),
    ("lab=qb}\n", "lab=qb\n", "unclosed attribute block"),
])
def test_set_sizes_refuses_a_damaged_schematic(tmp_path, old, new, message):
    copy = damaged_schematic(tmp_path, old, new)
    result = run_set_sizes("-o", tmp_path / "out", copy)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


def test_set_sizes_refuses_a_missing_schematic(tmp_path):
    result = run_set_sizes("-o", tmp_path / "out", tmp_path / "bitcell.sch")
    assert result.returncode == 1
    assert "schematic not found" in result.stderr


def test_set_sizes_refuses_a_design_point_with_its_own_tap_size(tmp_path):
    path = tmp_path / "bitcell.json"
    path.write_text(json.dumps(design | {"tap_decap": {"w": 0.30, "l": 0.30}}))
    result = run_set_sizes("--design", path, "-o", tmp_path / "out")
    assert result.returncode == 1
    assert "tap_decap" in result.stderr


def test_set_sizes_refuses_an_unknown_schematic(tmp_path):
    copy = tmp_path / "other.sch"
    shutil.copy(schematics / "bitcell.sch", copy)
    result = run_set_sizes("-o", tmp_path / "out", copy)
    assert result.returncode == 1
    assert "other" in result.stderr


# netlists from the make step

def make_netlists(build, design_path=None):
    for tool in ("xschem", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the netlists can't be written")

    # an empty HOME, as CI may give
    home = build / "home"
    home.mkdir(parents=True)
    command = [
        "make", "-f", "xschem/netlist.mk", "netlists",
        f"BUILD={build}", f"PYTHON={sys.executable}",
    ]
    if design_path is not None:
        command.append(f"BITCELL_DESIGN={design_path}")
    before = {cell: (schematics / f"{cell}.sch").read_text() for cell in cells}
    result = subprocess.run(
        command, cwd=root, capture_output=True, text=True,
        env={**os.environ, "HOME": str(home)},
    )
    assert result.returncode == 0, result.stdout + result.stderr
    for cell in cells:
        assert (schematics / f"{cell}.sch").read_text() == before[cell]
    return {cell: (build / "netlist" / f"{cell}.spice").read_text() for cell in cells}


def parse_netlist(text):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    devices = {}
    for line in lines[1:-1]:
        tokens = line.split()
        parameters = dict(token.split("=", 1) for token in tokens[6:])
        devices[tokens[0]] = (tuple(tokens[1:6]), parameters)
    return lines, devices


def check_netlist(cell, text, point):
    ports, expected = cells[cell]
    lines, devices = parse_netlist(text)
    assert lines[0] == " ".join([".subckt", cell, *ports])
    assert lines[-1] == ".ends"
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1
    assert not any(re.match(r"\.(end|global|include|lib)\b", line, re.IGNORECASE)
                   for line in lines)
    assert "sch_path" not in text

    assert sorted(devices) == sorted(f"X{name}" for name in expected)
    for name, (drain, gate, source, body, model, kind) in expected.items():
        nodes, parameters = devices[f"X{name}"]
        assert nodes == (drain, gate, source, body, model), name
        assert microns(parameters["w"]) == pytest.approx(size_of(point, kind)["w"]), name
        assert microns(parameters["l"]) == pytest.approx(size_of(point, kind)["l"]), name
        assert parameters["ng"] == "1"


@pytest.fixture(scope="module")
def committed_netlists(tmp_path_factory):
    return make_netlists(tmp_path_factory.mktemp("build"))


@pytest.mark.parametrize("cell", cells)
def test_netlist_matches_design_point(cell, committed_netlists):
    check_netlist(cell, committed_netlists[cell], design)


def test_changed_design_point_reaches_netlist(tmp_path):
    point, path = changed_design(tmp_path)
    netlists = make_netlists(tmp_path / "build", path)
    for cell in cells:
        check_netlist(cell, netlists[cell], point)
    assert "w=0.6u" in netlists["bitcell"]
