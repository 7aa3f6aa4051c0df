#!/usr/bin/env python3
"""Layout picture from a GDS file"""

import argparse
import sys

# GDS layer and datatype, colour; drawn in this order
LAYERS = [
    ((65, 20), "#2e8b57"),   # diffusion
    ((66, 20), "#d62728"),   # poly
    ((68, 20), "#1f77b4"),   # metal1
    ((69, 20), "#ff7f0e"),   # metal2
    ((70, 20), "#9467bd"),   # metal3
    ((89, 44), "#8c564b"),   # MIM top plate
    ((71, 20), "#17becf"),   # metal4
    ((72, 20), "#7f7f7f"),   # metal5
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_png: this Python has no klayout module")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None:
        sys.exit("layout_png: %s holds no top cell" % args.gds)
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print("layout_png: %s, %d x %d pixels, from %s" % (args.png, args.width, height, args.gds))


if __name__ == "__main__":
    main()
