# Latch-up rule LU.b

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdscell import Check, flat_region  # noqa: E402

CHECK = Check("lub")
say = CHECK.say
fail = CHECK.fail

LIMIT = 20.0

# Sides of the polygon that stands in for the 20 um circle
CIRCLE_SIDES = 256

# Sample points of one region when its greatest distance is measured
SAMPLES = 4000
SAMPLE_STEP = 0.05


def circle(radius):
    # Circumscribe the circle, so that every point within the radius is
    # covered. A point up to about 2 nm past it can pass as well.
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for step in range(CIRCLE_SIDES):
        angle = (2 * step + 1) * math.pi / CIRCLE_SIDES
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def segment_distance(x, y, edge):
    x1, y1, x2, y2 = edge
    dx = x2 - x1
    dy = y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


def polygon_edges(polygon):
    edges = []
    for edge in polygon.each_edge():
        edges.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return edges


def sample_points(part, step):
    # Take the vertices, points along each edge and a grid inside
    points = []
    for polygon in part.each():
        for x1, y1, x2, y2 in polygon_edges(polygon):
            count = max(1, int(math.hypot(x2 - x1, y2 - y1) / step))
            for index in range(count):
                points.append((x1 + (x2 - x1) * index / count, y1 + (y2 - y1) * index / count))
        box = polygon.bbox()
        x = box.left + step / 2
        while x < box.right:
            y = box.bottom + step / 2
            while y < box.top:
                if polygon.inside(db.Point(round(x), round(y))):
                    points.append((x, y))
                y += step
            x += step
    return points


def farthest_point(part, tie_edges, dbu):
    # Thin the sampling on large regions. Vertices are always kept, so the
    # distance is exact where the farthest point is a corner, and within
    # about a step elsewhere.
    step = max(SAMPLE_STEP / dbu, math.sqrt(part.area() / SAMPLES))
    best = None
    for x, y in sample_points(part, step):
        distance = min(segment_distance(x, y, edge) for edge in tie_edges)
        if best is None or distance > best[0]:
            best = (distance, x, y)
    return best


def main(arguments):
    layout, cell = CHECK.load_cell(arguments)
    dbu = layout.dbu

    # Collect the layers
    activ = flat_region(layout, cell, 1, 0)
    psd = flat_region(layout, cell, 14, 0)
    nsd_block = flat_region(layout, cell, 7, 21)
    nwell = flat_region(layout, cell, 31, 0)
    pwell_block = flat_region(layout, cell, 46, 21)

    # N+ active is Activ outside pSD and nSD:block, as the kit's deck
    # derives it, so the channel of an nmos counts and ThickGateOx changes
    # nothing. Only N+ in the substrate is checked, meaning outside NWell
    # and PWell:block, and a tie is p+ active in the same substrate.
    off_substrate = nwell + pwell_block
    nplus = ((activ - psd - nsd_block) - off_substrate).merged()
    ties = ((activ & psd) - off_substrate).merged()
    say(f"N+ active regions outside NWell: {nplus.count()}, substrate ties: {ties.count()}")

    # Grow the ties by the limit
    if ties.is_empty():
        reach = db.Region()
        say("no substrate tie in the cell")
    else:
        reach = ties.minkowski_sum(circle(LIMIT / dbu)).merged()
        say(f"ties grown by {LIMIT:g} um")
    tie_edges = []
    for polygon in ties.each():
        tie_edges.extend(polygon_edges(polygon))

    # Gather the parts beyond reach by their N+ region
    beyond = nplus - reach
    regions = {}
    for part in beyond.each():
        parent = next(nplus.overlapping(db.Region(part)).each())
        key = str(parent)
        if key not in regions:
            regions[key] = (parent, db.Region())
        regions[key][1].insert(part)

    # Measure each region
    violations = []
    for parent, part in regions.values():
        box = parent.bbox()
        if not tie_edges:
            center = box.center()
            violations.append((math.inf, center.x, center.y, part.area(), box))
            continue
        distance, x, y = farthest_point(part, tie_edges, dbu)
        violations.append((distance, x, y, part.area(), box))

    # Report the worst first
    violations.sort(key=lambda item: (-item[0], -item[3], item[1], item[2]))
    for distance, x, y, area, box in violations:
        if math.isinf(distance):
            measure = "no substrate tie in the cell"
        else:
            measure = f"{distance * dbu:.3f} um from the nearest tie"
        print(f"LU.b at ({x * dbu:.3f}, {y * dbu:.3f}): {measure}, "
              f"{area * dbu * dbu:.3f} um2 beyond {LIMIT:g} um, "
              f"N+ region ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f})", flush=True)
    if violations:
        say(f"{cell.name} violates LU.b in {len(violations)} N+ regions")
        return 1
    say(f"{cell.name} meets LU.b in all {nplus.count()} N+ regions")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SystemExit:
        raise
    except Exception as error:
        fail(f"check crashed: {type(error).__name__}: {error}")
