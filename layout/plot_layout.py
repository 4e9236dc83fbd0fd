#!/usr/bin/env python3
"""Writes the pfd_cp layout plot."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top, as GDS layer, datatype and colour
LAYERS = (
    ("nwell", 64, 20, 0xd0d0d0),
    ("diff", 65, 20, 0x3fae3f),
    ("tap", 65, 44, 0x2a7a2a),
    ("poly", 66, 20, 0xd23c3c),
    ("li1", 67, 20, 0x9b5fc0),
    ("met1", 68, 20, 0x3c78d8),
    ("met2", 69, 20, 0xe69138),
    ("met3", 70, 20, 0x00a0a0),
    ("met4", 71, 20, 0x8a6d3b),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/pfd_cp.gds")
    parser.add_argument("--out", default="doc/plots/pfd_cp_layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    print(f"reading {args.gds}")
    view = lay.LayoutView()
    index = view.load_layout(args.gds, False)
    view.max_hier()
    view.clear_layers()

    # Draw each layer as a flat, half-transparent fill
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(index).layout().top_cell().dbbox()
    margin = 0.02 * box.width()
    box = box.enlarged(margin, margin)
    height = int(args.width * box.height() / box.width())

    # Save the picture
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    view.save_image_with_options(args.out, args.width, height, 0, 0, 0, box, False)
    print(f"wrote {args.out}, {os.path.getsize(args.out) // 1024} kB")


if __name__ == "__main__":
    main()
