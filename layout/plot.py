"""Plot of the drawn sc_core for the documentation (klayout module)."""

import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {
    "64/20": 0x80c080,
    "65/20": 0xc0c040,
    "66/20": 0xd04040,
    "67/20": 0x8080ff,
    "68/20": 0x4060c0,
    "69/20": 0xc060c0,
    "70/20": 0x40b0b0,
    "89/44": 0xe09030,
    "71/20": 0x90d060,
    "72/20": 0x909090,
}


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()

    # only the layers above, in flat colours
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        source = props.source.split("@")[0]
        props.visible = source in COLOURS
        if props.visible:
            props.fill_color = COLOURS[source]
            props.frame_color = COLOURS[source]
            props.dither_pattern = 1
        view.set_layer_properties(layers, props)
        layers.next()

    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 700)
