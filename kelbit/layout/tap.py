from .bitcell import CONTACT, VIA
from .primitives import Canvas, nm
from .rules import rule

# the bitcell's shared contacts, Activ and Metal1 reach this far into a tap beside it
KEEP_CLEAR = 0.36
WIDTH = 1.60


def shapes(g, decap):
    """(layer, x1, y1, x2, y2, net) of bitcell_tap for the bitcell geometry g and the decoupling device's size."""
    c, half_via, end = CONTACT / 2, VIA / 2, rule("M1.c1")
    wide = half_via + rule("V1.c")
    found = []

    def add(layer, x1, y1, x2, y2, net=None):
        found.append((layer, x1, y1, x2, y2, net))

    def cut(layer, x, y, size, net=None):
        add(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    height, vdd_low, vdd_high = g.height, g.p_contact, g.height - g.p_contact
    vss_low, vss_high = g.vss_rail, g.height - g.vss_rail

    # wells and the supply lines, continued from the bitcell
    add("NWell", 0, g.well, WIDTH, height - g.well)
    line = rule("Mn.a") / 2
    for y, net in ((vss_low, "VSS"), (vdd_low, "VDD"), (vdd_high, "VDD"), (vss_high, "VSS")):
        add("Metal2", 0, y - line, WIDTH, y + line, net)

    # substrate tie below the n-well
    tie_top = g.well - rule("NW.f") - 0.07
    add("Activ", 0.15, g.n_bottom, 0.75, tie_top)
    add("pSD", 0.15 - rule("pSD.c1"), g.n_bottom - rule("pSD.c1"), 0.75 + rule("pSD.c1"), tie_top + rule("pSD.c1"))
    tie_contact = g.n_bottom + c + rule("Cnt.c")
    cut("Cont", 0.45, tie_contact, CONTACT, "VSS")
    add("Metal1", 0.45 - wide, tie_contact - c - end, 0.45 + wide, vss_low + half_via + rule("V1.c1"), "VSS")
    cut("Via1", 0.45, vss_low, VIA, "VSS")

    # n-well tie between the two VDD lines
    x = 0.64
    add("Activ", 0.30, g.p_bottom, 0.98, height - g.p_bottom)
    for y in (vdd_low, vdd_high):
        cut("Cont", x, y, CONTACT, "VDD")
        cut("Via1", x, y, VIA, "VDD")
    add("Metal1", x - wide, vdd_low - half_via - rule("V1.c1"), x + wide, vdd_high + half_via + rule("V1.c1"), "VDD")

    # decoupling nmos above the n-well: gate on VDD, source and drain on VSS
    length, width = decap["l"], decap["w"]
    bottom = height - g.well + rule("NW.d") + 0.07
    top = bottom + width
    left = x - length / 2 - rule("Cnt.f") - CONTACT - rule("Cnt.c")
    right = x + length / 2 + rule("Cnt.f") + CONTACT + rule("Cnt.c")
    if right > WIDTH - KEEP_CLEAR:
        raise ValueError(f"a decoupling length of {length} um does not fit in the tap")
    add("Activ", left, bottom, right, top)
    gate_contact = bottom - rule("Cnt.e") - c
    pad = CONTACT + 2 * rule("Cnt.d")
    add("GatPoly", x - max(length, pad) / 2, gate_contact - pad / 2, x + max(length, pad) / 2, bottom, "VDD")
    add("GatPoly", x - length / 2, bottom, x + length / 2, top + rule("Gat.c"), "VDD")
    cut("Cont", x, gate_contact, CONTACT, "VDD")
    add("Metal1", x - c, vdd_high, x + c, gate_contact + c, "VDD")
    add("Metal1", x - c - end, gate_contact - c, x + c + end, gate_contact + c, "VDD")
    row = (bottom + top) / 2
    source, drain = left + rule("Cnt.c") + c, right - rule("Cnt.c") - c
    for spot in (source, drain):
        cut("Cont", spot, row, CONTACT, "VSS")
    strap = 1.135
    add("Metal1", source - c - end, row - c, strap + wide, row + c, "VSS")
    add("Metal1", strap - wide, vss_high - half_via - rule("V1.c1"), strap + wide, row + c, "VSS")
    cut("Via1", strap, vss_high, VIA, "VSS")

    # the two VSS lines joined on Metal3
    join = 1.30
    for y in (vss_low, vss_high):
        cut("Via2", join, y, VIA, "VSS")
    reach = half_via + rule("Mn.c1")
    add("Metal3", join - line, vss_low - reach, join + line, vss_high + reach, "VSS")

    add("prBoundary", 0, 0, WIDTH, height)
    return found


def labels(g):
    return [("Metal2", "VDD", 0.30, g.p_contact), ("Metal2", "VSS", 0.30, g.vss_rail)]


def draw(layout, g, decap, name="bitcell_tap"):
    canvas = Canvas(layout, name)
    for layer, x1, y1, x2, y2, _ in shapes(g, decap):
        canvas.rect(layer, x1, y1, x2, y2)
    for layer, text, x, y in labels(g):
        canvas.label(layer, text, x, y)
    return canvas


def nets(g, decap):
    found = {}
    for layer, x1, y1, x2, y2, net in shapes(g, decap):
        if layer.startswith("Metal"):
            found.setdefault(net, {}).setdefault(layer, []).append(tuple(nm(v) / 1000 for v in (x1, y1, x2, y2)))
    return found
