import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    # frame the top cell with a small border, at the cell's own aspect
    box = view.active_cellview().cell.dbbox()
    border = 0.02 * max(box.width(), box.height())
    frame = db.DBox(box.left - border, box.bottom - border, box.right + border, box.top + border)
    height = max(1, round(width * frame.height() / frame.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, frame, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
