#!/usr/bin/env python3
"""Layout image

Renders a GDS file to a PNG with KLayout's own layer colours, for the
documents. Run it with a Python that has the klayout module.
"""
import sys

import klayout.lay as lay

# Drawing layers of SG13G2 shown in the image (layer, datatype)
LAYERS = {
    (31, 0): ("NWell", "#7fa7d9", 3),
    (1, 0): ("Activ", "#2e9c3e", 1),
    (5, 0): ("GatPoly", "#d23b3b", 1),
    (8, 0): ("Metal1", "#4a5cc7", 5),
    (10, 0): ("Metal2", "#c7a14a", 5),
    (30, 0): ("Metal3", "#9b4ac7", 5),
    (50, 0): ("Metal4", "#4ac7b8", 5),
}


def render(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    for (layer, datatype), (name, colour, stipple) in LAYERS.items():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"layout_image: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_image.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
