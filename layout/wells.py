import sys

import klayout.db as db

NWELL = (31, 0)


def wells(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    index = layout.find_layer(*NWELL)
    if index is None:
        raise SystemExit(f"wells: no NWell layer in {path}")
    dbu = layout.dbu

    # one row per merged well: area, perimeter and a point inside it for Magic's getnode
    rows = []
    for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
        boxes = [piece.bbox() for piece in polygon.decompose_trapezoids()]
        widest = max(boxes, key=lambda box: box.area())
        centre = widest.center()
        if not polygon.inside(centre):
            raise SystemExit(f"wells: no inner point found for the well at {polygon.bbox()}")
        rows.append((polygon.area() * dbu * dbu, polygon.perimeter() * dbu, centre.x * dbu, centre.y * dbu))
    return rows


def main(path):
    rows = wells(path)
    if not rows:
        raise SystemExit(f"wells: no n-well in {path}")
    for area, perimeter, x, y in rows:
        print(f"{area:.4f} {perimeter:.4f} {x:.4f} {y:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wells.py LAYOUT.gds")
    main(sys.argv[1])
