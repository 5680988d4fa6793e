import klayout.db as db

from . import bitcell, primitives, tap
from .primitives import Shapes, nm
from .rules import rule

NAME = "array8x8"
WORDS = 8
BITS = 8
STUB = 0.40
VDD_STRAP = 0.30
VSS_STRAP = 1.30


def ports():
    return [f"WL{k}" for k in range(WORDS)] + [f"BL{j}" for j in range(BITS)] + [f"BLB{j}" for j in range(BITS)] + ["VDD", "VSS"]


class Placement:
    """A cell placed at (x, y), turned over along x and/or y within its own width and height."""

    def __init__(self, cell, x, y, width, height, flip_x, flip_y, nets):
        self.cell, self.x, self.y = cell, x, y
        self.width, self.height = width, height
        self.flip_x, self.flip_y = flip_x, flip_y
        self.nets = nets

    def trans(self):
        x, y = nm(self.x), nm(self.y)
        if self.flip_x and self.flip_y:
            return db.Trans(2, False, x + nm(self.width), y + nm(self.height))
        if self.flip_x:
            return db.Trans(2, True, x + nm(self.width), y)
        if self.flip_y:
            return db.Trans(0, True, x, y + nm(self.height))
        return db.Trans(0, False, x, y)

    def point(self, px, py):
        px = self.width - px if self.flip_x else px
        py = self.height - py if self.flip_y else py
        return self.x + px, self.y + py

    def shapes(self, local):
        placed = Shapes()
        for layer, x1, y1, x2, y2, net in local:
            (ax, ay), (bx, by) = self.point(x1, y1), self.point(x2, y2)
            placed.add(layer, ax, ay, bx, by, self.nets.get(net, net))
        return placed


def column_nets(bit):
    return {"BL": f"BL{bit}", "BLB": f"BLB{bit}"}


def placements(g):
    """Every tap and bitcell of the array: column j along x with a tap at each end, the columns stacked along y."""
    placed = []
    for bit in range(BITS):
        y, flip_y = bit * g.height, bit % 2 == 1
        nets = column_nets(bit)
        placed.append(Placement("bitcell_tap", STUB, y, tap.WIDTH, g.height, False, flip_y, nets))
        for word in range(WORDS):
            x = STUB + tap.WIDTH + word * g.width
            cell_nets = nets | {"WL": f"WL{word}", "q": f"q_{bit}_{word}", "qb": f"qb_{bit}_{word}"}
            placed.append(Placement("bitcell", x, y, g.width, g.height, word % 2 == 1, flip_y, cell_nets))
        x = STUB + tap.WIDTH + WORDS * g.width
        placed.append(Placement("bitcell_tap", x, y, tap.WIDTH, g.height, True, flip_y, nets))
    return placed


def outline(g):
    return STUB + 2 * tap.WIDTH + WORDS * g.width, BITS * g.height


def top_shapes(g):
    """What the array adds over its cells: the bit-line stubs outside the taps and the supply straps."""
    shapes = Shapes()
    width, height = outline(g)
    line = rule("Mn.a") / 2
    for bit in range(BITS):
        column = Placement("bitcell_tap", STUB, bit * g.height, tap.WIDTH, g.height, False, bit % 2 == 1, column_nets(bit))
        for local_y, net in ((g.n_contact, "BL"), (g.height - g.n_contact, "BLB")):
            _, y = column.point(0, local_y)
            shapes.add("Metal2", 0, y - line, STUB, y + line, column.nets[net])

    # supply straps on Metal3 over both columns of taps, joining every column's VDD and VSS
    for left in (True, False):
        origin = STUB if left else width - tap.WIDTH
        for local_x, net, rails in ((VDD_STRAP, "VDD", (g.p_contact, g.height - g.p_contact)), (VSS_STRAP, "VSS", (g.vss_rail, g.height - g.vss_rail))):
            x = origin + (local_x if left else tap.WIDTH - local_x)
            shapes.add("Metal3", x - line, 0, x + line, height, net)
            for bit in range(BITS):
                column = Placement("bitcell_tap", 0, bit * g.height, tap.WIDTH, g.height, False, bit % 2 == 1, {})
                for rail in rails:
                    _, y = column.point(0, rail)
                    shapes.square("Via2", x, y, rule("Vn.a"), net)
    shapes.add("prBoundary", 0, 0, width, height)
    return shapes


def labels(g):
    width, height = outline(g)
    found = []
    for word in range(WORDS):
        found.append(("Metal3", f"WL{word}", STUB + tap.WIDTH + word * g.width + g.mid, g.height / 2))
    for bit in range(BITS):
        column = Placement("bitcell_tap", STUB, bit * g.height, tap.WIDTH, g.height, False, bit % 2 == 1, {})
        for local_y, net in ((g.n_contact, f"BL{bit}"), (g.height - g.n_contact, f"BLB{bit}")):
            found.append(("Metal2", net, STUB / 2, column.point(0, local_y)[1]))
    found.append(("Metal3", "VDD", STUB + VDD_STRAP, height / 2))
    found.append(("Metal3", "VSS", STUB + VSS_STRAP, height / 2))
    return found


def flat(g, size):
    """All shapes of the array with array-level net names, for its LEF and for checks."""
    local = {"bitcell": bitcell.whole(g), "bitcell_tap": tap.shapes(g, size)}
    shapes = Shapes()
    for placement in placements(g):
        shapes.extend(placement.shapes(local[placement.cell]))
    shapes.extend(top_shapes(g))
    return shapes


def draw(layout, g, cells, name=NAME):
    """The array as instances of the drawn bitcell and bitcell_tap (cells maps their names to klayout cells)."""
    top = layout.create_cell(name)
    for placement in placements(g):
        top.insert(db.CellInstArray(cells[placement.cell].cell_index(), placement.trans()))
    primitives.draw_into(layout, top, top_shapes(g), labels(g))
    return top


def draw_strip(layout, cells, g, name="bitcell_strip"):
    """A tap, one bitcell and a tap, as a column of one cell, for the own rule scripts."""
    top = layout.create_cell(name)
    row = [("bitcell_tap", 0, tap.WIDTH, False), ("bitcell", tap.WIDTH, g.width, False), ("bitcell_tap", tap.WIDTH + g.width, tap.WIDTH, True)]
    for cell, x, width, flip_x in row:
        top.insert(db.CellInstArray(cells[cell].cell_index(), Placement(cell, x, 0, width, g.height, flip_x, False, {}).trans()))
    return top
