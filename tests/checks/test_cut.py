# Turn metal cut tests

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from test_shield import LAYERS, Planted, write

ROOT = Path(__file__).resolve().parents[2]
CUT = ROOT / "lib" / "cut.py"

# Layers that the cut leaves as they were
KEPT = ("Cont", "Activ", "pSD", "Metal1", "IND", "IND:pin", "TopMetal2:pin")


def run(*arguments):
    """Run the cut and return its exit status and output."""
    result = subprocess.run([sys.executable, str(CUT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def read(path):
    """The top cell of a GDS file, its layout, and its merged layers and texts by name."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions = {}
    texts = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        strings = []
        if index is not None:
            iterator = top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    strings.append(shape.text.transformed(iterator.trans()).to_s())
                else:
                    region.insert(shape.polygon.transformed(iterator.trans()))
                iterator.next()
        regions[name] = region.merged()
        texts[name] = sorted(strings)
    return top, layout, regions, texts


def boxes(*corners):
    """A region of boxes in micrometres, in database units of 1 nm."""
    region = db.Region()
    for box in corners:
        region.insert(db.DBox(*box).to_itype(0.001))
    return region


class Cut(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.spiral = Planted()

        # Add TopMetal1 and TopVia2 outside IND above it, which the cut keeps
        self.spiral.box("TopMetal1", "outside", -2.0, 41.0, 2.0, 44.0)
        self.spiral.box("TopVia2", "outside", -1.0, 42.0, 1.0, 43.0)

    def path(self, name):
        return Path(self.folder.name) / name

    def cut(self, source):
        target = self.path("cut.gds")
        code, output = run(source, target)
        self.assertEqual(code, 0, output)
        print(f"\n    {output.strip().splitlines()[-1]}", file=sys.stderr, end=" ")
        return target

    def test_removes_turn_metal_only(self):
        source = write(self.path("spiral.gds"), self.spiral)
        _, _, before, texts_before = read(source)
        _, _, after, texts_after = read(self.cut(source))

        # Keep the leads outside IND, from its edges to their ends
        self.assertTrue((after["TopMetal2"] ^ boxes((-8, -45, -4, -40), (4, -45, 8, -40))).is_empty())
        self.assertTrue((after["TopMetal1"] ^ boxes((-2, 41, 2, 44))).is_empty())
        self.assertTrue((after["TopVia2"] ^ boxes((-1, 42, 1, 43))).is_empty())

        # Leave every other layer and every label as it was
        for name in KEPT:
            with self.subTest(layer=name):
                self.assertFalse(before[name].is_empty())
                self.assertTrue((after[name] ^ before[name]).is_empty())
        self.assertEqual(texts_after, texts_before)

    def test_reaches_placed_spiral(self):
        # Place the spiral 100 um to the right in a top cell of its own
        source = self.path("placed.gds")
        write(source, self.spiral, cells=("PLANTED", "TILE"))
        layout = db.Layout()
        layout.read(str(source))
        tile = layout.cell("TILE")
        tile.insert(db.DCellInstArray(layout.cell("PLANTED").cell_index(), db.DTrans(100.0, 0.0)))
        layout.write(str(source))

        top, layout, after, _ = read(self.cut(source))
        self.assertEqual(top.name, "TILE")
        self.assertTrue((after["TopMetal2"] ^ boxes((92, -45, 96, -40), (104, -45, 108, -40))).is_empty())
        self.assertEqual(layout.cells(), 1)

    def test_no_ind_unchanged(self):
        for tag in ("ind", "pin LA", "pin LB", "ind text LA", "ind text LB"):
            self.spiral.drop(tag)
        source = write(self.path("plain.gds"), self.spiral)
        target = self.cut(source)
        self.assertEqual(target.read_bytes(), source.read_bytes())

    def test_missing_source(self):
        code, output = run(self.path("absent.gds"), self.path("cut.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn("absent.gds: no such file", output)
        self.assertFalse(self.path("cut.gds").exists())

    def test_garbled_source(self):
        source = self.path("garbled.gds")
        source.write_text("not a layout\n")
        code, output = run(source, self.path("cut.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn("not a GDS file", output)
        self.assertNotIn("Traceback", output)
        self.assertFalse(self.path("cut.gds").exists())

    def test_ind_without_turns(self):
        self.spiral.drop("turns")
        self.spiral.drop("pad")
        self.spiral.drop("lead LA")
        self.spiral.drop("lead LB")
        code, output = run(write(self.path("empty.gds"), self.spiral), self.path("cut.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn("IND (-34,-40;34,34) holds no TopMetal2", output)

    def test_usage(self):
        code, output = run(self.path("one.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn("usage: cut.py", output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
