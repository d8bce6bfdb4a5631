#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py: column layout picture from its GDS
# ----------------------------------------------------------------------------
"""Draw the main layers of a GDS cell into a small PNG with the klayout module."""

import argparse
import sys

import klayout.lay as lay

# GDS layer, datatype, fill colour
LAYERS = [
    ("nwell",  64, 20, 0xd0d0a0),
    ("diff",   65, 20, 0x40a040),
    ("tap",    65, 44, 0x80c080),
    ("poly",   66, 20, 0xd03030),
    ("licon",  66, 44, 0x202020),
    ("li",     67, 20, 0x8080ff),
    ("met1",   68, 20, 0x3050c0),
    ("met2",   69, 20, 0xc060c0),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=90)
    parser.add_argument("--height", type=int, default=1400)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if name in ("nwell", "met2") else 0
        props.transparent = name in ("nwell",)
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
