"""Writes xschem/dac6.sch and xschem/dac6.sym from a DAC design point: the string, the code inverters and the tree."""

import argparse
import sys
from pathlib import Path

here = Path(__file__).resolve().parent

# the checkout's own package first, so that a patched loader reaches the schematic
sys.path.insert(0, str(here.parent))

from kelbit.dac import BITS, UNITS, DesignPointError, load_design_point, node, ports, tap, units  # noqa: E402

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
NOTE = "written by xschem/dac6.py from the design point; run it again rather than editing this file"
RESISTOR = "sg13g2_pr/rppd.sym"


def label(x, y, net, count, right=False):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count} sig_type=std_logic lab={net}}}\n"


def micron(value):
    return format(round(value, 4), "g") + "u"


def resistor(name, x, y, size):
    # turned over, so that its first pin faces the lower tap
    return (f"C {{{RESISTOR}}} {x} {y} 2 0 {{name={name}\nw={micron(size['w'])}\nl={micron(size['l'])}\n"
            f"model=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n}}\n")


def schematic(point):
    lines = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
    lines.append(f"T {{{NOTE}}} -400 -300 0 0 0.3 0.3 {{}}\n")
    for index, port in enumerate(ports()):
        symbol = "ipin.sym" if port.startswith("D[") else "opin.sym" if port == "VOUT" else "iopin.sym"
        lines.append(f"C {{{symbol}}} -400 {-240 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}\n")
    count = 0

    # string, one unit a tap step, with a shorted dummy at each end
    unit = point["unit"]
    ends = [("Rdummy_low", 0, "VREFL", "VREFL")]
    ends += [(f"Runit{k}", k, tap(k - 1), tap(k)) for k in units(point)]
    ends += [("Rdummy_high", UNITS + 1, "VREFH", "VREFH")]
    for name, row, low, high in ends:
        y = -100 * row
        lines.append(resistor(name, 0, y, unit))
        lines.append(label(0, y + 30, low, count := count + 1))
        lines.append(label(0, y - 30, high, count := count + 1))

    # code inverters, on VREFH
    for bit in range(BITS):
        for stage, (source, target) in enumerate([(f"D[{bit}]", f"dn{bit}"), (f"dn{bit}", f"dp{bit}")]):
            x, y = 400 + 300 * stage, -200 * bit
            lines.append(f"C {{dac_inv.sym}} {x} {y} 0 0 {{name=xinv{bit}_{'np'[stage]}}}\n")
            lines.append(label(x - 60, y, source, count := count + 1))
            lines.append(label(x + 60, y, target, count := count + 1, right=True))
            lines.append(label(x, y - 60, "VREFH", count := count + 1))
            lines.append(label(x, y + 60, "VSS", count := count + 1))

    # tree, bit k choosing between the pairs of level k; an even position passes while D[k] is low
    for level in range(BITS):
        for position in range(2 ** (BITS - level)):
            enable, disable = (f"dn{level}", f"dp{level}") if position % 2 == 0 else (f"dp{level}", f"dn{level}")
            x, y = 1200 + 400 * level, -200 * position
            lines.append(f"C {{dac_tgate.sym}} {x} {y} 0 0 {{name=xgate{level}_{position}}}\n")
            lines.append(label(x - 80, y, node(level, position), count := count + 1))
            lines.append(label(x + 80, y, node(level + 1, position // 2), count := count + 1, right=True))
            lines.append(label(x - 20, y - 60, enable, count := count + 1))
            lines.append(label(x + 20, y - 60, disable, count := count + 1, right=True))
            lines.append(label(x - 20, y + 60, "VREFH", count := count + 1))
            lines.append(label(x + 20, y + 60, "VSS", count := count + 1, right=True))
    return "".join(lines)


def symbol():
    left = [port for port in ports() if port.startswith("D[")]
    height = 20 * len(left) + 20
    top, bottom = -height // 2, height // 2
    lines = [HEADER, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n', "V {}\n", "S {}\n", "E {}\n"]
    lines.append(f"L 4 -80 {top} 80 {top} {{}}\nL 4 80 {top} 80 {bottom} {{}}\nL 4 80 {bottom} -80 {bottom} {{}}\nL 4 -80 {bottom} -80 {top} {{}}\n")

    # pins in the order of the subcircuit line: the code on the left, the output on the right, references and ground below
    pins = [(port, -100, top + 20 + 20 * index, "in") for index, port in enumerate(left)]
    pins += [("VOUT", 100, 0, "out"), ("VREFH", -40, bottom + 20, "inout"), ("VREFL", 0, bottom + 20, "inout"),
             ("VSS", 40, bottom + 20, "inout")]
    for name, x, y, direction in pins:
        if x == -100:
            lines.append(f"L 4 {x} {y} -80 {y} {{}}\n")
            lines.append(f"T {{{name}}} -75 {y - 6} 0 0 0.15 0.15 {{}}\n")
        elif x == 100:
            lines.append(f"L 4 80 {y} {x} {y} {{}}\n")
            lines.append(f"T {{{name}}} 75 {y - 6} 0 1 0.15 0.15 {{}}\n")
        else:
            lines.append(f"L 4 {x} {bottom} {x} {y} {{}}\n")
            lines.append(f"T {{{name}}} {x + 3} {bottom - 14} 0 0 0.12 0.12 {{}}\n")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}\n")
    lines.append(f"T {{@symname}} -30 {top - 30} 0 0 0.25 0.25 {{}}\n")
    lines.append(f"T {{@name}} 85 {top - 20} 0 0 0.25 0.25 {{}}\n")
    lines.append(f"T {{{NOTE}}} -80 {bottom + 40} 0 0 0.1 0.1 {{}}\n")
    return "".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the schematic and symbol of dac6 from a design point")
    parser.add_argument("--design", type=Path, default=here.parent / "design" / "dac.json")
    parser.add_argument("-o", "--output-dir", type=Path, default=here)
    arguments = parser.parse_args(argv)

    try:
        point = load_design_point(arguments.design)
    except DesignPointError as error:
        print(f"dac6: {error}", file=sys.stderr)
        return 1
    folder = arguments.output_dir
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "dac6.sch").write_text(schematic(point))
        (folder / "dac6.sym").write_text(symbol())
    except OSError as error:
        print(f"dac6: can't write into {folder}: {error.strerror or error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
