# klayout -zz -r layout/plot.py -rd gds=build/layout/norton.gds -rd cell=CELL -rd png=build/plots/CELL.png
import os
import sys

import pya

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
layout = view.active_cellview().layout()
if not layout.has_cell(cell):
    sys.exit(f"plot: no cell {cell} in {gds}")
view.active_cellview().cell_name = cell
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = layout.cell(cell).dbbox()
width = 800
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
