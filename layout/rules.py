#---------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-metal spacing
#---------------------------------------------------------------------------
"""Measures the kit's rules LU.b and M1.e/f, Mn.e/f and TM2.bR on a drawn
layout: python3 layout/rules.py GDS."""

import math
import sys

import klayout.db as db

from spacing import LayoutError, load, region

#--- rule values, from the kit's rule deck ------------------------------------
LU_B_UM = 20.0

# rule       metal         wider than  run above  space (um)
WIDE_RULES = [
    ("M1.e",   "Metal1",      0.30,      1.0,     0.22),
    ("M1.f",   "Metal1",     10.0,      10.0,     0.60),
] + [
    rule for n in range(2, 6) for rule in (
    (f"M{n}.e", f"Metal{n}",  0.39,      1.0,     0.24),
    (f"M{n}.f", f"Metal{n}", 10.0,      10.0,     0.60))
] + [
    ("TM2.bR", "TopMetal2",   5.0,      50.0,     5.00),
]

# Reach of the least-space search beside wide lines
SEARCH_UM = {"TopMetal2": 20.0}
SEARCH_DEFAULT_UM = 2.0

# Vertices of the disc that stands for a distance. It is inscribed, so a
# tie's reach errs short, by under 2 nm at 20 um.
DISC_VERTICES = 256


#--- LU.b -----------------------------------------------------------------------

def disc(radius):
    step = 2 * math.pi / DISC_VERTICES
    return db.Polygon([db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
                       for i in range(DISC_VERTICES)])


def reach(ties, radius):
    return ties.minkowski_sum(disc(radius)).merged() if radius > 0 else ties


def latchup(layout, top):
    """(violations, farthest N+ point from a tie in um) on N+ outside NWell."""
    activ = region(layout, top, "Activ.drawing")
    psd = region(layout, top, "pSD.drawing")
    pwell = (db.Region(top.bbox()) - region(layout, top, "NWell.drawing")
             - region(layout, top, "PWell.block"))
    nplus = ((activ - psd - region(layout, top, "nSD.block")) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if nplus.is_empty():
        return 0, None
    if ties.is_empty():
        return nplus.count(), math.inf

    limit = round(LU_B_UM / layout.dbu)
    violations = nplus.interacting(nplus - reach(ties, limit)).count()

    # Bisection on the reach, to one database unit
    box = nplus.bbox() + ties.bbox()
    low, high = 0, 2 * round(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high * layout.dbu


#--- wide-metal spacing ---------------------------------------------------------

def wide_lines(layout, top, metal, width):
    """The parts of METAL wider than WIDTH, as the kit's deck takes them:
    shrunk and regrown by half the width."""
    lines = region(layout, top, f"{metal}.drawing").merged()
    if metal == "TopMetal2":
        lines -= region(layout, top, "IND.drawing")
    half = round(width / 2 / layout.dbu)
    return lines.sized(-half).sized(half)


def beside(layout, top, metal, wide, space, run):
    """Edge pairs closer than SPACE between METAL and its wide lines, over a
    parallel run above RUN, each gap counted once."""
    lines = region(layout, top, f"{metal}.drawing").merged()

    # Shielding is off because the wide lines are part of the metal: a wide
    # line's own edge would shield its gap to a second wide line.
    pairs = lines.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian,
                                   None, round(run / layout.dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        key = frozenset(tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])) for e in (pair.first, pair.second))
        found[key] = pair
    return list(found.values())


def wide_spacing(layout, top):
    """([(rule, space um, centre)], {metal: least space um, None or "far"})."""
    violations, least = [], {}
    for rule, metal, width, run, space in WIDE_RULES:
        wide = wide_lines(layout, top, metal, width)
        if rule.endswith(".e") or rule == "TM2.bR":
            least[metal] = None
        if wide.is_empty():
            continue

        for pair in beside(layout, top, metal, wide, space, run):
            violations.append((rule, pair.distance() * layout.dbu, pair.bbox().center().to_dtype(layout.dbu)))

        if rule.endswith(".e") or rule == "TM2.bR":
            search = SEARCH_UM.get(metal, SEARCH_DEFAULT_UM)
            near = beside(layout, top, metal, wide, search, run)
            least[metal] = min(pair.distance() for pair in near) * layout.dbu if near else "far"
    return violations, least


#--- report ---------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 layout/rules.py GDS")
    try:
        layout, top = load(argv[0])
    except LayoutError as error:
        sys.exit(f"rules.py: {error}")

    failed = False

    lub, farthest = latchup(layout, top)
    print(f"lub_violations = {lub}")
    if farthest is None:
        print("LU.b: no N+ area outside NWell")
    elif math.isinf(farthest):
        print("LU.b: N+ area outside NWell but no substrate tie")
    else:
        print(f"tie_distance_max_um = {farthest:.3f}")
    failed |= lub > 0

    violations, least = wide_spacing(layout, top)
    print(f"wide_space_violations = {len(violations)}")
    for rule, space, centre in violations:
        print(f"{rule}: {space:.3f} um at ({centre.x:.3f}, {centre.y:.3f})")
    for metal, value in least.items():
        if value is None:
            print(f"{metal}: no wide lines")
        elif value == "far":
            print(f"{metal}: no space below {SEARCH_UM.get(metal, SEARCH_DEFAULT_UM)} um beside wide lines")
        else:
            print(f"{metal.lower()}_wide_space_um = {value:.3f}")
    failed |= bool(violations)

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
