# npn13G2 from the kit's SG13_dev PCells
#
# Run as: klayout -zz -r leg/npn13g2.py -rd out=FILE -rd cell=NAME -rd nx=1
# with KLAYOUT_PATH set to the kit's klayout folder.

import sys
import pya

out = globals().get("out")
cell_name = globals().get("cell")
nx = globals().get("nx", "1")
if not out or not cell_name:
    sys.stderr.write("npn13g2.py: out and cell must be given with -rd\n")
    sys.exit(2)

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.stderr.write("npn13g2.py: the kit's SG13_dev library is not loaded (check KLAYOUT_PATH)\n")
    sys.exit(1)

# Draw one transistor and make it a plain cell
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(cell_name)
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
if variant is None:
    sys.stderr.write("npn13g2.py: SG13_dev has no npn13G2 PCell\n")
    sys.exit(1)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != top.cell_index()]:
    layout.delete_cell(index)

if top.bbox().empty():
    sys.stderr.write("npn13g2.py: the PCell drew nothing\n")
    sys.exit(1)
layout.write(out)

# Record where the terminals are, for the wiring in Magic
def shape_at(layer, datatype, label):
    """Box of the shape on layer that holds the text label."""
    texts = layout.layer(63, 0)
    index = layout.layer(layer, datatype)
    for text in top.shapes(texts).each():
        if not text.is_text() or text.text.string != label:
            continue
        point = text.text.trans.disp
        for shape in top.shapes(index).each():
            if shape.bbox().contains(point):
                return shape.dbbox()
    return None

terminals = {
    "collector": shape_at(8, 0, "C"),
    "base": shape_at(8, 0, "B"),
    "emitter": shape_at(10, 0, "E"),
}
active = [shape.dbbox() for shape in top.shapes(layout.layer(1, 0)).each()]
terminals["ring"] = max(active, key=lambda box: box.area()) if active else None
missing = [name for name, box in terminals.items() if box is None]
if missing:
    sys.stderr.write("npn13g2.py: no %s found in the PCell\n" % ", ".join(missing))
    sys.exit(1)

with open(out.rsplit(".", 1)[0] + ".boxes", "w") as boxes:
    for name, box in terminals.items():
        boxes.write("%s %.3f %.3f %.3f %.3f\n" % (name, box.left, box.bottom, box.right, box.top))
print("npn13g2.py: wrote %s, box %s um" % (out, top.dbbox()))
