import struct
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
WIDTH = 1200

# LAYERS
# GDS layer and datatype, colour, and whether the shape is filled
LAYERS = [
    ((64, 20), 0xd8ecd8, True),   # nwell
    ((65, 20), 0x3c9c3c, True),   # diffusion
    ((65, 44), 0x8cc08c, True),   # tap
    ((66, 20), 0xd03030, True),   # poly
    ((86, 20), 0xe8b8e8, True),   # poly resistor marker
    ((67, 20), 0x8a5cc0, True),   # li
    ((68, 20), 0x2f6fd0, False),  # met1
    ((69, 20), 0xd08a10, False),  # met2
    ((70, 20), 0x109a9a, False),  # met3
    ((71, 20), 0xb0207a, False),  # met4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, filled in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if filled else 1
    node.width = 1 if filled else 2
    view.insert_layer(view.end_layers(), node)

layout = view.cellview(0).layout()
top = layout.top_cell()

# PANELS
# The whole cell above, the preamplifier pair below: the two rows are the only lvt implant (125/44)
# shapes over 50 um2.
whole = top.dbbox().enlarged(1, 1)
lvt = db.Region(top.begin_shapes_rec(layout.layer(125, 44))).merged()
pair = lvt.with_area(int(50 / layout.dbu ** 2), None, False).bbox().to_dtype(layout.dbu).enlarged(3, 3)
panels = []
for box in (whole, pair):
    height = int(WIDTH * box.height() / box.width())
    pixels = view.get_pixels_with_options(WIDTH, height, 0, 1, 0, box)
    panels.append((height, pixels.to_bytes()[8:]))

gap = b"\xff" * (4 * WIDTH * 16)
height = sum(h for h, _ in panels) + 16
data = struct.pack("<II", WIDTH, height) + panels[0][1] + gap + panels[1][1]
lay.PixelBuffer.from_bytes(data).write_png(png)
