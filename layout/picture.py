#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# picture.py    Picture of the drawn detector
# ------------------------------------------------------------------------------
import os
import sys

import pya

LAYERS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds="build/layout/detector.gds", png="doc/detector_layout.png", width=800):
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, height)
    print(f"picture.py generated {png} ({width} x {height}) from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
