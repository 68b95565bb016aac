import math
import os
import sys

import klayout.db as db

# kit layer numbers (layers_def.drc of the kit's KLayout deck)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: every portion of N+ Activ outside NWell within this of a substrate tie (um)
TIE_REACH = 20.0
# sides of the reach's circle (vertices on it: the reach errs short, by 0.12%)
CIRCLE_SIDES = 64

# wide-line spacing: rule, layer, width above, parallel run above, least space (um)
# (sg13g2_tech_default.json: M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
WIDE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _n in range(2, 6):
    WIDE += [("M%d.e" % _n, "Metal%d" % _n, 0.39, 1.0, 0.24),
             ("M%d.f" % _n, "Metal%d" % _n, 10.0, 10.0, 0.6)]
WIDE += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

# places listed on stderr for each rule
SHOW = 10


class RuleError(Exception):
    pass


def load(gds, top):
    if not os.path.isfile(gds):
        raise RuleError("no layout: %s" % gds)
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        raise RuleError("cannot read %s: %s" % (gds, e))
    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(c.name for c in layout.top_cells())
        raise RuleError("%s has no cell %s (top cells: %s)" % (gds, top, names or "none"))
    if cell.bbox().empty():
        raise RuleError("cell %s of %s is empty" % (top, gds))
    return layout, cell


def region(layout, cell, name):
    li = layout.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def where(layout, box):
    c = box.center()
    return "(%.3f, %.3f) um" % (c.x * layout.dbu, c.y * layout.dbu)


def lu_b(layout, cell):
    reg = lambda n: region(layout, cell, n)
    nwell = reg("NWell")
    activ = reg("Activ")
    psd = reg("pSD")
    nplus = (activ - psd - reg("nSD_block") - nwell).merged()
    ptap = (activ & psd) - nwell
    ties = ptap.interacting(reg("Cont") & reg("Metal1"))
    r = TIE_REACH / layout.dbu
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(r * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = ties.minkowski_sum(circle).merged()
    bad = nplus.interacting(nplus - reach)
    out = [p.bbox() for p in bad.each()]
    print("LU.b: %d N+ areas outside NWell, %d substrate ties, %d areas beyond %g um"
          % (nplus.count(), ties.count(), len(out), TIE_REACH), file=sys.stderr)
    for b in out[:SHOW]:
        print("  LU.b: N+ area at %s beyond %g um of a tie" % (where(layout, b), TIE_REACH),
              file=sys.stderr)
    return len(out)


def wide_space(layout, cell):
    total = 0
    for rule, name, width, run, space in WIDE:
        metal = region(layout, cell, name)
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half)
        # unshielded: a wide line's own edges, lying on the metal's, shield its wide
        # neighbour (two 12 um lines 0.5 um apart gave no M4.f place)
        pairs = metal.separation_check(wide, round(space / layout.dbu),
                                       min_projection=round(run / layout.dbu) + 1,
                                       shielded=False)
        places = pairs.polygons(1).merged()
        n = places.count()
        total += n
        if n:
            print("%s: %d places under %g um beside %s wider than %g um over a run above %g um"
                  % (rule, n, space, name, width, run), file=sys.stderr)
            for p in list(places.each())[:SHOW]:
                print("  %s: at %s" % (rule, where(layout, p.bbox())), file=sys.stderr)
    return total


def main(argv):
    if len(argv) != 3:
        print("usage: layout_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, cell = load(argv[1], argv[2])
        lub = lu_b(layout, cell)
        wide = wide_space(layout, cell)
    except RuleError as e:
        print("layout_rules.py: error: %s" % e, file=sys.stderr)
        return 1
    print("lub_violations = %d" % lub)
    print("wide_space_violations = %d" % wide)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
