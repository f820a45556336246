#!/usr/bin/env python3
"""Layout picture of the LNA core."""

import os
import pathlib
import sys

import klayout.lay as lay

# layers left out of the picture: device texts and pins, which hide the geometry
HIDDEN = {(63, 0), (8, 2), (10, 2), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"plot: no layout {gds}")

    # draw every level of the hierarchy with the kit's colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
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
    view.save_image(png, 900, 1300)
    size = pathlib.Path(png).stat().st_size
    print(f"plot: wrote {png}, {size // 1024} kB")
    if size > 200 * 1024:
        raise SystemExit(f"plot: {png} is over 200 kB")


if __name__ == "__main__":
    main()
