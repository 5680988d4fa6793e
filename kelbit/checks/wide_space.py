import math
import sys

import klayout.db as db

from . import command, place, region

# name: (layers, line wider than, parallel run above, space) in um,
# from the SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
LIMITS = {
    "M1.e": (("Metal1",), 0.3, 1.0, 0.22),
    "M1.f": (("Metal1",), 10.0, 10.0, 0.60),
    "Mn.e": (("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    "Mn.f": (("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    "TM2.bR": (("TopMetal2",), 5.0, 50.0, 5.0),
}

# spaces are searched out to this many times the limit
REACH = 4

# a parallel run goes on past a step that moves the wide edge or the space by up to this much, in um
JOG = 0.01


def run_length(pair, pairs, jog):
    """Length in dbu of the parallel run through one edge pair.

    The run takes in the edge pairs on the same side of the wide part whose wide edge lies within `jog` of this
    pair's line and whose space lies within `jog` of this pair's, as far as their stretches join up.
    """
    edge = pair.first
    x, y = edge.dx() / edge.length(), edge.dy() / edge.length()
    line = edge.p1.x * y - edge.p1.y * x

    stretches = []
    for other in pairs:
        side = other.first
        if (side.dx() * x + side.dy() * y) / side.length() < 0.9999:
            continue
        if abs(side.p1.x * y - side.p1.y * x - line) > jog or abs(other.distance() - pair.distance()) > jog:
            continue
        stretches.append(sorted(point.x * x + point.y * y for point in (side.p1, side.p2)))

    # join touching stretches, allowing 1 dbu of rounding on slanted edges
    runs = []
    for low, high in sorted(stretches):
        if runs and low <= runs[-1][1] + 1:
            runs[-1][1] = max(runs[-1][1], high)
        else:
            runs.append([low, high])
    middle = (edge.p1.x + edge.p2.x) / 2 * x + (edge.p1.y + edge.p2.y) / 2 * y
    return next(high - low for low, high in runs if low <= middle <= high)


def smallest(metal, wide, reach, run, jog):
    """The closest edge pair between the wide parts and any metal over a run above `run` dbu, or None."""
    # shielding is off because the wide part's own copy inside the metal would hide every neighbour
    pairs = sorted(wide.separation_check(metal, reach, shielded=False, metrics=db.Metrics.Projection).each(), key=lambda pair: pair.distance())
    return next((pair for pair in pairs if run_length(pair, pairs, jog) > run), None)


def check(layout, cell):
    dbu, passed, lines = layout.dbu, True, []
    for name, (layers, width, run, space) in LIMITS.items():
        for layer in layers:
            label = name.replace("Mn", f"M{layer[-1]}")
            metal = region(layout, cell, layer)
            source = metal
            if layer == "TopMetal2":
                # note 1 of TM2.bR leaves inductors out
                source = metal - region(layout, cell, "IND")
            half = round(width / dbu / 2)
            wide = source.sized(-half).sized(half)
            if wide.is_empty():
                lines.append(f"{label}  {layer}: no line wider than {width:g} um")
                continue

            # a run along a wide part is no longer than the diagonal of its bounding box
            head = f"{label}  {layer} beside lines wider than {width:g} um over a run above {run:g} um:"
            if all(math.hypot(box.width(), box.height()) <= round(run / dbu) for box in (polygon.bbox() for polygon in wide.each())):
                lines.append(f"{head} no wide part runs that far: pass")
                continue
            pair = smallest(metal, wide, round(REACH * space / dbu), round(run / dbu), round(JOG / dbu))
            if pair is None:
                lines.append(f"{head} no space under {REACH * space:g} um: pass")
                continue
            good = pair.distance() >= round(space / dbu)
            passed = passed and good
            center = pair.bbox().to_dtype(dbu).center()
            at = place(center.x, center.y)
            lines.append(f"{head} smallest space {pair.distance() * dbu:.3f} um at {at}, limit {space:g} um: {'pass' if good else 'fail'}")
    return passed, lines


def main(argv=None):
    return command("kelbit.checks.wide_space", check, argv)


if __name__ == "__main__":
    sys.exit(main())
