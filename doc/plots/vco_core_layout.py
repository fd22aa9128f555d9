# Generated figure: doc/plots/vco_core_layout.png is written by this script (make layout-plot) from
# the GDS that layout/vco_core.tcl writes, and is not edited by hand.
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, fill colour, name)
    (64, 20, 0x9ad0f5, "nwell"),
    (65, 20, 0x3cb043, "diff"),
    (65, 44, 0x3cb043, "tap"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x8a6ad8, "li"),
    (68, 20, 0x2060ff, "met1"),
    (69, 20, 0xe040e0, "met2"),
    (70, 20, 0x30c0c0, "met3"),
    (71, 20, 0xf0a020, "met4"),
    (89, 44, 0x606060, "capm"),
]
WIDTH = 560


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
