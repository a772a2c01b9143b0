#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_png.py   picture of the core layout for the datasheet
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour, frame colour, dither pattern
LAYERS = [
    ((64, 20), 0xd8e8d0, 0x88a880, 1),     # nwell
    ((65, 20), 0x40a040, 0x208020, 0),     # diffusion
    ((66, 20), 0xd04040, 0xa02020, 0),     # poly
    ((67, 20), 0x8080c0, 0x6060a0, 1),     # li
    ((68, 20), 0x4060e0, 0x2040c0, 1),     # metal1
    ((69, 20), 0xe0a020, 0xb08010, 1),     # metal2
    ((70, 20), 0x20b0b0, 0x108080, 1),     # metal3
    ((89, 44), 0xc060c0, 0x903090, 2),     # MIM top plate
    ((71, 20), 0x9050d0, 0x7030a0, 2),     # metal4
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="core_png.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"core_png.py: {args.gds}: no such file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
