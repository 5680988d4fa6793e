import math
import sys

import klayout.db as db

from . import command, place, region

# value in um from the SG13G2 Layout Rules, section 7.2.2
LIMITS = {"LU.b": 20.0}


def areas(layout, cell):
    """(N+ Activ, substrate ties) in PWell, with the kit's derived layers of section 4.2."""
    wells = region(layout, cell, "NWell") + region(layout, cell, "PWell.block")
    activ = region(layout, cell, "Activ") - wells
    implant = region(layout, cell, "pSD")
    nplus = activ - implant - region(layout, cell, "nSD.block")
    return nplus, activ & implant


def grown(ties, radius):
    """Ties grown by a radius in dbu, with a circle of enough sides to stay within 0.25 dbu of round."""
    if radius <= 0:
        return ties
    sides = max(8, math.ceil(math.pi / math.acos(1 - 0.25 / radius)))
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])
    return ties.minkowski_sum(circle)


def gap(point, edges):
    """Exact distance in dbu from a point to the nearest of a list of edges."""
    best = math.inf
    for edge in edges:
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else min(1.0, max(0.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        best = min(best, math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy))
    return best


def farthest(nplus, ties, limit):
    """(distance in dbu, point) of the N+ point farthest from every tie.

    The reach of the ties is bisected to 1 dbu, then the exact distance is taken at the
    corners of what stays out of reach, so the figure is a true distance of an N+ point
    and at most about 2 dbu short of the largest one.
    """
    box = nplus.bbox() + ties.bbox()
    if not (nplus - grown(ties, limit)).is_empty():
        low, high = limit, math.ceil(math.hypot(box.width(), box.height())) + 1
    else:
        low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    edges = list(ties.edges().each())
    corners = [point for polygon in (nplus - grown(ties, low)).each() for point in polygon.each_point_hull()]
    worst = max(corners, key=lambda point: gap(point, edges))
    return gap(worst, edges), worst


def check(layout, cell):
    name, limit = "LU.b", LIMITS["LU.b"]
    nplus, ties = areas(layout, cell)
    if nplus.is_empty():
        return True, [f"{name}  no N+ Activ in PWell in {cell.name}: pass"]
    if ties.is_empty():
        box = nplus.bbox().to_dtype(layout.dbu)
        return False, [f"{name}  N+ Activ in PWell from {place(box.left, box.bottom)} to {place(box.right, box.top)} and no substrate tie in {cell.name}: fail"]

    reach = round(limit / layout.dbu)
    distance, point = farthest(nplus, ties, reach)
    passed = (nplus - grown(ties, reach)).is_empty()
    verdict = "pass" if passed else "fail"
    at = place(point.x * layout.dbu, point.y * layout.dbu)
    return passed, [f"{name}  largest distance from N+ Activ to a substrate tie {distance * layout.dbu:.3f} um at {at} in {cell.name}, limit {limit:g} um: {verdict}"]


def main(argv=None):
    return command("kelbit.checks.latchup", check, argv)


if __name__ == "__main__":
    sys.exit(main())
