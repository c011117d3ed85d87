# klayout -zz -r layout/plot.py -rd gds=GDS -rd cell=CELL -rd png=PNG [-rd layers=67/20,68/20] [-rd width=800]
# layers, when given, are the only ones shown (routing only, for a routed block)
import os
import sys

import pya

props_file = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = None
if "layers" in globals() and layers:
    shown = {tuple(int(n) for n in pair.split("/")) for pair in layers.split(",")}
pixels = int(width) if "width" in globals() and width else 800

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props_file)
layout = view.active_cellview().layout()
if not layout.has_cell(cell):
    sys.exit(f"plot: no cell {cell} in {gds}")
view.active_cellview().cell_name = cell
view.max_hier()

if shown is not None:
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(iterator, props)
        iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = layout.cell(cell).dbbox()
view.save_image(png, pixels, max(200, int(pixels * box.height() / box.width())))
