# ==============================================================================
# plot.py  PNG of the drawn core from its GDS
# ==============================================================================

from __future__ import annotations

import sys

import klayout.lay as lay

# layer, fill colour, stipple (KLayout's built-in patterns)
STYLE = [
    ((64, 20), 0xA0C0A0, 1),    # nwell
    ((65, 20), 0x40B040, 0),    # diff
    ((65, 44), 0x208080, 0),    # tap
    ((66, 20), 0xD02020, 0),    # poly
    ((67, 20), 0xB080E0, 5),    # li
    ((68, 20), 0x3060F0, 9),    # met1
    ((69, 20), 0xE0A000, 10),   # met2
    ((70, 20), 0x40C0E0, 2),    # met3
    ((89, 44), 0x202020, 3),    # capm
    ((71, 20), 0xE040C0, 11),   # met4
]

SIZE = (1100, 1000)


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.clear_layers()
    for (layer, datatype), colour, stipple in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *SIZE)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
