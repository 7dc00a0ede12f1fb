"""Renders the rr_core GDS to a PNG with KLayout's LayoutView, in the PDK's layer colours.

Run with the Python that carries the klayout module: $PYTHON_EXE layout/plot_layout.py GDS PNG
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
