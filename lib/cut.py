# Turn metal cut for extraction

import os
import shutil
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
from layout import LAYERS, CheckError, Layout  # noqa: E402

# Layers of the turns and the underpass, cut away inside IND
TURN_LAYERS = ("TopMetal1", "TopVia2", "TopMetal2")

# Labels that name each spiral's shield and turns for the extraction
# step. Texts on the drawing layers make plain labels in Magic, not
# ports.
SHIELD_LABEL = "spiral_shield_{}"
TURNS_LABEL = "spiral_turns_{}"


def read_spirals(path):
    """The spirals that a cell's drawing recorded, each with its IND box in micrometres."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such spiral record")
    spirals = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 7:
                raise CheckError(f"{path}: line {number}: {len(words)} words, not a geometry file, "
                                 f"two lead nets and an IND box")
            try:
                box = db.DBox(*(float(word) for word in words[3:]))
            except ValueError:
                raise CheckError(f"{path}: line {number}: the IND box '{' '.join(words[3:])}' "
                                 f"is not four numbers") from None
            spirals.append({"geometry": words[0], "la": words[1], "lb": words[2], "box": box})
    if not spirals:
        raise CheckError(f"{path}: no spiral recorded")
    return spirals


def match(gds, spirals, inductors):
    """Each recorded spiral's IND polygon, in the record's order."""
    polygons = list(inductors.each())
    found = []
    for number, spiral in enumerate(spirals, 1):
        box = spiral["box"].to_itype(gds.dbu)
        hits = [polygon for polygon in polygons if polygon.bbox() == box]
        if len(hits) != 1:
            raise CheckError(f"{gds.path}: spiral {number} ({spiral['geometry']}) is recorded at IND "
                             f"{gds.box(box)}, which {len(hits)} IND polygons of the GDS have as their box")
        found.append(hits[0])
    for polygon in polygons:
        if polygon not in found:
            raise CheckError(f"{gds.path}: IND {gds.box(polygon.bbox())} is no recorded spiral")
    return found


def inner_point(region):
    """A point inside the largest polygon of a region, or None for an empty one."""
    if region.is_empty():
        return None
    largest = max(region.each(), key=lambda polygon: polygon.area())

    # Hold each temporary, since KLayout frees what nothing refers to
    whole = db.Region(largest)
    pieces = whole.decompose_convex()
    piece = [shape.polygon for shape in pieces.each()][0]
    points = list(piece.each_point_hull())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def label(layout, cell, name, text, point):
    """Put a text on a layer's drawing datatype."""
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(point)))


def cut_layer(layout, cell, name, inductors):
    """Cut one layer's shapes to what lies outside IND, keeping its texts."""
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


def clip(layout, cell, inductors):
    """Keep only the shapes inside IND, without any text."""
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        region = db.Region(shapes) & inductors
        shapes.clear()
        shapes.insert(region)


def cut(source, record, cut_target, turns_target):
    """Write the cut copy and the turns copy of a cell with spirals.

    The cut copy is the cell without its turn metal inside each IND. The
    turns copy is what lies inside each IND, the turns with their shield
    and whatever else lies there. Each spiral's largest piece of Metal1
    inside its IND gets the label spiral_shield_K in both, and its turn
    metal the label spiral_turns_K in the turns copy, K counting the
    record's lines from 1. A cell without IND and without a recorded
    spiral is copied byte for byte, with an empty turns copy.
    """
    gds = Layout(source, flatten=False)
    name = gds.top.name
    inductors = gds.region("IND", optional=True)
    if inductors.is_empty() and not os.path.isfile(record):
        shutil.copyfile(source, cut_target)
        empty = db.Layout()
        empty.dbu = gds.dbu
        empty.create_cell(name)
        empty.write(turns_target)
        print(f"cut: {name}: no IND and no spiral record, copied unchanged to {cut_target}")
        return
    spirals = read_spirals(record)
    if inductors.is_empty():
        raise CheckError(f"{source}: {len(spirals)} spirals recorded in {record}, but no IND")
    gds.top.flatten(True)
    polygons = match(gds, spirals, inductors)

    # Refuse an IND that holds no turns
    turns = gds.region("TopMetal2", optional=True)
    for polygon in polygons:
        if (turns & db.Region(polygon)).is_empty():
            raise CheckError(f"{source}: IND {gds.box(polygon.bbox())} holds no TopMetal2")

    # Find each shield's largest piece and each spiral's turns
    metal1 = gds.region("Metal1", optional=True)
    shields = [inner_point(metal1 & db.Region(polygon)) for polygon in polygons]
    windings = [inner_point(turns & db.Region(polygon)) for polygon in polygons]

    # Write the turns copy from a second reading of the same file
    clipped = Layout(source, flatten=True)
    clip(clipped.layout, clipped.top, inductors)
    for number, (shield, winding) in enumerate(zip(shields, windings), 1):
        label(clipped.layout, clipped.top, "TopMetal2", TURNS_LABEL.format(number), winding)
        if shield is not None:
            label(clipped.layout, clipped.top, "Metal1", SHIELD_LABEL.format(number), shield)
    clipped.layout.write(turns_target)
    print(f"cut: {name}: the turns of {len(polygons)} spirals written to {turns_target}")

    # Cut the turn layers, label the shields and write the cut copy
    print(f"cut: {name}: {len(polygons)} IND region(s)")
    for layer in TURN_LAYERS:
        removed = cut_layer(gds.layout, gds.top, layer, inductors)
        print(f"cut: {name}: removed {removed:.1f} um2 of {layer} inside IND")
    for number, (spiral, shield) in enumerate(zip(spirals, shields), 1):
        if shield is None:
            print(f"cut: {name}: spiral {number} ({spiral['geometry']}) has no Metal1 inside its IND")
            continue
        label(gds.layout, gds.top, "Metal1", SHIELD_LABEL.format(number), shield)
    gds.layout.write(cut_target)
    print(f"cut: {name}: written to {cut_target}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: cut.py SOURCE_GDS SPIRAL_RECORD CUT_GDS TURNS_GDS")
    try:
        cut(*sys.argv[1:])
    except CheckError as error:
        raise SystemExit(f"cut: {error}")
