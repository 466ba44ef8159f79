"""A PNG of the drawn core, with the kit's layer colours: klayout -zz -r layout/picture.py -rd gds=... -rd png=..."""
import os

import pya

WIDTH = 1400

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
# the kit cells' own annotation texts (layer 63) hide the drawing at this scale
for layer in view.each_layer():
    if layer.source_layer == 63:
        layer.visible = False
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))  # noqa: F821
