"""Draws the vco's GDS as a small PNG with KLayout."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, stipple index; lower layers first
LAYERS = [
    ((64, 20), 0x6f9fd8, 1, "nwell"),
    ((65, 20), 0x40a040, 0, "diff"),
    ((66, 20), 0xd04040, 0, "poly"),
    ((67, 20), 0xa070c0, 2, "li1"),
    ((68, 20), 0x3060ff, 2, "met1"),
    ((69, 20), 0xe09020, 3, "met2"),
    ((70, 20), 0x20b0b0, 4, "met3"),
    ((71, 20), 0xc040c0, 5, "met4"),
    ((89, 44), 0x808080, 6, "capm"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1200, 800)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
