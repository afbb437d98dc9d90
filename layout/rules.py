import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LATCHUP_UM = 20.0

# (rule, metal, layer, wider than, run above, space) in um
METALS = [("Metal1", (8, 0), 0.30, 0.22), ("Metal2", (10, 0), 0.39, 0.24), ("Metal3", (30, 0), 0.39, 0.24),
          ("Metal4", (50, 0), 0.39, 0.24), ("Metal5", (67, 0), 0.39, 0.24)]

# (rule, metal, layer, wider than, run above, space) in um
WIDE_SPACING = [rule for n, (metal, layer, wider, space) in enumerate(METALS, 1)
                for rule in ((f"M{n}.e", metal, layer, wider, 1.0, space), (f"M{n}.f", metal, layer, 10.0, 10.0, 0.60))]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


class Unreadable(Exception):
    pass


def load(path, name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as problem:
        raise Unreadable(f"{path}: cannot read it as a layout ({str(problem).splitlines()[0]})")
    if name:
        if not layout.has_cell(name):
            raise Unreadable(f"{path}: no cell {name}")
        top = layout.cell(name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise Unreadable(f"{path}: the cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius, dbu):
    # inscribed, so a distance is never read short
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / 256)),
                       round(radius / dbu * math.sin(2 * math.pi * k / 256))) for k in range(256)]
    return db.Polygon(points)


def beyond(nplus, ties, distance, dbu):
    reach = db.Region()
    for tie in ties.each():
        reach += db.Region(tie).minkowski_sum(disc(distance, dbu))
    return nplus - reach.merged()


def latchup(layout, top):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        print("LU.b    no N+ area outside a well")
        return True
    if ties.is_empty():
        print(f"LU.b    {nplus.count()} N+ areas outside a well and no substrate tie: violation")
        return False

    # farthest point by bisection, to 5 nm
    low, high = 0.0, LATCHUP_UM
    while not beyond(nplus, ties, high, dbu).is_empty():
        low, high = high, high * 2
        if high > 1e5:
            break
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (low, middle) if beyond(nplus, ties, middle, dbu).is_empty() else (middle, high)
    outside = beyond(nplus, ties, LATCHUP_UM, dbu)
    verdict = "met" if outside.is_empty() else "violation"
    print(f"LU.b    farthest N+ from a substrate tie {high:.2f} um (limit {LATCHUP_UM:.0f}): {verdict}")
    for polygon in list(outside.each())[:5]:
        box = polygon.bbox().to_dtype(dbu)
        print(f"        beyond the limit: ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    return outside.is_empty()


def wide_spacing(layout, top, rule, metal, layer, wider, run, space):
    """Space beside the parts of a metal wider than a width, where the parallel run exceeds a length."""
    dbu = layout.dbu
    shapes = region(layout, top, layer)
    width = round(wider / dbu)
    if width % 2:
        raise Unreadable(f"{wider} um is an odd number of database units ({dbu} um)")
    # an opening by half the width keeps exactly the parts wider than it
    wide = shapes.sized(-width // 2).sized(width // 2) & shapes
    label = f"{rule:7s} {metal} wider than {wider:g} um, run above {run:g} um, space {space:g} um"
    if wide.is_empty():
        print(f"{label}: no such line")
        return True
    edges = wide.edges()

    def beside_wide(pair):
        return not (db.Edges(pair.first) & edges).is_empty() or not (db.Edges(pair.second) & edges).is_empty()

    look = round((space + 2.0) / dbu)
    pairs = [pair for pair in shapes.space_check(look, False, db.Metrics.Projection, None, round(run / dbu) + 1).each()
             if beside_wide(pair)]
    gaps = sorted(pair.distance() * dbu for pair in pairs)
    closer = [pair for pair in pairs if pair.distance() < round(space / dbu)]
    nearest = f"nearest {gaps[0]:.3f} um" if gaps else f"none within {space + 2.0:g} um"
    print(f"{label}: {wide.count()} wide pieces, {nearest}: {'met' if not closer else f'{len(closer)} violations'}")
    for pair in closer[:5]:
        box = pair.bbox().to_dtype(dbu)
        print(f"        too close: ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
    return not closer


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
    except Unreadable as problem:
        print(f"rules: {problem}", file=sys.stderr)
        return 2
    print(f"rules: {args.gds}, cell {top.name}")
    try:
        passed = [latchup(layout, top)]
        passed += [wide_spacing(layout, top, *rule) for rule in WIDE_SPACING]
    except Unreadable as problem:
        print(f"rules: {problem}", file=sys.stderr)
        return 2
    print(f"rules: {'met' if all(passed) else 'violated'}")
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main())
