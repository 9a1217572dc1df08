# ==============================================================================
# plot_cds.py  PNG of the drawn CDS stage
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers, bottom to top, with fill colour and dither pattern
LAYERS = [
    ("NWell",     (31, 0),  "#c8e6c9", 2),
    ("Activ",     (1, 0),   "#2e7d32", 0),
    ("GatPoly",   (5, 0),   "#d32f2f", 0),
    ("Metal1",    (8, 0),   "#1565c0", 9),
    ("Metal2",    (10, 0),  "#8e24aa", 10),
    ("Metal3",    (30, 0),  "#00897b", 11),
    ("Metal4",    (50, 0),  "#ef6c00", 12),
    ("Metal5",    (67, 0),  "#9e9e9e", 5),
    ("MIM",       (36, 0),  "#5d4037", 3),
    ("TopMetal1", (126, 0), "#fbc02d", 13),
]


def main(gds, png, width=360):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.name != "cds":
        sys.exit(f"{gds} has no top cell cds")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    view.clear_layers()
    for name, (layer, datatype), colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
    print(f"{png}: {top.name} from {gds}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_cds.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
