import os
import sys

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
if not os.environ.get("PDK_ROOT") or not os.path.isdir(kit):
    # klayout exits with status 0 on sys.exit("text"), so the message goes out first.
    print("picture.py: PDK_ROOT must name the folder that holds ihp-sg13g2", file=sys.stderr)
    sys.exit(1)

# -rd width=N sets the picture's width in pixels (1400 by default); -rd ports=1 shows the labels
# of the top cell, which a small block can carry at a readable size.
WIDTH = int(globals().get("width", 1400))
PORTS = globals().get("ports", "0") == "1"

view = pya.LayoutView(PORTS)  # editable where the devices' texts are dropped below
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)  # noqa: F821 (given with -rd)
view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))

# The kit cells' own annotation texts (layer 63) hide the drawing at this scale.
for layer in view.each_layer():
    if layer.source_layer == 63:
        layer.visible = False

if PORTS:
    # only the top cell's labels: the devices' own pin names would crowd them out
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each(pya.Shapes.STexts)]
            for shape in texts:
                cell.shapes(index).erase(shape)
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "false")

view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))  # noqa: F821
