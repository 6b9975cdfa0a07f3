# Generates a PNG of a drawn GDS (doc/ccl3_core_layout.png, doc/ccl_lpf3_layout.png), optionally a width in pixels
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# LAYERS SHOWN
layers = [
    (1, 0, 0x30a030, "Activ"),
    (31, 0, 0xc8b400, "NWell"),
    (5, 0, 0xd03030, "GatPoly"),
    (8, 0, 0x2060ff, "Metal1"),
    (10, 0, 0xb040d0, "Metal2"),
    (30, 0, 0x00a0a0, "Metal3"),
    (50, 0, 0xff8000, "Metal4"),
    (67, 0, 0x806040, "Metal5"),
    (36, 0, 0x40c0ff, "MIM"),
    (126, 0, 0x8080ff, "TopMetal1"),
    (134, 0, 0x404040, "TopMetal2"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()

for layer, datatype, colour, name in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

view.zoom_fit()

# IMAGE
# At the layout's aspect
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
