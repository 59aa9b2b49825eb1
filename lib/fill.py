# Fill step of a finished tile

import sys

import klayout.db as db


# Make a metal pattern, one filler square per unit, clear of the drawn metal
def metal(name, layer, pitch, size, space, keep="metal", clear=()):
    return {"name": name, "pitch": pitch, "keep": keep, "pieces": [(layer, 22, size, size)],
            "clear": [((layer, 0), space), ((layer, 23), 0.0), *clear]}


# Distance of fill under a spiral from its turn metal, TopMetal1 and
# TopMetal2. Metal2 to Metal5, Activ and GatPoly fill may lie inside IND,
# but never under the turns, where the kit's LVS deck cuts the inductor's
# metal at GatPoly and where filler would carry eddy current.
TURNS = [((126, 0), 3.0), ((134, 0), 3.0)]

# Filler patterns, each a list of (layer, datatype, width, height) pieces
# centred in a square unit of the given pitch, with the drawn layers it
# keeps clear of and the distance (SG13G2 Layout Rules, sections 5.6,
# 5.9, 5.17, 5.23 and 5.26). The Metal1 squares give 70.6 % in open
# area, under the 75 % window limit of MFil.k. Metal2 to Metal5 also fill
# the spirals' IND areas, so their squares are smaller, 57.8 % in open
# area, which keeps the floorplan's global density under the 60 % of
# Mn.k. Each Activ:filler square carries
# a GatPoly:filler bar across it with the 0.18 um end cap of GFil.j.
# Metal1, TopMetal1 and TopMetal2 fill keep out of the requested metal
# boxes, which hold the spirals and their shields. The other patterns
# keep out of no box, only off the drawn layers and the turns.
PATTERNS = [
    metal("metal1", 8, 5.0, 4.2, 1.0),
    metal("metal2", 10, 5.0, 3.8, 1.0, None, TURNS),
    metal("metal3", 30, 5.0, 3.8, 1.0, None, TURNS),
    metal("metal4", 50, 5.0, 3.8, 1.0, None, TURNS),
    metal("metal5", 67, 5.0, 3.8, 1.0, None, TURNS),
    metal("topmetal1", 126, 10.0, 7.0, 3.0),
    metal("topmetal2", 134, 10.0, 7.0, 3.0),
    {"name": "activ", "pitch": 5.0, "keep": None, "pieces": [(1, 22, 3.4, 3.4), (5, 22, 1.5, 3.76)],
     "clear": [((1, 0), 1.1), ((5, 0), 1.1), ((6, 0), 1.1), ((31, 0), 1.1), ((1, 23), 0.0), ((5, 23), 0.0), *TURNS]},
]

# Margin added to every clearance, so that a piece never just touches
MARGIN = 0.01


# Read the fill areas that the drawing wrote
def read_request(path):
    area = None
    keep = {"metal": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 5 or words[0] not in ("area", "metal"):
                raise SystemExit(f"{path}: line {number}: not a fill area: '{line.strip()}'")
            try:
                box = db.DBox(*[float(value) for value in words[1:]])
            except ValueError:
                raise SystemExit(f"{path}: line {number}: not four numbers: '{line.strip()}'")
            if words[0] == "area":
                area = box
            else:
                keep[words[0]].append(box)
    if area is None:
        raise SystemExit(f"{path}: no area line")
    return area, keep


# Fill one pattern into the top cell
def fill_pattern(layout, top, area, keep, pattern):
    dbu = layout.dbu
    pitch = pattern["pitch"]

    # Collect what the pattern keeps clear of
    blocked = db.Region()
    for box in keep.get(pattern["keep"], []):
        blocked.insert(box.to_itype(dbu))
    for (layer, datatype), distance in pattern["clear"]:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = db.Region(top.begin_shapes_rec(index))
        blocked += shapes.sized(int(round((distance + MARGIN) / dbu)))
    blocked.merge()

    # Lay units on the pitch from the area's corner, keep those clear
    columns = int((area.width() + 1e-9) // pitch)
    rows = int((area.height() + 1e-9) // pitch)
    units = db.Region()
    units.merged_semantics = False
    for row in range(rows):
        for column in range(columns):
            x = area.left + column * pitch
            y = area.bottom + row * pitch
            units.insert(db.DBox(x, y, x + pitch, y + pitch).to_itype(dbu))
    kept = units.not_interacting(blocked)

    # Draw each piece in every kept unit
    count = 0
    for unit in kept.each():
        box = unit.bbox().to_dtype(dbu)
        cx, cy = box.center().x, box.center().y
        for layer, datatype, width, height in pattern["pieces"]:
            index = layout.layer(layer, datatype)
            top.shapes(index).insert(db.DBox(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2))
        count += 1
    print(f"fill: {pattern['name']}: {count} of {columns * rows} units")


def main(gds, request):
    area, keep = read_request(request)
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no top cell")

    # Fill every pattern, then write the GDS back
    for pattern in PATTERNS:
        fill_pattern(layout, top, area, keep, pattern)
    layout.write(gds)
    print(f"fill: {top.name} written to {gds}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fill.py GDS REQUEST")
    main(sys.argv[1], sys.argv[2])
