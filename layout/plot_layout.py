"""Generator of the layout plots in doc/plots: $PYTHON_EXE layout/plot_layout.py build/layout/CELL.gds doc/plots/CELL_layout.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, fill colour
LAYERS = [
    (64, 20, 0xC8E6C9, "nwell"),
    (65, 20, 0x43A047, "diff"),
    (66, 20, 0xE53935, "poly"),
    (67, 20, 0x8D6E63, "li"),
    (68, 20, 0x1E88E5, "met1"),
    (69, 20, 0xD81B60, "met2"),
    (70, 20, 0x00ACC1, "met3"),
    (89, 44, 0xFDD835, "capm"),
    (71, 20, 0x7E57C2, "met4"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.load_layout(gds, True)
    view.max_hier()

    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer < 68 else 9
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.add_missing_layers()
    view.zoom_fit()

    cell = view.cellview(0).cell
    box = cell.dbbox()
    longest = 1000
    scale = longest / max(box.width(), box.height())
    width = max(200, int(box.width() * scale))
    height = max(200, int(box.height() * scale))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3 or not os.path.isfile(sys.argv[1]):
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
