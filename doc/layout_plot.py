import os
import sys

import klayout.lay as lay

# drawing layers shown, front to back reversed: (layer, datatype, colour, dither pattern)
SHOWN = [
    (64, 20, 0x2a7f3f, 9), (65, 20, 0x1f9d3a, 1), (65, 44, 0x6fbf4a, 1), (66, 20, 0xd62728, 1),
    (66, 13, 0x8c2d19, 1), (67, 20, 0x9467bd, 9), (68, 20, 0x1f77b4, 9), (69, 20, 0xe08a00, 9),
    (70, 20, 0x17becf, 9), (89, 44, 0x7f7f7f, 9), (71, 20, 0xbcbd22, 9),
]


def main(gds, png, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    for layer, datatype, colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    extent = view.active_cellview().cell.dbbox()
    width = int(height * extent.width() / extent.height()) + 8
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(height) for height in sys.argv[3:4]))
