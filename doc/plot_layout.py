# ============================================================================
# plot_layout.py: PNG of the drawn column for the documents
# ============================================================================
# Usage: $PYTHON_EXE doc/plot_layout.py build/layout/holsram16_column.gds doc/column_layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]

# column turned on its side, so that the page is wide
layout = db.Layout()
layout.read(source)
top = layout.top_cell()
top.flatten(True)
top.transform(db.Trans(db.Trans.R90))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().top_cell()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 1400, 180)
