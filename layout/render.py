import sys

import klayout.db as db
import klayout.lay as lay

# Draw order and colour of the layers shown
SHOWN = [
    ("nwell", 64, 20, 0xd0d0a0), ("diff", 65, 20, 0x40a040), ("tap", 65, 44, 0x2a7a2a),
    ("poly", 66, 20, 0xd03030), ("li", 67, 20, 0x8060c0), ("met1", 68, 20, 0x3070e0),
    ("met2", 69, 20, 0xe08020), ("met3", 70, 20, 0x20b0b0), ("met4", 71, 20, 0x909090),
]


def render(gds, png, window, pixels):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name in ("nwell", "met3", "met4") else 2
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(db.DBox(*window))
    width, height = pixels
    view.save_image(png, width, height)


if __name__ == "__main__":
    # Last delay column, the first dummy stage, stages 1 to 3 and the start of a decoupling bank
    render(sys.argv[1], sys.argv[2], (275.0, -1.0, 425.0, 29.0), (1400, 320))
