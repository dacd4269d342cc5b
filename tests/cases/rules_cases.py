# Test layouts of the LU.b and wide-metal checks

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def box(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x1, y1, x2, y2):
    box(layout, cell, ACTIV, x1, y1, x2, y2)
    box(layout, cell, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


# LU.b cases. The tie is 1 um square at the origin, and the far edge of
# each N+ strip is at the named distance from it.

def lub_strip(layout, name, reach):
    cell = layout.create_cell(name)
    tie(layout, cell, 0, 0, 1, 1)
    box(layout, cell, ACTIV, reach, 0, 1 + reach, 1)
    return cell


def lub_two(layout, name, right, up, right_first):
    cell = layout.create_cell(name)
    tie(layout, cell, 0, 0, 1, 1)
    strips = [(ACTIV, right, 0, 1 + right, 1), (ACTIV, 0, up, 1, 1 + up)]
    if not right_first:
        strips.reverse()
    for layer, x1, y1, x2, y2 in strips:
        box(layout, cell, layer, x1, y1, x2, y2)


def lub_cases(layout):
    lub_strip(layout, "lub_far", 20.05)
    lub_strip(layout, "lub_near", 19.95)

    # Whole strip beyond 20 um, the case run through the kit's deck
    cell = layout.create_cell("lub_whole")
    tie(layout, cell, 0, 0, 1, 1)
    box(layout, cell, ACTIV, 21.05, 0, 22.05, 1)

    # Two strips of 20.5 um and 21 um, in both orders
    lub_two(layout, "lub_two_ab", 20.5, 21.0, True)
    lub_two(layout, "lub_two_ba", 21.0, 20.5, False)

    # nmos with its gate, its channel counted as N+ active
    cell = layout.create_cell("lub_gate")
    tie(layout, cell, 0, 0, 1, 1)
    box(layout, cell, ACTIV, 19.0, 0, 21.05, 1)
    box(layout, cell, GATPOLY, 20.4, -0.2, 21.05, 1.2)
    cell = layout.create_cell("lub_gate_near")
    tie(layout, cell, 0, 0, 1, 1)
    box(layout, cell, ACTIV, 19.0, 0, 20.95, 1)
    box(layout, cell, GATPOLY, 20.4, -0.2, 20.95, 1.2)

    # N+ in an NWell is not checked, and p+ in an NWell is no tie
    cell = layout.create_cell("lub_nwell_nplus")
    tie(layout, cell, 0, 0, 1, 1)
    box(layout, cell, ACTIV, 30, 0, 31, 1)
    box(layout, cell, NWELL, 29, -1, 32, 2)
    cell = layout.create_cell("lub_nwell_tie")
    tie(layout, cell, 0, 0, 1, 1)
    tie(layout, cell, 10, 0, 11, 1)
    box(layout, cell, NWELL, 9, -1, 12, 2)
    box(layout, cell, ACTIV, 25, 0, 26, 1)

    # No tie at all
    cell = layout.create_cell("lub_untied")
    box(layout, cell, ACTIV, 0, 0, 1, 1)


# Wide-metal cases. A is the wide line, B its neighbour at a space s, with
# a parallel run equal to the length of B.

def vertical_pair(layout, name, layer, width, space, length, neighbour, run):
    cell = layout.create_cell(name)
    box(layout, cell, layer, 0, 0, width, length)
    box(layout, cell, layer, width + space, 0, width + space + neighbour, run)
    return cell


def horizontal_pair(layout, name, layer, width, space, length, neighbour, run):
    cell = layout.create_cell(name)
    box(layout, cell, layer, 0, 0, length, width)
    box(layout, cell, layer, 0, width + space, run, width + space + neighbour)
    return cell


def wide_cases(layout):
    # Metal1, vertical lines
    vertical_pair(layout, "m1_e_fail", METAL1, 0.305, 0.21, 2.0, 0.2, 2.0)
    vertical_pair(layout, "m1_e_at", METAL1, 0.305, 0.22, 2.0, 0.2, 2.0)
    vertical_pair(layout, "m1_e_narrow", METAL1, 0.3, 0.21, 2.0, 0.2, 2.0)
    vertical_pair(layout, "m1_e_run_long", METAL1, 0.305, 0.21, 3.0, 0.2, 1.005)
    vertical_pair(layout, "m1_e_run_short", METAL1, 0.305, 0.21, 3.0, 0.2, 0.995)
    vertical_pair(layout, "m1_f_fail", METAL1, 10.005, 0.59, 12.0, 0.5, 10.005)
    vertical_pair(layout, "m1_f_at", METAL1, 10.005, 0.6, 12.0, 0.5, 10.005)
    vertical_pair(layout, "m1_f_narrow", METAL1, 10.0, 0.59, 12.0, 0.5, 10.005)
    vertical_pair(layout, "m1_f_run_short", METAL1, 10.005, 0.59, 12.0, 0.5, 10.0)

    # Metal1, neighbours on both sides at unequal spaces, in both orders
    for name, left, right in (("m1_two_ab", 0.20, 0.21), ("m1_two_ba", 0.21, 0.20)):
        cell = layout.create_cell(name)
        box(layout, cell, METAL1, 0, 0, 0.2, 2)
        box(layout, cell, METAL1, 0.2 + left, 0, 0.505 + left, 2)
        box(layout, cell, METAL1, 0.505 + left + right, 0, 0.705 + left + right, 2)

    # Metal1, a thin line standing in the gap of a wide pair
    cell = layout.create_cell("m1_through")
    box(layout, cell, METAL1, 0, 0, 10.005, 12)
    box(layout, cell, METAL1, 10.2, 0, 10.36, 12)
    box(layout, cell, METAL1, 10.555, 0, 11.055, 12)

    # Metal3, horizontal lines
    horizontal_pair(layout, "m3_e_fail", METAL3, 0.395, 0.23, 2.0, 0.2, 2.0)
    horizontal_pair(layout, "m3_e_at", METAL3, 0.395, 0.24, 2.0, 0.2, 2.0)
    horizontal_pair(layout, "m3_e_narrow", METAL3, 0.39, 0.23, 2.0, 0.2, 2.0)
    horizontal_pair(layout, "m3_e_run_long", METAL3, 0.395, 0.23, 3.0, 0.2, 1.005)
    horizontal_pair(layout, "m3_e_run_short", METAL3, 0.395, 0.23, 3.0, 0.2, 0.995)
    horizontal_pair(layout, "m3_f_fail", METAL3, 10.005, 0.59, 12.0, 0.5, 10.005)
    horizontal_pair(layout, "m3_f_at", METAL3, 10.005, 0.6, 12.0, 0.5, 10.005)
    horizontal_pair(layout, "m3_f_narrow", METAL3, 10.0, 0.59, 12.0, 0.5, 10.005)
    horizontal_pair(layout, "m3_f_run_short", METAL3, 10.005, 0.59, 12.0, 0.5, 10.0)

    # TopMetal2
    vertical_pair(layout, "tm2_fail", TOPMETAL2, 5.005, 4.99, 60.0, 2.0, 60.0)
    vertical_pair(layout, "tm2_at", TOPMETAL2, 5.005, 5.0, 60.0, 2.0, 60.0)
    vertical_pair(layout, "tm2_narrow", TOPMETAL2, 5.0, 4.99, 60.0, 2.0, 60.0)
    vertical_pair(layout, "tm2_run_long", TOPMETAL2, 5.005, 4.99, 60.0, 2.0, 50.005)
    vertical_pair(layout, "tm2_run_short", TOPMETAL2, 5.005, 4.99, 60.0, 2.0, 49.995)


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # Files of many cells, each case picked by name
    layout = new_layout()
    lub_cases(layout)
    layout.write(os.path.join(folder, "lub.gds"))
    layout = new_layout()
    wide_cases(layout)
    layout.write(os.path.join(folder, "wide.gds"))

    # One failing case of each check as a file's only top cell
    layout = new_layout()
    lub_strip(layout, "lub_single", 20.05)
    layout.write(os.path.join(folder, "lub_single.gds"))
    layout = new_layout()
    vertical_pair(layout, "wide_single", METAL1, 0.305, 0.21, 2.0, 0.2, 2.0)
    layout.write(os.path.join(folder, "wide_single.gds"))

    # Broken inputs
    layout = new_layout()
    layout.create_cell("blank")
    layout.write(os.path.join(folder, "blank.gds"))
    layout = new_layout()
    layout.write(os.path.join(folder, "no_cell.gds"))
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("This is a text file, not a layout.\n")
    with open(os.path.join(folder, "lub.gds"), "rb") as stream:
        data = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(data[:len(data) // 2])
    print(f"rules_cases: wrote the cases in {folder}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("rules_cases: usage: rules_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1])
