import math

import klayout.db as db

from .rules import GRID, LAYERS, rule

CONTACT = rule("Cnt.a")
VIA = rule("V1.a")


def nm(value):
    return round(value / GRID) * round(GRID * 1000)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    # the small allowance keeps an exact multiple of the grid from moving down a step
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


class Shapes(list):
    """Rectangles as (layer, x1, y1, x2, y2, net) in um; net is None for wells, implants and the boundary."""

    def add(self, layer, x1, y1, x2, y2, net=None):
        self.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def square(self, layer, x, y, size, net=None):
        self.add(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def nets(self):
        """{net: {metal: [box]}} of the metal, on the 5 nm grid."""
        found = {}
        for layer, x1, y1, x2, y2, net in self:
            if layer.startswith("Metal"):
                found.setdefault(net, {}).setdefault(layer, []).append(tuple(nm(value) / 1000 for value in (x1, y1, x2, y2)))
        return found


def contact(shapes, x, y, net, on="Activ"):
    """A Cont at (x, y); on GatPoly with its landing pad (Cnt.d all round)."""
    shapes.square("Cont", x, y, CONTACT, net)
    if on == "GatPoly":
        shapes.square("GatPoly", x, y, CONTACT + 2 * rule("Cnt.d"), net)


def via_stack(shapes, x, y, net, top="Metal2"):
    """Via1 at (x, y), and Via2 too when the stack reaches Metal3; the metal pads are the caller's."""
    shapes.square("Via1", x, y, VIA, net)
    if top == "Metal3":
        shapes.square("Via2", x, y, rule("Vn.a"), net)


def mos(shapes, x, length, y1, y2, net, below=None, above=None):
    """The gate of a MOS device across Activ from y1 to y2, extended by Gat.c unless told otherwise."""
    below = rule("Gat.c") if below is None else below
    above = rule("Gat.c") if above is None else above
    shapes.add("GatPoly", x - length / 2, y1 - below, x + length / 2, y2 + above, net)


def well_tie(shapes, x1, y1, x2, y2, contacts, net):
    """N+ Activ inside NWell (the NWell and its NW.e margin are the caller's)."""
    shapes.add("Activ", x1, y1, x2, y2)
    for x, y in contacts:
        contact(shapes, x, y, net)


def substrate_tie(shapes, x1, y1, x2, y2, contacts, net):
    """P+ Activ in pSD (pSD.c1 all round) outside NWell."""
    shapes.add("Activ", x1, y1, x2, y2)
    margin = rule("pSD.c1")
    shapes.add("pSD", x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    area = (x2 - x1 + 2 * margin) * (y2 - y1 + 2 * margin)
    if area < rule("pSD.k"):
        raise ValueError(f"a substrate tie of {x2 - x1:.3f} by {y2 - y1:.3f} um has {area:.3f} um2 of pSD, below pSD.k")
    for x, y in contacts:
        contact(shapes, x, y, net)


def rppd(shapes, x, y, width, length, nets):
    """A p+ poly resistor along y whose body, the GatPoly under SalBlock, is width wide and runs from y to y + length.

    Each head holds a row of contacts Rppd.c from the SalBlock, so the extracted length is exactly the SalBlock's.
    nets are the lower and upper head's. Returns the head contacts as [(x, y, net)]; their Metal1 is the caller's.
    """
    if width < rule("Rppd.a") - 1e-9:
        raise ValueError(f"an rppd width of {width:g} um is below Rppd.a ({rule('Rppd.a'):g} um)")
    if length < rule("Rppd.e") - 1e-9:
        raise ValueError(f"an rppd length of {length:g} um is below the SalBlock length of Rppd.e ({rule('Rppd.e'):g} um)")
    left = snap(x - width / 2)
    right = round(left + width, 3)
    head = rule("Rppd.c") + CONTACT + rule("Cnt.d")
    shapes.add("GatPoly", left, y - head, right, y + length + head)
    shapes.add("PolyRes", left, y, right, y + length)
    shapes.add("SalBlock", left - rule("Sal.c"), y, right + rule("Sal.c"), y + length)

    # pSD and EXTBlock also cover the SalBlock's side extension
    side = max(rule("Rppd.b"), rule("Rppd.d"), rule("Sal.c"))
    end = max(rule("Rppd.b"), rule("Rppd.d"))
    for layer in ("pSD", "EXTBlock"):
        shapes.add(layer, left - side, y - head - end, right + side, y + length + head + end)

    rows = ((y - rule("Rppd.c") - CONTACT / 2, nets[0]), (y + length + rule("Rppd.c") + CONTACT / 2, nets[1]))
    placed = []
    for row, net in rows:
        for spot in rppd_contacts(x, width):
            contact(shapes, spot, row, net)
            placed.append((spot, round(row, 4), net))
    return placed


def rppd_contacts(x, width):
    """x of the contacts across an rppd head centred on x, Cnt.b apart and Cnt.d inside its GatPoly."""
    left = snap(x - width / 2)
    pitch = CONTACT + rule("Cnt.b")
    count = max(1, math.floor((width - 2 * rule("Cnt.d") + rule("Cnt.b")) / pitch + 1e-6))
    first = left + width / 2 - (count - 1) * pitch / 2
    return [snap(first + k * pitch) for k in range(count)]


def draw(layout, name, shapes, labels):
    return draw_into(layout, layout.create_cell(name), shapes, labels)


def draw_into(layout, cell, shapes, labels):
    for layer, x1, y1, x2, y2, _ in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    return cell
