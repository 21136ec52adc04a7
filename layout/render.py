# ---------------------------------------------------------------------------
# render.py   PNG picture of a drawn block
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/render.py GDS PNG [HEIGHT]

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                      "tech", "sg13g2.lyp")


def render(gds, png, height=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # width from the block's own aspect, with room for the scale bar
    box = view.active_cellview().cell.dbbox()
    width = int(height * box.width() / box.height() * 1.05) + 20
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], *[int(value) for value in sys.argv[3:4]])
