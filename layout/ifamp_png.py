# ==============================================================================
# ifamp_png.py         generates doc/ifamp_layout.png from the IF amplifier GDS
# ==============================================================================

import sys

import klayout.lay as lay

# Metal and via layers are left out, so the devices and capacitors stay readable
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (89, 44)}

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ifamp.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ifamp_layout.png"

view = lay.LayoutView()
view.load_layout(gds, True)
view.add_missing_layers()
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 760)
