#!/usr/bin/env python3
import sys

import klayout.db as db

# Label layers of the kit's GDS map: li, met1 to met5
LAYERS = {(67, 5): "li", (68, 5): "m1", (69, 5): "m2", (70, 5): "m3", (71, 5): "m4", (72, 5): "m5"}


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    lines = []
    box = top.dbbox()
    lines.append(f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = LAYERS.get((info.layer, info.datatype))
        if layer is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                lines.append(f"{text.string} {layer} {text.x * layout.dbu:.3f} {text.y * layout.dbu:.3f}")
    if len(lines) < 2:
        sys.exit(f"pins: no labels in the top cell of {source}")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])
