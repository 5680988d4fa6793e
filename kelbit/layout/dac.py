import math

from .. import dac
from . import primitives
from .primitives import CONTACT, VIA, Shapes, contact, mos, rppd, snap
from .rules import GRID, rule

NAME = dac.NAME
LEVELS = dac.BITS
SWITCHES = ("switch_n", "switch_p", "inverter_n", "inverter_p")

# widths of the lines: Metal1 wide enough for Via1 on it, Metal2 and Metal3 at Mn.a
TRACK = VIA / 2 + rule("V1.c")
LINE = rule("Mn.a") / 2
PAD = CONTACT / 2 + rule("Cnt.d")

# a via's metal reaches this far past its centre along a line (via half width and endcap)
END = VIA / 2 + rule("V1.c1")
CONTACT_PITCH = CONTACT + rule("Cnt.b")
RAIL = CONTACT / 2 + rule("M1.c1")


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def gate_line(shapes, x, length, y1, y2, net):
    """A GatPoly line of the given length (along x) from y1 to y2, its left edge on the grid."""
    left = snap(x - length / 2)
    mos(shapes, left + length / 2, length, min(y1, y2), max(y1, y2), net, below=0, above=0)


class Pair:
    """An nmos row and a pmos row facing each other across a channel of Metal1 gate lines.

    up is +1 where the pmos row lies above the channel and -1 where it lies below. n_edge and p_edge
    are the Activ edges on the channel side; the rows grow away from the channel.
    """

    def __init__(self, n_edge, up, n_row, p_row, tracks):
        self.n_edge, self.up, self.n_row, self.p_row = n_edge, up, n_row, p_row

        # an nmos gate that must cross a pmos gate of its column turns aside in the jog lane
        self.jog = (n_edge + up * rule("Gat.c"), n_edge + up * (rule("Gat.c") + rule("Gat.a")))
        y = n_edge + up * (rule("Gat.c") + rule("Gat.a") + rule("Gat.b") + PAD)
        self.tracks = {}
        previous = None
        for net in tracks:
            if previous is not None:
                # the n and p gate lines of one bit take contacts in the same column
                pitch = 2 * TRACK + rule("M1.b")
                if previous[2:] == net[2:]:
                    pitch = max(pitch, 2 * PAD + rule("Gat.b"))
                y += up * pitch
            self.tracks[net] = round(y, 4)
            previous = net

        # the last line keeps M1.b from the rows' contact columns, which end 5 nm inside Activ
        inset = rule("Cnt.c") + CONTACT / 2 - END
        self.p_edge = round(y + up * (TRACK + rule("M1.b") - inset), 4)

    def activ(self, kind, width):
        edge = self.n_edge if kind == "n" else self.p_edge
        away = -self.up if kind == "n" else self.up
        return tuple(sorted((edge, round(edge + away * width, 4))))

    def row(self, kind):
        return self.activ(kind, self.n_row if kind == "n" else self.p_row)

    def outer(self, kind):
        low, high = self.row(kind)
        toward = -self.up if kind == "n" else self.up
        return high if toward > 0 else low


class Floorplan:
    """Coordinates of dac6 in um, origin at the lower left of its boundary.

    The string runs along x at the top, its units alternating in direction so that each tap is a
    Metal1 strap between two heads. Below it lie two pairs of rows: level 0 of the tree and the
    inverter of bit 0 (pair A, nmos on top), then levels 1 to 5 in in-order and the other inverters
    (pair B, pmos on top), sharing one n-well. Each contact column carries its net on Metal2 across
    its pair, and the tree's inner nets run on Metal3.
    """

    def __init__(self, point):
        self.point = point
        for name in SWITCHES:
            width, length = point[name]["w"], point[name]["l"]
            if width < CONTACT + 2 * rule("Cnt.c") - 1e-9:
                raise ValueError(f"{name}.w = {width:g} um is narrower than a contacted Activ stripe (Cnt.a + 2 Cnt.c)")
            if length < rule("Gat.a") - 1e-9:
                raise ValueError(f"{name}.l = {length:g} um is below Gat.a")
        unit = point["unit"]
        if unit["w"] < rule("Rppd.a") - 1e-9:
            raise ValueError(f"unit.w = {unit['w']:g} um is below Rppd.a")
        if unit["l"] < rule("Rppd.e") - 1e-9:
            raise ValueError(f"unit.l = {unit['l']:g} um is below Rppd.e")
        self.kept = set(dac.units(point))

        # columns: contacts cp apart inside a structure, structures S apart, resistors S / 2 apart
        self.length = max(point[name]["l"] for name in SWITCHES)
        self.cp = round(CONTACT + 2 * rule("Cnt.f") + self.length, 4)
        self.cc = CONTACT / 2 + rule("Cnt.c")
        structure = 2 * self.cp + 2 * self.cc + rule("Act.b")
        self.rp = snap_up(max(structure / 2, unit["w"] + rule("Gat.b")))
        self.S = round(2 * self.rp, 4)

        # the tap columns of level 0 land on the straps: tap 2i on the lower one, tap 2i + 1 on the upper one
        low, high = max(0.0, self.rp - 2 * self.cp), min(self.rp, 2 * self.rp - 2 * self.cp)
        self.shift = snap((low + high) / 2)
        self.x0 = round((LEVELS - 1) * self.S + self.cc + rule("NW.c"), 4)
        self.xr = round(self.x0 - self.shift, 4)

        n_row = max(point["switch_n"]["w"], point["inverter_n"]["w"])
        p_row = max(point["switch_p"]["w"], point["inverter_p"]["w"])
        tie = CONTACT + 2 * rule("Cnt.c")
        implant = tie + 2 * rule("pSD.c1")

        # substrate tie along the bottom
        self.tie_low = implant / 2

        # pair B: levels 1 to 5 and the inverters of bits 1 to 5
        upper = [f"dn{bit}" for bit in range(1, LEVELS)] + [f"dp{bit}" for bit in range(1, LEVELS)]
        self.b = Pair(round(implant + rule("pSD.j") + n_row, 4), 1, n_row, p_row, upper)

        # n-well tie between the pmos rows, each row's pSD keeping pSD.d1 from it
        gap = self.b.outer("p")
        self.well_tie = round(gap + rule("pSD.i") + rule("pSD.d1") + tie / 2, 4)
        top = round(gap + 2 * (rule("pSD.i") + rule("pSD.d1")) + tie, 4)
        self.dogleg = round((gap + top) / 2, 4)

        # pair A: level 0 and the inverter of bit 0
        p_edge = round(top + p_row, 4)
        probe = Pair(0.0, -1, n_row, p_row, ["dn0", "dp0"])
        self.a = Pair(round(p_edge - probe.p_edge, 4), -1, n_row, p_row, ["dn0", "dp0"])
        self.tie_high = round(self.a.outer("n") + rule("pSD.j") + implant / 2, 4)

        # the string, EXTB.c above the tie's pSD
        bottom = round(self.tie_high + implant / 2 + rule("EXTB.c"), 4)
        end = max(rule("Rppd.b"), rule("Rppd.d"))
        head = rule("Rppd.c") + CONTACT + rule("Cnt.d")
        self.body = round(bottom + end + head, 4)
        self.strap_low = round(self.body - rule("Rppd.c") - CONTACT / 2, 4)
        self.strap_high = round(self.body + unit["l"] + rule("Rppd.c") + CONTACT / 2, 4)
        self.height = snap_up(self.body + unit["l"] + head + end)

        # the reference lines beside the outer tap columns, and the ground line down the right side
        last = self.column(2 ** (LEVELS - 1) - 1, 2)
        self.vrefl_line = round(min(self.column(0, 0) - 2 * LINE - rule("Mn.b"), self.x(0)), 4)
        self.vrefh_line = round(max(last + 2 * LINE + rule("Mn.b"), self.x(2 ** LEVELS)), 4)
        self.ground_line = round(last + 2 * LINE + rule("Mn.b"), 4)
        side = max(rule("Rppd.b"), rule("Rppd.d"), rule("Sal.c"))
        self.well_right = round(last + self.cc + rule("NW.c"), 4)
        self.width = snap_up(max(self.x(2 ** LEVELS) + unit["w"] / 2 + side, self.vrefh_line + END, self.ground_line + END, self.well_right))

    def x(self, position):
        """Centre of string position 0 (the low dummy) to 64 (the high dummy)."""
        return round(self.xr + self.rp * position, 4)

    def column(self, position, index):
        """x of contact column index (0, 1 or 2) of the tree structure at position."""
        return round(self.x0 + self.S * position + self.cp * index, 4)

    def gate(self, position, index):
        """x of the gate between columns index and index + 1."""
        return round(self.column(position, index) + self.cp / 2, 4)

    def aside(self, position):
        """x of the jog line in the Activ gap right of a structure."""
        return round(self.column(position, 2) + (self.S - 2 * self.cp) / 2, 4)

    @property
    def area(self):
        return self.width * self.height


def in_order(level, index):
    """Position of a tree structure of levels 1 to 5 in the in-order row of pair B."""
    return (2 * index + 1) * 2 ** (level - 1) - 1


def contact_rows(low, high, toward_low):
    """Centres of a column of contacts in Activ from low to high, starting at the channel-side end."""
    inset = rule("Cnt.c") + CONTACT / 2
    count = max(1, math.floor((high - low - 2 * rule("Cnt.c") + rule("Cnt.b")) / CONTACT_PITCH + 1e-6))
    if toward_low:
        return [round(low + inset + k * CONTACT_PITCH, 4) for k in range(count)]
    return [round(high - inset - k * CONTACT_PITCH, 4) for k in range(count)]


def diffusion(shapes, x, activ, channel_low, net, via=True):
    """Contacts of one source or drain column with their Metal1 strip and, every other contact, Via1.

    Returns the centres of the vias (or of the contacts, without via)."""
    rows = contact_rows(*activ, channel_low)
    for y in rows:
        contact(shapes, x, y, net)

    # a lone contact's strip is lengthened away from the channel to M1.d
    low, high = min(rows) - END, max(rows) + END
    short = snap_up(rule("M1.d") / (2 * TRACK)) - (high - low)
    if short > 0:
        low, high = (low, high + short) if channel_low else (low - short, high)
    shapes.add("Metal1", x - TRACK, low, x + TRACK, high, net)
    if not via:
        return rows
    vias = rows[::2]
    for y in vias:
        shapes.square("Via1", x, y, VIA, net)
    return vias


def column_line(shapes, x, y1, y2, net):
    """Metal2 along y at x, reaching Mn.c1 past the vias at its ends."""
    shapes.add("Metal2", x - LINE, min(y1, y2) - END, x + LINE, max(y1, y2) + END, net)


def track_line(shapes, x1, x2, y, net):
    """Metal3 along x at y, reaching Mn.c1 past the vias at its ends."""
    shapes.add("Metal3", min(x1, x2) - END, y - LINE, max(x1, x2) + END, y + LINE, net)


def via2(shapes, x, y, net):
    shapes.square("Via2", x, y, rule("Vn.a"), net)


def gate_contact(shapes, x, y, net):
    contact(shapes, snap(x), y, net, on="GatPoly")


def transmission_gates(shapes, f, pair, position, level, a, out, b):
    """Gate 2i (a to out) and gate 2i + 1 (b to out) of a level as nmos and pmos pairs at a position."""
    en, enb = f"dn{level}", f"dp{level}"
    sizes = {"n": f.point["switch_n"], "p": f.point["switch_p"]}
    x = [f.column(position, index) for index in range(3)]
    vias = {}
    for kind in ("n", "p"):
        activ = pair.activ(kind, sizes[kind]["w"])
        shapes.add("Activ", x[0] - f.cc, activ[0], x[2] + f.cc, activ[1])
        channel_low = (kind == "n") == (pair.up < 0)
        for index, net in enumerate((a, out, b)):
            vias[kind, index] = diffusion(shapes, x[index], activ, channel_low, net)

    # nmos gate 2i on dn, gate 2i + 1 on dp; the pmos gates the other way round
    tracks = pair.tracks
    left, right = f.gate(position, 0), f.gate(position, 1)
    n_activ, p_activ = pair.activ("n", sizes["n"]["w"]), pair.activ("p", sizes["p"]["w"])
    n_outer = n_activ[0] if pair.up > 0 else n_activ[1]
    p_outer = p_activ[1] if pair.up > 0 else p_activ[0]
    cap = pair.up * rule("Gat.c")
    length_n, length_p = sizes["n"]["l"], sizes["p"]["l"]

    gate_line(shapes, left, length_n, n_outer - cap, tracks[en] + pair.up * PAD, en)
    gate_contact(shapes, left, tracks[en], en)
    gate_line(shapes, left, length_p, p_outer + cap, tracks[enb] - pair.up * PAD, enb)
    gate_contact(shapes, left, tracks[enb], enb)
    gate_line(shapes, right, length_p, p_outer + cap, tracks[en] - pair.up * PAD, en)
    gate_contact(shapes, right, tracks[en], en)

    # the nmos gate 2i + 1 meets the pmos gate of its column, so it turns into the Activ gap
    aside = f.aside(position)
    jog_low, jog_high = sorted(pair.jog)
    gate_line(shapes, right, length_n, n_outer - cap, pair.jog[1], enb)
    shapes.add("GatPoly", snap(right - length_n / 2), jog_low, aside + rule("Gat.a") / 2, jog_high, enb)
    gate_line(shapes, aside, rule("Gat.a"), pair.jog[0], tracks[enb] + pair.up * PAD, enb)
    gate_contact(shapes, aside, tracks[enb], enb)
    return x, vias


def inverters(shapes, f, pair, position, bit, input_net):
    """The bit's two inverters on one structure: input to dn (left gate), dn to dp (right gate), sources shared."""
    dn, dp = f"dn{bit}", f"dp{bit}"
    sizes = {"n": f.point["inverter_n"], "p": f.point["inverter_p"]}
    x = [f.column(position, index) for index in range(3)]
    vias = {}
    for kind, supply in (("n", "VSS"), ("p", "VREFH")):
        activ = pair.activ(kind, sizes[kind]["w"])
        shapes.add("Activ", x[0] - f.cc, activ[0], x[2] + f.cc, activ[1])
        channel_low = (kind == "n") == (pair.up < 0)
        for index, net in enumerate((dn, supply, dp)):
            vias[kind, index] = diffusion(shapes, x[index], activ, channel_low, net, via=index != 1)

    # each input is one gate line across the channel
    tracks = pair.tracks
    n_activ, p_activ = pair.activ("n", sizes["n"]["w"]), pair.activ("p", sizes["p"]["w"])
    n_outer = n_activ[0] if pair.up > 0 else n_activ[1]
    p_outer = p_activ[1] if pair.up > 0 else p_activ[0]
    cap = pair.up * rule("Gat.c")
    for index, net, track in ((0, input_net, dp), (1, dn, dn)):
        gx = f.gate(position, index)
        if sizes["n"]["l"] == sizes["p"]["l"]:
            gate_line(shapes, gx, sizes["n"]["l"], n_outer - cap, p_outer + cap, net)
        else:
            # each device keeps its own length, joined by a line of the shorter one across the channel
            gate_line(shapes, gx, sizes["n"]["l"], n_outer - cap, pair.n_edge + pair.up * rule("Gat.c"), net)
            gate_line(shapes, gx, sizes["p"]["l"], p_outer + cap, pair.p_edge - pair.up * rule("Gat.c"), net)
            gate_line(shapes, gx, min(sizes["n"]["l"], sizes["p"]["l"]), pair.n_edge, pair.p_edge, net)
        gate_contact(shapes, gx, tracks[track], net)
    return x, vias


def string(shapes, f):
    """The resistor row, its straps and the Metal2 of its taps down to level 0."""
    unit = f.point["unit"]
    for position in range(2 ** LEVELS + 1):
        if position == 0:
            ends = ("VREFL", "VREFL")
        elif position == 2 ** LEVELS:
            ends = ("VREFH", "VREFH")
        elif position in f.kept:
            low, high = dac.tap(position - 1), dac.tap(position)
            ends = (low, high) if position % 2 else (high, low)
        else:
            continue
        rppd(shapes, f.x(position), f.body, unit["w"], unit["l"], ends)

    # a strap reaches past the outer contacts of each head it joins; an opened unit keeps its neighbours' straps
    def strap(first, last, y, net, *more):
        spots = primitives.rppd_contacts(f.x(first), unit["w"]) + primitives.rppd_contacts(f.x(last), unit["w"])
        spots += [spot for extra in more for spot in (extra - END + RAIL, extra + END - RAIL)]
        shapes.add("Metal1", min(spots) - RAIL, y - TRACK, max(spots) + RAIL, y + TRACK, net)

    top = 2 ** LEVELS
    for tap in range(top):
        y = f.strap_low if tap % 2 == 0 else f.strap_high
        extra = [f.vrefl_line] if tap == 0 else [f.vrefh_line] if tap == top - 1 else []
        strap(tap, tap + 1, y, dac.tap(tap), *extra)
    strap(0, 0, f.strap_high, "VREFL", f.vrefl_line)
    strap(top, top, f.strap_low, "VREFH", f.vrefh_line)

    # the dummies' far heads reach their reference through a Metal2 line over the dummy or beside the outer tap column
    for x, net in ((f.vrefl_line, "VREFL"), (f.vrefh_line, "VREFH")):
        column_line(shapes, x, f.strap_low, f.strap_high, net)
        for y in (f.strap_low, f.strap_high):
            shapes.square("Via1", x, y, VIA, net)

    # each tap's via on its strap, over the level-0 column that carries it
    for position in range(2 ** (LEVELS - 1)):
        for index, tap in ((0, 2 * position), (2, 2 * position + 1)):
            x = f.column(position, index)
            y = f.strap_low if tap % 2 == 0 else f.strap_high
            shapes.square("Via1", x, y, VIA, dac.tap(tap))
            shapes.add("Metal1", x - END, y - TRACK, x + END, y + TRACK, dac.tap(tap))


def ties(shapes, f):
    """Substrate ties under pair B and between pair A and the string, the n-well tie between the pmos rows."""
    half = (CONTACT + 2 * rule("Cnt.c")) / 2
    margin = rule("pSD.c1")
    for y in (f.tie_low, f.tie_high):
        left, right = margin, round(f.width - margin, 4)
        spots = [(x, y) for x in spread(left + rule("Cnt.c") + CONTACT / 2, right - rule("Cnt.c") - CONTACT / 2)]
        primitives.substrate_tie(shapes, left, y - half, right, y + half, spots, "VSS")
        shapes.add("Metal1", left, y - RAIL, right, y + RAIL, "VSS")

    left, right = rule("NW.e"), round(f.well_right - rule("NW.e"), 4)
    y = f.well_tie
    spots = [(x, y) for x in spread(left + rule("Cnt.c") + CONTACT / 2, right - rule("Cnt.c") - CONTACT / 2)]
    primitives.well_tie(shapes, left, y - half, right, y + half, spots, "VREFH")
    shapes.add("Metal1", left, y - RAIL, right, y + RAIL, "VREFH")


def spread(first, last, pitch=0.51):
    count = max(1, math.floor((last - first) / pitch + 1e-6) + 1)
    start = snap(first + (last - first - (count - 1) * pitch) / 2)
    return [round(start + k * pitch, 4) for k in range(count)]


def wells(shapes, f):
    """The n-well over both pmos rows and the tie between them, and each pmos row's pSD."""
    b_low = f.b.p_edge - rule("NW.c")
    a_high = f.a.p_edge + rule("NW.c")
    shapes.add("NWell", 0, b_low, f.well_right, a_high)
    implant = rule("pSD.i")
    for pair, first in ((f.b, -LEVELS + 1), (f.a, -1)):
        low, high = pair.row("p")
        last = 2 ** (LEVELS - 1) - 1 if pair is f.a else 2 ** (LEVELS - 1) - 2
        shapes.add("pSD", f.column(first, 0) - f.cc - implant, low - implant, f.column(last, 2) + f.cc + implant, high + implant)


def shapes(point):
    """(layer, x1, y1, x2, y2, net) of dac6 for a design point."""
    f = Floorplan(point)
    found = Shapes()
    string(found, f)
    ties(found, f)
    wells(found, f)
    bus_end = {}

    # level 0 under the string: tap 2i, node(1, i), tap 2i + 1
    for index in range(2 ** (LEVELS - 1)):
        nets = (dac.node(0, 2 * index), dac.node(1, index), dac.node(0, 2 * index + 1))
        x, vias = transmission_gates(found, f, f.a, index, 0, *nets)
        for column in (0, 2):
            tap = 2 * index + column // 2
            strap = f.strap_low if tap % 2 == 0 else f.strap_high
            column_line(found, x[column], min(vias["p", column]), strap, nets[column])
        column_line(found, x[1], max(vias["n", 1]), f.dogleg, nets[1])

        # the Metal2 dogleg to the column of level 1 that takes this node
        parent = in_order(1, index // 2)
        target = f.column(parent, 0 if index % 2 == 0 else 2)
        found.add("Metal2", target - LINE, f.dogleg - LINE, x[1] + LINE, f.dogleg + LINE, nets[1])
        bus_end["a"] = f.aside(index)

    # tap 63 also reaches the n-well tie's Metal1, which carries VREFH to the inverters
    last = f.column(2 ** (LEVELS - 1) - 1, 2)
    column_line(found, last, f.strap_high, f.well_tie, "VREFH")
    found.square("Via1", last, f.well_tie, VIA, "VREFH")

    # levels 1 to 5 in in-order, with their inner nets on Metal3 above the channel of pair B
    for level in range(1, LEVELS):
        for index in range(2 ** (LEVELS - 1 - level)):
            position = in_order(level, index)
            nets = (dac.node(level, 2 * index), dac.node(level + 1, index), dac.node(level, 2 * index + 1))
            x, vias = transmission_gates(found, f, f.b, position, level, *nets)
            for column in range(3):
                low = min(vias["n", column])
                high = max(vias["p", column])
                if level == 1 and column != 1:
                    high = f.dogleg
                column_line(found, x[column], low, high, nets[column])

            # this structure's output to its parent's input, or VOUT to the right edge
            y = rail(f, level)
            if level < LEVELS - 1:
                parent = in_order(level + 1, index // 2)
                target = f.column(parent, 0 if index % 2 == 0 else 2)
                track_line(found, x[1], target, y, nets[1])
                via2(found, x[1], y, nets[1])
                via2(found, target, y, nets[1])
            else:
                track_line(found, x[1], f.width - END, y, nets[1])
                via2(found, x[1], y, nets[1])
            bus_end["b"] = max(bus_end.get("b", 0), f.aside(position))

    # inverters at the left end of each pair, bit 0 in pair A
    inputs = {}
    for bit in range(LEVELS):
        pair, position = (f.a, -1) if bit == 0 else (f.b, -bit)
        x, vias = inverters(found, f, pair, position, bit, dac.ports()[LEVELS - 1 - bit])
        for column, net in ((0, f"dn{bit}"), (2, f"dp{bit}")):
            column_line(found, x[column], min(vias["n", column] + vias["p", column]), max(vias["n", column] + vias["p", column]), net)
            y = pair.tracks[net]
            found.square("Via1", x[column], y, VIA, net)
        inputs[bit] = (pair, x)

        # the sources run on Metal1 to the substrate tie and to the n-well tie
        for kind, y in (("n", f.tie_high if pair is f.a else f.tie_low), ("p", f.well_tie)):
            rows = vias[kind, 1]
            found.add("Metal1", x[1] - TRACK, min(min(rows) - END, y), x[1] + TRACK, max(max(rows) + END, y), "VSS" if kind == "n" else "VREFH")

    # gate buses from each bit's inverter to the end of its row
    for bit in range(LEVELS):
        pair, x = inputs[bit]
        end = bus_end["a" if pair is f.a else "b"] + RAIL
        for column, net in ((0, f"dn{bit}"), (2, f"dp{bit}")):
            y = pair.tracks[net]
            found.add("Metal1", x[column] - END, y - TRACK, end, y + TRACK, net)

    # the code inputs: a Metal1 stub from the gate contact, Metal2 into the nmos row, Metal3 to the left edge
    for bit in range(LEVELS):
        pair, x = inputs[bit]
        port = dac.ports()[LEVELS - 1 - bit]
        y = pair.tracks[f"dp{bit}"]
        gx = snap(f.gate(-1 if bit == 0 else -bit, 0))
        found.add("Metal1", gx - RAIL, y - TRACK, x[1] + END, y + TRACK, port)
        found.square("Via1", x[1], y, VIA, port)
        level_y = input_height(f, bit)
        column_line(found, x[1], y, level_y, port)
        via2(found, x[1], level_y, port)
        found.add("Metal3", 0, level_y - LINE, x[1] + END, level_y + LINE, port)

    # the two substrate ties' Metal1 joined on Metal2 down the right side
    right = f.ground_line
    column_line(found, right, f.tie_low, f.tie_high, "VSS")
    for y in (f.tie_low, f.tie_high):
        found.square("Via1", right, y, VIA, "VSS")

    found.add("prBoundary", 0, 0, f.width, f.height)
    return found


def rail(f, level):
    """y of the Metal3 line that carries the outputs of a level of pair B, over its channel."""
    return round(f.b.tracks["dn1"] + (level - 1) * (2 * LINE + rule("Mn.b")), 4)


def input_height(f, bit):
    """y of the Metal3 line of a code input, inside the nmos row of its pair, one line pitch apart."""
    pitch = 2 * LINE + rule("Mn.b")
    if bit == 0:
        low, high = f.a.row("n")
        return round(snap((low + high) / 2), 4)
    low, high = f.b.row("n")
    return round(snap(low + (high - low) / 2 - (bit - 3) * pitch), 4)


def labels(point):
    f = Floorplan(point)
    middle = round(f.body + point["unit"]["l"] / 2, 4)
    found = [("Metal3", dac.ports()[LEVELS - 1 - bit], END, input_height(f, bit)) for bit in range(LEVELS)]
    found.append(("Metal3", "VOUT", f.width - END, rail(f, LEVELS - 1)))
    found.append(("Metal2", "VREFH", f.vrefh_line, middle))
    found.append(("Metal2", "VREFL", f.vrefl_line, middle))
    found.append(("Metal1", "VSS", f.width / 2, f.tie_low))
    return found


def draw(layout, point, name=NAME):
    return primitives.draw(layout, name, shapes(point), labels(point))


def nets(point):
    return shapes(point).nets()


def outline(point):
    f = Floorplan(point)
    return f.width, f.height
