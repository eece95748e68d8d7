# ------------------------------------------------------------------------------
# meksc.layout.picture
# PNG of a built cell, drawn by KLayout.
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.lay as lay

from .drawing import read_cell

WIDTH   = 2400      # pixels
HEIGHT  = 1400


class PictureError(Exception):
    pass


def draw_picture(gds, cell, out, width=WIDTH, height=HEIGHT):
    """Every layer of cell, its hierarchy opened, fitted into width x height."""
    layout, found = read_cell(gds, cell, PictureError)

    view = lay.LayoutView()
    view.load_layout(gds)
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    temporary = f"{out}.part.png"
    view.save_image(temporary, width, height)
    os.replace(temporary, out)
    box = found.dbbox()
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m meksc.layout.picture")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        width, height = draw_picture(args.gds, args.cell, args.out)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"picture: {args.out}, {args.cell} of {width:.1f} x {height:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
