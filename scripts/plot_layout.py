import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
panel = sys.argv[3] if len(sys.argv) > 3 else "whole"  # whole, pair (comparator) or groups (DAC)
WIDTH = 1200
ROOT = Path(__file__).resolve().parent.parent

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

# DAC GROUP MAP
# One colour for each bottom-plate net over its units' capm, from the site map of cells/cdac.py.
GROUPS = {"vrefp": 0x404040, "vrefn": 0x909090, "avss": 0xf0f0f0}
SHADES = [0x1b4f9c, 0x2a9d8f, 0x8ab17d, 0xe9c46a, 0xf4a261, 0xe76f51, 0x9b2226]
for bit, shade in enumerate(SHADES):
    GROUPS[f"bot_rp{bit}"] = shade
    GROUPS[f"bot_rn{bit}"] = shade


def group_map(layout, top):
    sites = subprocess.run([sys.executable, str(ROOT / "cells" / "cdac.py"), "--sites"], check=True,
                           capture_output=True, text=True).stdout.split()
    nets = {(int(row), int(column)): net for _, net, row, column in zip(*[iter(sites)] * 4)}
    capm = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(89, 44))).merged().each()]
    xs = sorted({box.center().x for box in capm})
    ys = sorted({box.center().y for box in capm}, reverse=True)
    if len(capm) != len(nets) or len(xs) * len(ys) != len(nets):
        sys.exit(f"plot_layout: {len(capm)} capm plates on a {len(xs)} x {len(ys)} grid, {len(nets)} sites in the map")
    layers = {}
    for box in capm:
        net = nets[(ys.index(box.center().y), xs.index(box.center().x))]
        if net not in layers:
            layers[net] = layout.layer(1000 + len(layers), 0)
        top.shapes(layers[net]).insert(box)
    return {net: (1000 + index, GROUPS[net]) for index, net in enumerate(layers)}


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
if panel == "groups":
    for net, (layer, colour) in group_map(layout, top).items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)

# PANELS
# The whole cell; for the comparator the preamplifier pair below it, found as the only lvt implant
# (125/44) shapes over 50 um2.
boxes = [top.dbbox().enlarged(1, 1)]
if panel == "pair":
    lvt = db.Region(top.begin_shapes_rec(layout.layer(125, 44))).merged()
    boxes.append(lvt.with_area(int(50 / layout.dbu ** 2), None, False).bbox().to_dtype(layout.dbu).enlarged(3, 3))
panels = []
for box in boxes:
    height = int(WIDTH * box.height() / box.width())
    pixels = view.get_pixels_with_options(WIDTH, height, 0, 1, 0, box)
    panels.append((height, pixels.to_bytes()[8:]))

gap = b"\xff" * (4 * WIDTH * 16)
height = sum(h for h, _ in panels) + 16 * (len(panels) - 1)
data = struct.pack("<II", WIDTH, height) + gap.join(pixels for _, pixels in panels)
lay.PixelBuffer.from_bytes(data).write_png(png)
