import sys

import klayout.db as db

POLYRES, PSD, SALBLOCK, EXTBLOCK = (128, 0), (14, 0), (28, 0), (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
index = {name: layout.layer(*name) for name in (POLYRES, PSD, SALBLOCK, EXTBLOCK)}

# Magic's IHP output leaves EXTBlock out of its rppd and rhigh cells, and without it neither the
# kit's deck nor Magic's own extraction sees a resistor. The block covers each resistor cell's
# pSD and SalBlock, as in the kit's own rppd cell.
for cell in layout.each_cell():
    if cell.shapes(index[POLYRES]).is_empty() or not cell.shapes(index[EXTBLOCK]).is_empty():
        continue
    cover = db.Region(cell.shapes(index[PSD])) + db.Region(cell.shapes(index[SALBLOCK]))
    cell.shapes(index[EXTBLOCK]).insert(cover.bbox())

layout.write(path)
