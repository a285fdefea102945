# Picture of a drawn cell, through KLayout's layout view with the kit's layer colours
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
height = int(sys.argv[4]) if len(sys.argv) > 4 else width * 2 // 3

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"), True)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, width, height, 0, 0, 0, view.box(), False)
