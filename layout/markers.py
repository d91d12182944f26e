# ============================================================================
# markers.py  Resistor implant blocks that Magic leaves out of the GDS
# ============================================================================

import sys

import klayout.db as db

PSD      = (14, 0)
SALBLOCK = (28, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)


# EXTBlock covers pSD and SalBlock as in the kit's PCells. On rhigh, nSD must
# equal pSD exactly, or Rhi.b flags the slivers between them.
def main(path):
    layout = db.Layout()
    layout.read(path)
    psd, salblock = layout.layer(*PSD), layout.layer(*SALBLOCK)
    nsd, extblock = layout.layer(*NSD), layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        implant = db.Region(cell.shapes(psd)).merged()
        cell.shapes(extblock).insert((implant + db.Region(cell.shapes(salblock))).merged())
        if kind == "rhigh":
            cell.shapes(nsd).insert(implant)
        marked += 1
    if not marked:
        sys.exit(f"markers.py: {path} holds no rppd or rhigh cell")
    layout.write(path)
    print(f"markers.py: marked {marked} resistor cells in {path}")


if __name__ == "__main__":
    main(sys.argv[1])
