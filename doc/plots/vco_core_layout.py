# Generated figure: doc/plots/vco_core_layout.png is written by this script (make layout-plot) from
# the GDS that layout/vco_core.tcl writes, and is not edited by hand.
import sys

import klayout.db as db
import klayout.lay as lay

# Drawn bottom up, so every metal lies over the layers below it. Metals are half transparent to
# keep the devices under the spines visible.
LAYERS = [  # (layer, datatype, colour, stipple, name)
    (64, 20, 0xc8e6fa, 0, "nwell"),
    (65, 20, 0x3cb043, 0, "diff"),
    (65, 44, 0x2e8b3a, 0, "tap"),
    (66, 20, 0xd03030, 0, "poly"),
    (67, 20, 0xa98ee8, 0, "li"),
    (68, 20, 0x2060ff, 5, "met1"),
    (69, 20, 0xe040e0, 5, "met2"),
    (70, 20, 0x20b0b0, 5, "met3"),
    (89, 44, 0x505050, 9, "capm"),
    (71, 20, 0xf08c00, 5, "met4"),
]
WIDTH = 320


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = stipple != 0
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
