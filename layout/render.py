# ==============================================================================
# render.py  PNG of a drawn cell, in the kit's layer colours
# ==============================================================================
"""Usage: $PYTHON_EXE layout/render.py GDS PNG [WIDTH_PX] [LAYER ...]

LAYER is a GDS layer/datatype to show, such as 126/0; with none given every
layer in the kit's layer properties is shown."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(gds, png, width=800, layers=()):
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    if not PROPERTIES.is_file():
        raise FileNotFoundError(PROPERTIES)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))

    # Only the chosen layers, when any are named
    wanted = {tuple(int(part) for part in layer.split("/")) for layer in layers}
    cursor = view.begin_layers()
    while not cursor.at_end():
        node = cursor.current()
        if wanted:
            node.visible = (node.source_layer, node.source_datatype) in wanted
        cursor.next()

    # The picture takes the cell's own proportions, not the view's
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = int(round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 800, sys.argv[4:])
