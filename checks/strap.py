# Strap rule

import os
import re
import sys

import layout

ABOUT = ("Count, in each placement of each strap cell, each via layer with fewer cuts than the "
         "strap's geometry file asks for, and sum the straps' resistance at the maximum via and "
         "TopMetal2 resistances. A strap is a cell whose name has a geometry file of family strap. "
         "Prints one line a violation, then strap_violations = N and strap_ohm = R.")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# Via layers from the bottom up, each with its geometry key
VIAS = (("Via1", "via1"), ("Via2", "via2"), ("Via3", "via3"), ("Via4", "via4"),
        ("TopVia1", "topvia1"), ("TopVia2", "topvia2"))

# Largest resistance of one cut, and TopMetal2's largest sheet
# resistance, in ohm (SG13G2 Process Specification, sections 2.14 and 2.13)
RESISTANCE = {
    "Via1": 20.0,
    "Via2": 20.0,
    "Via3": 20.0,
    "Via4": 20.0,
    "TopVia1": 4.0,
    "TopVia2": 2.2,
    "TopMetal2": 0.0145,
}

# Cell names and geometry keys that the Tcl reader accepts
NAME = re.compile(r"[a-z][a-z0-9_]*")


def geometry(path):
    """The keys of a geometry file, read as lib/geometry.tcl reads one.

    Whole-line comments are dropped, and the rest must be pairs of plain
    words. A word with a brace, quote or bracket is refused. The Tcl
    reader refuses the same words but for a braced single word, which no
    geometry file needs.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise layout.CheckError(f"{path}: unreadable geometry file: {error}") from error

    # Drop whole-line comments and split the rest into words
    words = []
    for line in text.splitlines():
        if not line.lstrip().startswith("#"):
            words.extend(line.split())
    if not words:
        raise layout.CheckError(f"{path}: garbled geometry file: empty")
    odd = [word for word in words if re.search(r'[{}\[\]"\\$;]', word)]
    if odd:
        raise layout.CheckError(f"{path}: garbled geometry file: '{odd[0]}' is not a plain word")
    if len(words) % 2:
        raise layout.CheckError(f"{path}: garbled geometry file: {len(words)} words, not key and value pairs")

    # Pair keys with values
    keys = {}
    for key, value in zip(words[::2], words[1::2]):
        if not NAME.fullmatch(key):
            raise layout.CheckError(f"{path}: garbled geometry file: '{key}' is not a key")
        if key in keys:
            raise layout.CheckError(f"{path}: {key}: given twice")
        keys[key] = value
    return keys


def asked(path, keys):
    """The cut count of each via layer that a strap's geometry file asks for."""
    counts = {}
    for layer, key in VIAS:
        if key not in keys:
            raise layout.CheckError(f"{path}: no {key} key in a strap's geometry file")
        if not re.fullmatch(r"\d+", keys[key]):
            raise layout.CheckError(f"{path}: {key}: '{keys[key]}' is not a whole number")
        counts[layer] = int(keys[key])

    # Refuse a strap that does not reach TopMetal2, whose run could not be measured
    if counts["TopVia2"] < 1:
        raise layout.CheckError(f"{path}: topvia2: a strap ends on TopMetal2 through 1 cut or more")
    return counts


def squares(gds, cell, cuts):
    """Squares of the strap's TopMetal2 beyond its TopVia2 cuts, along the run.

    The run leaves the cuts on the side where TopMetal2 reaches farthest
    past them. Its width is its mean width across, its area over its
    length, which is exact for a rectangle.
    """
    top_metal = gds.region("TopMetal2", optional=True, cell=cell)
    if top_metal.is_empty():
        raise layout.CheckError(f"{gds.path}: strap {cell.name} has no TopMetal2")
    inner = cuts.bbox()
    outer = top_metal.bbox()

    # Take the TopMetal2 beyond the cuts on each side, and the longest part as the run
    sides = (
        (outer.top - inner.top, layout.db.Box(outer.left, inner.top, outer.right, outer.top)),
        (inner.bottom - outer.bottom, layout.db.Box(outer.left, outer.bottom, outer.right, inner.bottom)),
        (outer.right - inner.right, layout.db.Box(inner.right, outer.bottom, outer.right, outer.top)),
        (inner.left - outer.left, layout.db.Box(outer.left, outer.bottom, inner.left, outer.top)),
    )
    length, box = max(sides, key=lambda side: side[0])
    area = (top_metal & layout.db.Region(box)).area()
    if length <= 0 or area == 0:
        return 0.0
    return length * length / area


def resistance(cuts, run):
    """Largest resistance of one strap from its drawn cuts and run."""
    total = sum(RESISTANCE[layer] / count for layer, count in cuts.items())
    return total + RESISTANCE["TopMetal2"] * run


class Straps:
    """The straps of every file, their violations and their summed resistance."""

    def __init__(self, cases):
        self.cases = cases
        self.placements = 0
        self.ohm = 0.0

    def strap(self, name):
        """The cut counts that a cell's geometry file asks for, or None for a cell that is no strap."""
        if not NAME.fullmatch(name):
            return None
        path = os.path.join(self.cases, f"{name}.geom")
        if not os.path.isfile(path):
            return None
        keys = geometry(path)
        if keys.get("family") != "strap":
            return None
        return asked(path, keys)

    def check(self, gds):
        found = []
        cells = [gds.top] + [gds.layout.cell(index) for index in gds.top.called_cells()]
        for cell in cells:
            wanted = self.strap(cell.name)
            if wanted is None:
                continue

            # Count the cuts of each via layer that the file asks for, and stop at an open strap
            drawn = {}
            for layer, count in wanted.items():
                if count == 0:
                    continue
                drawn[layer] = gds.region(layer, optional=True, cell=cell).count()
                if drawn[layer] == 0:
                    raise layout.CheckError(f"{gds.path}: strap {cell.name} is open: no {layer} cut drawn, "
                                            f"where its geometry file asks for {count}")
            run = squares(gds, cell, gds.region("TopVia2", cell=cell))
            ohm = resistance(drawn, run)

            # Judge each placement of the cell
            for origin in self.origins(gds, cell):
                self.placements += 1
                self.ohm += ohm
                for layer, count in drawn.items():
                    if count < wanted[layer]:
                        found.append(f"{gds.path}: strap {cell.name} at {gds.point(origin)}: {count} {layer} "
                                     f"cut(s), where its geometry file asks for {wanted[layer]}")
            cuts = ", ".join(f"{count} {layer}" for layer, count in drawn.items())
            print(f"strap_violations: {gds.path}: strap {cell.name}: {cuts}, {run:.3f} squares of TopMetal2, "
                  f"{ohm:.4f} ohm at maximum values", file=sys.stderr)
        return found

    @staticmethod
    def origins(gds, cell):
        """The origin of each placement of a cell in the top cell."""
        if cell.cell_index() == gds.top.cell_index():
            return [layout.db.Point(0, 0)]
        found = []
        placed = layout.db.RecursiveInstanceIterator(gds.layout, gds.top)
        placed.targets = [cell.cell_index()]
        while not placed.at_end():
            found.append((placed.trans() * placed.inst_trans()) * layout.db.Point(0, 0))
            placed.next()
        return found


def main():
    arguments = layout.parser(ABOUT)
    arguments.add_argument("--cases", default=CASES, help="folder of the geometry files (default tests/cases)")
    arguments = arguments.parse_args()

    if not os.path.isdir(arguments.cases):
        print(f"strap_violations: {arguments.cases}: no folder of geometry files", file=sys.stderr)
        return 2
    straps = Straps(arguments.cases)

    def finish(tops):
        if straps.placements == 0:
            raise layout.CheckError(f"no strap in any file given: no cell has a geometry file of family strap "
                                    f"in {arguments.cases}")
        return [], [f"strap_ohm = {straps.ohm:#.6g}"]

    return layout.run("strap_violations", arguments, straps.check, finish, flatten=False)


if __name__ == "__main__":
    sys.exit(main())
