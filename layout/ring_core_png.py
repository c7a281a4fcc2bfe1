# Ring core picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1]
png = sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
window = [float(value) for value in sys.argv[4].split(",")] if len(sys.argv) > 4 else None

# Show the drawn layers over a white background
colours = {
    (1, 0): 0x2e8b57,
    (5, 0): 0xc04040,
    (31, 0): 0xd0d0d0,
    (6, 0): 0x404040,
    (8, 0): 0x3050d0,
    (10, 0): 0xd08020,
    (30, 0): 0x20a0a0,
    (50, 0): 0xa030c0,
    (19, 0): 0x000000,
    (29, 0): 0x000000,
    (49, 0): 0x000000,
}
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if (layer, datatype) in ((1, 0), (5, 0)) else 5
    if (layer, datatype) in ((31, 0),):
        node.dither_pattern = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()

# Frame the whole cell, or the window asked for, at the requested width
if window:
    box = db.DBox(*window)
else:
    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
print(f"progress: wrote {png} ({os.path.getsize(png)} bytes)")
