# Wide-metal spacing rules

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gdscell import Check, flat_region  # noqa: E402

CHECK = Check("wide_metal")
say = CHECK.say
fail = CHECK.fail


# Rule, layer name, GDS layer, space, width and run in um (kit keys M1_e,
# M1_f, Mn_e, Mn_f, TM2_bR). A line must be wider than the width, and the
# run longer than the run, for the space to apply.
RULES = [
    ("M1.e", "Metal1", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

# Inductor marker, whose TopMetal2 is not taken as a wide line
INDUCTOR = (27, 0)


def unit(edge):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    return dx / length, dy / length


def ray_width(metal_edges, x, y, nx, ny):
    # Distance from a boundary point straight into the metal to the next
    # boundary crossing
    nearest = math.inf
    for edge in metal_edges:
        x1, y1 = edge.p1.x, edge.p1.y
        ex = edge.p2.x - x1
        ey = edge.p2.y - y1
        denominator = nx * ey - ny * ex
        if abs(denominator) < 1e-12:
            continue
        along = ((x1 - x) * ey - (y1 - y) * ex) / denominator
        fraction = ((x1 - x) * ny - (y1 - y) * nx) / denominator
        if along > 0.5 and -1e-9 <= fraction <= 1 + 1e-9:
            nearest = min(nearest, along)
    return nearest


def edge_buckets(edges, size):
    buckets = {}
    for edge in edges:
        box = edge.bbox()
        for column in range(box.left // size, box.right // size + 1):
            for row in range(box.bottom // size, box.top // size + 1):
                buckets.setdefault((column, row), []).append(edge)
    return buckets


def nearby(buckets, size, box, margin):
    found = {}
    for column in range(math.floor((box.left - margin) / size), math.floor((box.right + margin) / size) + 1):
        for row in range(math.floor((box.bottom - margin) / size), math.floor((box.top + margin) / size) + 1):
            for edge in buckets.get((column, row), ()):
                found[id(edge)] = edge
    return found.values()


def check_rule(rule, layout, cell):
    name, layer_name, layer, space, width, run = rule
    dbu = layout.dbu
    space_dbu = space / dbu
    run_dbu = run / dbu
    half = round(width / 2 / dbu)

    # Keep the parts wider than the width. An opening by half the width
    # drops a line of exactly that width, so the test is strict.
    metal = flat_region(layout, cell, *layer)
    if metal.is_empty():
        return 0, []
    source = metal
    if layer_name == "TopMetal2":
        source = metal - flat_region(layout, cell, *INDUCTOR)
    wide = source.sized(-half).sized(half) & metal
    metal_edges = list(metal.edges().each())
    wide_edges = list((wide.edges() & metal.edges()).each())
    bucket_size = max(round(10 / dbu), round(4 * space_dbu))
    buckets = edge_buckets(metal_edges, bucket_size)

    # Pair each wide edge with the metal edges facing it. Metal between
    # the two does not shield them, as in the kit's deck.
    found = {}
    for wide_edge in wide_edges:
        ux, uy = unit(wide_edge)
        # Metal lies right of its edges, so the outside is to the left
        nx, ny = -uy, ux
        ox, oy = wide_edge.p1.x, wide_edge.p1.y
        length = math.hypot(wide_edge.p2.x - ox, wide_edge.p2.y - oy)
        for other in nearby(buckets, bucket_size, wide_edge.bbox(), space_dbu):
            vx, vy = unit(other)
            if abs(ux * vy - uy * vx) > 1e-9 or ux * vx + uy * vy > 0:
                continue
            gap = (other.p1.x - ox) * nx + (other.p1.y - oy) * ny
            if gap <= 0 or gap >= space_dbu - 1e-6:
                continue
            first = (other.p1.x - ox) * ux + (other.p1.y - oy) * uy
            second = (other.p2.x - ox) * ux + (other.p2.y - oy) * uy
            low = max(0.0, min(first, second))
            high = min(length, max(first, second))
            if high - low <= run_dbu:
                continue
            middle = (low + high) / 2
            line_width = ray_width(metal_edges, ox + ux * middle - nx * 0.5,
                                   oy + uy * middle - ny * 0.5, -nx, -ny) + 0.5
            corners = [(ox + ux * along + nx * across, oy + uy * along + ny * across)
                       for along in (low, high) for across in (0.0, gap)]
            box = (min(x for x, y in corners), min(y for x, y in corners),
                   max(x for x, y in corners), max(y for x, y in corners))
            key = tuple(round(value) for value in box)
            # A gap between two wide lines is found from both sides
            if key in found:
                found[key]["width"] = max(found[key]["width"], line_width)
                continue
            found[key] = {"rule": name, "layer": layer_name, "limit": space, "space": gap,
                          "width": line_width, "run": high - low, "box": box}
    return len(wide_edges), list(found.values())


def main(arguments):
    layout, cell = CHECK.load_cell(arguments)
    dbu = layout.dbu

    # Run every rule
    violations = []
    for rule in RULES:
        name, layer_name, layer, space, width, run = rule
        edges, found = check_rule(rule, layout, cell)
        say(f"{name} {layer_name} {layer[0]}/{layer[1]}: space {space:g} um for width above "
            f"{width:g} um and run above {run:g} um, wide edges: {edges}, violations: {len(found)}")
        violations.extend(found)

    # Report the largest shortfall first
    violations.sort(key=lambda item: (item["space"] * dbu - item["limit"], -item["run"],
                                      item["box"][0], item["box"][1]))
    for item in violations:
        x1, y1, x2, y2 = (value * dbu for value in item["box"])
        print(f"{item['rule']} {item['layer']} at ({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f}): "
              f"space {item['space'] * dbu:.3f} um < {item['limit']:g}, "
              f"width {item['width'] * dbu:.3f} um, run {item['run'] * dbu:.3f} um, "
              f"gap ({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f})", flush=True)
    if violations:
        say(f"{cell.name} violates the wide-metal rules in {len(violations)} gaps")
        return 1
    say(f"{cell.name} meets the wide-metal rules")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SystemExit:
        raise
    except Exception as error:
        fail(f"check crashed: {type(error).__name__}: {error}")
