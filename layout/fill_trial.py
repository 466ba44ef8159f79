import sys

import klayout.db as db

EDGESEAL, NOMETFILLER = (39, 0), (160, 0)
FILLS = {
    "Metal1": (8, 22),
    "Metal2": (10, 22),
    "Metal3": (30, 22),
    "Metal4": (50, 22),
    "Metal5": (67, 22),
    "TopMetal1": (126, 22),
    "TopMetal2": (134, 22),
}
MARGIN = 20.0   # um between the block and the frame's inner edge
RING = 10.0     # um, the frame's width


def frame(source, target, keep_zone):
    """Wraps the block in a temporary EdgeSeal ring, since the kit's filler fills only inside one."""
    layout = db.Layout()
    layout.read(source)
    block = layout.top_cell()
    if not keep_zone:
        block.shapes(layout.layer(*NOMETFILLER)).clear()
    top = layout.create_cell("fill_trial")
    top.insert(db.CellInstArray(block.cell_index(), db.Trans()))
    inner = block.bbox().enlarged(int(MARGIN / layout.dbu))
    outer = inner.enlarged(int(RING / layout.dbu))
    ring = db.Region(outer) - db.Region(inner)
    top.shapes(layout.layer(*EDGESEAL)).insert(ring)
    layout.write(target)


def count(filled, zone_source):
    """Prints the fill pieces per layer, in all and inside the block's NoMetFiller zone."""
    layout = db.Layout()
    layout.read(filled)
    top = layout.cell("fill_trial")
    if top is None:
        sys.exit(f"fill_trial.py: {filled} holds no fill_trial cell")
    block = db.Layout()
    block.read(zone_source)
    zone = db.Region(block.top_cell().begin_shapes_rec(block.layer(*NOMETFILLER))).merged()
    if zone.is_empty():
        sys.exit(f"fill_trial.py: {zone_source} holds no NoMetFiller zone")
    print(f"zone {zone.area() * block.dbu ** 2:.0f} um2")
    print(f"{'layer':10s} {'pieces':>7s} {'in zone':>8s} {'touching':>9s}")
    for name, (layer, datatype) in FILLS.items():
        pieces = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        pieces.merged_semantics = False
        inside = pieces.inside(zone).count()
        touching = pieces.interacting(zone).count()
        print(f"{name:10s} {pieces.count():7d} {inside:8d} {touching:9d}")


if __name__ == "__main__":
    if len(sys.argv) >= 4 and sys.argv[1] == "frame":
        frame(sys.argv[2], sys.argv[3], keep_zone="--no-zone" not in sys.argv[4:])
    elif len(sys.argv) == 4 and sys.argv[1] == "count":
        count(sys.argv[2], sys.argv[3])
    else:
        sys.exit("usage: fill_trial.py frame BLOCK.gds FRAMED.gds [--no-zone] | count FILLED.gds BLOCK.gds")
