# GDS shapes that Magic cannot write, and layers it should not

import sys

import klayout.db as db


# Read the shapes that the drawing kept
def read_shapes(path):
    shapes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                shapes.append(read_shape(words))
            except ValueError:
                raise SystemExit(f"{path}: line {number}: not a box, text or drop: '{line.strip()}'")
    return shapes


# Read one line's words as a shape, or raise ValueError
def read_shape(words):
    if words[0] == "box" and len(words) == 7:
        return ("box", int(words[1]), int(words[2]), [float(value) for value in words[3:]])
    if words[0] == "text" and len(words) == 6:
        return ("text", int(words[1]), int(words[2]), [words[3], float(words[4]), float(words[5])])
    if words[0] == "drop" and len(words) == 3:
        return ("drop", int(words[1]), int(words[2]), [])
    raise ValueError(words[0])


# Add the shapes to the top cell, drop the layers, and write the GDS back
def main(gds, sidecar):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    shapes = read_shapes(sidecar)
    for kind, layer, datatype, values in shapes:
        index = layout.layer(layer, datatype)
        if kind == "drop":
            layout.clear_layer(index)
        elif kind == "box":
            top.shapes(index).insert(db.DBox(*values))
        else:
            text, x, y = values
            top.shapes(index).insert(db.DText(text, x, y))
    layout.write(gds)
    print(f"cell {top.name}: {len(shapes)} GDS edits made from {sidecar}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extra.py GDS SIDECAR")
    main(sys.argv[1], sys.argv[2])
