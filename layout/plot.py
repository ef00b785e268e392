import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, fill colour)
    (64, 20, 0xc8e6c9),  # nwell
    (65, 20, 0x66bb6a),  # diffusion
    (65, 44, 0x2e7d32),  # tap
    (66, 20, 0xe53935),  # poly
    (67, 20, 0x8d6e63),  # local interconnect
    (68, 20, 0x1e88e5),  # metal1
    (69, 20, 0xd81b60),  # metal2
    (70, 20, 0x00acc1),  # metal3
    (89, 44, 0xfdd835),  # MIM top plate
    (71, 20, 0x8e24aa),  # metal4
]


def plot(gds, png, width, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if layer in (64, 65) else 5
        view.insert_layer(view.end_layers(), props)
    if window:
        box = db.DBox(*window)
    else:
        box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    window = [float(v) for v in sys.argv[4:8]] if len(sys.argv) > 4 else None
    plot(sys.argv[1], sys.argv[2], int(sys.argv[3]), window)
