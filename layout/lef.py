import os
import subprocess
import sys
import tempfile

import klayout.db as db

SCRIPT = """
gds readonly true
gds read {gds}
load {cell}
select top cell
{ports}
lef write {lef} -hide
quit -noprompt
"""


def ports_of(schematic, cell):
    with open(schematic) as file:
        for line in file:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    sys.exit(f"lef.py: no .subckt {cell} in {schematic}")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: lef.py CELL build/gds/CELL.gds build/lef/CELL.lef")
    cell, gds, lef = sys.argv[1:]
    rc = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    if not os.path.isfile(rc):
        sys.exit("lef.py: PDK_ROOT must name the folder that holds ihp-sg13g2")

    # Magic reads the GDS texts back as plain labels. Only the schematic's ports become pins, in its
    # order; the inner nets' names (the core's unit nets, pa_det's bd and br) stay labels.
    names = ports_of(f"cells/{cell}.sp", cell)
    layout = db.Layout()
    layout.read(gds)
    texts = set()
    for layer in layout.layer_indexes():
        for shape in layout.cell(cell).shapes(layer).each(db.Shapes.STexts):
            texts.add(shape.text_string)
    lines = []
    for name in sorted(texts - set(names)):
        lines.append(f"select area label; findlabel {name}; port remove")
    for index, name in enumerate(names, 1):
        lines.append(f"if {{[catch {{select area label; findlabel {name}; port make {index}}}]}} {{"
                     f" puts stderr \"lef.py: no label {name}\"; exit 1 }}")
    os.makedirs(os.path.dirname(lef), exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        script = os.path.join(work, "lef.tcl")
        with open(script, "w") as file:
            file.write(SCRIPT.format(gds=os.path.abspath(gds), cell=cell, lef=os.path.abspath(lef),
                                     ports="\n".join(lines)))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], cwd=work,
                              capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(lef):
        sys.stderr.write(done.stdout[-3000:] + done.stderr[-3000:])
        sys.exit(f"lef.py: Magic wrote no {lef}")
    pins = sum(1 for line in open(lef) if line.strip().startswith("PIN "))
    if pins != len(names):
        sys.exit(f"lef.py: {lef} holds {pins} pins, the schematic {len(names)}")


if __name__ == "__main__":
    main()
