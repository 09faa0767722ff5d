import os
import sys

import klayout.lay as lay

WIDTH_PX = 1600
HEIGHT_PX = 800

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

frame = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
scale = min(WIDTH_PX / frame.width(), HEIGHT_PX / frame.height())
width_px = int(scale * frame.width())
height_px = int(scale * frame.height())
view.resize(width_px, height_px)
view.zoom_box(frame)
view.save_image(png, width_px, height_px)
