import dataclasses

from .primitives import Canvas, nm
from .rules import rule

# net names of the lower half and their images after the half turn
TURNED = {"BL": "BLB", "q": "qb", "qb": "q", "WL": "WL", "VDD": "VDD", "VSS": "VSS", None: None}

CONTACT = rule("Cnt.a")
VIA = rule("V1.a")


def snap(value):
    return round(value / 0.005) * 0.005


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
    """(layer, x1, y1, x2, y2, net) of the lower half; the upper half is its half turn."""
    c, half_via = CONTACT / 2, VIA / 2
    shapes = []

    def add(layer, x1, y1, x2, y2, net=None):
        shapes.append((layer, x1, y1, x2, y2, net))

    def cut(layer, x, y, size, net=None):
        add(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    # activ: the left stripe (pg1 then pd1), widened for pd1 no nearer its gate than Act.c, and the first pull-up
    overhang = c + rule("Cnt.c")
    step = snap(g.b - g.l_pd / 2 - rule("Act.c"))
    add("Activ", -overhang, g.n_bottom, step, g.n_bottom + g.w_pg)
    add("Activ", step, g.n_bottom, g.width + overhang, g.n_bottom + g.w_pd)
    add("Activ", g.mid - overhang, g.p_bottom, g.width + overhang, g.p_top)

    # word-line gate pg1 with its contact on the boundary
    pad = CONTACT + 2 * rule("Cnt.d")
    add("GatPoly", g.a - g.l_pg / 2, 0, g.a + g.l_pg / 2, g.n_bottom + g.w_pg + rule("Gat.c"), "WL")
    cut("GatPoly", g.a, 0, pad, "WL")
    cut("Cont", g.a, 0, CONTACT, "WL")

    # gate of pd1 and pu1 (net qb) with its contact in the pull-up gap
    split = (g.n_top + g.p_bottom) / 2
    add("GatPoly", g.b - g.l_pd / 2, g.n_bottom - rule("Gat.c"), g.b + g.l_pd / 2, split, "qb")
    add("GatPoly", g.b - g.l_pu / 2, split, g.b + g.l_pu / 2, g.gate_contact, "qb")
    cut("GatPoly", g.b, g.gate_contact, pad, "qb")
    cut("Cont", g.b, g.gate_contact, CONTACT, "qb")

    # diffusion contacts
    for x, net in ((0, "BL"), (g.mid, "q"), (g.width, "VSS")):
        cut("Cont", x, g.n_contact, CONTACT, net)
    for x, net in ((g.mid, "q"), (g.width, "VDD")):
        cut("Cont", x, g.p_contact, CONTACT, net)

    # metal1: node q from the stripe up to the gate contact of pu2 and pd2
    end = rule("M1.c1")
    add("Metal1", g.mid - c, g.n_contact - c - end, g.mid + c, g.p_contact + c, "q")
    add("Metal1", g.a - c, g.p_contact - c, g.mid + c + end, g.p_contact + c, "q")
    add("Metal1", g.a - c, g.p_contact - c, g.a + c, g.height - g.gate_contact + c + end, "q")

    # metal1 pads with via1 to the Metal2 lines
    add("Metal1", -0.16, g.n_contact - half_via - rule("V1.c1"), 0.16, g.n_contact + half_via + rule("V1.c1"), "BL")
    cut("Via1", 0, g.n_contact, VIA, "BL")
    wide = half_via + rule("V1.c")
    add("Metal1", g.width - wide, g.n_contact - c - end, g.width + wide, g.vss_rail + half_via + rule("V1.c1"), "VSS")
    cut("Via1", g.width, g.vss_rail, VIA, "VSS")
    add("Metal1", g.width - 0.155, g.p_contact - g.vdd_pad_below, g.width + 0.155, g.p_contact + g.vdd_pad_above, "VDD")
    cut("Via1", g.width, g.p_contact, VIA, "VDD")

    # word line: contact, Metal1 pad, Via1, Metal2 pad, Via2 to the Metal3 strap
    add("Metal1", g.a - half_via - rule("V1.c1"), -wide, g.a + 0.29, wide, "WL")
    cut("Via1", g.a, 0, VIA, "WL")
    metal2 = half_via + rule("Mn.c")
    left = g.a - half_via - rule("Mn.c1")
    add("Metal2", left, -metal2 - 0.005, left + 0.69, metal2 + 0.005, "WL")
    cut("Via2", g.mid, 0, VIA, "WL")

    # metal2 lines along the column
    line = rule("Mn.a") / 2
    reach = half_via + rule("Mn.c1")
    for y, net in ((g.n_contact, "BL"), (g.vss_rail, "VSS"), (g.p_contact, "VDD")):
        add("Metal2", -reach, y - line, g.width + reach, y + line, net)
    return shapes


def whole(g):
    shapes = lower_half(g)
    turned = [(layer, g.width - x2, g.height - y2, g.width - x1, g.height - y1, TURNED[net]) for layer, x1, y1, x2, y2, net in shapes]
    reach = VIA / 2 + rule("Mn.c1")
    strap = rule("Mn.a") / 2
    wells = [
        ("NWell", -0.46, g.well, g.width + 0.46, g.height - g.well, None),
        ("pSD", -0.33, g.p_bottom - rule("pSD.i"), g.width + 0.33, g.height - g.p_bottom + rule("pSD.i"), None),
        ("Metal3", g.mid - strap, -reach, g.mid + strap, g.height + reach, "WL"),
        ("prBoundary", 0, 0, g.width, g.height, None),
    ]
    return shapes + turned + wells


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
    ]


def draw(layout, g, name="bitcell"):
    canvas = Canvas(layout, name)
    for layer, x1, y1, x2, y2, _ in whole(g):
        canvas.rect(layer, x1, y1, x2, y2)
    for layer, text, x, y in labels(g):
        canvas.label(layer, text, x, y)
    return canvas


def nets(g):
    """{net: {metal: [(x1, y1, x2, y2)]}} of the drawn metal."""
    found = {}
    for layer, x1, y1, x2, y2, net in whole(g):
        if layer.startswith("Metal"):
            found.setdefault(net, {}).setdefault(layer, []).append(tuple(nm(v) / 1000 for v in (x1, y1, x2, y2)))
    return found
