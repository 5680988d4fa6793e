"""Writes xschem/array8x8.sch and xschem/array8x8.sym: eight columns of eight bitcells with a tap at each end."""

import sys
from pathlib import Path

here = Path(__file__).resolve().parent

WORDS = 8
BITS = 8
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
NOTE = "written by xschem/array8x8.py; run it again rather than editing this file"


def ports():
    return [f"WL{k}" for k in range(WORDS)] + [f"BL{j}" for j in range(BITS)] + [f"BLB{j}" for j in range(BITS)] + ["VDD", "VSS"]


def label(x, y, net, count, right=False):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{count} sig_type=std_logic lab={net}}}\n"


def schematic():
    lines = [HEADER, "G {}\n", "K {}\n", "V {}\n", "S {}\n", "E {}\n"]
    lines.append(f"T {{{NOTE}}} -200 -260 0 0 0.3 0.3 {{}}\n")
    for index, port in enumerate(ports()):
        symbol = "ipin.sym" if port.startswith("WL") else "iopin.sym"
        lines.append(f"C {{{symbol}}} -200 {-200 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}\n")

    # one bitcell symbol a word and bit, pins met by net labels
    count = 0
    for bit in range(BITS):
        y = 260 * bit
        taps = [(0, "left"), (400 * (WORDS + 1), "right")]
        for x, side in taps:
            lines.append(f"C {{bitcell_tap.sym}} {x} {y} 0 0 {{name=xtap{bit}_{side}}}\n")
            lines.append(label(x, y - 60, "VDD", count := count + 1))
            lines.append(label(x, y + 60, "VSS", count := count + 1))
        for word in range(WORDS):
            x = 400 * (word + 1)
            lines.append(f"C {{bitcell.sym}} {x} {y} 0 0 {{name=xbit{bit}_word{word}}}\n")
            lines.append(label(x - 80, y - 20, f"BL{bit}", count := count + 1))
            lines.append(label(x + 80, y - 20, f"BLB{bit}", count := count + 1, right=True))
            lines.append(label(x - 80, y + 20, f"WL{word}", count := count + 1))
            lines.append(label(x, y - 80, "VDD", count := count + 1))
            lines.append(label(x, y + 80, "VSS", count := count + 1))
    return "".join(lines)


def symbol():
    left = [port for port in ports() if port.startswith("WL")]
    right = [port for port in ports() if port.startswith("BL")]
    height = 20 * max(len(left), len(right)) + 20
    top, bottom = -height // 2, height // 2
    lines = [HEADER, "G {}\n", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n', "V {}\n", "S {}\n", "E {}\n"]
    lines.append(f"L 4 -100 {top} 100 {top} {{}}\nL 4 100 {top} 100 {bottom} {{}}\nL 4 100 {bottom} -100 {bottom} {{}}\nL 4 -100 {bottom} -100 {top} {{}}\n")

    # pins in the order of the subcircuit line: words on the left, bit lines on the right, supplies top and bottom
    pins = [(port, -120, top + 20 + 20 * index, "in") for index, port in enumerate(left)]
    pins += [(port, 120, top + 20 + 20 * index, "inout") for index, port in enumerate(right)]
    pins += [("VDD", 0, top - 20, "inout"), ("VSS", 0, bottom + 20, "inout")]
    for name, x, y, direction in pins:
        if x < 0:
            lines.append(f"L 4 {x} {y} -100 {y} {{}}\n")
            lines.append(f"T {{{name}}} -95 {y - 6} 0 0 0.15 0.15 {{}}\n")
        elif x > 0:
            lines.append(f"L 4 100 {y} {x} {y} {{}}\n")
            lines.append(f"T {{{name}}} 95 {y - 6} 0 1 0.15 0.15 {{}}\n")
        else:
            edge = top if y < 0 else bottom
            lines.append(f"L 4 0 {edge} 0 {y} {{}}\n")
            lines.append(f"T {{{name}}} 5 {edge + (2 if y < 0 else -14)} 0 0 0.15 0.15 {{}}\n")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}\n")
    lines.append(f"T {{@symname}} -30 {bottom - 30} 0 0 0.25 0.25 {{}}\n")
    lines.append(f"T {{@name}} 105 {top - 20} 0 0 0.25 0.25 {{}}\n")
    lines.append(f"T {{{NOTE}}} -100 {bottom + 40} 0 0 0.1 0.1 {{}}\n")
    return "".join(lines)


def main(argv=None):
    folder = Path(argv[0]) if argv else here
    try:
        (folder / "array8x8.sch").write_text(schematic())
        (folder / "array8x8.sym").write_text(symbol())
    except OSError as error:
        print(f"array8x8: can't write into {folder}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
