"""Draw the core's layout as a small PNG."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, shown from bottom to top
LAYERS = [
    (64, 20, 0x80a0ff, "nwell"),
    (65, 20, 0x40c040, "diff"),
    (66, 20, 0xff4040, "poly"),
    (67, 20, 0xa06040, "li1"),
    (68, 20, 0x4060ff, "met1"),
    (69, 20, 0xc040c0, "met2"),
    (70, 20, 0x40c0c0, "met3"),
    (89, 44, 0xffc000, "capm"),
    (71, 20, 0x808080, "met4"),
]


def main(gds, png):
    print(f"layout-png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(png, 900, 420, 0, 0, 0, db.DBox(), False)
    print(f"layout-png: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: hh_core_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
