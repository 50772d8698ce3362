#!/usr/bin/env python3
# Layout picture for the documents

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1600

# Layers drawn, bottom first: name, GDS layer, fill, frame, stipple index
# (0 solid, 1 hollow, higher numbers are KLayout's hatch patterns)
SHOWN = [
    ("Activ", (1, 0), 0x00c000, 0x008000, 5),
    ("GatPoly", (5, 0), 0xe00000, 0xa00000, 9),
    ("Metal1", (8, 0), 0x3060ff, 0x1030c0, 7),
    ("Metal2", (10, 0), 0xc0a000, 0x806000, 11),
    ("Metal3", (30, 0), 0x00a0a0, 0x007070, 1),
    ("Metal4", (50, 0), 0x8040c0, 0x602090, 1),
    ("MIM", (36, 0), 0x606060, 0x303030, 13),
    ("PolyRes (rppd)", (128, 0), 0xff00ff, 0xb000b0, 1),
    ("TRANS (npn13G2)", (26, 0), 0x000000, 0x000000, 1),
]

# Label and pin layers, drawn as text only. The kit's device annotations on
# TEXT (63/0) are left out because they bury the port names.
LABELS = [(8, 25), (8, 2), (10, 25), (10, 2), (30, 25), (30, 2), (50, 25), (50, 2), (67, 25), (67, 2)]
LABEL_COLOR = 0x000000


def fail(message):
    print(f"plot_layout: {message}", file=sys.stderr)
    sys.exit(1)


def pick_top(layout, wanted):
    if wanted:
        cell = layout.cell(wanted)
        if cell is None:
            fail(f"no cell {wanted}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{len(tops)} top cells; name one with --cell")
    return tops[0]


def main():
    parser = argparse.ArgumentParser(description="Render a SG13G2 GDS to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=WIDTH)
    arguments = parser.parse_args()

    # Check the input before the view opens it
    if not os.path.isfile(arguments.gds):
        fail(f"no such file: {arguments.gds}")
    print(f"reading {arguments.gds}")
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        fail(f"cannot read {arguments.gds}: {error}")
    top = pick_top(layout, arguments.cell)
    box = top.dbbox()
    if box.empty():
        fail(f"cell {top.name} is empty")

    # Open the file in a view without a window
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("default-text-size", "0.3")
    view.set_config("text-font", "0")
    index = view.load_layout(arguments.gds, False)
    view.select_cell(top.cell_index(), index)
    view.clear_layers()

    # Add the shown layers
    for name, (number, datatype), fill, frame, stipple in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = stipple
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    for number, datatype in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = LABEL_COLOR
        node.frame_color = LABEL_COLOR
        node.dither_pattern = 1
        node.width = 0

        # Show the block's own labels only, not the device terminals inside kit cells
        node.upper_hier_level = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Render with a small margin, keeping the aspect ratio
    margin = 0.02 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = min(MAX_HEIGHT, max(100, round(arguments.width * box.height() / box.width())))
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 1, 0, box, False)
    print(f"wrote {arguments.png} ({arguments.width} x {height} px) of {top.name}, "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
