# Turn metal cut for extraction

import os
import shutil
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
from layout import LAYERS, CheckError, Layout  # noqa: E402

# Layers of the turns and the underpass, cut away inside IND
TURN_LAYERS = ("TopMetal1", "TopVia2", "TopMetal2")


# Cut one layer's shapes to what lies outside IND, leaving its texts
def cut_layer(layout, cell, name, inductors):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return 0.0
    shapes = cell.shapes(index)
    region = db.Region()
    texts = []
    for shape in shapes.each():
        if shape.is_text():
            texts.append(shape.text)
        else:
            region.insert(shape.polygon)
    kept = region - inductors
    removed = region.area() - kept.area()
    shapes.clear()
    shapes.insert(kept)
    for text in texts:
        shapes.insert(text)
    return removed * layout.dbu * layout.dbu


# Copy a GDS with the turn metal inside each IND removed
#
# A cell without IND is copied byte for byte, and a cell with IND is
# flattened first, so that the cut reaches the turns of placed spirals.
def cut(source, target):
    gds = Layout(source, flatten=False)
    name = gds.top.name
    inductors = gds.region("IND", optional=True)
    if inductors.is_empty():
        shutil.copyfile(source, target)
        print(f"cut: {name}: no IND, copied unchanged to {target}")
        return
    gds.top.flatten(True)

    # Refuse an IND that holds no turns
    turns = gds.region("TopMetal2", optional=True)
    for polygon in inductors.each():
        if (turns & db.Region(polygon)).is_empty():
            raise CheckError(f"{source}: IND {gds.box(polygon.bbox())} holds no TopMetal2")

    # Cut the turn layers and write the copy
    print(f"cut: {name}: {inductors.count()} IND region(s)")
    for layer in TURN_LAYERS:
        removed = cut_layer(gds.layout, gds.top, layer, inductors)
        print(f"cut: {name}: removed {removed:.1f} um2 of {layer} inside IND")
    gds.layout.write(target)
    print(f"cut: {name}: written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: cut.py SOURCE_GDS TARGET_GDS")
    try:
        cut(sys.argv[1], sys.argv[2])
    except CheckError as error:
        raise SystemExit(f"cut: {error}")
