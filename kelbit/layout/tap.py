from . import bitcell, primitives
from .primitives import CONTACT, VIA, Shapes, contact, mos, snap_down, substrate_tie, via_stack, well_tie
from .rules import rule

# the Activ of the bitcell's shared edge contacts reaches into a tap beside it, and Act.b more is kept free
KEEP_CLEAR = round(CONTACT / 2 + rule("Cnt.c") + rule("Act.b"), 3)
WIDTH = 1.60
DECAP_LENGTH = 0.30
DECAP_X = 0.64


def decap_span(g):
    """(bottom, top) of the decoupling device's Activ: NW.d above the n-well, and its gate end cap Gat.b / 2 inside the top edge."""
    return g.height - g.well + rule("NW.d"), g.height - rule("Gat.b") / 2 - rule("Gat.c")


def decap(point):
    """W and L in um of the tap's decoupling nmos for a design point; W fills the room above the n-well."""
    bottom, top = decap_span(bitcell.from_design(point))
    return {"w": snap_down(top - bottom), "l": DECAP_LENGTH}


def shapes(g, size):
    """(layer, x1, y1, x2, y2, net) of bitcell_tap for the bitcell geometry g and the decoupling device's size."""
    c, half_via, end = CONTACT / 2, VIA / 2, rule("M1.c1")
    wide = half_via + rule("V1.c")
    shapes = Shapes()
    add = shapes.add

    height, vdd_low, vdd_high = g.height, g.p_contact, g.height - g.p_contact
    vss_low, vss_high = g.vss_rail, g.height - g.vss_rail

    # wells and the supply lines, continued from the bitcell
    add("NWell", 0, g.well, WIDTH, height - g.well)
    line = rule("Mn.a") / 2
    for y, net in ((vss_low, "VSS"), (vdd_low, "VDD"), (vdd_high, "VDD"), (vss_high, "VSS")):
        add("Metal2", 0, y - line, WIDTH, y + line, net)

    # the bit lines pass through to the periphery beyond the tap
    for y, net in ((g.n_contact, "BL"), (height - g.n_contact, "BLB")):
        add("Metal2", 0, y - line, WIDTH, y + line, net)

    # substrate tie below the n-well
    tie_top = g.well - rule("NW.f") - 0.07
    tie_contact = g.n_bottom + c + rule("Cnt.c")
    substrate_tie(shapes, 0.15, g.n_bottom, 0.95, tie_top, [(0.45, tie_contact)], "VSS")
    add("Metal1", 0.45 - wide, tie_contact - c - end, 0.45 + wide, vss_low + half_via + rule("V1.c1"), "VSS")
    via_stack(shapes, 0.45, vss_low, "VSS")

    # n-well tie between the two VDD lines
    x = DECAP_X
    well_tie(shapes, 0.30, g.p_bottom, 0.98, height - g.p_bottom, [(x, vdd_low), (x, vdd_high)], "VDD")
    for y in (vdd_low, vdd_high):
        via_stack(shapes, x, y, "VDD")
    add("Metal1", x - wide, vdd_low - half_via - rule("V1.c1"), x + wide, vdd_high + half_via + rule("V1.c1"), "VDD")

    # decoupling nmos above the n-well: gate on VDD, source and drain on VSS
    length, width = size["l"], size["w"]
    bottom, highest = decap_span(g)
    top = bottom + width
    left = x - length / 2 - rule("Cnt.f") - CONTACT - rule("Cnt.c")
    right = x + length / 2 + rule("Cnt.f") + CONTACT + rule("Cnt.c")
    if right > WIDTH - KEEP_CLEAR + 1e-9:
        raise ValueError(f"a decoupling length of {length} um does not fit in the tap")
    if top > highest + 1e-9:
        raise ValueError(f"a decoupling width of {width} um does not fit below the tap's top edge")
    if width < CONTACT + 2 * rule("Cnt.c") - 1e-9:
        raise ValueError(f"a decoupling width of {width} um is narrower than a contacted Activ stripe")
    add("Activ", left, bottom, right, top)
    gate_contact = bottom - rule("Cnt.e") - c
    pad = CONTACT + 2 * rule("Cnt.d")
    add("GatPoly", x - max(length, pad) / 2, gate_contact - pad / 2, x + max(length, pad) / 2, bottom, "VDD")
    mos(shapes, x, length, bottom, top, "VDD", below=0)
    contact(shapes, x, gate_contact, "VDD", on="GatPoly")
    add("Metal1", x - c, vdd_high, x + c, gate_contact + c, "VDD")
    add("Metal1", x - c - end, gate_contact - c, x + c + end, gate_contact + c, "VDD")
    row = (bottom + top) / 2
    source, drain = left + rule("Cnt.c") + c, right - rule("Cnt.c") - c
    for spot in (source, drain):
        contact(shapes, spot, row, "VSS")
    strap = 1.135
    add("Metal1", source - c - end, row - c, strap + wide, row + c, "VSS")
    add("Metal1", strap - wide, vss_high - half_via - rule("V1.c1"), strap + wide, row + c, "VSS")
    via_stack(shapes, strap, vss_high, "VSS")

    # the two VSS lines joined on Metal3
    join = 1.30
    for y in (vss_low, vss_high):
        shapes.square("Via2", join, y, rule("Vn.a"), "VSS")
    reach = half_via + rule("Mn.c1")
    add("Metal3", join - line, vss_low - reach, join + line, vss_high + reach, "VSS")

    add("prBoundary", 0, 0, WIDTH, height)
    return shapes


def labels(g):
    return [("Metal2", "VDD", 0.30, g.p_contact), ("Metal2", "VSS", 0.30, g.vss_rail)]


def draw(layout, g, size, name="bitcell_tap"):
    return primitives.draw(layout, name, shapes(g, size), labels(g))


def nets(g, size):
    return shapes(g, size).nets()
