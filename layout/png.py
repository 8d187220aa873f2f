import os
import sys

import pya

# LAYERS
# Drawing layers shown, as GDS layer/datatype of sky130: nwell, diffusion,
# tap, poly, li, metal1 to metal3 and their vias.
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44",
         "68/20", "68/44", "69/20", "69/44", "70/20"}

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("png.py: give -rd gds=LAYOUT -rd png=PICTURE")
if not os.path.isfile(gds):
    sys.exit(f"png.py: no layout at {gds}")
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(layer_file):
    sys.exit(f"png.py: no layer properties at {layer_file}")

# VIEW
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
    layer.next()

# Height follows the cell's shape, with a margin for the zoom.
box = view.active_cellview().layout().top_cell().dbbox()
height = max(240, round(1200 * box.height() / box.width() * 1.15))
view.zoom_fit()
view.save_image(png, 1200, height)
size = os.path.getsize(png)
print(f"wrote {png} ({size} bytes)")
if size > 100_000:
    sys.exit(f"png.py: {png} is {size} bytes, over 100 kB")
