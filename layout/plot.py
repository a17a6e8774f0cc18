import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN, BOTTOM UP
LAYERS = [
    ((64, 20), "nwell", 0x9fb8d8),
    ((65, 20), "diff", 0x3c9e3c),
    ((65, 44), "tap", 0x8ccf8c),
    ((66, 20), "poly", 0xd02020),
    ((67, 20), "li1", 0xa060c0),
    ((68, 20), "met1", 0x2050e0),
    ((69, 20), "met2", 0xe0a000),
    ((70, 20), "met3", 0x20b0b0),
]


def main(gds, png, width=2400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), name, color in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 1 if layer in (64, 69, 70) else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width()) + 40
    view.save_image(png, width, max(height, 200))
    print("plot: wrote", png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
