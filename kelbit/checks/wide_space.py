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


def smallest(metal, wide, reach, run):
    """The closest edge pair between the wide parts and any metal over a run above `run` dbu, or None."""
    # shielding is off because the wide part's own copy inside the metal would hide every neighbour
    pairs = wide.separation_check(metal, reach, shielded=False, metrics=db.Metrics.Projection, min_projection=run + 1)
    return min(pairs.each(), key=lambda pair: pair.distance(), default=None)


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

            head = f"{label}  {layer} beside lines wider than {width:g} um over a run above {run:g} um:"
            if wide.edges().with_length(round(run / dbu) + 1, None, False).is_empty():
                lines.append(f"{head} no wide part runs that far: pass")
                continue
            pair = smallest(metal, wide, round(REACH * space / dbu), round(run / dbu))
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
