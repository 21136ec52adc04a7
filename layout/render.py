# ---------------------------------------------------------------------------
# render.py   PNG picture of a drawn block
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/render.py GDS PNG [WIDTH HEIGHT]

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")


def render(gds, png, width=640, height=480):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    size = [int(value) for value in sys.argv[3:5]] or [640, 480]
    render(sys.argv[1], sys.argv[2], *size)
