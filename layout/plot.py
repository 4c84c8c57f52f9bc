# PNG of the drawn core for the docs

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(source, True)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
extent = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
height = int(width * extent.height() / extent.width())
view.resize(width, height)
view.zoom_box(extent)
view.save_image(target, width, height)
