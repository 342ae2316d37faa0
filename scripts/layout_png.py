import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = 800

# drawn layers, bottom up: (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0xa0c8a0, 2),
    (125, 44, 0xd8b0e8, 3),
    (86, 20, 0xf0d0a0, 3),
    (65, 20, 0x30a030, 1),
    (65, 44, 0x207020, 1),
    (66, 20, 0xd03030, 1),
    (67, 20, 0x8080ff, 5),
    (68, 20, 0x2050d0, 6),
    (69, 20, 0xd0a000, 7),
    (70, 20, 0x9030a0, 8),
    (89, 44, 0xe07070, 1),
    (71, 20, 0x40a0a0, 1),
    (68, 5, 0x000000, 0),
    (69, 5, 0x000000, 0),
    (70, 5, 0x000000, 0),
    (71, 5, 0x000000, 0),
]


def main():
    cell = sys.argv[1]
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    png = os.path.join(ROOT, "doc", cell + "_layout.png")
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
