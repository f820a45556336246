#!/usr/bin/env python3
"""Layout picture of the drawn blocks."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# space between two blocks in the picture, um
GAP = 40.0

# layers left out of the picture: device texts and pins, which hide the geometry
HIDDEN = {(63, 0), (8, 2), (10, 2), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}


def side_by_side(paths, folder):
    """Write one GDS with the blocks' top cells in a row, left to right, and return its path."""
    layout = db.Layout()
    top = layout.create_cell("blocks")
    x = 0.0
    for path in paths:
        if not pathlib.Path(path).is_file():
            raise SystemExit(f"plot: no layout {path}")
        block = db.Layout()
        block.read(path)
        cell = layout.create_cell(block.top_cell().name)
        cell.copy_tree(block.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        print(f"plot: {block.top_cell().name} {box.width():.1f} x {box.height():.1f} um")
        x += box.width() + GAP
    path = pathlib.Path(folder) / "blocks.gds"
    layout.write(str(path))
    return path


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot.py BLOCK.gds [BLOCK.gds ...] PICTURE.png")
    *paths, png = sys.argv[1:]
    gds = side_by_side(paths, pathlib.Path(paths[0]).parent)

    # draw every level of the hierarchy with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # hide the text and pin layers
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            hidden = node.dup()
            hidden.visible = False
            view.set_layer_properties(layers, hidden)
        layers.next()

    view.zoom_fit()
    view.save_image(png, 1400, 850)
    size = pathlib.Path(png).stat().st_size
    print(f"plot: wrote {png}, {size // 1024} kB")
    if size > 200 * 1024:
        raise SystemExit(f"plot: {png} is over 200 kB")


if __name__ == "__main__":
    main()
