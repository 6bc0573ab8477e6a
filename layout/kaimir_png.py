# ------------------------------------------------------------------------------
#  kaimir_png.py  Generates the core cells' layout pictures in doc/
# ------------------------------------------------------------------------------
import os
import sys

import pya

layers = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
source = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc"

# Layers shown
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

for name in ("kaimir_amp", "kaimir_rst", "kaimir_cfb"):
    view = pya.LayoutView()
    view.load_layout(f"{source}/{name}.gds", True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 900
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(f"{target}/{name}.png", width, height)
    print(f"{target}/{name}.png")
