import sys
from pathlib import Path

import klayout.db as db

NWELL = (31, 0)
METAL1 = (8, 0)


def write(path, cell_name, layer, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    index = layout.layer(*layer)
    for shape in shapes:
        cell.shapes(index).insert(shape)
    layout.write(str(path))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # two overlapping boxes make one well, a ring counts its inner edge, and a small box stands alone
    ring = db.Polygon([db.Point(*xy) for xy in [(30000, 0), (30000, 10000), (40000, 10000), (40000, 0)]])
    ring.insert_hole([db.Point(*xy) for xy in [(33000, 3000), (33000, 7000), (37000, 7000), (37000, 3000)]])
    write(folder / "wells.gds", "wells", NWELL, [
        db.Box(0, 0, 10000, 10000),
        db.Box(5000, 0, 15000, 10000),
        db.Box(20000, 0, 22000, 3000),
        ring,
    ])

    # metal only, no n-well layer at all
    write(folder / "wells_none.gds", "nowell", METAL1, [db.Box(0, 0, 1000, 1000)])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wells_layouts.py FOLDER")
    main(sys.argv[1])
