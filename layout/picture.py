# ==============================================================================
# picture.py  Small PNG of drawn blocks from KLayout
# ==============================================================================
#
# $PYTHON_EXE layout/picture.py OUT.png BLOCK.gds [BLOCK.gds ...]

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640
GAP = 5.0

png, sources = sys.argv[1], sys.argv[2:]
if not sources:
    sys.exit("picture.py: no GDS given")

# Blocks side by side, bottoms aligned, in the order given
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("blocks")
x = 0.0
for path in sources:
    block = db.Layout()
    block.read(path)
    cell = sheet.create_cell(block.top_cell().name)
    cell.copy_tree(block.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

sheet_path = os.path.join(os.path.dirname(png) or ".", ".blocks_picture.gds")
sheet.write(sheet_path)
box = top.dbbox()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(sheet_path, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, WIDTH, int(WIDTH * (box.height() + 2.0) / (box.width() + 2.0)))
os.remove(sheet_path)
