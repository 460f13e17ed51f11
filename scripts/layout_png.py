import os

import pya

gds = os.environ.get("GDS", "build/layout/eggbit_column.gds")
png = os.environ.get("PNG", "doc/column_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# DRAWN LAYERS
# Wells, diffusion, poly, li and the three metals, as GDS layer/datatype
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 44), (67, 44), (68, 44), (69, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 360, 1800)
