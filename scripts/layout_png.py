# Picture of one or more GDS side by side, with the kit's layer colours: layout_png.py PNG GDS...
import os
import sys

import klayout.db as db
import klayout.lay as lay

png, sources = sys.argv[1], sys.argv[2:]
if not sources:
    sys.exit("usage: layout_png.py PNG GDS...")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Each block is read into one layout and placed to the right of the last, 5 um apart.
# Every script names its own cells after its block, so the reads never merge two cells.
layout = db.Layout()
tops = []
for source in sources:
    before = set(cell.cell_index() for cell in layout.each_cell())
    layout.read(source)
    new_tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
    if len(new_tops) != 1:
        sys.exit(f"{source}: expected one top cell, found {len(new_tops)}")
    tops.append(new_tops[0])

if len(tops) == 1:
    top = tops[0]
else:
    top = layout.create_cell("blocks")
    x = 0
    for cell in tops:
        box = cell.bbox()
        shift = db.Trans(x - box.left, -box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), shift))
        x += box.width() + int(5 / layout.dbu)

path = png + ".gds"
layout.write(path)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(path, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 640)
os.remove(path)
