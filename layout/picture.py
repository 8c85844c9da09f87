# ==============================================================================
# picture.py  Small PNG of the drawn core from KLayout
# ==============================================================================
#
# $PYTHON_EXE layout/picture.py build/core/kairel_preamp.gds doc/plots/core_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640

gds, png = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.dbbox()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, WIDTH, int(WIDTH * (box.height() + 2.0) / (box.width() + 2.0)))
