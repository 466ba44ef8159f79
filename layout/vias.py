import sys

import klayout.db as db

CUTS = {
    "Cont": (6, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
}
HEADER = "# path\tcount\tlayers\tx1\ty1\tx2\ty2"


def read_paths(path):
    """The boxes that layout/pa_core.tcl printed while drawing the paths."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"vias.py: {error}; run make layout first")
    if not lines or lines[0] != HEADER or len(lines) < 2:
        sys.exit(f"vias.py: {path} does not begin with {HEADER!r} or holds no box")
    boxes = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 7 or fields[1] not in ("inside", "touching"):
            sys.exit(f"vias.py: {path}:{number}: name, inside or touching, layers and four coordinates expected")
        layers = fields[2].split(",")
        if not all(layer in CUTS for layer in layers):
            sys.exit(f"vias.py: {path}:{number}: unknown cut layer in {fields[2]!r}")
        try:
            corners = [float(value) for value in fields[3:]]
        except ValueError:
            sys.exit(f"vias.py: {path}:{number}: a coordinate is no number")
        boxes.append((fields[0], fields[1], layers, corners))
    return boxes


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: vias.py build/layout/paths.txt build/gds/pa_core.gds")
    boxes = read_paths(sys.argv[1])
    layout = db.Layout()
    layout.read(sys.argv[2])
    top = layout.top_cell()
    cuts = {}
    for name, (layer, datatype) in CUTS.items():
        cuts[name] = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        cuts[name].merged_semantics = False   # each cut on its own, even where cuts touch
    print("| path | cuts |")
    print("|---|---|")
    for name, mode, layers, (x1, y1, x2, y2) in boxes:
        box = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
        counts = []
        for layer in layers:
            region = cuts[layer]
            found = (region.inside(box) if mode == "inside" else region.interacting(box)).count()
            counts.append(f"{found} {layer}")
        print(f"| {name} | {', '.join(counts)} |")


if __name__ == "__main__":
    main()
