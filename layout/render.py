"""Render a GDS to a PNG with the kit's layer colours (writes doc/plots/layout_dline.png).

    $PYTHON_EXE layout/render.py build/layout/dline_d2s.gds doc/plots/layout_dline.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 600


def render(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"{png}: {WIDTH} x {HEIGHT}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py IN.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
