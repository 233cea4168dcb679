import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def fix_cell(layout, cell, index):
    marker = db.Region(cell.shapes(index["polyres"]))
    if marker.is_empty():
        return False
    grow = int(round(0.18 / layout.dbu))
    bridge = int(round(0.155 / layout.dbu))

    # EXTBlock around the resistor poly; closing joins neighbouring bars, whose gaps fail EXTB.b
    poly = (db.Region(cell.shapes(index["poly"])) + marker).merged()
    block = poly.interacting(marker).sized(grow).sized(bridge).sized(-bridge)
    block -= db.Region(cell.shapes(index["extblock"]))
    cell.shapes(index["extblock"]).insert(block.merged())

    # the body's pSD: every hole of the tie ring that holds a resistor
    ring = db.Region(cell.shapes(index["activ"])).merged()
    inside = ring.holes().interacting(marker)
    inside -= db.Region(cell.shapes(index["psd"]))
    cell.shapes(index["psd"]).insert(inside.merged())
    return True


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    index = {name: layout.layer(db.LayerInfo(*spec)) for name, spec in
             {"activ": ACTIV, "poly": GATPOLY, "psd": PSD, "extblock": EXTBLOCK,
              "polyres": POLYRES}.items()}
    fixed = [cell.name for cell in layout.each_cell() if fix_cell(layout, cell, index)]
    layout.write(target)
    print(f"{source}: rppd cells fixed: {len(fixed)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else sys.argv[1])
