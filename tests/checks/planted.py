# Planted layouts for the rule tests

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CHECKS = ROOT / "checks"
RULES = ROOT / "tests" / "cases" / "rules"
FIXTURES = ROOT / "tests" / "fixtures"

# GDS layers as layer and datatype, from the kit's layer table, kept
# apart from the scripts' own table so that a wrong number there shows
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "nSD:block": (7, 21),
    "NWell": (31, 0), "PWell:block": (46, 21),
    "Metal1": (8, 0), "Metal1:text": (8, 25), "Metal1:pin": (8, 2),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2:text": (10, 25),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}


class Drawing:
    """One cell of tagged shapes in micrometres, with cells placed in it."""

    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.placed = []

    # Keep shapes with a tag each, so that a test can find and drop them
    def add(self, layer, tag, shape):
        self.shapes.append((layer, tag, shape))

    def box(self, layer, tag, x0, y0, x1, y1):
        self.add(layer, tag, db.DBox(x0, y0, x1, y1))

    def text(self, layer, tag, string, x, y):
        self.add(layer, tag, db.DText(string, x, y))

    def drop(self, tag):
        kept = [entry for entry in self.shapes if entry[1] != tag]
        if len(kept) == len(self.shapes):
            raise KeyError(f"no shape tagged {tag}")
        self.shapes = kept

    def place(self, drawing, x, y, rotation=0):
        self.placed.append((drawing, db.DCplxTrans(1.0, rotation, False, x, y)))


def write(path, top):
    """Write a drawing and the drawings placed in it as one GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    made = {}

    def make(drawing):
        if drawing.name in made:
            return made[drawing.name]
        cell = layout.create_cell(drawing.name)
        made[drawing.name] = cell
        for layer, tag, shape in drawing.shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
        for child, trans in drawing.placed:
            cell.insert(db.DCellInstArray(make(child).cell_index(), trans))
        return cell

    make(top)
    layout.write(str(path))
    return path


def run(script, *arguments):
    """Run a check script and return its exit code, output and messages."""
    command = [sys.executable, str(CHECKS / script)] + [str(argument) for argument in arguments]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def figures(test, output, name):
    """The count of a run, held to its violation lines, and its further figures."""
    lines = output.splitlines()
    found = [number for number, line in enumerate(lines) if line.startswith(f"{name} = ")]
    test.assertEqual(len(found), 1, f"no one line {name} = N in:\n{output}")
    count = int(lines[found[0]].split("=")[1])
    test.assertEqual(found[0], count, f"{count} violations but {found[0]} lines:\n{output}")
    further = {}
    for line in lines[found[0] + 1:]:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        test.assertIsNotNone(match, f"not a figure: {line!r}")
        further[match.group(1)] = float(match.group(2))
    return count, further


class Case(unittest.TestCase):
    """A test with a scratch folder."""

    script = None
    name = None

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return Path(self.folder.name) / name

    def gds(self, drawing, name=None):
        return write(self.path(f"{name or self.id().split('.')[-1]}.gds"), drawing)

    def check(self, *arguments, expect_lines=()):
        """Run the script, require that it ran, and return its count and further figures."""
        code, output, messages = run(self.script, *arguments)
        self.assertEqual(code, 0, output + messages)
        count, further = figures(self, output, self.name)
        if count:
            print(f"\n    {output.strip()}", file=sys.stderr, end=" ")
        for text in expect_lines:
            self.assertIn(text, output)
        return count, further

    def refuse(self, arguments, text):
        """Require exit 2, a message and no figure."""
        code, output, messages = run(self.script, *arguments)
        self.assertEqual(code, 2, output + messages)
        self.assertEqual(output, "")
        self.assertIn(text, messages)
        self.assertNotIn("Traceback", messages)
