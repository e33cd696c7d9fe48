# ==============================================================================
# lo_cal_png.py        generates doc/lo_cal_layout.png from the routed GDS
# ==============================================================================

import sys

import klayout.lay as lay

# Metal layers only, so the wiring stays readable
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

gds = sys.argv[1]
png = sys.argv[2] if len(sys.argv) > 2 else "doc/lo_cal_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.add_missing_layers()
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 640)
