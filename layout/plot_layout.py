#!/usr/bin/env python3
"""Kulamp layout picture."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0xc8e6c9),  # nwell
    (65, 20, 0x4caf50),  # diffusion
    (66, 20, 0xe53935),  # poly
    (67, 20, 0x8d6e63),  # li
    (68, 20, 0x1e88e5),  # metal1
    (69, 20, 0xab47bc),  # metal2
    (70, 20, 0x26a69a),  # metal3
    (71, 20, 0xffa000),  # metal4
    (89, 44, 0x5d4037),  # capm
]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[1], True)
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if layer == 64 else 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Size the picture to the layout's own aspect
    box = view.active_cellview().cell.dbbox()
    height = max(300, min(1400, round(900 * box.height() / box.width())))
    print(f"drawing {argv[1]} into {argv[2]}")
    view.save_image(argv[2], 900, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
