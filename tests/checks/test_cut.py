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


def record(path, *boxes):
    """Write a spiral record by hand, one spiral_l1 line for each IND box."""
    lines = ["# Spirals written by hand for the cut's tests"]
    for number, box in enumerate(boxes, 1):
        lines.append(f"tests/cases/spiral_l1.geom LA{number} LB{number} " + " ".join(f"{value:g}" for value in box))
    path.write_text("\n".join(lines) + "\n")
    return path


def labels(layout, top, layer):
    """The texts of one layer of a cell, each with its point in micrometres."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.text.string, round(shape.text.trans.disp.x * layout.dbu, 3),
                   round(shape.text.trans.disp.y * layout.dbu, 3))
                  for shape in top.shapes(index).each() if shape.is_text())


class Cut(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.spiral = Planted()

        # Add TopMetal1 and TopVia2 outside IND above it, which the cut keeps
        self.spiral.box("TopMetal1", "outside", -2.0, 41.0, 2.0, 44.0)
        self.spiral.box("TopVia2", "outside", -1.0, 42.0, 1.0, 43.0)
        self.record = record(self.path("spiral.spirals"), Planted.IND)

    def path(self, name):
        return Path(self.folder.name) / name

    def cut(self, source, spirals=None):
        target = self.path("cut.gds")
        code, output = run(source, spirals or self.record, target, self.path("turns.gds"))
        self.assertEqual(code, 0, output)
        print(f"\n    {output.strip().splitlines()[-1]}", file=sys.stderr, end=" ")
        return target

    def refuse(self, source, spirals, text):
        code, output = run(source, spirals, self.path("cut.gds"), self.path("turns.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn(text, output)
        self.assertNotIn("Traceback", output)

    def test_removes_turn_metal_only(self):
        source = write(self.path("spiral.gds"), self.spiral)
        _, _, before, texts_before = read(source)
        _, _, after, texts_after = read(self.cut(source))

        # Leave out the shield's own label, which test_labels_shield holds
        texts_after["Metal1"] = [text for text in texts_after.get("Metal1", []) if "spiral_shield" not in text]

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

    def test_labels_shield(self):
        # Put the label in the largest Metal1 piece, the strip with its fingers
        top, layout, after, _ = read(self.cut(write(self.path("spiral.gds"), self.spiral)))
        found = labels(layout, top, LAYERS["Metal1"])
        self.assertEqual([name for name, x, y in found], ["spiral_shield_1"])
        point = db.DPoint(found[0][1], found[0][2]).to_itype(0.001)
        self.assertTrue(any(polygon.inside(point) for polygon in after["Metal1"].each()))

    def test_turns_copy(self):
        source = write(self.path("spiral.gds"), self.spiral)
        _, _, before, _ = read(source)
        self.cut(source)
        top, layout, turns, _ = read(self.path("turns.gds"))
        ind = boxes(Planted.IND)

        # Keep what lies inside IND and nothing outside it, nor any text of the cell
        for name in ("TopMetal2", "TopMetal1", "TopVia2", "Metal1", "Activ"):
            with self.subTest(layer=name):
                self.assertTrue((turns[name] ^ (before[name] & ind)).is_empty())
        self.assertEqual(labels(layout, top, LAYERS["TopMetal2:text"]), [])
        self.assertEqual([name for name, x, y in labels(layout, top, LAYERS["TopMetal2"])], ["spiral_turns_1"])
        self.assertEqual([name for name, x, y in labels(layout, top, LAYERS["Metal1"])], ["spiral_shield_1"])

    def test_no_shield(self):
        # Leave no shield label where IND holds no Metal1
        self.spiral.shapes = [entry for entry in self.spiral.shapes if entry[0] != "Metal1"]
        top, layout, _, _ = read(self.cut(write(self.path("bare.gds"), self.spiral)))
        self.assertEqual(labels(layout, top, LAYERS["Metal1"]), [])

    def test_two_spirals_in_record_order(self):
        # Record the right spiral first, so that it takes the labels numbered 1
        left, right = Planted(-40.0), Planted(40.0)
        source = write(self.path("pair.gds"), left, right)
        x0, y0, x1, y1 = Planted.IND
        spirals = record(self.path("pair.spirals"), (x0 + 40, y0, x1 + 40, y1), (x0 - 40, y0, x1 - 40, y1))
        self.cut(source, spirals)
        top, layout, _, _ = read(self.path("turns.gds"))
        found = {name: x for name, x, y in labels(layout, top, LAYERS["TopMetal2"])}
        self.assertGreater(found["spiral_turns_1"], 0)
        self.assertLess(found["spiral_turns_2"], 0)

    def test_record_off_ind(self):
        x0, y0, x1, y1 = Planted.IND
        spirals = record(self.path("off.spirals"), (x0, y0, x1, y1 + 1))
        self.refuse(write(self.path("spiral.gds"), self.spiral), spirals,
                    "spiral 1 (tests/cases/spiral_l1.geom) is recorded at IND (-34,-40;34,35)")

    def test_ind_not_recorded(self):
        source = write(self.path("pair.gds"), Planted(-40.0), Planted(40.0))
        x0, y0, x1, y1 = Planted.IND
        spirals = record(self.path("one.spirals"), (x0 - 40, y0, x1 - 40, y1))
        self.refuse(source, spirals, "IND (6,-40;74,34) is no recorded spiral")

    def test_missing_record(self):
        self.refuse(write(self.path("spiral.gds"), self.spiral), self.path("absent.spirals"),
                    "absent.spirals: no such spiral record")

    def test_garbled_record(self):
        spirals = self.path("garbled.spirals")
        spirals.write_text("tests/cases/spiral_l1.geom LA LB -34 -40 34 top\n")
        self.refuse(write(self.path("spiral.gds"), self.spiral), spirals,
                    "line 1: the IND box '-34 -40 34 top' is not four numbers")

    def test_short_record(self):
        spirals = self.path("short.spirals")
        spirals.write_text("tests/cases/spiral_l1.geom LA LB\n")
        self.refuse(write(self.path("spiral.gds"), self.spiral), spirals, "line 1: 3 words")

    def test_empty_record(self):
        spirals = self.path("empty.spirals")
        spirals.write_text("# nothing\n")
        self.refuse(write(self.path("spiral.gds"), self.spiral), spirals, "no spiral recorded")

    def test_reaches_placed_spiral(self):
        # Place the spiral 100 um to the right in a top cell of its own
        source = self.path("placed.gds")
        write(source, self.spiral, cells=("PLANTED", "TILE"))
        layout = db.Layout()
        layout.read(str(source))
        tile = layout.cell("TILE")
        tile.insert(db.DCellInstArray(layout.cell("PLANTED").cell_index(), db.DTrans(100.0, 0.0)))
        layout.write(str(source))

        x0, y0, x1, y1 = Planted.IND
        top, layout, after, _ = read(self.cut(source, record(self.path("tile.spirals"), (x0 + 100, y0, x1 + 100, y1))))
        self.assertEqual(top.name, "TILE")
        self.assertTrue((after["TopMetal2"] ^ boxes((92, -45, 96, -40), (104, -45, 108, -40))).is_empty())
        self.assertEqual(layout.cells(), 1)

    def test_no_ind_unchanged(self):
        for tag in ("ind", "pin LA", "pin LB", "ind text LA", "ind text LB"):
            self.spiral.drop(tag)
        source = write(self.path("plain.gds"), self.spiral)
        target = self.cut(source, self.path("absent.spirals"))
        self.assertEqual(target.read_bytes(), source.read_bytes())
        top, layout, turns, _ = read(self.path("turns.gds"))
        self.assertTrue(all(region.is_empty() for region in turns.values()))

    def test_no_ind_with_record(self):
        for tag in ("ind", "pin LA", "pin LB", "ind text LA", "ind text LB"):
            self.spiral.drop(tag)
        self.refuse(write(self.path("plain.gds"), self.spiral), self.record, "1 spirals recorded")

    def test_missing_source(self):
        self.refuse(self.path("absent.gds"), self.record, "absent.gds: no such file")
        self.assertFalse(self.path("cut.gds").exists())

    def test_garbled_source(self):
        source = self.path("garbled.gds")
        source.write_text("not a layout\n")
        self.refuse(source, self.record, "not a GDS file")
        self.assertFalse(self.path("cut.gds").exists())

    def test_ind_without_turns(self):
        self.spiral.drop("turns")
        self.spiral.drop("pad")
        self.spiral.drop("lead LA")
        self.spiral.drop("lead LB")
        self.refuse(write(self.path("empty.gds"), self.spiral), self.record, "IND (-34,-40;34,34) holds no TopMetal2")

    def test_usage(self):
        code, output = run(self.path("one.gds"), self.path("two.gds"))
        self.assertNotEqual(code, 0)
        self.assertIn("usage: cut.py", output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
