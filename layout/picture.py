import os
import sys

import pya

WIDTH = 1400

kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
if not os.environ.get("PDK_ROOT") or not os.path.isdir(kit):
    # klayout exits with status 0 on sys.exit("text"), so the message goes out first.
    print("picture.py: PDK_ROOT must name the folder that holds ihp-sg13g2", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))

# The kit cells' own annotation texts (layer 63) hide the drawing at this scale.
for layer in view.each_layer():
    if layer.source_layer == 63:
        layer.visible = False

view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))  # noqa: F821
