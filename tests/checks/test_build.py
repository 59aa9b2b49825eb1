# Export step tests

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
LIB = ROOT / "lib"

# Import the fill step for its pattern table
sys.path.insert(0, str(LIB))
import fill  # noqa: E402


def run(script, *arguments):
    """Run a script of lib/ and return its exit status and output."""
    result = subprocess.run([sys.executable, str(LIB / script), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def write_layout(path, shapes):
    """Write a one-cell GDS of (layer, datatype, box) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("TOP")
    for layer, datatype, box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))


def read_layer(path, layer, datatype):
    """The merged region of one layer of a GDS, in database units."""
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(layer, datatype)
    region = db.Region()
    if index is not None:
        # Copy the shapes one by one, since a region built on the layout's
        # iterator read empty here once the layout was gone
        for shape in layout.top_cell().shapes(index).each():
            region.insert(shape.polygon)
    return region, layout.dbu


class Case(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return Path(self.folder.name) / name

    def text(self, name, lines):
        path = self.path(name)
        path.write_text("\n".join(lines) + "\n")
        return path


class Extra(Case):
    """lib/extra.py adds boxes and texts and drops layers."""

    def test_adds_and_drops(self):
        gds = self.path("cell.gds")
        write_layout(gds, [(126, 23, (0, 0, 10, 10)), (134, 0, (0, 0, 2, 2))])
        sidecar = self.text("cell.extra", ["# test", "box 27 2 0 0 2 1", "text 27 25 LA 1 0.5", "drop 126 23"])
        code, output = run("extra.py", gds, sidecar)
        self.assertEqual(code, 0, output)
        boxes, dbu = read_layer(gds, 27, 2)
        self.assertAlmostEqual(boxes.area() * dbu * dbu, 2.0)
        self.assertTrue(read_layer(gds, 126, 23)[0].is_empty())
        self.assertFalse(read_layer(gds, 134, 0)[0].is_empty())

    def test_garbled_lines(self):
        # Try a box short of a corner and a box with a word for a number
        for line in ["box 27 2 0 0 2", "box 27 2 0 0 2 x"]:
            with self.subTest(line=line):
                gds = self.path("cell.gds")
                write_layout(gds, [(134, 0, (0, 0, 2, 2))])
                sidecar = self.text("cell.extra", [line])
                code, output = run("extra.py", gds, sidecar)
                self.assertNotEqual(code, 0)
                self.assertIn("line 1: not a box, text or drop", output)
                self.assertNotIn("Traceback", output)

    def test_missing_sidecar(self):
        gds = self.path("cell.gds")
        write_layout(gds, [(134, 0, (0, 0, 2, 2))])
        code, output = run("extra.py", gds, self.path("absent.extra"))
        self.assertNotEqual(code, 0)


class Fill(Case):
    """lib/fill.py fills the area and keeps clear of what it must."""

    def fill(self, shapes, requests):
        gds = self.path("tile.gds")
        write_layout(gds, shapes)
        code, output = run("fill.py", gds, self.text("tile.fill", requests))
        self.assertEqual(code, 0, output)
        return gds

    def test_keeps_out_of_keepouts(self):
        gds = self.fill([(189, 0, (0, 0, 100, 100))], ["area 0 0 100 100", "metal 20 20 60 60"])
        metal, dbu = read_layer(gds, 8, 22)
        self.assertFalse(metal.is_empty())
        self.assertTrue((metal & db.Region(db.DBox(20, 20, 60, 60).to_itype(dbu))).is_empty())

        # Fill Metal2 and Activ inside the box, which keeps out only Metal1 and the top metals
        for layer in (10, 1):
            inner, dbu = read_layer(gds, layer, 22)
            self.assertFalse((inner & db.Region(db.DBox(20, 20, 60, 60).to_itype(dbu))).is_empty())

    def test_clears_turns(self):
        # A TopMetal2 turn, with Metal2 and Activ fill 3 um from it or more, by the table's distance
        clearance = dict(fill.TURNS)[(134, 0)]
        gds = self.fill([(134, 0, (40, 0, 52, 100))], ["area 0 0 100 100"])
        for layer in (10, 1, 5):
            filled, dbu = read_layer(gds, layer, 22)
            near = db.Region(db.DBox(40 - clearance, 0, 52 + clearance, 100).to_itype(dbu))
            self.assertFalse(filled.is_empty())
            self.assertTrue((filled & near).is_empty())
            self.assertFalse((filled & near.sized(int(6.0 / dbu))).is_empty())

    def test_clears_drawn_metal(self):
        # A drawn Metal1 bar with every filler square 1.0 um away or more, by the table's distance
        clearance = dict(fill.PATTERNS[0]["clear"])[(8, 0)]
        gds = self.fill([(8, 0, (47, 0, 53, 100))], ["area 0 0 100 100"])
        metal, dbu = read_layer(gds, 8, 22)
        near = db.Region(db.DBox(47 - clearance, 0, 53 + clearance, 100).to_itype(dbu))
        self.assertTrue((metal & near).is_empty())
        self.assertFalse(metal.is_empty())

    def test_metal_density_under_window_limit(self):
        # A tile of open area takes 70.6 % of each metal, under the 75 % of MFil.k
        gds = self.fill([], ["area 0 0 100 100"])
        metal, dbu = read_layer(gds, 8, 22)
        self.assertAlmostEqual(metal.area() * dbu * dbu / 1e4, 0.7056, places=3)

    def test_no_area(self):
        gds = self.path("tile.gds")
        write_layout(gds, [(8, 0, (0, 0, 1, 1))])
        code, output = run("fill.py", gds, self.text("tile.fill", ["metal 0 0 1 1"]))
        self.assertNotEqual(code, 0)
        self.assertIn("no area line", output)

    def test_garbled_request(self):
        gds = self.path("tile.gds")
        write_layout(gds, [(8, 0, (0, 0, 1, 1))])
        code, output = run("fill.py", gds, self.text("tile.fill", ["area 0 0 ten 100"]))
        self.assertNotEqual(code, 0)
        self.assertIn("line 1: not four numbers", output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
