import dataclasses

from . import primitives
from .primitives import CONTACT, VIA, Shapes, contact, mos, snap, via_stack
from .rules import rule

# net names of the lower half and their images after the half turn
TURNED = {"BL": "BLB", "q": "qb", "qb": "q", "WL": "WL", "VDD": "VDD", "VSS": "VSS", None: None}


@dataclasses.dataclass
class Geometry:
    """Coordinates of the bitcell in um, origin at the lower left of its boundary."""

    w_pd: float
    w_pg: float
    w_pu: float
    l_pd: float
    l_pg: float
    l_pu: float

    def __post_init__(self):
        for name in ("w_pd", "w_pg", "w_pu"):
            if getattr(self, name) < CONTACT + 2 * rule("Cnt.c") - 1e-9:
                raise ValueError(f"{name} = {getattr(self, name)} um is narrower than a contacted Activ stripe (Cnt.a + 2 Cnt.c)")
        if self.w_pd < self.w_pg:
            raise ValueError("the pull-down must be at least as wide as the access device, since they share one Activ stripe")
        for name in ("l_pd", "l_pg", "l_pu"):
            if getattr(self, name) < rule("Gat.a") - 1e-9:
                raise ValueError(f"{name} = {getattr(self, name)} um is below Gat.a")
        length = max(self.l_pd, self.l_pg, self.l_pu)
        pitch = CONTACT / 2 + rule("Cnt.f") + length / 2
        self.a = snap(pitch)
        self.mid = snap(2 * pitch)
        self.b = snap(3 * pitch)
        self.width = snap(4 * pitch)

        # the word-line band: two pull-down end caps and their space (Gat.b), or
        # the word-line Metal1 pad and the bit-line via pad with Metal1 space between
        wl_pad = VIA / 2 + rule("V1.c")
        bl_pad = VIA / 2 + rule("V1.c1")
        self.band = snap(max(rule("Gat.b") / 2 + rule("Gat.c"), wl_pad + rule("M1.b") + bl_pad - CONTACT / 2 - rule("Cnt.c")))
        self.n_bottom = self.band
        self.n_contact = self.band + CONTACT / 2 + rule("Cnt.c")
        self.n_top = self.band + max(self.w_pd, self.w_pg)
        self.well = self.n_top + rule("NW.d")
        self.p_bottom = self.well + rule("NW.c")
        self.p_top = self.p_bottom + self.w_pu
        self.p_contact = snap(self.p_bottom + self.w_pu / 2)

        # the cross-couple poly contacts sit between the two pull-up stripes; the gap is set by
        # Metal1, where the far inverter's strap comes down past the pull-up supply pad
        self.gate_contact = snap(self.p_top + 0.36)
        self.height = snap(2 * self.gate_contact)

        # VSS rail between the bit line and VDD rails on Metal2, below the VDD pad on Metal1
        low = self.n_contact + rule("Mn.a") + rule("Mn.b")
        high = self.p_contact - self.vdd_pad_below - rule("M1.b") - VIA / 2 - rule("V1.c1")
        if low > high + 1e-9:
            raise ValueError(f"no room for the VSS rail between {low:.3f} and {high:.3f} um")
        self.vss_rail = snap((low + high) / 2)

    vdd_pad_below = 0.165
    vdd_pad_above = 0.145

    @property
    def area(self):
        return self.width * self.height


def from_design(point):
    return Geometry(point["pd"]["w"], point["pg"]["w"], point["pu"]["w"], point["pd"]["l"], point["pg"]["l"], point["pu"]["l"])


def lower_half(g):
    """The lower half; the upper half is its half turn about the centre."""
    c, half_via, end = CONTACT / 2, VIA / 2, rule("M1.c1")
    wide = half_via + rule("V1.c")
    shapes = Shapes()

    # activ: the left stripe (pg1 then pd1), widened for pd1 no nearer its gate than Act.c, and the first pull-up
    overhang = c + rule("Cnt.c")
    step = snap(g.b - g.l_pd / 2 - rule("Act.c"))
    shapes.add("Activ", -overhang, g.n_bottom, step, g.n_bottom + g.w_pg)
    shapes.add("Activ", step, g.n_bottom, g.width + overhang, g.n_bottom + g.w_pd)
    shapes.add("Activ", g.mid - overhang, g.p_bottom, g.width + overhang, g.p_top)

    # pg1 on the word line, contacted on the boundary with the next word's cell
    mos(shapes, g.a, g.l_pg, g.n_bottom, g.n_bottom + g.w_pg, "WL", below=g.n_bottom)
    contact(shapes, g.a, 0, "WL", on="GatPoly")

    # pd1 and pu1 on one gate (net qb), contacted between the two pull-ups
    split = (g.n_top + g.p_bottom) / 2
    mos(shapes, g.b, g.l_pd, g.n_bottom, g.n_top, "qb", above=split - g.n_top)
    mos(shapes, g.b, g.l_pu, g.p_bottom, g.p_top, "qb", below=g.p_bottom - split, above=g.gate_contact - g.p_top)
    contact(shapes, g.b, g.gate_contact, "qb", on="GatPoly")

    # diffusion contacts, those on the cell's sides shared with the mirrored neighbour
    for x, net in ((0, "BL"), (g.mid, "q"), (g.width, "VSS")):
        contact(shapes, x, g.n_contact, net)
    for x, net in ((g.mid, "q"), (g.width, "VDD")):
        contact(shapes, x, g.p_contact, net)

    # metal1: node q from the stripe up to the gate contact of pu2 and pd2
    shapes.add("Metal1", g.mid - c, g.n_contact - c - end, g.mid + c, g.p_contact + c, "q")
    shapes.add("Metal1", g.a - c, g.p_contact - c, g.mid + c + end, g.p_contact + c, "q")
    shapes.add("Metal1", g.a - c, g.p_contact - c, g.a + c, g.height - g.gate_contact + c + end, "q")

    # metal1 pads and via1 down from the Metal2 lines
    shapes.add("Metal1", -0.16, g.n_contact - half_via - rule("V1.c1"), 0.16, g.n_contact + half_via + rule("V1.c1"), "BL")
    via_stack(shapes, 0, g.n_contact, "BL")
    shapes.add("Metal1", g.width - wide, g.n_contact - c - end, g.width + wide, g.vss_rail + half_via + rule("V1.c1"), "VSS")
    via_stack(shapes, g.width, g.vss_rail, "VSS")
    shapes.add("Metal1", g.width - 0.155, g.p_contact - g.vdd_pad_below, g.width + 0.155, g.p_contact + g.vdd_pad_above, "VDD")
    via_stack(shapes, g.width, g.p_contact, "VDD")

    # word line: Metal1 and Metal2 pads over the gate contact, Via2 up to the Metal3 strap
    shapes.add("Metal1", g.a - half_via - rule("V1.c1"), -wide, g.a + 0.29, wide, "WL")
    via_stack(shapes, g.a, 0, "WL")
    metal2 = half_via + rule("Mn.c")
    left = g.a - half_via - rule("Mn.c1")
    shapes.add("Metal2", left, -metal2 - 0.005, left + 0.69, metal2 + 0.005, "WL")
    shapes.square("Via2", g.mid, 0, rule("Vn.a"), "WL")

    # metal2 lines along the column
    line = rule("Mn.a") / 2
    reach = half_via + rule("Mn.c1")
    for y, net in ((g.n_contact, "BL"), (g.vss_rail, "VSS"), (g.p_contact, "VDD")):
        shapes.add("Metal2", -reach, y - line, g.width + reach, y + line, net)
    return shapes


def whole(g):
    shapes = lower_half(g)
    for layer, x1, y1, x2, y2, net in list(shapes):
        shapes.add(layer, g.width - x2, g.height - y2, g.width - x1, g.height - y1, TURNED[net])
    reach = VIA / 2 + rule("Mn.c1")
    strap = rule("Mn.a") / 2
    # the n-well and pSD reach past the pull-ups' shared contacts by NW.c and pSD.c
    overhang = CONTACT / 2 + rule("Cnt.c")
    well, implant = overhang + rule("NW.c"), overhang + rule("pSD.c")
    shapes.add("NWell", -well, g.well, g.width + well, g.height - g.well)
    shapes.add("pSD", -implant, g.p_bottom - rule("pSD.i"), g.width + implant, g.height - g.p_bottom + rule("pSD.i"))
    shapes.add("Metal3", g.mid - strap, -reach, g.mid + strap, g.height + reach, "WL")
    shapes.add("prBoundary", 0, 0, g.width, g.height)
    return shapes


def labels(g):
    x = g.width / 2
    return [
        ("Metal2", "BL", x, g.n_contact),
        ("Metal2", "BLB", x, g.height - g.n_contact),
        ("Metal2", "VSS", x, g.vss_rail),
        ("Metal2", "VSS", x, g.height - g.vss_rail),
        ("Metal2", "VDD", x, g.p_contact),
        ("Metal2", "VDD", x, g.height - g.p_contact),
        ("Metal3", "WL", g.mid, g.height / 2),
        ("Metal1", "q", g.mid, (g.n_contact + g.p_contact) / 2),
        ("Metal1", "qb", g.mid, g.height - (g.n_contact + g.p_contact) / 2),
    ]


def draw(layout, g, name="bitcell"):
    return primitives.draw(layout, name, whole(g), labels(g))


def nets(g):
    return whole(g).nets()
