"""Picture of a GDS cell in the kit's layer colours: layout_png.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# keep the picture's aspect close to the cell's, so a long row is not lost in white
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = max(100, round(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
