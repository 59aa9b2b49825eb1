# Guard ring rule tests

import sys
import unittest

from planted import FIXTURES, ROOT, RULES, Case, Drawing, figures, run

# Ring width, the tie ring's 0.30 um
WIDTH = 0.3

# Inner box of a device's ring, round a 2 by 1 um device at the origin
INNER = (-1.0, -1.0, 3.0, 2.0)


class Guarded(Drawing):
    """Small devices in their tie rings, in micrometres, to plant faults in.

    Each device is one gate, 0.2 um of GatPoly across 2 by 1 um of
    Activ. A ring is 0.3 um of Activ round a box 1 um outside the
    device, with Metal1 over it, one contact in the middle of each side
    and a label on the bottom side. pSD covers a p+ ring 0.1 um beyond
    its edges. A PMOS sits in an NWell 0.3 um beyond its n+ ring.
    """

    def __init__(self, name="guarded"):
        super().__init__(name)

    def device(self, tag, x, p_type):
        self.box("Activ", tag, x, 0.0, x + 2.0, 1.0)
        self.box("GatPoly", tag, x + 0.9, -0.3, x + 1.1, 1.3)
        if p_type:
            self.box("pSD", tag, x - 0.1, -0.1, x + 2.1, 1.1)

    def ring(self, tag, kind, inner, net, label_layer="Metal1:text"):
        """Draw a closed tie ring of four sides outside an inner box."""
        x0, y0, x1, y1 = inner
        outer = (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y1 + WIDTH)
        sides = {
            "bottom": (outer[0], outer[1], outer[2], y0),
            "top": (outer[0], y1, outer[2], outer[3]),
            "left": (outer[0], y0, x0, y1),
            "right": (x1, y0, outer[2], y1),
        }
        for side, (a, b, c, d) in sides.items():
            self.box("Activ", (tag, side), a, b, c, d)
            self.box("Metal1", (tag, side), a, b, c, d)
            if kind == "p":
                self.box("pSD", (tag, side), a - 0.1, b - 0.1, c + 0.1, d + 0.1)
            middle_x, middle_y = (a + c) / 2, (b + d) / 2
            self.box("Cont", (tag, side, "contact"), middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
        if net:
            self.text(label_layer, (tag, "label"), net, (x0 + x1) / 2, y0 - WIDTH / 2)
        return outer

    def nmos(self, x=0.0, net="VSS"):
        self.device("nmos", x, False)
        self.ring("nmos ring", "p", (INNER[0] + x, INNER[1], INNER[2] + x, INNER[3]), net)

    def pmos(self, x=10.0, net="VDD", tag="pmos"):
        self.device(tag, x, True)
        outer = self.ring(f"{tag} ring", "n", (INNER[0] + x, INNER[1], INNER[2] + x, INNER[3]), net)
        well = (outer[0] - 0.3, outer[1] - 0.3, outer[2] + 0.3, outer[3] + 0.3)
        self.box("NWell", f"{tag} well", *well)
        return well

    def varactor(self, x=20.0):
        """A PMOS whose n+ ring is on VW, with its NWell in a p+ ring on VSS."""
        well = self.pmos(x, "VW", "varactor")
        self.ring("varactor guard", "p", (well[0] - 1.0, well[1] - 1.0, well[2] + 1.0, well[3] + 1.0), "VSS")

    def whole(self):
        self.nmos()
        self.pmos()
        self.varactor()
        return self

    def drop_ring(self, ring, sides=True):
        """Drop a ring's contacts on all four sides, and its diffusion too unless sides is false."""
        for side in ("bottom", "top", "left", "right"):
            if sides:
                self.drop((ring, side))
            self.drop((ring, side, "contact"))


class GuardCase(Case):
    script = "guard.py"
    name = "guard_violations"

    def count(self, drawing, *arguments, expect_lines=()):
        return self.check(self.gds(drawing), *arguments, expect_lines=expect_lines)[0]

    def one(self, drawing, text):
        """Require exactly one violation, whose line holds a text."""
        self.assertEqual(self.count(drawing, expect_lines=[text]), 1)


class Clean(GuardCase):

    def test_all_kinds(self):
        self.assertEqual(self.count(Guarded().whole()), 0)

    def test_each_kind(self):
        for kind in ("nmos", "pmos", "varactor"):
            with self.subTest(kind=kind):
                drawing = Guarded()
                getattr(drawing, kind)()
                self.assertEqual(self.count(drawing), 0)

    def test_label_up_the_stack(self):
        # Move the VSS label to Metal2 over a Via1 on the ring
        drawing = Guarded().whole()
        drawing.drop(("nmos ring", "label"))
        drawing.box("Via1", "stack", 0.9, -1.25, 1.1, -1.05)
        drawing.box("Metal2", "stack", 0.5, -1.5, 1.5, -0.9)
        drawing.text("Metal2:text", "stack", "VSS", 1.0, -1.2)
        self.assertEqual(self.count(drawing), 0)

    def test_no_devices(self):
        drawing = Drawing("metal")
        drawing.box("Metal1", "bar", 0.0, 0.0, 5.0, 1.0)
        self.assertEqual(self.count(drawing), 0)


class Nmos(GuardCase):

    def test_no_ring(self):
        drawing = Guarded().whole()
        drawing.drop_ring("nmos ring")
        self.one(drawing, "NMOS gate (0.9,0;1.1,1) lies in no closed p+ tie ring")

    def test_open_ring(self):
        drawing = Guarded().whole()
        drawing.drop(("nmos ring", "right"))
        self.one(drawing, "lies in no closed p+ tie ring, since the p+ tie round it is open")

    def test_ring_without_contacts(self):
        drawing = Guarded().whole()
        drawing.drop_ring("nmos ring", sides=False)
        self.one(drawing, "since the p+ tie round it has no contact")

    def test_ring_without_psd(self):
        # An n+ ring in the substrate is no tie of the substrate
        drawing = Guarded().whole()
        drawing.shapes = [entry for entry in drawing.shapes
                          if not (entry[0] == "pSD" and entry[1][0] == "nmos ring")]
        self.one(drawing, "lies in no closed p+ tie ring")

    def test_ring_under_pwell_block(self):
        # A p+ ring where PWell is blocked is no tie of the substrate (SG13G2 Layout Rules, section 4.2)
        drawing = Guarded().whole()
        drawing.box("PWell:block", "block", -1.5, -1.5, 3.5, 2.5)
        self.one(drawing, "NMOS gate (0.9,0;1.1,1) lies in no closed p+ tie ring")

    def test_ring_not_on_vss(self):
        drawing = Guarded().whole()
        drawing.drop(("nmos ring", "label"))
        drawing.text("Metal1:text", "other", "GND", 1.0, -1.15)
        self.one(drawing, "p+ tie ring (-1.3,-1.3;3.3,2.3) round NMOS gates is on GND, not VSS")

    def test_ring_on_no_label(self):
        drawing = Guarded().whole()
        drawing.drop(("nmos ring", "label"))
        self.one(drawing, "is on no label, not VSS")

    def test_label_off_the_ring(self):
        drawing = Guarded().whole()
        drawing.drop(("nmos ring", "label"))
        drawing.box("Metal2", "stack", 0.5, -1.5, 1.5, -0.9)
        drawing.text("Metal2:text", "stack", "VSS", 1.0, -1.2)
        self.one(drawing, "not VSS")


class Pmos(GuardCase):

    def test_no_ring(self):
        drawing = Guarded().whole()
        drawing.drop_ring("pmos ring")
        self.one(drawing, "PMOS gate (10.9,0;11.1,1) lies in no closed n+ tie ring")

    def test_open_ring(self):
        drawing = Guarded().whole()
        drawing.drop(("pmos ring", "top"))
        self.one(drawing, "lies in no closed n+ tie ring, since the n+ tie round it is open")

    def test_ring_on_no_label(self):
        drawing = Guarded().whole()
        drawing.drop(("pmos ring", "label"))
        self.one(drawing, "n+ tie ring (8.7,-1.3;13.3,2.3) is on no label")

    def test_ring_under_nsd_block(self):
        # An n+ ring where nSD is blocked takes no n+ implant, so it ties no well
        drawing = Guarded().whole()
        drawing.box("nSD:block", "block", 8.5, -1.5, 13.5, 2.5)
        self.one(drawing, "PMOS gate (10.9,0;11.1,1) lies in no closed n+ tie ring")

    def test_ring_outside_its_well(self):
        # Move the NWell off the ring, so that the ring is a substrate n+ strip
        drawing = Guarded().whole()
        drawing.drop("pmos well")
        drawing.box("NWell", "pmos well", 9.5, -0.5, 12.5, 1.5)
        self.one(drawing, "lies in no closed n+ tie ring")


class Well(GuardCase):

    def test_own_bias_without_guard(self):
        drawing = Guarded().whole()
        drawing.drop_ring("varactor guard")
        drawing.drop(("varactor guard", "label"))
        self.assertEqual(self.count(drawing, expect_lines=[
            "NWell (18.4,-1.6;23.6,2.6) with its n+ ring on VW, not VDD, lies in no closed p+ tie ring on VSS"]), 1)

    def test_own_bias_guard_not_on_vss(self):
        drawing = Guarded().whole()
        drawing.drop(("varactor guard", "label"))
        drawing.text("Metal1:text", "other", "GND", 21.0, -2.75)
        self.one(drawing, "lies in no closed p+ tie ring on VSS")

    def test_own_bias_guard_open(self):
        drawing = Guarded().whole()
        drawing.drop(("varactor guard", "left"))
        self.one(drawing, "lies in no closed p+ tie ring on VSS")

    def test_pmos_on_own_bias(self):
        # A PMOS ring on another net than VDD needs the guard too
        drawing = Guarded()
        drawing.nmos()
        drawing.pmos(net="VB")
        self.one(drawing, "with its n+ ring on VB, not VDD")


class Netlist(GuardCase):
    """Bodies in the extracted netlist of the planted cell."""

    def netlist(self, name, expect_lines=()):
        return self.count(Guarded().whole(), "--netlist", RULES / name, expect_lines=expect_lines)

    def test_clean(self):
        self.assertEqual(self.netlist("guard_clean.spice"), 0)

    def test_nmos_body(self):
        self.assertEqual(self.netlist("guard_nmos_body.spice", expect_lines=[
            "XN2 (sg13_hv_nmos) has its body on VB, not VSS"]), 1)

    def test_pmos_body(self):
        self.assertEqual(self.netlist("guard_pmos_body.spice", expect_lines=[
            "XP1 (sg13_lv_pmos) has its body on well_1, not a port of guarded"]), 1)

    def test_real_extraction(self):
        # Check a netlist that Magic extracted against a planted cell of its name
        self.assertEqual(self.count(Guarded("inv_2x1").whole(), "--netlist", FIXTURES / "inv_2x1.spice"), 0)

    def test_among_other_files(self):
        other = self.gds(Guarded("other").whole(), "other")
        planted = self.gds(Guarded().whole())
        self.assertEqual(self.check(other, planted, "--netlist", RULES / "guard_nmos_body.spice")[0], 1)


class Inputs(GuardCase):
    """Inputs that the check cannot run on."""

    def test_missing_gds(self):
        self.refuse([self.path("nowhere.gds")], "no such file")

    def test_not_gds(self):
        path = self.path("text.gds")
        path.write_text("this is not a GDS file\n")
        self.refuse([path], "not a GDS file")

    def test_garbled_netlist(self):
        self.refuse([self.gds(Guarded().whole()), "--netlist", RULES / "guard_garbled.spice"],
                    "XN1 is a sg13_lv_nmos with 3 nodes, not 4")

    def test_netlist_without_subckt(self):
        self.refuse([self.gds(Guarded().whole()), "--netlist", RULES / "guard_no_subckt.spice"], "no .subckt")

    def test_netlist_without_ends(self):
        self.refuse([self.gds(Guarded().whole()), "--netlist", RULES / "guard_no_ends.spice"], "has no .ends")

    def test_netlist_of_unknown_cell(self):
        self.refuse([self.gds(Guarded("elsewhere").whole()), "--netlist", RULES / "guard_clean.spice"],
                    ".subckt guarded is the top cell of none of the GDS files given")

    def test_missing_netlist(self):
        self.refuse([self.gds(Guarded().whole()), "--netlist", self.path("nowhere.spice")], "no such netlist")

    def test_strict(self):
        drawing = Guarded().whole()
        drawing.drop(("nmos ring", "label"))
        path = self.gds(drawing, "faulty")
        self.assertEqual(self.count(Guarded().whole(), "--strict"), 0)
        self.assertEqual(run(self.script, "--strict", path)[0], 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)


class BuiltCells(unittest.TestCase):
    """Run the guard rule on every cell that make builds."""

    def test_built_cells(self):
        names = sorted(path.stem for path in (ROOT / "tests" / "cases").glob("*.geom"))
        paths = [ROOT / "build" / "gds" / f"{name}.gds" for name in names]
        missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
        self.assertFalse(missing, f"missing {', '.join(missing)}: run make first")

        # Require that the rule ran and found nothing
        print(f"test_guard: checking {len(paths)} built cells", file=sys.stderr)
        code, output, messages = run("guard.py", *paths)
        self.assertEqual(code, 0, messages)
        count, further = figures(self, output, "guard_violations")
        self.assertEqual(count, 0, output)
