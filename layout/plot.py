"""Layout picture of a GDS cell."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers shown, bottom to top: (layer, datatype, colour)
LAYERS = [
    (64, 20, 0xa0d0a0),  # nwell
    (65, 20, 0x40a040),  # diff
    (65, 44, 0x208020),  # tap
    (66, 20, 0xd04040),  # poly
    (67, 20, 0x9060c0),  # li1
    (68, 20, 0x4070e0),  # met1
    (69, 20, 0xe0a020),  # met2
    (70, 20, 0x20b0b0),  # met3
    (71, 20, 0xc040a0),  # met4
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py CELL.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]

    # load the cell, flattened to all levels
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.max_hier()
    print(f"plot: read {gds}")

    # give each layer its own colour, lower metals more transparent
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer >= 70 else 2
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    # write the picture at a fixed size
    view.save_image(png, 800, 880)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    main()
