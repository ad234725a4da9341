#!/usr/bin/env python3
"""LU.b and the wide-line spacing of IHP SG13G2, measured on a GDS."""
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LATCHUP_LIMIT = 20.0

# rule, layer, width above, run above, space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [rule for n in range(2, 6) for rule in
               ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))]
WIDE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

DISC_POINTS = 256


class InputError(Exception):
    pass


def load(path, top_name=None):
    if not Path(path).is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot read ({str(error).splitlines()[0]})")

    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise InputError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise InputError(f"{path}: {len(tops)} top cells ({names}), name one")
        top = tops[0]
    if top.bbox().empty():
        raise InputError(f"{path}: cell {top.name} is empty")
    return layout, top


def shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def reach(region, radius):
    """Everything within radius of region (Euclidean): sized with cut corners, plus a disc at each vertex."""
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])
    out = region.sized(radius, radius, 0)
    for edge in region.edges().each():
        out.insert(disc.moved(edge.p1.x, edge.p1.y))
    return out


def uncovered(area, ties, radius):
    near = ties & area.sized(radius)
    return area - reach(near, radius)


def latchup(layout, top):
    get = lambda spec: shapes(layout, top, spec)

    # derived layers as in the kit's deck
    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(top.bbox()) - get(PWELL_BLOCK) - get(NWELL) - digisub_gap
    nplus = (get(ACTIV) - (get(PSD) + get(NSD_BLOCK))) & pwell

    # A p+ area counts as a tie only with a contact on it, which the kit's deck does not ask,
    # because an open p+ island ties nothing.
    ties = (get(ACTIV) & get(PSD) & pwell).interacting(get(CONT))

    if nplus.is_empty():
        return True, "LU.b no N+ area outside NWell"
    if ties.is_empty():
        return False, f"LU.b no substrate tie for the N+ area at {um(layout, nplus.bbox().center())} FAIL"

    # The kit passes an N+ area when any part of it comes within 20 um, so the farthest point
    # is found here instead: grow a radius until it covers all N+, then bisect.
    rest = nplus
    low, high = 0, round(LATCHUP_LIMIT / layout.dbu)
    while not (left := uncovered(rest, ties, high)).is_empty():
        rest, low, high = left, high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(rest, ties, middle)
        if left.is_empty():
            high = middle
        else:
            rest, low = left, middle
    spot = next(rest.each_merged()).bbox().center()
    worst = high * layout.dbu
    passed = worst <= LATCHUP_LIMIT
    line = f"LU.b worst distance {worst:.3f} um (limit {LATCHUP_LIMIT:g} um) at {um(layout, spot)}"
    return passed, line + ("" if passed else " FAIL")


def wide_spacing(layout, top, rule, name, width, run, space):
    dbu = layout.dbu
    metal = shapes(layout, top, METALS[name])
    body = metal - shapes(layout, top, IND) if name == "TopMetal2" else metal

    # parts wider than width, as the kit opens them
    half = round(width / 2 / dbu)
    wide = body.sized(-half).sized(half)
    if wide.is_empty():
        return True, f"{rule} {name} no wide line"

    # Edges rather than polygons are checked, so that a notch or a neck inside one wide
    # polygon is measured too; a polygon check skips pairs within one polygon.
    window = 2 * space
    pairs = metal.edges().separation_check(wide.edges(), round(window / dbu), False, db.Edges.Euclidian,
                                           None, round(run / dbu) + 1, None)
    if pairs.is_empty():
        return True, f"{rule} {name} no space under {window:g} um beside a wide line"
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    found = worst.distance() * dbu
    passed = worst.distance() >= round(space / dbu)
    line = (f"{rule} {name} worst space {found:.3f} um (limit {space:g} um beside width > {width:g} um,"
            f" run > {run:g} um) at {um(layout, worst.bbox().center())}")
    return passed, line + ("" if passed else " FAIL")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: kit_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
    except InputError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    results = [latchup(layout, top)]
    results += [wide_spacing(layout, top, *rule) for rule in WIDE_RULES]
    for _, line in results:
        print(line)
    failures = sum(not passed for passed, _ in results)
    print(f"kit rules on {top.name}: {failures} failing" if failures else f"kit rules on {top.name}: pass")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
