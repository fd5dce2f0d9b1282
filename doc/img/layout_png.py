"""Renders build/layout/CELL.gds to doc/img/CELL.png (make layout-png)."""

import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1400

# layer/datatype, colour, stipple (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ("nwell", "64/20", 0xe0e0a0, 1),
    ("diff", "65/20", 0x00a000, 0),
    ("tap", "65/44", 0x60c060, 0),
    ("poly", "66/20", 0xd00000, 0),
    ("li1", "67/20", 0xa060ff, 1),
    ("met1", "68/20", 0x2060ff, 5),
    ("met2", "69/20", 0xff40ff, 5),
    ("met3", "70/20", 0x00b0b0, 1),
    ("capm", "89/44", 0xff8000, 5),
    ("met4", "71/20", 0x808000, 1),
    ("met5", "72/20", 0xc03030, 5),
]

cell = sys.argv[1]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(f"build/layout/{cell}.gds")
view.max_hier()
view.clear_layers()
for name, source, colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = f"{source}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
view.save_image(f"doc/img/{cell}.png", WIDTH, round(WIDTH * box.height() / box.width()))
