#!/usr/bin/env python3
"""Measure LU.b and the spacing beside wide lines on a flattened top cell.

The rules are those of the SG13G2 Layout Rules: LU.b in section 7.2.2 with
the derived layers of section 4.2, M1.e and M1.f in section 5.16, Mn.e and
Mn.f in section 5.17 and TM2.bR in section 5.25.  LU.b is taken as the
largest distance from any point of N+Activ inside PWell to the nearest
substrate tie.  The exit status is 0 when every rule holds, 1 on a violation
and 2 when the input cannot be judged.
"""

import argparse
import math
import pathlib
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT = 20.0

# rule, layer, width above, run above, minimum space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00))

# spacings are searched out to this multiple of the limit
REACH = 5.0

# sizing with corner mode 1 gives octagons that reach out this much further than a circle
OCTAGON = 1.0 / math.cos(math.pi / 8)

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def load(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise InputError(f"not a GDS file: {path}")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(top_name)
    if cell is None:
        raise InputError(f"no cell {top_name} in {path}")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(regions[name].is_empty() for name in ["Activ"] + [rule[1] for rule in WIDE_RULES]):
        raise InputError(f"cell {top_name} holds no Activ or metal shapes")
    return layout, regions


def circle(radius, sides):
    # circumscribe the circle so that the cover never falls short of the true distance
    outer = radius / math.cos(math.pi / sides) + 1.0
    points = []
    for step in range(sides):
        angle = (step + 0.5) * 2.0 * math.pi / sides
        x, y = outer * math.cos(angle), outer * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)))
    return db.Polygon(points)


def segment_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    span = dx * dx + dy * dy
    along = 0.0 if span == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / span))
    return math.hypot(point.x - ax - along * dx, point.y - ay - along * dy)


def nearest(point, shapes, reach):
    best = math.inf
    for shape in shapes.each_overlapping(db.Box(point, point).enlarged(reach)):
        polygon = shape.polygon
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, segment_distance(point, edge))
    return best


def octagon_search(area, ties, start):
    # grow the merged cover a little at a time, because sizing every tie by a large distance is slow
    low, cover, far = 0, ties, area
    history = [(low, far, cover)]
    high = start
    while True:
        grown = cover.sized(high - low, 1).merged()
        uncovered = far - grown
        if uncovered.is_empty():
            break
        low, cover, far = high, grown, uncovered
        history.append((low, far, cover))
        high *= 2
    while high - low > max(4, low // 100):
        middle = (low + high) // 2
        grown = cover.sized(middle - low, 1).merged()
        uncovered = far - grown
        if uncovered.is_empty():
            high = middle
        else:
            low, cover, far = middle, grown, uncovered
            history.append((low, far, cover))

    # keep every point that may be farther than the lower bound
    start = max(0, math.floor(0.92 * low) - 20)
    base, far, cover = max((item for item in history if item[0] <= start), key=lambda item: item[0])
    if start > base:
        far = far - cover.sized(start - base, 1)
    return low, OCTAGON * high + 20, far


def circle_cover(ties, corners, radius, sides):
    # sizing is exact along the edges, and the circles round off the corners that it cuts
    cover = ties.sized(math.ceil(radius), 0)
    shape = circle(radius, sides)
    cover.insert([shape.moved(db.Vector(point)) for point in corners])
    return cover


def circle_search(far, ties, corners, low, high, sides, tolerance):
    stretch = 1.0 / math.cos(math.pi / sides)
    low = 0.999 * low / stretch
    while high - low > max(1.0, tolerance * low):
        middle = 0.5 * (low + high)
        uncovered = far - circle_cover(ties, corners, middle, sides)
        if uncovered.is_empty():
            high = middle
        else:
            low, far = middle, uncovered
    return low, stretch * high + 2.0, far


def latchup(dbu, regions):
    # derived layers of section 4.2
    well_free = regions["NWell"] + regions["PWell.block"]
    nplus = (regions["Activ"] - (regions["pSD"] + regions["nSD.block"])) + (regions["Activ"] & regions["nSD"])
    pplus = regions["Activ"] & regions["pSD"]
    area = ((nplus - well_free) + (nplus & regions["PWell"])).merged()
    ties = ((pplus - well_free) + (pplus & regions["PWell"])).merged()

    if area.is_empty():
        return "LU.b no N+ Activ inside PWell: no case", True
    if ties.is_empty():
        where = area.bbox().center()
        return (f"LU.b N+ Activ inside PWell at ({where.x * dbu:.3f}, {where.y * dbu:.3f}) "
                f"has no substrate tie: violation"), False

    # bracket the worst distance with octagons, then with coarse and fine circles on what is left
    low, high, far = octagon_search(area, ties, round(1.0 / dbu))
    near = ties & far.sized(math.ceil(high) + 20)
    corners = [edge.p1 for edge in near.edges().each()]
    low, high, _ = circle_search(far, near, corners, low, high, 32, 0.002)
    pruned = far - circle_cover(near, corners, 0.99 * low, 32)
    far = far if pruned.is_empty() else pruned
    low, high, far = circle_search(far, near, corners, low, high, 256, 0.0)

    shapes = db.Shapes()
    shapes.insert(near)
    points = []
    for polygon in far.each():
        points += list(polygon.each_point_hull())
        if polygon.inside(polygon.bbox().center()):
            points.append(polygon.bbox().center())
    distance, where = max(((nearest(point, shapes, math.ceil(high) + 20), point) for point in points),
                          key=lambda item: item[0])
    distance *= dbu
    verdict = "ok" if distance <= LATCHUP_LIMIT + 1e-9 else "violation"
    return (f"LU.b worst {distance:.3f} um at ({where.x * dbu:.3f}, {where.y * dbu:.3f}), "
            f"limit {LATCHUP_LIMIT:g} um: {verdict}"), verdict == "ok"


def free_run(pair, shapes):
    gap = db.Region(pair.polygon(0))
    near = db.Region()
    for shape in shapes.each_overlapping(gap.bbox()):
        near.insert(shape.polygon)
    blocked = near & gap

    # turn the pair so that its run lies along x, then find the longest stretch with no metal between
    edge = pair.first
    turn = db.DCplxTrans(1.0, -math.degrees(math.atan2(edge.dy(), edge.dx())), False, 0.0, 0.0)
    frame = (turn * db.DPolygon(pair.polygon(0))).bbox()
    spans = sorted((turn * db.DPolygon(polygon)).bbox() for polygon in blocked.each())
    longest, begin, cursor = 0.0, frame.left, frame.left
    for span in spans:
        if span.left - cursor > longest:
            longest, begin = span.left - cursor, cursor
        cursor = max(cursor, span.right)
    if frame.right - cursor > longest:
        longest, begin = frame.right - cursor, cursor
    return longest, turn.inverted() * db.DPoint(begin + 0.5 * longest, frame.center().y)


def wide_spacing(dbu, regions, rule, layer, width, run, limit):
    metal = regions[layer]
    half = round(width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    reach = round(REACH * limit / dbu)
    threshold = run / dbu + 1e-6
    none = (f"{rule} no {layer} line wider than {width:g} um faces another within "
            f"{REACH * limit:g} um over a run above {run:g} um: no case")
    if wide.is_empty():
        return none, True

    # shielding is done in free_run, because the check's own shielding drops pairs whose sides
    # both lie in the wide part. The wide part goes first, which is many times faster on long rails.
    pairs = wide.separation_check(metal, reach, metrics=db.Region.Projection, shielded=False)
    if layer == "TopMetal2":
        # the rule is not checked within IND
        pairs = pairs.not_inside(regions["IND"])
    shapes = db.Shapes()
    shapes.insert(metal)

    worst = None
    for pair in sorted(pairs.each(), key=lambda pair: pair.distance()):
        if min(pair.first.length(), pair.second.length()) <= threshold:
            continue
        length, where = free_run(pair, shapes)
        if length > threshold:
            worst = pair.distance() * dbu, where
            break

    if worst is None:
        return none, True
    space, where = worst
    verdict = "ok" if space >= limit - 1e-9 else "violation"
    return (f"{rule} worst {space:.3f} um at ({where.x * dbu:.3f}, {where.y * dbu:.3f}), "
            f"limit {limit:g} um: {verdict}"), verdict == "ok"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)

    # the layout must outlive the regions, which some versions read from it lazily
    try:
        layout, regions = load(args.gds, args.top)
    except InputError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    try:
        results = [latchup(dbu, regions)]
        results += [wide_spacing(dbu, regions, *rule) for rule in WIDE_RULES]
    except RuntimeError as error:
        print(f"kit rules: measurement failed: {str(error).splitlines()[0]}", file=sys.stderr)
        return 2
    for line, _ in results:
        print(line)

    failed = sum(1 for _, passed in results if not passed)
    print("kit rules: ok" if failed == 0 else f"kit rules: {failed} violation{'s' if failed > 1 else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
