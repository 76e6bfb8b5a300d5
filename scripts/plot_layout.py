import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# LAYERS
# GDS layer, datatype, fill colour; drawn bottom to top
LAYERS = [
    (64, 20, 0xd0e8d0, "nwell"),
    (65, 20, 0x40a040, "diff"),
    (65, 44, 0x90c090, "tap"),
    (66, 20, 0xd03030, "poly"),
    (86, 20, 0xe0a0e0, "rpm"),
    (67, 20, 0x9060c0, "li"),
    (68, 20, 0x3070d0, "met1"),
    (69, 20, 0xd09020, "met2"),
    (70, 20, 0x20a0a0, "met3"),
    (71, 20, 0xa02080, "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer in (68, 69, 70, 71) else 0
    props.name = name
    view.insert_layer(view.end_layers(), props)

layout = view.cellview(0).layout()
top = layout.top_cell()
full = top.dbbox()

# WHOLE CELL AND PAIR ZOOM
# The zoom is the preamplifier pair, found by its lvt gates (layer 125/44).
pair = db.Region(top.begin_shapes_rec(layout.layer(125, 44))).bbox().to_dtype(layout.dbu).enlarged(2, 2)
view.zoom_box(full.enlarged(1, 1))
view.save_image(png, 1400, int(1400 * full.height() / full.width()))
if pair.area() > 0:
    view.zoom_box(pair)
    view.save_image(png.replace(".png", "_pair.png"), 1000, int(1000 * pair.height() / pair.width()))
