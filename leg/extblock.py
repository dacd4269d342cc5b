# EXTBlock over rppd bodies
#
# Run as: klayout -zz -r leg/extblock.py -rd gds=FILE
# The file is rewritten in place.

import sys
import pya

POLYRES = (128, 0)
GATPOLY = (5, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)

# Sizes of the kit's rppd PCell, in um: SalBlock past the body (Sal_c),
# pSD past the contact heads (Rppd_b), and the least EXTBlock space (EXTB.b)
BODY_OVER = 0.2
HEAD_OVER = 0.18
LEAST_SPACE = 0.31


def fail(message):
    sys.stderr.write("extblock.py: %s\n" % message)
    sys.exit(1)


def flat(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def extblock_of(layout, cell):
    """EXTBlock that the PCell would draw over every body in cell, and the body count."""
    def units(um):
        return int(round(um / layout.dbu))

    bodies = flat(layout, cell, POLYRES) & flat(layout, cell, SALBLOCK)
    implant = flat(layout, cell, PSD)
    heads = flat(layout, cell, GATPOLY)
    blocks = pya.Region()
    count = 0
    for body in bodies.each():
        count += 1
        box = body.bbox()
        where = box.to_dtype(layout.dbu)

        # Magic drops pSD from rppd when it writes a cell a second time
        # without reloading it, and such a strip is no rppd
        if not (pya.Region(body) - implant).is_empty():
            fail("resistor body at %s lacks pSD" % where)
        ends = heads.interacting(pya.Region(body))
        if ends.is_empty():
            fail("resistor body at %s has no poly contact head" % where)

        # SalBlock margin across the current, pSD margin round the heads
        reach = ends.bbox()
        if reach.top > box.top or reach.bottom < box.bottom:
            blocks.insert(box.enlarged(units(BODY_OVER), 0))
        else:
            blocks.insert(box.enlarged(0, units(BODY_OVER)))
        blocks += ends.sized(units(HEAD_OVER))

    # Close gaps under EXTB.b between neighbouring strips, as Magic's own
    # EXTBLOCK rule does, so that a row of strips gets one block
    half = units(LEAST_SPACE / 2)
    return blocks.merged().sized(half).sized(-half), count


gds = globals().get("gds")
if not gds:
    fail("the GDS file must be given with -rd gds=FILE")

layout = pya.Layout()
try:
    layout.read(gds)
except Exception as error:
    fail("cannot read %s: %s" % (gds, error))
tops = list(layout.each_top_cell())
if not tops:
    fail("%s holds no cell" % gds)

# Add what is missing in each top cell
target = layout.layer(*EXTBLOCK)
total = 0
for index in tops:
    top = layout.cell(index)
    blocks, count = extblock_of(layout, top)
    total += count
    missing = blocks - flat(layout, top, EXTBLOCK)
    top.shapes(target).insert(missing)
    print("extblock.py: %s: %d resistor bodies, %d EXTBlock shapes added"
          % (top.name, count, missing.count()))

if total == 0:
    fail("%s holds no rppd body (PolyRes under SalBlock)" % gds)
layout.write(gds)
