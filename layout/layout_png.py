# ==============================================================================
# layout_png.py        generates the layout pictures in doc/ from GDS
# ==============================================================================

import sys

import klayout.lay as lay

# Layers shown and picture size of each drawn cell. The IF amplifier leaves out
# metal 3 and above so its devices stay readable, and the routed logic shows
# metal only so its wiring does.
PICTURES = {
    "ifamp":  ({(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (89, 44)}, 640, 760),
    "lo_cal": ({(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}, 640, 640),
}

if len(sys.argv) != 4 or sys.argv[1] not in PICTURES:
    sys.exit(f"usage: layout_png.py {{{','.join(PICTURES)}}} GDS PNG")
cell, gds, png = sys.argv[1:]
shown, width, height = PICTURES[cell]

view = lay.LayoutView()
view.load_layout(gds, True)
view.add_missing_layers()
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
