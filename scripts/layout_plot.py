#!/usr/bin/env python3
"""Layout picture of the drawn core"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1200):
    if not Path(gds).is_file():
        sys.exit(f"layout_plot: no layout at {gds}")

    # load the layout with every level shown
    print(f"layout_plot: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # fit the whole cell with a small margin
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(width * box.height() / box.width())

    print(f"layout_plot: writing {png} ({width} x {height} pixels)")
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
