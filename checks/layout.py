# Layout rule helpers

import argparse
import os
import re
import sys

import klayout.db as db

# GDS layers as layer and datatype (SG13G2 Layout Rules, section 2)
#
# tests/checks/test_layout.py holds each entry to the kit's layer
# properties file, sg13g2.lyp under $PDK_ROOT.
LAYERS = {
    "Activ": (1, 0),
    "Activ:filler": (1, 22),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal1:pin": (8, 2),
    "Metal1:text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2:pin": (10, 2),
    "Metal2:text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3:pin": (30, 2),
    "Metal3:text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4:pin": (50, 2),
    "Metal4:text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5:pin": (67, 2),
    "Metal5:text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1:pin": (126, 2),
    "TopMetal1:text": (126, 25),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2:pin": (134, 2),
    "TopMetal2:text": (134, 25),
    "IND": (27, 0),
    "IND:pin": (27, 2),
    "IND:text": (27, 25),
    "TEXT": (63, 0),
    "Activ:mask": (1, 20),
    "GatPoly:filler": (5, 22),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "EmWiHV": (156, 0),
    "ThickGateOx": (44, 0),
    "SalBlock": (28, 0),
    "PolyRes": (128, 0),
    "MIM": (36, 0),
    "EXTBlock": (111, 0),
    "RES": (24, 0),
    "Recog:diode": (99, 31),
    "Recog:esd": (99, 30),
    "Substrate": (40, 0),
}

# First record of every GDS file, a HEADER of six bytes
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """A check that cannot run on its input."""


class Layout:
    """The top cell of one GDS file, flattened unless a check needs its cells."""

    def __init__(self, path, flatten=True):
        self.path = path

        # Refuse a missing file and a file that is not GDS
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no such file")
        with open(path, "rb") as handle:
            start = handle.read(len(GDS_HEADER))
        if start != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS file (no HEADER record at its start)")

        # Read it and take its one top cell
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"{path}: unreadable GDS: {error}") from error
        tops = self.layout.top_cells()
        if not tops:
            raise CheckError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"{path}: {len(tops)} top cells ({names}), not one")
        self.top = tops[0]
        if flatten:
            self.top.flatten(True)
        self.dbu = self.layout.dbu

    def has(self, name, cell=None):
        """Whether a cell, the top one unless given, holds any shape of a layer."""
        index = self.layout.find_layer(*LAYERS[name])
        return index is not None and not (self.top if cell is None else cell).begin_shapes_rec(index).at_end()

    def region(self, name, optional=False, cell=None):
        """Merged shapes of a layer in a cell, the top one unless given, and below it.

        A layer that the file lacks stops the check, so that a missing
        layer never reads as a clean count. A caller passes optional=True
        only where the layer's absence means nothing is drawn on it, as
        for a metal that a connectivity walk may find unused.
        """
        if not self.has(name, cell):
            if not optional:
                layer, datatype = LAYERS[name]
                raise CheckError(f"{self.path}: no {name} layer ({layer}/{datatype}) in the GDS")
            return db.Region()
        index = self.layout.find_layer(*LAYERS[name])
        return db.Region((self.top if cell is None else cell).begin_shapes_rec(index)).merged()

    def texts(self, name):
        """Labels of a layer as (string, point in database units)."""
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return []
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append((text.string, db.Point(text.trans.disp.x, text.trans.disp.y)))
        return found

    def inductors(self):
        """Each IND region as a region of its own."""
        regions = [db.Region(polygon) for polygon in self.region("IND", optional=True).each()]
        if not regions:
            raise CheckError(f"{self.path}: no IND region ({LAYERS['IND'][0]}/{LAYERS['IND'][1]})")
        return regions

    def micrometres(self, value):
        return value * self.dbu

    def units(self, micrometres):
        return int(round(micrometres / self.dbu))

    def box(self, box):
        """A box in micrometres, as KLayout writes it."""
        return "({:g},{:g};{:g},{:g})".format(*(round(self.micrometres(value), 3) for value in
                                                  (box.left, box.bottom, box.right, box.top)))

    def point(self, point):
        return "({:g},{:g})".format(round(self.micrometres(point.x), 3), round(self.micrometres(point.y), 3))

    def violation(self, inductor, message):
        return f"{self.path}: IND {self.box(inductor.bbox())}: {message}"


def inside(region, point):
    """Whether a point lies in a region or on its edge."""
    return any(polygon.inside(point) for polygon in region.each())


def centre(polygon):
    box = polygon.bbox()
    return db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)


class Nets:
    """Connectivity of named regions through named pairs of layers."""

    def __init__(self, dbu, regions, pairs):

        # Put each region on a layer of a scratch layout
        self.layout = db.Layout()
        self.layout.dbu = dbu
        cell = self.layout.create_cell("NETS")
        indexes = {}
        for number, (name, region) in enumerate(regions.items(), 1):
            indexes[name] = self.layout.layer(number, 0)
            cell.shapes(indexes[name]).insert(region)

        # Join each layer to itself and each pair through their overlap
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, cell, []))
        self.layers = {name: self.extractor.make_layer(index, name) for name, index in indexes.items()}
        for layer in self.layers.values():
            self.extractor.connect(layer)
        for lower, upper in pairs:
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

        # Take no nets from a layout with none of these layers, where KLayout gives no circuit
        top = self.extractor.netlist().top_circuit()
        self.nets = {} if top is None else {net.cluster_id: net for net in top.each_net()}

    def probe(self, name, point):
        """The net at a point of a layer, or None off its shapes."""
        net = self.extractor.probe_net(self.layers[name], point)
        return None if net is None else net.cluster_id

    def shapes(self, net, name):
        return self.extractor.shapes_of_net(self.nets[net], self.layers[name], True)


class Element:
    """One element line of a netlist, its name and its other words."""

    def __init__(self, name, words, line):
        self.name = name
        self.words = words
        self.line = line

    def positional(self):
        """Its nodes and model or value, without the name=value parameters."""
        return [word for word in self.words if "=" not in word]


class Netlist:
    """The one .subckt of a flat SPICE netlist.

    SPICE reads names in any case, so ports and nodes are compared in
    lower case through same().
    """

    def __init__(self, path):
        self.path = path
        self.name = None
        self.ports = []
        self.elements = []

        # Refuse a missing or unreadable file
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no such netlist")
        try:
            with open(path, encoding="utf-8") as handle:
                text = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            raise CheckError(f"{path}: unreadable netlist: {error}") from error

        # Drop comments and join continuation lines to the line they continue
        lines = []
        for line_number, line in enumerate(text.splitlines(), 1):
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            stripped = re.split(r";|\s\$", stripped, maxsplit=1)[0].strip()
            if stripped.startswith("+"):
                if not lines:
                    self.fail(line_number, "a continuation line with no line to continue")
                lines[-1][1].extend(stripped[1:].split())
            elif stripped:
                lines.append((line_number, stripped.split()))

        # Take the one .subckt and its elements
        inside = False
        for line_number, words in lines:
            keyword = words[0].lower()
            if keyword == ".subckt":
                if self.name is not None:
                    self.fail(line_number, "a second .subckt, in a netlist that must be flat")
                if len(words) < 2:
                    self.fail(line_number, ".subckt without a name")
                self.name = words[1]
                self.ports = [word for word in words[2:] if "=" not in word]
                inside = True
            elif keyword == ".ends":
                if not inside:
                    self.fail(line_number, ".ends outside a .subckt")
                inside = False
            elif keyword.startswith("."):
                continue
            elif not inside:
                self.fail(line_number, f"element {words[0]} outside the .subckt")
            else:
                self.elements.append(Element(words[0], words[1:], line_number))
        if self.name is None:
            raise CheckError(f"{path}: no .subckt in the netlist")
        if inside:
            raise CheckError(f"{path}: .subckt {self.name} has no .ends")

    def fail(self, line_number, message):
        raise CheckError(f"{self.path}: line {line_number}: {message}")

    def has_port(self, node):
        return any(same(node, port) for port in self.ports)

    def top(self, tops):
        """The GDS file whose top cell is this netlist's .subckt."""
        for name, path in tops.items():
            if same(name, self.name):
                return name, path
        raise CheckError(f"{self.path}: .subckt {self.name} is the top cell of none of the GDS files given "
                         f"({', '.join(sorted(tops))})")


def same(one, other):
    return one.lower() == other.lower()


def parser(about):
    """The command line that every check takes."""
    arguments = argparse.ArgumentParser(description=about)
    arguments.add_argument("gds", nargs="+", help="GDS file to check")
    arguments.add_argument("--strict", action="store_true", help="exit 1 when the figure is not 0")
    return arguments


def run(figure, arguments, check, finish=None, flatten=True):
    """Run a check on each GDS file and a last step, then print the violations and figures.

    finish takes the files' top cell names, each with its path, and
    returns more violations and the lines of any further figures.
    """
    violations = []
    figures = []
    tops = {}
    where = None

    # Check every file before printing, so that a failed run prints no figure
    try:
        for path in arguments.gds:
            where = path
            print(f"{figure}: checking {path}", file=sys.stderr)
            gds = Layout(path, flatten)
            tops[gds.top.name] = path
            violations.extend(check(gds))
        where = None
        if finish is not None:
            more, figures = finish(tops)
            violations.extend(more)
    except CheckError as error:
        print(f"{figure}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        place = f"{where}: " if where else ""
        print(f"{figure}: {place}check failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for line in violations:
        print(line)
    print(f"{figure} = {len(violations)}")
    for line in figures:
        print(line)
    return 1 if arguments.strict and violations else 0


def main(figure, check, about):
    """Run a check that takes no options beyond the GDS files."""
    return run(figure, parser(about).parse_args(), check)
