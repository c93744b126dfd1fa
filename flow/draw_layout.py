#!/usr/bin/env python3
"""Picture of the routed logic"""

import argparse
import os
import sys

import klayout.lay as lay

# ASAP7's GDS numbers of M1 to M7, lowest first so that the upper layers are drawn over them
METALS = [(19, 0x9aa0a6), (20, 0x1f77b4), (30, 0x2ca02c), (40, 0xd62728), (50, 0x9467bd), (60, 0xff7f0e),
          (70, 0x17becf)]


def main():
    parser = argparse.ArgumentParser(description="draw the routed logic from the flow's final GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=700, help="width and height in pixels")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        print(f"draw_layout: no GDS at {arguments.gds} (run make flow first)", file=sys.stderr)
        return 1

    # Show the routing metals alone, each in a colour of its own
    view = lay.LayoutView()
    view.load_layout(arguments.gds, False)
    for number, colour in METALS:
        layer = lay.LayerProperties()
        layer.source = f"{number}/0"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        layer.transparent = False
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Write a small picture
    view.save_image(arguments.png, arguments.size, arguments.size)
    print(f"draw_layout: wrote {arguments.png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
