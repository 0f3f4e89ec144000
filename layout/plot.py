"""Picture of a drawn layout: python layout/plot.py LAYOUT.gds OUT.png, run with the klayout module."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, dither pattern index
LAYERS = [
    (64, 20, 0x8fd98f, 1),   # nwell
    (64, 18, 0xc8c8ff, 1),   # dnwell
    (65, 20, 0x33aa33, 0),   # diff
    (66, 20, 0xff4040, 0),   # poly
    (67, 20, 0x9966cc, 2),   # li1
    (68, 20, 0x3070ff, 2),   # met1
    (69, 20, 0xff66cc, 3),   # met2
    (70, 20, 0x33cccc, 3),   # met3
    (89, 44, 0xffcc00, 5),   # capm
    (71, 20, 0xbb8844, 4),   # met4
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    for layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(index).cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
