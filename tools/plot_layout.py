#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py: image of a routed GDS
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# Routing metals M2 to M7 (GDS layer, datatype 0) and their colours
METALS = {
    (20, 0): 0x3070ff,
    (30, 0): 0xff4040,
    (40, 0): 0x30c030,
    (50, 0): 0xffc020,
    (60, 0): 0x20d0d0,
    (70, 0): 0xd040d0,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the routing metals of a GDS to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("out")
    parser.add_argument("--layers", default=os.path.expandvars(
        "$FLOW_HOME/platforms/asap7/KLayout/asap7.lyp"))
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    args = parser.parse_args(argv)

    for path in (args.gds, args.layers):
        if not Path(path).is_file():
            print(f"plot_layout: {path} not found", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # Device layers hide the routing at this scale
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        colour = METALS.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = colour
            node.frame_color = colour
            node.dither_pattern = 0
        layer.next()

    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.size, args.size)
    if not Path(args.out).is_file():
        print(f"plot_layout: {args.out} was not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
