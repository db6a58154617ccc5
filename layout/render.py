# Picture of a drawn block: render.py GDS PNG
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# keep the block's aspect ratio
box = view.active_cellview().cell.dbbox()
width = 900
view.save_image(png, width, int(width * box.height() / box.width()))
