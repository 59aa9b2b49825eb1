# Strap rule tests

import sys
import unittest

from planted import ROOT, Case, Drawing, run

# Footprint of a planted strap, square, and the edge distance of its first cuts
FOOTPRINT = 4.0
MARGIN = 0.55

# Cut size and pitch of each via layer, and the metals that it joins
CUTS = {
    "Via1": (0.19, 0.41, "Metal1", "Metal2"),
    "Via2": (0.19, 0.41, "Metal2", "Metal3"),
    "Via3": (0.19, 0.41, "Metal3", "Metal4"),
    "Via4": (0.19, 0.41, "Metal4", "Metal5"),
    "TopVia1": (0.42, 0.84, "Metal5", "TopMetal1"),
    "TopVia2": (0.90, 1.96, "TopMetal1", "TopMetal2"),
}
KEYS = {"Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4", "TopVia1": "topvia1", "TopVia2": "topvia2"}

# Top of the second row of TopVia2 cuts, where the run begins
RUN_START = MARGIN + 1.96 + 0.90

# Two-layer strap by hand. TopMetal1 and TopMetal2 are joined by 4
# TopVia2 cuts of 2.2 ohm each at most, 0.55 ohm in parallel. TopMetal2
# runs 20 um beyond them at 4 um wide, 5 squares of 14.5 mohm at most,
# 0.0725 ohm, 0.6225 ohm in all. At the typical 1.1 ohm and 11 mohm the
# same strap is 0.275 + 0.055 = 0.33 ohm, which the 1 % tolerance
# refuses, as it refuses half or twice the hand value.
HAND_OHM = 2.2 / 4 + 0.0145 * 20.0 / 4.0


class Strap(Drawing):
    """A square via stack from the lowest via's metal up to TopMetal2, which runs on past it.

    Each via layer's cuts fill rows across the footprint from its lower
    left corner, row by row. TopMetal2 covers the footprint and runs on
    upwards to run um beyond RUN_START.
    """

    def __init__(self, name, cuts, run=20.0):
        super().__init__(name)
        for layer, count in cuts.items():
            size, pitch, lower, upper = CUTS[layer]
            columns = int((FOOTPRINT - 2 * MARGIN - size) / pitch) + 1
            for number in range(count):
                x = MARGIN + (number % columns) * pitch
                y = MARGIN + (number // columns) * pitch
                self.box(layer, (layer, number), x, y, x + size, y + size)
            for metal in (lower, upper):
                if metal != "TopMetal2":
                    self.box(metal, "footprint", 0.0, 0.0, FOOTPRINT, FOOTPRINT)
        self.box("TopMetal2", "run", 0.0, 0.0, FOOTPRINT, RUN_START + run)


class StrapCase(Case):
    script = "strap.py"
    name = "strap_violations"

    def setUp(self):
        super().setUp()
        self.cases = self.path("cases")
        self.cases.mkdir()

    def geometry(self, name, counts):
        """Write a strap's geometry file with the counts it asks for."""
        lines = ["# Planted strap", "family strap", "bottom metal3", f"width {FOOTPRINT}",
                 f"height {FOOTPRINT}", "length 20.0"]
        lines += [f"{key} {counts.get(layer, 0)}" for layer, key in KEYS.items()]
        (self.cases / f"{name}.geom").write_text("\n".join(lines) + "\n")

    def straps(self, *paths, expect_lines=()):
        return self.check(*paths, "--cases", self.cases, expect_lines=expect_lines)

    def near(self, value, expected, tolerance=0.01):
        self.assertLess(abs(value - expected), tolerance * expected,
                        f"{value} is not {expected} within {tolerance:.0%}")


class HandStrap(StrapCase):
    """A case with the two-layer strap of the hand calculation, 4 TopVia2 cuts."""

    def setUp(self):
        super().setUp()
        self.geometry("strap_hand", {"TopVia2": 4})
        self.strap = Strap("strap_hand", {"TopVia2": 4})


class TwoLayers(HandStrap):

    def test_hand_calculation(self):
        count, further = self.straps(self.gds(self.strap))
        self.assertEqual(count, 0)
        self.near(further["strap_ohm"], HAND_OHM)

    def test_one_cut_fewer(self):
        self.strap.drop(("TopVia2", 3))
        count, further = self.straps(self.gds(self.strap), expect_lines=[
            "strap strap_hand at (0,0): 3 TopVia2 cut(s), where its geometry file asks for 4"])
        self.assertEqual(count, 1)
        self.near(further["strap_ohm"], 2.2 / 3 + 0.0145 * 20.0 / 4.0)

    def test_extra_cut(self):
        self.geometry("strap_hand", {"TopVia2": 3})
        self.assertEqual(self.straps(self.gds(self.strap))[0], 0)

    def test_strict(self):
        clean = self.gds(self.strap, "clean")
        self.strap.drop(("TopVia2", 0))
        faulty = self.gds(self.strap, "faulty")
        self.assertEqual(run(self.script, "--strict", "--cases", self.cases, clean)[0], 0)
        self.assertEqual(run(self.script, "--strict", "--cases", self.cases, faulty)[0], 1)


class ThreeLayers(StrapCase):

    def setUp(self):
        super().setUp()
        self.geometry("strap_three", {"TopVia1": 9, "TopVia2": 4})
        self.strap = Strap("strap_three", {"TopVia1": 9, "TopVia2": 4})

    def test_clean(self):
        count, further = self.straps(self.gds(self.strap))
        self.assertEqual(count, 0)
        self.near(further["strap_ohm"], 4.0 / 9 + HAND_OHM)

    def test_one_cut_fewer_on_each_of_two_layers(self):
        self.strap.drop(("TopVia1", 8))
        self.strap.drop(("TopVia2", 3))
        self.assertEqual(self.straps(self.gds(self.strap), expect_lines=[
            "8 TopVia1 cut(s), where its geometry file asks for 9",
            "3 TopVia2 cut(s), where its geometry file asks for 4"])[0], 2)

    def test_layer_without_cuts(self):
        # An open strap stops the check, with no resistance printed
        for number in range(9):
            self.strap.drop(("TopVia1", number))
        self.refuse([self.gds(self.strap), "--cases", self.cases], "strap strap_three is open: no TopVia1 cut drawn")


class Placements(StrapCase):
    """Straps placed in other cells, and in several files."""

    def setUp(self):
        super().setUp()
        self.geometry("strap_hand", {"TopVia2": 4})
        self.geometry("strap_three", {"TopVia1": 9, "TopVia2": 4})
        self.hand = Strap("strap_hand", {"TopVia2": 4})
        self.three = Strap("strap_three", {"TopVia1": 9, "TopVia2": 4})

    def test_two_straps_add_up(self):
        tile = Drawing("tile")
        tile.place(self.hand, 0.0, 0.0)
        tile.place(self.three, 50.0, 0.0, 90)
        count, further = self.straps(self.gds(tile))
        self.assertEqual(count, 0)
        self.near(further["strap_ohm"], HAND_OHM + 4.0 / 9 + HAND_OHM)

    def test_two_files_add_up(self):
        first = self.gds(self.hand, "first")
        second = self.gds(self.three, "second")
        self.near(self.straps(first, second)[1]["strap_ohm"], HAND_OHM + 4.0 / 9 + HAND_OHM)

    def test_each_placement_judged(self):
        self.hand.drop(("TopVia2", 3))
        block = Drawing("block")
        block.place(self.hand, 0.0, 0.0)
        tile = Drawing("tile")
        tile.place(block, 10.0, 0.0)
        tile.place(self.hand, 0.0, 100.0, 180)
        count, further = self.straps(self.gds(tile), expect_lines=[
            "strap strap_hand at (10,0): 3 TopVia2", "strap strap_hand at (0,100): 3 TopVia2"])
        self.assertEqual(count, 2)
        self.near(further["strap_ohm"], 2 * (2.2 / 3 + 0.0145 * 20.0 / 4.0))

    def test_no_strap(self):
        tile = Drawing("tile")
        tile.box("TopMetal2", "run", 0.0, 0.0, 4.0, 20.0)
        self.refuse([self.gds(tile), "--cases", self.cases], "no strap in any file given")

    def test_other_family(self):
        (self.cases / "tile.geom").write_text("family mos\ndevice sg13_lv_nmos\n")
        tile = Drawing("tile")
        tile.box("TopMetal2", "run", 0.0, 0.0, 4.0, 20.0)
        self.refuse([self.gds(tile), "--cases", self.cases], "no strap in any file given")


class Inputs(HandStrap):
    """Inputs that the check cannot run on."""

    def test_missing_gds(self):
        self.refuse([self.path("nowhere.gds"), "--cases", self.cases], "no such file")

    def test_not_gds(self):
        path = self.path("text.gds")
        path.write_text("this is not a GDS file\n")
        self.refuse([path, "--cases", self.cases], "not a GDS file")

    def test_garbled_geometry(self):
        for text, message in (("family strap\nvia1 {4\n", "not a plain word"),
                              ("family strap\nvia1\n", "not key and value pairs"),
                              ("family strap\nvia1 4\nvia1 4\n", "via1: given twice"),
                              ("# only a title\n", "empty")):
            with self.subTest(message=message):
                (self.cases / "strap_hand.geom").write_text(text)
                self.refuse([self.gds(self.strap), "--cases", self.cases], message)

    def test_count_not_whole(self):
        self.geometry("strap_hand", {"TopVia2": "4.5"})
        self.refuse([self.gds(self.strap), "--cases", self.cases], "topvia2: '4.5' is not a whole number")


class BuiltStraps(unittest.TestCase):
    """The built strap cells join A and B through their drawn metal and cuts.

    signoff's LVS cannot judge a cell with no device, so this stands in
    for it. Each cell of family strap must be built, and its two labels
    must lie on one net of the metals and vias from Metal1 to TopMetal2.
    """

    METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

    def test_ports_joined(self):
        sys.path.insert(0, str(ROOT / "checks"))
        import layout
        import strap

        names = sorted(path.stem for path in ROOT.joinpath("tests", "cases").glob("*.geom")
                       if strap.geometry(str(path)).get("family") == "strap")
        self.assertTrue(names, "no geometry file of family strap")
        for name in names:
            with self.subTest(cell=name):
                print(f"test_strap: joining A and B of build/gds/{name}.gds")
                gds = layout.Layout(str(ROOT / "build" / "gds" / f"{name}.gds"))

                # Join each via to the metals above and below it
                regions = {layer: gds.region(layer, optional=True) for layer in self.METALS + self.VIAS}
                pairs = []
                for index, via in enumerate(self.VIAS):
                    pairs += [(self.METALS[index], via), (via, self.METALS[index + 1])]
                nets = layout.Nets(gds.dbu, regions, pairs)

                # Find the net under each port label
                found = {}
                for metal in self.METALS:
                    for text, point in gds.texts(f"{metal}:text"):
                        found.setdefault(text, set()).add(nets.probe(metal, point))
                self.assertEqual(sorted(found), ["A", "B"])
                self.assertNotIn(None, found["A"] | found["B"])
                self.assertEqual(len(found["A"] | found["B"]), 1, f"{name}: A and B on different nets")


if __name__ == "__main__":
    unittest.main(verbosity=2)
