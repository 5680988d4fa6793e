import klayout.db as db

from .rules import GRID, LAYERS, rule


def nm(value):
    steps = round(value / GRID)
    return steps * round(GRID * 1000)


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.indices = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.indices[layer]).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.indices[layer + ".text"]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.indices[layer])).merged()


def centred(canvas, layer, x, y, width, height=None):
    height = width if height is None else height
    return canvas.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contact(canvas, x, y, on="Activ"):
    """A Cont at (x, y); on GatPoly its 0.30 um landing pad is drawn too."""
    size = rule("Cnt.a")
    centred(canvas, "Cont", x, y, size)
    if on == "GatPoly":
        centred(canvas, "GatPoly", x, y, size + 2 * rule("Cnt.d"))


def via_stack(canvas, x, y, top, pads=None):
    """Via1 and Via2 above (x, y) up to Metal2 or Metal3; pads gives each metal's own box as (x1, y1, x2, y2)."""
    pads = pads or {}
    cut = rule("V1.a")
    centred(canvas, "Via1", x, y, cut)
    if top == "Metal3":
        centred(canvas, "Via2", x, y, rule("Vn.a"))
    for metal, box in pads.items():
        canvas.rect(metal, *box)


def mos(canvas, x, length, y1, y2):
    """A gate of the given length across Activ from y1 to y2, with the end caps of Gat.c."""
    cap = rule("Gat.c")
    return canvas.rect("GatPoly", x - length / 2, y1 - cap, x + length / 2, y2 + cap)


def gate(canvas, x, length, y1, y2):
    """A straight GatPoly piece from y1 to y2 (end caps and pads are the caller's)."""
    return canvas.rect("GatPoly", x - length / 2, y1, x + length / 2, y2)


def well_tie(canvas, x1, y1, x2, y2, contacts):
    """N+ Activ inside NWell (NW.e), with contacts at the given points."""
    canvas.rect("Activ", x1, y1, x2, y2)
    for x, y in contacts:
        contact(canvas, x, y)


def substrate_tie(canvas, x1, y1, x2, y2, contacts):
    """P+ Activ in pSD outside NWell, pSD around it by pSD.c1 and at least pSD.k in area."""
    canvas.rect("Activ", x1, y1, x2, y2)
    margin = rule("pSD.c1")
    canvas.rect("pSD", x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    for x, y in contacts:
        contact(canvas, x, y)
