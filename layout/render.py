"""Leaf layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay

# IHP SG13G2 layer, datatype and fill colour, drawn bottom up
LAYERS = [
    ("NWell", 31, 0, 0xb0d0ff),
    ("Activ", 1, 0, 0x00c000),
    ("ThickGateOx", 44, 0, 0xe0e0e0),
    ("GatPoly", 5, 0, 0xd02020),
    ("PolyRes", 128, 0, 0xff80c0),
    ("Cont", 6, 0, 0x000000),
    ("Metal1", 8, 0, 0x3050ff),
    ("Via1", 19, 0, 0x202020),
    ("Metal2", 10, 0, 0xe0a000),
    ("Via2", 29, 0, 0x202020),
    ("Metal3", 30, 0, 0x9040d0),
    ("Metal4", 50, 0, 0x00a0a0),
    ("Metal5", 67, 0, 0x808000),
    ("MIM", 36, 0, 0xff6000),
    ("TopMetal1", 126, 0, 0x806040),
]

WIDTH = 1200


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: render.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]

    # Load the layout and pick its top cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    print(f"render: {gds} top cell {top.name}")

    # Draw only the listed layers, with hatched fills and solid frames
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if name in ("NWell", "ThickGateOx", "Metal5", "TopMetal1", "MIM") else 2
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, WIDTH, height)
    print(f"render: wrote {png} ({WIDTH} x {height} px) of {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
