import re
from pathlib import Path

import klayout.db as db

SITE = "kelbit_col"
SITE_WIDTH = 0.02
USES = {"VDD": "POWER", "VSS": "GROUND", "VOUT": "ANALOG", "VREFH": "ANALOG", "VREFL": "ANALOG"}


def direction(port):
    """The LEF direction of a port by its name: word lines and code bits in, the DAC's output out."""
    if port.startswith(("WL", "D[")):
        return "INPUT"
    if port == "VOUT":
        return "OUTPUT"
    return "INOUT"


def merged(boxes):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in (polygon.bbox() for polygon in pieces.each()))


def rects(layers, indent):
    lines = []
    for layer in sorted(layers):
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;" for x1, y1, x2, y2 in merged(layers[layer])]
    return lines


WRITTEN = "# written by kelbit.layout.build from the design point; make views copies it into lef/"


def site(height):
    return "\n".join([
        WRITTEN,
        "VERSION 5.8 ;",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {SITE_WIDTH:.3f} BY {height:.3f} ;",
        f"END {SITE}",
        "END LIBRARY",
        "",
    ])


def macro(name, width, height, nets, ports, block=False):
    """A row-cell abstract, or with block a CLASS BLOCK one: every metal of a port's net under its PIN, the rest under OBS."""
    lines = [WRITTEN, "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {name}"]
    lines += ["  CLASS BLOCK ;" if block else "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
    if not block:
        lines += ["  SYMMETRY X Y ;", f"  SITE {SITE} ;"]
    for port in ports:
        use = USES.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction(port)} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND") and not block:
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"] + rects(nets[port], "      ") + ["    END", f"  END {port}"]
    inner = {}
    for net, layers in nets.items():
        if net not in ports:
            for layer, boxes in layers.items():
                inner.setdefault(layer, []).extend(boxes)
    if inner:
        lines += ["  OBS"] + rects(inner, "    ") + ["  END"]
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ValueError(f"can't read the LEF view {path}: {error.strerror}") from None


def outline(text):
    """(width, height) from the SIZE line of a one-macro LEF."""
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if len(found) != 1:
        raise ValueError(f"expected one SIZE line, found {len(found)}")
    try:
        width, height = (float(value) for value in found[0])
    except ValueError:
        raise ValueError(f"SIZE {found[0][0]} BY {found[0][1]} is not two numbers") from None
    if not (width > 0 and height > 0):
        raise ValueError(f"SIZE {width} BY {height} is not positive")
    return width, height


def area_within(text, limit):
    """(outline area in um2, whether it is at most the limit)."""
    width, height = outline(text)
    area = round(width * height, 6)
    return area, area <= limit
