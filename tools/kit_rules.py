#!/usr/bin/env python3
"""Measure LU.b, the spacing beside wide lines and the width of supply paths on a flattened top cell.

The rules are those of the SG13G2 Layout Rules: LU.b in section 7.2.2 with
the derived layers of section 4.2, M1.e and M1.f in section 5.16, Mn.e and
Mn.f in section 5.17 and TM2.bR in section 5.25.  LU.b is taken as the
largest distance from any point of N+Activ inside PWell to the nearest
substrate tie.  The current densities of a path are the average DC densities
of the kit's technology LEF.  The exit status is 0 when every rule holds, 1 on
a violation and 2 when the input cannot be judged.
"""

import argparse
import heapq
import itertools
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
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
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

# average DC density of each metal (mA/um) and of one cut (mA)
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0}
CUT_CURRENT = 0.4
STACK = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"),
         ("Metal3", "Via3", "Metal4"), ("Metal4", "Via4", "Metal5")]
TEXT = 25
BAND = "Metal2"

# reach of a via landing beyond its cuts (um)
LANDING = 0.3

# path geometry is doubled, so that an opening of whole database units keeps exactly the wires
# of a given width or more
SCALE = 2

# a route still whole at this width (database units) has no wire on it
WIDEST = 1 << 21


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

    labels = []
    for name in DENSITY:
        index = layout.find_layer(LAYERS[name][0], TEXT)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.append((text.string, name, text.position()))
            shapes.next()
    return layout, regions, labels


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


def pass_row(regions):
    # the largest Activ shape and those level with it
    activ = regions["Activ"]
    if activ.is_empty():
        raise InputError("no Activ, so no pass row")
    largest = max(activ.each(), key=lambda polygon: polygon.area()).bbox()
    extent = db.Box()
    for polygon in activ.each():
        box = polygon.bbox()
        if box.bottom == largest.bottom and box.top == largest.top:
            extent += box
    return extent


def flood(metal, cuts, seeds):
    reached = {name: metal[name].interacting(seeds[name]) for name in metal}
    total = sum(region.count() for region in reached.values())
    while True:
        for lower, via, upper in STACK:
            links = cuts[via].overlapping(reached[lower])
            reached[upper] = (reached[upper] + metal[upper].overlapping(links)).merged()
            links = cuts[via].overlapping(reached[upper])
            reached[lower] = (reached[lower] + metal[lower].overlapping(links)).merged()
        grown = sum(region.count() for region in reached.values())
        if grown == total:
            return reached
        total = grown


def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    return max(db.Region(polygon).decompose_trapezoids(), key=lambda part: part.area()).bbox().center()


class SupplyPath:
    def __init__(self, dbu, regions, labels, net, current):
        self.dbu, self.net, self.current = dbu, net, current
        grow = db.ICplxTrans(float(SCALE))
        metal = {name: regions[name].transformed(grow) for name in DENSITY}
        cuts = {via: regions[via].transformed(grow) for _, via, _ in STACK}
        if metal[BAND].is_empty():
            raise InputError(f"no {BAND} for the band of the pass row")
        row = db.Region(pass_row(regions)).transformed(grow)

        ports = [(name, point) for text, name, point in labels if text == net]
        if not ports:
            raise InputError(f"no label {net} on Metal1 to Metal5")
        self.seeds = {name: db.Region() for name in DENSITY}
        self.points = []
        for name, point in ports:
            spot = db.Box(point * SCALE, point * SCALE).enlarged(1)
            if metal[name].interacting(db.Region(spot)).is_empty():
                raise InputError(f"label {net} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) lies on no {name}")
            self.seeds[name].insert(spot)
            self.points.append((name, point * SCALE))

        # the net as drawn, then its band over the pass row, which is never opened
        net_metal = flood(metal, cuts, self.seeds)
        self.cuts = {via: cuts[via].overlapping(net_metal[lower]).overlapping(net_metal[upper])
                     for lower, via, upper in STACK}
        self.band = net_metal[BAND] & row
        self.wires = dict(net_metal)
        self.wires[BAND] = net_metal[BAND] - row

        # a piece that lies wholly within its via landings (a via stack) carries its current
        # across the layers, not along them, so it has no width to measure
        self.kept = {}
        margin = round(LANDING / dbu * SCALE)
        for name in DENSITY:
            landings = db.Region()
            for lower, via, upper in STACK:
                if name in (lower, upper):
                    landings += self.cuts[via]
            self.kept[name] = self.wires[name].inside(landings.sized(margin).merged())
        self.kept[BAND] += self.band

    def factor(self, name):
        return round(max(DENSITY.values()) / DENSITY[name])

    def opened(self, width):
        metal = {}
        for name, wires in self.wires.items():
            half = self.factor(name) * width - 1
            metal[name] = wires.sized(-half).sized(half) if half > 0 else wires.dup()
            metal[name] = (metal[name] + self.kept[name]).merged()
        return metal

    def arrives(self, reached):
        return not (reached[BAND] & self.band).is_empty()

    def reach(self, width):
        metal = self.opened(width)
        reached = flood(metal, self.cuts, self.seeds)
        return metal, reached, self.arrives(reached)

    def um(self, point):
        return point.x * self.dbu / SCALE, point.y * self.dbu / SCALE

    # widest route, in database units of Metal2 to Metal5
    def widest(self):
        low, high = 0, 1024
        while self.reach(high)[2]:
            low, high = high, 2 * high
            if high > WIDEST:
                return None
        while high - low > 1:
            middle = (low + high) // 2
            if self.reach(middle)[2]:
                low = middle
            else:
                high = middle
        return low

    # the piece that one unit more removes, next to the port's side
    def narrowest(self, width):
        _, before, _ = self.reach(width)
        metal, after, _ = self.reach(width + 1)
        found = []
        for name in DENSITY:
            for polygon in (before[name] - metal[name]).each():
                piece = db.Region(polygon)
                touches = not piece.interacting(after[name]).is_empty()
                touches |= any(spot == name and polygon.inside(point) for spot, point in self.points)
                for lower, via, upper in STACK:
                    other = upper if name == lower else lower if name == upper else None
                    if other is not None:
                        links = self.cuts[via].overlapping(after[other])
                        touches |= not piece.overlapping(links).is_empty()
                found.append((touches, polygon.area(), name, polygon))
        if not found:
            raise RuntimeError(f"no narrowest piece on the route of {self.net}")
        _, _, name, polygon = max(found, key=lambda item: item[:2])
        return name, self.um(inner_point(polygon))

    # the route whose smallest landing holds the most cuts; routes in parallel are not added up
    def fewest_cuts(self, width):
        _, reached, _ = self.reach(width)

        # pieces of metal, and the cuts between each pair
        nodes, shapes = [], {}
        for name in DENSITY:
            shapes[name] = db.Shapes()
            for polygon in reached[name].each():
                shapes[name].insert(polygon, len(nodes))
                nodes.append((name, polygon))
        edges = {}
        for lower, via, upper in STACK:
            for cut in self.cuts[via].each():
                centre = cut.bbox().center()
                ends = []
                for name in (lower, upper):
                    ends.append(next((shape.prop_id for shape in shapes[name].each_overlapping(db.Box(centre, centre))
                                      if shape.polygon.inside(centre)), None))
                if None not in ends:
                    edges.setdefault(tuple(ends), (via, []))[1].append(centre)

        links = {index: [] for index in range(len(nodes))}
        for (a, b), (via, centres) in edges.items():
            spot = db.Box()
            for centre in centres:
                spot += centre
            place = spot.center()
            for start, end in ((a, b), (b, a)):
                links[start].append((end, len(centres), via, place))

        # ties go to the landing nearest the port
        def distance(place):
            return min(math.hypot(place.x - point.x, place.y - point.y) for _, point in self.points)

        starts = [index for index, (name, polygon) in enumerate(nodes)
                  if any(spot == name and polygon.inside(point) for spot, point in self.points)]
        order = itertools.count()
        heap = [(-math.inf, 0.0, next(order), index, None) for index in starts]
        heapq.heapify(heap)
        done = set()
        while heap:
            capacity, _, _, index, limit = heapq.heappop(heap)
            if index in done:
                continue
            done.add(index)
            name, polygon = nodes[index]
            if name == BAND and not (db.Region(polygon) & self.band).is_empty():
                if limit is None:
                    return None
                count, via, place = limit
                return count, via, self.um(place)
            for end, count, via, place in links[index]:
                if end not in done:
                    narrower = -capacity > count
                    heapq.heappush(heap, (max(capacity, -count), distance(place), next(order), end,
                                          (count, via, place) if narrower else limit))
        raise RuntimeError(f"no route of {self.net} at the width that reached its band")

    def measure(self):
        width_limit = self.current / max(DENSITY.values())
        cut_limit = math.ceil(self.current / CUT_CURRENT - 1e-9)
        needed = math.ceil(width_limit / self.dbu - 1e-9)
        if not self.reach(0)[2]:
            line = "no route from the port to the band over the pass row: violation"
            return [(f"{self.net}.width {line}", False), (f"{self.net}.vias {line}", False)]

        results = []
        width = self.widest()
        if width is None:
            results.append((f"{self.net}.width no wire between the port and the band: ok", True))
            width = needed
        else:
            name, (x, y) = self.narrowest(width)
            factor = self.factor(name)
            verdict = "ok" if width >= needed else "violation"
            results.append((f"{self.net}.width worst {factor * width * self.dbu:.3f} um on {name} at ({x:.3f}, {y:.3f}), "
                            f"limit {factor * width_limit:.3f} um: {verdict}", verdict == "ok"))

        # cuts are counted on routes that are wide enough, or as wide as any if none is
        fewest = self.fewest_cuts(min(width, needed))
        if fewest is None:
            results.append((f"{self.net}.vias no via between the port and the band: ok", True))
        else:
            count, via, (x, y) = fewest
            verdict = "ok" if count >= cut_limit else "violation"
            results.append((f"{self.net}.vias worst {count} on {via} at ({x:.3f}, {y:.3f}), "
                            f"limit {cut_limit}: {verdict}", verdict == "ok"))
        return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b, the wide-line spacing rules and supply paths on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--path", action="append", default=[], metavar="NET",
                        help="measure the path from the port labelled NET to the pass row")
    parser.add_argument("--current", type=float, metavar="MA", help="current of every path, mA")
    args = parser.parse_args(argv)
    if args.path and not (args.current and args.current > 0):
        parser.error("--path needs a positive --current")

    # the layout must outlive the regions, which some versions read from it lazily
    try:
        layout, regions, labels = load(args.gds, args.top)
    except InputError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    try:
        paths = [SupplyPath(dbu, regions, labels, net, args.current) for net in args.path]
        results = [latchup(dbu, regions)]
        results += [wide_spacing(dbu, regions, *rule) for rule in WIDE_RULES]
        for path in paths:
            results += path.measure()
    except InputError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        return 2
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
