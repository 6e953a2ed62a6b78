#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py   core layout picture from its GDS
# ------------------------------------------------------------------------------
"""Render a drawn core, as read from its GDS, to a PNG with KLayout.

Usage: plot_layout.py GDS PNG   (run with $PYTHON_EXE, which has klayout)
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1100
HEIGHTS = (420, 760)
MARGIN = 0.08

# GDS layer/datatype pairs shown, and their colours
LAYERS = [
    ((65, 20), 0x2ca02c, "diff"),
    ((66, 20), 0xd62728, "poly"),
    ((86, 20), 0x8c564b, "rpm"),
    ((67, 20), 0x9467bd, "li"),
    ((68, 20), 0x1f77b4, "met1"),
    ((69, 20), 0xe377c2, "met2"),
    ((70, 20), 0x17becf, "met3"),
    ((89, 44), 0xbcbd22, "capm"),
    ((71, 20), 0xff7f0e, "met4"),
]
CAPTION_LAYER = (1000, 0)


def add_layers(view, layout):
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)

    caption = lay.LayerPropertiesNode()
    caption.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    caption.frame_color = 0x000000
    caption.fill_color = 0x000000
    view.insert_layer(view.end_layers(), caption)


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = arguments
    if not os.path.exists(source):
        print(f"plot_layout: {source} not found (make layout writes it)", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0")
    view.set_config("text-font", "0")
    view.set_config("bitmap-oversampling", "2")
    index = view.load_layout(source, False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()

    # Caption: written into the in-memory layout only, never back to the GDS
    box = top.dbbox()
    caption = f"{top.name}  {box.width():.1f} x {box.height():.1f} um  (generated from {os.path.basename(source)})"
    caption_layer = layout.layer(*CAPTION_LAYER)
    top.shapes(caption_layer).insert(db.DText(caption, db.DTrans(box.left, box.top + 0.04 * box.height())))

    add_layers(view, layout)
    view.max_hier()
    frame = box.enlarged(MARGIN * box.width(), MARGIN * box.height())
    view.zoom_box(frame)

    # A long, low cell gets a lower picture rather than a band of white
    height = min(max(round(WIDTH * frame.height() / frame.width()), HEIGHTS[0]), HEIGHTS[1])
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image(target, WIDTH, height)
    print(f"wrote {target} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
