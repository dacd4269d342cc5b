# GDS cell reading shared by the layout checks

import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class Check:
    """Progress and failure messages of one check, named in every line."""

    def __init__(self, name):
        self.name = name

    def say(self, text):
        print(f"{self.name}: {text}", flush=True)

    def fail(self, text):
        print(f"{self.name}: FAIL: {text}", file=sys.stderr, flush=True)
        sys.exit(2)

    def load_cell(self, arguments):
        """Read FILE.gds [CELL] and return the layout and the cell to check."""
        if len(arguments) not in (1, 2):
            self.fail(f"usage: {self.name}.py FILE.gds [CELL]")
        path = arguments[0]

        # Read the file, which must be GDS
        if not os.path.isfile(path):
            self.fail(f"{path}: no such file")
        try:
            with open(path, "rb") as stream:
                head = stream.read(4)
        except OSError as error:
            self.fail(f"{path}: cannot be read: {error}")
        if head != GDS_HEADER:
            self.fail(f"{path}: not a GDS file")
        layout = db.Layout()
        try:
            layout.read(path)
        except Exception as error:
            self.fail(f"{path}: unreadable GDS: {error}")
        self.say(f"read {path}, database unit {layout.dbu} um")

        # Pick the cell
        tops = [cell.name for cell in layout.top_cells()]
        if len(arguments) == 2:
            cell = layout.cell(arguments[1])
            if cell is None:
                self.fail(f"{path}: no cell {arguments[1]} (top cells: {' '.join(tops) or 'none'})")
        elif len(tops) == 0:
            self.fail(f"{path}: no top cell")
        elif len(tops) > 1:
            self.fail(f"{path}: {len(tops)} top cells ({' '.join(tops)}), name one")
        else:
            cell = layout.cell(tops[0])
        if cell.bbox().empty():
            self.fail(f"{path}: cell {cell.name} is empty")
        self.say(f"cell {cell.name}, flattened")
        return layout, cell


def flat_region(layout, cell, layer, datatype):
    """Merged shapes of one layer over the whole hierarchy of a cell."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
