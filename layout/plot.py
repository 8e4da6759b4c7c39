# =============================================================================
# plot.py -- picture of the drawn ring core for the datasheet
# =============================================================================
# klayout -zz -r layout/plot.py -rd gds=build/layout/vco_core.gds -rd png=doc/plots/vco_core_layout.png

import os
import sys

import klayout.lay as lay

# Shown layers (GDS layer, datatype) of the kit's layer table
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}

gds = globals().get("gds") or sys.exit("plot.py: give -rd gds=FILE")
png = globals().get("png") or sys.exit("plot.py: give -rd png=FILE")
if not os.path.exists(gds):
    sys.exit(f"plot.py: {gds} is not there")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 800)
print(f"wrote {png}")
