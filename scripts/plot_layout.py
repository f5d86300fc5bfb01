#!/usr/bin/env python3
# =============================================================================
# plot_layout.py  --  picture of the drawn core for the datasheet
# =============================================================================

import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser(prog="plot_layout")
    parser.add_argument("png", help="output picture")
    parser.add_argument("gds", nargs="+", help="cells, placed left to right")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    parser.add_argument("--gap", type=float, default=10.0, help="space between cells in um")
    args = parser.parse_args()

    # cells side by side, bottoms aligned
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for path in args.gds:
        piece = db.Layout()
        piece.read(path)
        source = piece.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(args.gap / layout.dbu)

    # picture at the cells' aspect ratio
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(args.width * box.height() / box.width()) + 40)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
