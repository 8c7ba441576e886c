#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 700                         # pixels; the height follows the cell's aspect
USAGE = "usage: python3 layout/png.py GDS PNG"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit(USAGE)
    gds, png = Path(argv[0]), Path(argv[1])
    if not gds.is_file():
        raise SystemExit(f"layout/png.py: no layout at {gds}: run make layout")
    colours = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not colours.is_file():
        raise SystemExit(f"layout/png.py: the kit's layer colours are not at {colours}; PDK_ROOT must hold ihp-sg13g2")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    height = round(WIDTH * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
