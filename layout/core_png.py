# Picture of the drawn core from its GDS, for doc/layout.rst
# Usage: $PYTHON_EXE layout/core_png.py OUTPUT.png CELL.gds ...

import os
import sys

import klayout.db as db
import klayout.lay as lay

output = sys.argv[1]
inputs = sys.argv[2:]
gap = 20.0
width = 1600

# cells side by side, the first on the left
layout = db.Layout()
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
tops = []
for path in inputs:
    before = set(cell.cell_index() for cell in layout.top_cells())
    layout.read(path, options)
    tops += [cell for cell in layout.top_cells() if cell.cell_index() not in before]

core = layout.create_cell("core")
x = 0.0
for cell in tops:
    box = cell.dbbox()
    shift = db.DCplxTrans(x - box.left, -box.bottom)
    core.insert(db.DCellInstArray(cell.cell_index(), shift))
    x += box.width() + gap

# kit layer colours on white
view = lay.LayoutView()
cellview = view.show_layout(layout, True)
view.select_cell(core.cell_index(), cellview)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                   "klayout", "tech", "sg13g2.lyp"), True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

box = core.dbbox()
height = max(200, int(width * box.height() / box.width()) + 40)
view.save_image(output, width, height)
print(f"core_png: wrote {output} ({width} x {height})")
