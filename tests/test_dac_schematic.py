import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelbit import dac, spice
from kelbit.dac import netlist
from kelbit import netlist as kelbit_netlist
from kelbit.netlist import NetlistError

root = Path(__file__).resolve().parent.parent
schematics = root / "xschem"
design_path = root / "design" / "dac.json"
point = dac.load_design_point(design_path)
writer = schematics / "dac6.py"
set_sizes = schematics / "set_sizes.py"
models = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models")

# instance, design point device, model, nodes in the order of the kit's symbol (d g s b)
subcells = {
    "dac_inv": (["A", "Y", "VREFH", "VSS"], {
        "pull_down": ("inverter_n", "sg13_lv_nmos", ("Y", "A", "VSS", "VSS")),
        "pull_up": ("inverter_p", "sg13_lv_pmos", ("Y", "A", "VREFH", "VREFH")),
    }),
    "dac_tgate": (["A", "B", "EN", "ENB", "VREFH", "VSS"], {
        "pass_n": ("switch_n", "sg13_lv_nmos", ("A", "EN", "B", "VSS")),
        "pass_p": ("switch_p", "sg13_lv_pmos", ("A", "ENB", "B", "VREFH")),
    }),
}


def run(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=root, capture_output=True, text=True)


def load_writer():
    spec = importlib.util.spec_from_file_location("dac6_writer", writer)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def instances(text):
    found = {}
    for symbol, attributes in re.findall(r"^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{([^}]*)\}", text, re.MULTILINE):
        fields = dict(re.findall(r'(\w+)=("[^"]*"|\S+)', attributes))
        found.setdefault(fields["name"], []).append((symbol, fields))
    return found


# netlist parse

def parse(text):
    """Subcircuits by name, each its ports and its instance lines as token lists."""
    cells = {}
    current = None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        if tokens[0].startswith("+"):
            raise AssertionError(f"continuation line not expected: {line}")
        if tokens[0].lower() == ".subckt":
            assert current is None, line
            current = cells[tokens[1]] = (tokens[2:], [])
        elif tokens[0].lower() == ".ends":
            assert current is not None, line
            current = None
        elif current is not None:
            current[1].append(tokens)
        else:
            raise AssertionError(f"line outside a subcircuit: {line}")
    assert current is None, "unclosed subcircuit"
    return cells


def flatten(cells, name, nets=None, prefix=""):
    """The kit devices of a subcircuit with every own subcircuit expanded, as (name, model, nodes, parameters)."""
    ports, lines = cells[name]
    nets = dict(zip(ports, ports)) if nets is None else nets
    devices = []
    for tokens in lines:
        assert tokens[0][0] in "xX", f"not a subcircuit call: {' '.join(tokens)}"
        nodes = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        model, nodes = nodes[-1], nodes[:-1]
        local = [nets.get(node, f"{prefix}{node}") for node in nodes]
        if model in cells:
            assert not parameters, f"{tokens[0]} sets {parameters} on an own subcircuit"
            inner = cells[model][0]
            assert len(inner) == len(local), tokens[0]
            devices += flatten(cells, model, dict(zip(inner, local)), f"{prefix}{tokens[0]}.")
        else:
            devices.append((f"{prefix}{tokens[0]}", model, local, parameters))
    return devices


class Walk(AssertionError):
    pass


def reached(devices, code):
    """The string taps that VOUT reaches through conducting switches at a code, by switch-level logic on VREFH and VSS."""
    switches = []
    for name, model, nodes, _ in devices:
        if model == "rppd":
            continue
        assert model in ("sg13_lv_nmos", "sg13_lv_pmos"), f"{name}: {model}"
        drain, gate, source, _ = nodes
        switches.append((1 if model == "sg13_lv_nmos" else 0, gate, drain, source))
    nets = {net for _, gate, drain, source in switches for net in (gate, drain, source)}

    # a net takes the level of the supply that on switches join it to, until nothing changes
    levels = {"VREFH": 1, "VSS": 0} | {f"D[{bit}]": (code >> bit) & 1 for bit in range(dac.BITS)}
    while True:
        parent = {net: net for net in nets | set(levels)}

        def find(net):
            while parent[net] != net:
                net = parent[net]
            return net

        for passes, gate, drain, source in switches:
            if levels.get(gate) == passes:
                parent[find(drain)] = find(source)
        groups = {}
        for net in parent:
            groups.setdefault(find(net), set()).add(net)

        found = dict(levels)
        for group in groups.values():
            driven = {levels[net] for net in group if net in levels}
            if len(driven) > 1:
                raise Walk(f"code {code}: high and low joined through {sorted(group)}")
            if group & {"VREFH", "VSS"}:
                level = driven.pop()
                found |= {net: level for net in group}
        if found == levels:
            break
        levels = found

    floating = sorted({gate for _, gate, _, _ in switches} - set(levels))
    if floating:
        raise Walk(f"code {code}: gate nets {floating} have no level")
    taps = [dac.tap(index) for index in range(dac.TAPS)]
    group = next(group for group in groups.values() if "VOUT" in group)
    return [net for net in taps if net in group]


def walk(devices):
    for code in range(dac.TAPS):
        found = reached(devices, code)
        if found != [dac.tap(code)]:
            raise Walk(f"code {code}: VOUT reaches {found}, not {dac.tap(code)}")


# committed schematics

def test_committed_dac6_is_the_writers_output(tmp_path):
    result = run(writer, "--design", design_path, "-o", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("dac6.sch", "dac6.sym"):
        assert (tmp_path / name).read_text() == (schematics / name).read_text(), name
    assert "written by xschem/dac6.py" in (schematics / "dac6.sch").read_text()


@pytest.mark.parametrize("cell", subcells)
def test_committed_subcells_carry_the_design_point(cell, tmp_path):
    ports, devices = subcells[cell]
    text = (schematics / f"{cell}.sch").read_text()
    found = {name: entries for name, entries in instances(text).items() if "sg13g2_pr/" in entries[0][0]}
    assert sorted(found) == sorted(devices)
    for name, entries in found.items():
        assert len(entries) == 1, name
        kind, model, _ = devices[name]
        fields = entries[0][1]
        assert microns(fields["w"]) == pytest.approx(point[kind]["w"], abs=1e-9), name
        assert microns(fields["l"]) == pytest.approx(point[kind]["l"], abs=1e-9), name
        assert fields["model"] == model
        assert fields["ng"] == "1" and fields["m"] == "1"

    result = run(set_sizes, "--design", design_path, "-o", tmp_path, schematics / f"{cell}.sch")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{cell}.sch").read_text() == text

    pins = re.findall(r"^C \{i?o?pin\.sym\} .*\blab=(\S+)\}", text, re.MULTILINE)
    assert pins == ports
    symbol = (schematics / f"{cell}.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", symbol, re.MULTILINE) == ports


def test_symbol_pins_follow_the_port_order():
    symbol = (schematics / "dac6.sym").read_text()
    assert re.findall(r"^B 5 .*\{name=(\S+) dir=", symbol, re.MULTILINE) == dac.ports()
    pins = re.findall(r"^C \{i?o?pin\.sym\} .*\blab=(\S+)\}", (schematics / "dac6.sch").read_text(), re.MULTILINE)
    assert pins == dac.ports()


def test_set_sizes_follows_a_changed_dac_point(tmp_path):
    changed = json.loads(design_path.read_text())
    changed["switch_p"]["w"] = 4.2
    changed["inverter_n"]["l"] = 0.15
    path = tmp_path / "dac.json"
    path.write_text(json.dumps(changed))
    result = run(set_sizes, "--design", path, "-o", tmp_path / "out", schematics / "dac_inv.sch", schematics / "dac_tgate.sch")
    assert result.returncode == 0, result.stderr
    assert microns(instances((tmp_path / "out" / "dac_tgate.sch").read_text())["pass_p"][0][1]["w"]) == pytest.approx(4.2)
    assert microns(instances((tmp_path / "out" / "dac_inv.sch").read_text())["pull_down"][0][1]["l"]) == pytest.approx(0.15)


def test_set_sizes_refuses_both_blocks_in_one_call(tmp_path):
    result = run(set_sizes, "--design", design_path, "-o", tmp_path / "out", schematics / "dac_inv.sch", schematics / "bitcell.sch")
    assert result.returncode == 1
    assert "separate calls" in result.stderr
    assert not (tmp_path / "out").exists()


def test_set_sizes_refuses_a_bitcell_point_for_the_dac(tmp_path):
    result = run(set_sizes, "--design", root / "design" / "bitcell.json", "-o", tmp_path / "out", schematics / "dac_inv.sch")
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and "not dac6" in result.stderr
    assert not (tmp_path / "out").exists()


# an opened unit

def test_a_unit_opened_in_the_loader_leaves_the_schematic(tmp_path, monkeypatch):
    module = load_writer()
    loader = module.load_design_point

    def opened(path):
        found = loader(path)
        found["open"] = {17}
        return found

    monkeypatch.setattr(module, "load_design_point", opened)
    assert module.main(["--design", str(design_path), "-o", str(tmp_path)]) == 0
    names = instances((tmp_path / "dac6.sch").read_text())
    assert "Runit17" not in names
    assert sorted(name for name in names if name.startswith("Runit")) == sorted(f"Runit{k}" for k in range(1, 64) if k != 17)
    assert "Runit16" in names and "Runit18" in names


def test_units_opened_at_both_ends_leave_the_schematic():
    names = instances(load_writer().schematic(point | {"open": {1, 63}}))
    assert "Runit1" not in names and "Runit63" not in names and "Runit2" in names
    assert "Rdummy_low" in names and "Rdummy_high" in names


def test_a_unit_opened_in_a_copys_loader_leaves_the_netlist(tmp_path):
    # the planted fault's route: the loader of a copy of the project opens unit 40, and make runs the copy's writer
    copy = tmp_path / "project"
    for name in ("kelbit", "xschem", "design"):
        shutil.copytree(root / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    loader = copy / "kelbit" / "dac" / "__init__.py"
    text = loader.read_text()
    assert text.count('point["open"] = set()') == 1
    loader.write_text(text.replace('point["open"] = set()', 'point["open"] = {40}'))
    (tmp_path / "home").mkdir()
    target = tmp_path / "build" / "netlist" / "dac6.spice"
    result = subprocess.run(["make", "-s", "-f", "xschem/netlist.mk", f"BUILD={tmp_path / 'build'}", f"PYTHON={sys.executable}",
                             str(target)], cwd=copy, capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path / "home")})
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.split() for line in target.read_text().splitlines() if " rppd " in line]
    assert len(lines) == 64
    assert [dac.tap(39), dac.tap(40)] not in [tokens[1:3] for tokens in lines]
    assert not any(tokens[0] == "XRunit40" for tokens in lines)
    walk(flatten(parse(target.read_text()), "dac6"))


# bad design points

@pytest.mark.parametrize("content, message", [
    (None, "design point file not found"),
    ('{"block": "dac6", "bits": 6,', "not valid json"),
    ('{"block": "dac6", "bits": 6}', "missing device 'unit'"),
])
def test_writer_refuses_a_bad_design_point_in_one_line(tmp_path, content, message):
    path = tmp_path / "dac.json"
    if content is not None:
        path.write_text(content)
    result = run(writer, "--design", path, "-o", tmp_path / "out")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("dac6: ") and message in result.stderr
    assert not (tmp_path / "out").exists()

    result = run(set_sizes, "--design", path, "-o", tmp_path / "out", schematics / "dac_inv.sch")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and message in result.stderr

    with pytest.raises(NetlistError, match=message) as error:
        netlist.build(path, tmp_path / "build")
    assert "\n" not in str(error.value)
    assert not (tmp_path / "build").exists()


def test_writer_refuses_an_unwritable_folder(tmp_path):
    blocking = tmp_path / "file"
    blocking.write_text("")
    result = run(writer, "--design", design_path, "-o", blocking / "out")
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "can't write into" in result.stderr


def test_netlist_main_reports_in_one_line(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "none.json"), "-o", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert error == f"python -m kelbit.dac.netlist: {tmp_path / 'none.json'}: design point file not found\n"


def test_make_fails_on_a_garbled_point(tmp_path):
    path = tmp_path / "dac.json"
    path.write_text("{")
    (tmp_path / "home").mkdir()
    result = subprocess.run(["make", "-s", "-f", "xschem/netlist.mk", f"BUILD={tmp_path / 'build'}", f"DAC_DESIGN={path}",
                             f"PYTHON={sys.executable}", str(tmp_path / "build" / "netlist" / "dac6.spice")],
                            cwd=root, capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path / "home")})
    assert result.returncode != 0
    assert "not valid json" in result.stderr
    assert not (tmp_path / "build" / "netlist" / "dac6.spice").exists()


# the netlist

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    for tool in ("xschem", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the netlist can't be written")
    folder = tmp_path_factory.mktemp("dac")
    return netlist.build(design_path, folder)


@pytest.fixture(scope="module")
def cells(built):
    return parse(built.read_text())


def test_subckt_line_has_the_ports_in_order(built):
    lines = [line for line in built.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert lines[0] == " ".join([".subckt", "dac6", *dac.ports()])
    assert sorted(line.split()[1] for line in lines) == ["dac6", "dac_inv", "dac_tgate"]
    assert not re.search(r"^\.(end|global|include|lib)\b", built.read_text(), re.IGNORECASE | re.MULTILINE)
    assert "sch_path" not in built.read_text()


def test_subcells_hold_the_sized_devices(cells):
    for cell, (ports, devices) in subcells.items():
        assert cells[cell][0] == ports
        found = {tokens[0]: tokens for tokens in cells[cell][1]}
        assert sorted(found) == sorted(f"X{name}" for name in devices)
        for name, (kind, model, nodes) in devices.items():
            tokens = found[f"X{name}"]
            assert tuple(tokens[1:5]) == nodes and tokens[5] == model, name
            parameters = dict(token.split("=", 1) for token in tokens[6:])
            assert microns(parameters["w"]) == pytest.approx(point[kind]["w"]), name
            assert microns(parameters["l"]) == pytest.approx(point[kind]["l"]), name
            assert parameters["m"] == "1" and parameters["ng"] == "1"


def test_block_counts_and_no_ideal_element(cells):
    lines = cells["dac6"][1]
    assert all(tokens[0][0] in "xX" for _, body in cells.values() for tokens in body)
    calls = [tokens for tokens in lines if "=" not in " ".join(tokens)]
    assert sum(tokens[-1] == "dac_tgate" for tokens in calls) == 126
    assert sum(tokens[-1] == "dac_inv" for tokens in calls) == 12
    assert len(calls) == 138


def test_string_has_63_units_and_two_shorted_dummies(cells):
    resistors = [tokens for tokens in cells["dac6"][1] if "rppd" in tokens]
    assert len(resistors) == 65
    units = {}
    dummies = []
    for tokens in resistors:
        low, high, body, model = tokens[1:5]
        parameters = dict(token.split("=", 1) for token in tokens[5:])
        assert (body, model) == ("VSS", "rppd")
        assert microns(parameters["w"]) == pytest.approx(point["unit"]["w"])
        assert microns(parameters["l"]) == pytest.approx(point["unit"]["l"])
        assert (parameters["b"], parameters["m"]) == ("0", "1")
        if low == high:
            dummies.append(low)
        else:
            units[(low, high)] = tokens[0]
    assert sorted(dummies) == ["VREFH", "VREFL"]
    assert sorted(units) == sorted((dac.tap(k - 1), dac.tap(k)) for k in range(1, dac.UNITS + 1))


def test_every_code_reaches_its_own_tap(cells):
    walk(flatten(cells, "dac6"))


def exchanged(text, names):
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] in names:
            tokens[3], tokens[4] = tokens[4], tokens[3]
            line = " ".join(tokens)
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("names", [("xgate0_0", "xgate3_1"), ("xgate5_0", "xgate5_1"), ("xgate2_6", "xgate4_3")])
def test_exchanged_enables_fail_the_walk(built, names):
    text = exchanged(built.read_text(), names)
    assert text != built.read_text()
    with pytest.raises(Walk):
        walk(flatten(parse(text), "dac6"))


def test_walk_fails_on_a_floating_enable(built):
    # inverters without their pull-down leave their outputs undriven at a high input
    text = "\n".join(line for line in built.read_text().splitlines() if not line.startswith("Xpull_down")) + "\n"
    with pytest.raises(Walk):
        walk(flatten(parse(text), "dac6"))


def test_make_netlists_writes_the_dac(tmp_path, built):
    (tmp_path / "home").mkdir()
    result = subprocess.run(["make", "-s", "-f", "xschem/netlist.mk", "netlists", f"BUILD={tmp_path / 'build'}",
                             f"PYTHON={sys.executable}"],
                            cwd=root, capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path / "home")})
    assert result.returncode == 0, result.stdout + result.stderr
    made = (tmp_path / "build" / "netlist" / "dac6.spice").read_text()
    assert re.sub(r"\*\* sym_path: .*\n", "", made) == re.sub(r"\*\* sym_path: .*\n", "", built.read_text())
    for cell in ("bitcell", "bitcell_tap", "array8x8"):
        assert (tmp_path / "build" / "netlist" / f"{cell}.spice").is_file()


def test_build_point_carries_a_changed_size(tmp_path):
    changed = json.loads(json.dumps({key: value for key, value in point.items() if key != "open"}))
    changed["switch_n"]["w"] = 2.5
    found = netlist.build_point(changed | {"open": set()}, tmp_path)
    assert found == tmp_path / "netlist" / "dac6.spice"
    assert "open" not in json.loads((tmp_path / "dac.json").read_text())
    assert "Xpass_n A EN B VSS sg13_lv_nmos w=2.5u" in found.read_text()


# an operating point of the kit's models

def test_operating_point_at_tt_follows_the_code(tmp_path, built):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text(spice.spiceinit())
    lsb = (dac.SPAN[1] - dac.SPAN[0]) / dac.UNITS
    for code in (0, 1, 31, 32, 62, 63):
        levels = " ".join(f"vd{bit} d{bit} 0 {1.2 * ((code >> bit) & 1):g}\n" for bit in range(dac.BITS))
        deck = (f"dac6 operating point at code {code}\n"
                f".lib {models / 'cornerMOSlv.lib'} mos_tt\n.lib {models / 'cornerRES.lib'} res_typ\n"
                f".include {built}\n.temp 27\n"
                f"xdut {' '.join(f'd{bit}' for bit in reversed(range(dac.BITS)))} vout vrefh vrefl 0 dac6\n"
                f"vh vrefh 0 1.2\nvl vrefl 0 0.6\n{levels}"
                ".control\nop\nprint v(vout)\n.endc\n.end\n")
        (tmp_path / f"op{code}.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", f"op{code}.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        match = re.search(r"^v\(vout\) = (\S+)", done.stdout, re.MULTILINE)
        assert match, done.stdout
        assert float(match.group(1)) == pytest.approx(dac.SPAN[0] + code * lsb, abs=0.05 * lsb), code


def test_build_refuses_a_folder_under_a_file(tmp_path):
    blocking = tmp_path / "file"
    blocking.write_text("")
    with pytest.raises(NetlistError, match=f"^cannot write {re.escape(str(blocking / 'out'))}: .* is a file, not a folder$"):
        netlist.build(design_path, blocking / "out")
    with pytest.raises(NetlistError, match="is a file, not a folder$"):
        netlist.build_point(point, blocking / "out")
    assert blocking.read_text() == ""


def test_build_point_refuses_a_point_that_is_not_json(tmp_path):
    with pytest.raises(NetlistError, match="can't be written as json"):
        netlist.build_point(point | {"unit": {"w": {0.5}, "l": 4.0}}, tmp_path)


def test_make_failure_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(kelbit_netlist, "RULES", "xschem/no_such_rules.mk")
    with pytest.raises(NetlistError, match="netlisting .* failed"):
        netlist.build(design_path, tmp_path)
