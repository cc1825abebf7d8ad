"""Picture of the drawn core cells side by side, with the kit's layer colours.

Usage: $PYTHON_EXE doc/plot_layout.py CELL.gds ... OUTPUT.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

*sources, target = sys.argv[1:]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# one top cell holding every drawn cell in a row, 5 um apart
layout = db.Layout()
tops = []
for path in sources:
    layout.read(path)
    name = os.path.splitext(os.path.basename(path))[0]
    tops.append(layout.cell(name))
row = layout.create_cell("core")
x = 0
for cell in tops:
    box = cell.dbbox()
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 5

merged = os.path.join("build", "layout", "core_picture.gds")
layout.write(merged)

view = lay.LayoutView()
view.load_layout(merged, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(target, 1400, 520)
