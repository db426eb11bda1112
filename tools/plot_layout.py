#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_layout.py  draws a GDS cell into a small PNG
# -----------------------------------------------------------------------------
"""Usage: plot_layout.py LAYOUT.gds OUTPUT.png

Runs under $PYTHON_EXE, which has the klayout module.
"""
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 800, 700


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: no layout {gds}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv)
