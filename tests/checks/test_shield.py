# Shield rule tests

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from planted import Drawing

ROOT = Path(__file__).resolve().parents[2]
CHECKS = ROOT / "checks"

# Import the scripts' helpers for the tests of single steps
sys.path.insert(0, str(CHECKS))
import layout as rules  # noqa: E402
import shield  # noqa: E402

# GDS layers as layer and datatype, from the kit's layer table, kept
# apart from the scripts' own table so that a wrong number there shows
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal1:pin": (8, 2), "Metal1:text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Metal5:text": (67, 25),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "TopMetal2:pin": (134, 2), "TopMetal2:text": (134, 25),
    "IND": (27, 0), "IND:pin": (27, 2), "IND:text": (27, 25), "TEXT": (63, 0),
    "nSD": (7, 0), "SalBlock": (28, 0), "Activ:mask": (1, 20), "GatPoly:filler": (5, 22),
    "Activ:filler": (1, 22),
}


class Planted(Drawing):
    """A small clean spiral with its shield, in micrometres, to plant faults in.

    Two Manhattan turns of TopMetal2, 4 um wide at 2 um spacing, run
    clockwise from LA at the bottom, step inward on a jog between LA and
    the inner end, and end at a pad on the inner turn's bottom side. The
    pad drops through TopVia2 to a TopMetal1 underpass that rises below
    the outer turn, where LB leaves at the bottom too. The shield has four
    sectors of 1 um Metal1 fingers at a 3 um pitch, stopped half a slot
    short of the diagonals and at a 9 um centre opening, each running out
    over a Metal1 strip along the IND edge. The strip lies over a p+ tie,
    contacted along the bottom, which leaves out the leads and 1 um either
    side of them as the library's does. It is cut once on the left and is
    labelled VSS. The text inductor2 marks IND for the kit's
    LVS deck.
    """

    WIDTH = 4.0
    CENTRES = (26.0, 20.0)
    LA_X = -6.0
    JOG_X = 0.0
    LB_X = 6.0
    PAD = (-34.0, -30.0)
    IND = (-34.0, -40.0, 34.0, 34.0)
    LEAD = 5.0
    FINGER = 1.0
    SLOT = 2.0
    OPENING = 9.0
    STRIP = (0.5, 2.6)
    TAP = (0.5, 1.1)

    def __init__(self, offset=0.0):
        super().__init__("PLANTED")
        self.offset = offset
        self.draw_spiral()
        self.draw_shield()

    # Move every tagged shape by the offset
    def add(self, layer, tag, shape):
        super().add(layer, tag, shape.moved(self.offset, 0))

    def tagged(self, tag):
        return [shape for layer, entry_tag, shape in self.shapes if entry_tag == tag]

    def draw_spiral(self):
        half = self.WIDTH / 2
        a0, a1 = self.CENTRES
        x0, y0, x1, y1 = self.IND
        pad_bottom, pad_top = self.PAD

        # Walk the centre line clockwise from LA to the inner end's pad
        points = [(self.LA_X, -a0), (-a0, -a0), (-a0, a0), (a0, a0), (a0, -a0),
                  (self.JOG_X, -a0), (self.JOG_X, -a1), (-a1, -a1), (-a1, a1), (a1, a1),
                  (a1, -a1), (self.LB_X - half, -a1)]
        path = db.DPath([db.DPoint(x, y) for x, y in points], self.WIDTH, half, 0)
        self.add("TopMetal2", "turns", path.polygon())
        self.box("TopMetal2", "pad", self.LB_X - half, -a1 - half, self.LB_X + half, -a1 + half)

        # Drop the pad to the underpass and lift it below the outer turn
        for bottom in (-a1 - half, pad_bottom):
            self.box("TopVia2", "via", self.LB_X - half + 0.5, bottom + 0.5, self.LB_X + half - 0.5, bottom + self.WIDTH - 0.5)
        self.box("TopMetal1", "underpass", self.LB_X - half, pad_bottom, self.LB_X + half, -a1 + half)

        # Run the leads out through the IND edge
        self.box("TopMetal2", "lead LA", self.LA_X - half, y0 - self.LEAD, self.LA_X + half, -a0)
        self.box("TopMetal2", "lead LB", self.LB_X - half, y0 - self.LEAD, self.LB_X + half, pad_top)

        # Mark the inductor, its pins and its port labels
        self.box("IND", "ind", x0, y0, x1, y1)
        self.text("TEXT", "inductor2", "inductor2", 0, 0)
        for name, x in (("LA", self.LA_X), ("LB", self.LB_X)):
            self.box("IND:pin", f"pin {name}", x - half, y0, x + half, y0 + 1)
            self.text("IND:text", f"ind text {name}", name, x, y0 + 0.5)
            self.box("TopMetal2:pin", f"port box {name}", x - half, y0 - self.LEAD, x + half, y0)
            self.text("TopMetal2:text", f"port {name}", name, x, y0 - self.LEAD / 2)

    def sector_box(self, sector, u0, v0, u1, v1):
        """A box of a sector's local frame, u along its edge and v outwards."""
        if sector == "bottom":
            return u0, -v1, u1, -v0
        if sector == "top":
            return u0, v0, u1, v1
        if sector == "right":
            return v0, u0, v1, u1
        return -v1, u0, -v0, u1

    def depth(self, sector):
        x0, y0, x1, y1 = self.IND
        return {"bottom": -y0, "top": y1, "right": x1, "left": -x0}[sector]

    def draw_shield(self):
        x0, y0, x1, y1 = self.IND
        half = self.FINGER / 2
        pitch = self.FINGER + self.SLOT
        strip_from, strip_to = self.STRIP
        tap_from, tap_to = self.TAP

        # Run the tie strip round the edge, cut once on the left, with no tap under a lead
        cut = (pitch / 2 - 0.5, pitch / 2 + 0.5)
        keep = self.WIDTH / 2 + 1
        for layer, (near, far) in (("Metal1", self.STRIP), ("Activ", self.TAP), ("pSD", self.TAP)):
            if layer == "Metal1":
                self.box(layer, "strip", x0 + near, y0 + near, x1 - near, y0 + far)
            else:
                for left, right in ((x0 + near, self.LA_X - keep), (self.LA_X + keep, self.LB_X - keep),
                                    (self.LB_X + keep, x1 - near)):
                    self.box(layer, "strip", left, y0 + near, right, y0 + far)
            self.box(layer, "strip", x0 + near, y1 - far, x1 - near, y1 - near)
            self.box(layer, "strip", x1 - far, y0 + near, x1 - near, y1 - near)
            self.box(layer, "strip", x0 + near, y0 + near, x0 + far, cut[0])
            self.box(layer, "strip", x0 + near, cut[1], x0 + far, y1 - near)

        # Contact the tap every 2 um along the bottom strip, but under the leads
        middle = (tap_from + tap_to) / 2
        for step in range(-15, 16):
            x = 2 * step
            if any(abs(x - lead) < self.WIDTH / 2 + 1 for lead in (self.LA_X, self.LB_X)):
                continue
            self.box("Cont", "tap contact", x - 0.08, y0 + middle - 0.08, x + 0.08, y0 + middle + 0.08)

        # Draw each sector's fingers out over the strip
        for sector in ("bottom", "right", "top", "left"):
            count = int((34.0 - strip_to - half) // pitch)
            for k in range(-count, count + 1):
                u = k * pitch
                self.finger(sector, k, u - half, u + half, self.inner(k), self.depth(sector) - strip_from)

        # Label the strip VSS
        self.text("Metal1:text", "vss", "VSS", x0 + 5, y0 + 1.5)
        self.box("Metal1:pin", "vss box", x0 + strip_from, y0 + strip_from, x0 + 10, y0 + strip_to)

    def finger(self, sector, k, u0, u1, inner, outer):
        self.box("Metal1", ("finger", sector, k), *self.sector_box(sector, u0, inner, u1, outer))

    def untie(self, sector, k):
        """Redraw a finger so that it stops a slot short of the strip."""
        self.drop(("finger", sector, k))
        u = k * (self.FINGER + self.SLOT)
        outer = self.depth(sector) - self.STRIP[1] - self.SLOT
        self.finger(sector, k, u - self.FINGER / 2, u + self.FINGER / 2, self.inner(k), outer)

    def inner(self, k):
        """Where finger k of any sector starts, at the opening or the diagonal."""
        return max(self.OPENING, abs(k * (self.FINGER + self.SLOT)) + self.FINGER / 2 + self.SLOT / 2)


def write(path, *spirals, cells=("PLANTED",)):
    """Write planted spirals into the first of some cells of one GDS file."""
    layout = db.Layout()
    layout.dbu = 0.001
    made = [layout.create_cell(name) for name in cells]
    for spiral in spirals:
        for layer, tag, shape in spiral.shapes:
            made[0].shapes(layout.layer(*LAYERS[layer])).insert(shape)
    layout.write(str(path))
    return path


def run(script, *paths, strict=False, netlists=()):
    """Run a check script and return its exit code, output and messages."""
    command = [sys.executable, str(CHECKS / script)] + (["--strict"] if strict else [])
    for netlist in netlists:
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command + [str(path) for path in paths], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def write_netlist(path, shields, cell="PLANTED"):
    """Write a cell's extracted netlist by hand, one inductor2 for each shield net given."""
    lines = [f"* {cell} written by hand for the shield rule's tests", f".subckt {cell} VSS"]
    for number, shield in enumerate(shields, 1):
        lines.append(f"XL{number} LA{number} LB{number} {shield} inductor2 w=4u s=2u d=28u nr_r=2 cturns=0")
        lines.append(f"CL{number}A LA{number} {shield} 10f")
    lines.append(f".ends {cell}")
    path.write_text("\n".join(lines) + "\n")
    return path


def figure(test, output, name):
    """The figure of a run, held to its count of violation lines."""
    lines = output.splitlines()
    test.assertTrue(lines, "the run printed nothing")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    test.assertIsNotNone(match, f"last line is not the figure: {lines[-1]!r}")
    count = int(match.group(1))
    test.assertEqual(len(lines) - 1, count, f"{count} violations but {len(lines) - 1} lines:\n{output}")
    return count


class Case(unittest.TestCase):
    """A test with a scratch folder and a planted spiral."""

    script = "shield.py"
    name = "shield_violations"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.spiral = Planted()

    def path(self, name):
        return Path(self.folder.name) / f"{name}.gds"

    def count(self, *spirals, expect_lines=None):
        """Write the spirals and their netlist, check them and return the figure."""
        spirals = spirals or (self.spiral,)
        path = write(self.path(self.id().split(".")[-1]), *spirals)
        netlists = [write_netlist(path.with_suffix(".spice"), ["VSS"] * len(spirals))] if self.script == "shield.py" else []
        code, output, messages = run(self.script, path, netlists=netlists)
        self.assertEqual(code, 0, messages)
        found = figure(self, output, self.name)
        if found:
            print(f"\n    {output.strip()}", file=sys.stderr, end=" ")
        for text in expect_lines or []:
            self.assertIn(text, output)
        return found

    def refuse(self, path, text, netlists=()):
        """Require exit 2, a message and no figure."""
        for strict in (False, True):
            code, output, messages = run(self.script, path, strict=strict, netlists=netlists)
            self.assertEqual(code, 2, output + messages)
            self.assertNotIn(self.name, output)
            self.assertIn(text, messages)


class Shield(Case):

    def test_clean(self):
        self.assertEqual(self.count(), 0)

    def test_no_shield(self):
        self.spiral.shapes = [entry for entry in self.spiral.shapes if entry[0] != "Metal1"]
        self.assertEqual(self.count(expect_lines=["no shield: no Metal1 in IND"]), 1)

    def test_no_shield_nor_tie(self):
        # Drop every shield layer, as the shield-removed fault does, which leaves nothing to connect
        self.spiral.shapes = [entry for entry in self.spiral.shapes
                              if entry[0] not in ("GatPoly", "Activ", "Cont", "pSD", "Metal1", "Metal1:pin",
                                                  "Metal1:text")]
        self.assertEqual(self.count(expect_lines=["no shield: no Metal1 in IND"]), 1)

    def test_no_shield_in_one_of_two(self):
        left, right = Planted(-40.0), Planted(40.0)
        right.shapes = [entry for entry in right.shapes if entry[0] != "Metal1"]
        self.assertEqual(self.count(left, right, expect_lines=["IND (6,-40;74,34): no shield: no Metal1 in IND"]), 1)

    def test_hole_under_turn(self):
        for k in (-1, 0, 1):
            self.spiral.drop(("finger", "right", k))
        self.assertEqual(self.count(expect_lines=["outside the centre hole"]), 1)

    def test_closed_loop(self):
        self.spiral.box("Metal1", "bar", -3.5, -10.0, 0.5, -9.0)
        self.assertEqual(self.count(expect_lines=["close a loop round 1 hole(s) at (-2.5,-37.4;-0.5,-10)"]), 1)

    def test_finger_not_tied(self):
        self.spiral.untie("bottom", 2)
        self.assertEqual(self.count(expect_lines=["1 Metal1 piece(s)", "not tied"]), 1)

    def test_strip_not_labelled_vss(self):
        self.spiral.drop("vss")
        self.spiral.text("Metal1:text", "vss", "GND", -29.0, -38.5)
        self.assertEqual(self.count(expect_lines=["not tied"]), 1)

    def test_vss_label_off_metal(self):
        self.spiral.drop("vss")
        self.spiral.text("Metal1:text", "vss", "VSS", -29.0, -42.0)
        self.assertEqual(self.count(expect_lines=["not tied"]), 1)

    def widen_slot(self, slot):
        """Widen the slot right of bottom finger -1 to a given width."""
        for k in (0, 1, 2):
            self.spiral.drop(("finger", "bottom", k))
        left = -1 * (Planted.FINGER + Planted.SLOT) + Planted.FINGER / 2
        right = 2 * (Planted.FINGER + Planted.SLOT) + Planted.FINGER / 2
        outer = self.spiral.depth("bottom") - Planted.STRIP[0]
        self.spiral.box("Metal1", ("finger", "bottom", 2),
                        *self.spiral.sector_box("bottom", left + slot, self.spiral.inner(2), right, outer))

    def test_slot_at_closing(self):
        self.widen_slot(5.0)
        self.assertEqual(self.count(), 0)

    def test_slot_past_closing(self):
        self.widen_slot(5.005)
        self.assertEqual(self.count(expect_lines=["outside the centre hole"]), 1)

    def tooth(self, length):
        """Put a 0.1 um TopMetal2 tooth on the inner turn, reaching over the opening."""
        inner_edge = Planted.CENTRES[1] - Planted.WIDTH / 2
        self.spiral.box("TopMetal2", "tooth", Planted.OPENING - length, 0.0, inner_edge, 0.1)

    def test_sliver_at_limit(self):
        self.tooth(10.0)
        self.assertEqual(self.count(), 0)

    def test_sliver_past_limit(self):
        self.tooth(10.01)
        self.assertEqual(self.count(expect_lines=["1.00 um2 open"]), 1)

    def test_opening_wider_than_hole(self):
        for sector in ("bottom", "right", "top", "left"):
            for k in range(-10, 11):
                self.spiral.drop(("finger", sector, k))
                inner = max(20.0, self.spiral.inner(k))
                self.spiral.finger(sector, k, 3 * k - 0.5, 3 * k + 0.5, inner,
                                   self.spiral.depth(sector) - Planted.STRIP[0])
        self.assertEqual(self.count(expect_lines=["outside the centre hole"]), 1)

    def test_excluded_layers_under_turns(self):
        # Put each layer under a turn, where the kit's LVS deck cuts it out of the inductor
        # Put Activ and its fill there too, which the project keeps out as well
        for name, layer in (("GatPoly", (5, 0)), ("GatPoly:filler", (5, 22)), ("nSD", (7, 0)),
                            ("SalBlock", (28, 0)), ("Activ:mask", (1, 20)), ("Activ", (1, 0)),
                            ("Activ:filler", (1, 22))):
            with self.subTest(layer=name):
                self.spiral = Planted()
                self.spiral.box(name, "excluded", 10.0, 24.5, 11.0, 25.5)
                self.assertEqual(self.count(expect_lines=[
                    f"{name} ({layer[0]}/{layer[1]}) under the turn metal, 1.00 um2 in (10,24.5;11,25.5)"]), 1)

    def test_excluded_layer_under_underpass(self):
        self.spiral.box("GatPoly", "excluded", 5.0, -32.5, 7.0, -31.5)
        self.assertEqual(self.count(expect_lines=["GatPoly (5/0) under the turn metal, 2.00 um2"]), 1)

    def test_excluded_layer_under_gap(self):
        # Put GatPoly in a slot between two fingers, under the gap between the turns, away from any metal
        self.spiral.box("GatPoly", "excluded", 10.25, -23.25, 10.75, -22.75)
        self.assertEqual(self.count(), 0)

    def drop_bottom_psd(self):
        """Take pSD off the bottom strip, where the tie contacts sit."""
        bottom = Planted.IND[1] + Planted.TAP[1]
        self.spiral.shapes = [entry for entry in self.spiral.shapes
                              if not (entry[0] == "pSD" and entry[2].bbox().top <= bottom + 1e-6)]

    def test_tap_outside_psd(self):
        self.drop_bottom_psd()
        self.assertEqual(self.count(expect_lines=["tie contact(s) on Activ outside pSD"]), 1)

    def test_strict(self):
        clean = write(self.path("clean"), self.spiral)
        self.spiral.untie("bottom", 2)
        faulty = write(self.path("faulty"), self.spiral)
        netlists = [write_netlist(self.path("netlist").with_suffix(".spice"), ["VSS"])]
        self.assertEqual(run(self.script, clean, strict=True, netlists=netlists)[0], 0)
        self.assertEqual(run(self.script, faulty, strict=True, netlists=netlists)[0], 1)
        self.assertEqual(run(self.script, faulty, netlists=netlists)[0], 0)

    def test_several_files(self):
        # Name the faulty file's cell apart, so that each file has a netlist of its own
        clean = write(self.path("clean"), self.spiral)
        self.spiral.untie("bottom", 2)
        faulty = write(self.path("faulty"), self.spiral, cells=("OTHER",))
        netlists = [write_netlist(self.path("clean").with_suffix(".spice"), ["VSS"]),
                    write_netlist(self.path("faulty").with_suffix(".spice"), ["VSS"], cell="OTHER")]
        code, output, messages = run(self.script, clean, faulty, netlists=netlists)
        self.assertEqual(code, 0, messages)
        self.assertEqual(figure(self, output, self.name), 1)
        self.assertIn(str(faulty), output)

    def test_two_spirals(self):
        left, right = Planted(-40.0), Planted(40.0)
        right.untie("top", 0)
        self.assertEqual(self.count(left, right, expect_lines=["IND (6,-40;74,34)"]), 1)


class Grounds(Case):
    """The netlist part: each inductor2's shield terminal on VSS."""

    def setUp(self):
        super().setUp()
        self.gds = write(self.path("spiral"), self.spiral)

    def netlist(self, shields, name="netlist", cell="PLANTED"):
        return write_netlist(self.path(name).with_suffix(".spice"), shields, cell)

    def judge(self, netlists, gds=None):
        code, output, messages = run(self.script, *(gds or [self.gds]), netlists=netlists)
        self.assertEqual(code, 0, messages)
        return figure(self, output, self.name), output

    def test_on_vss(self):
        self.assertEqual(self.judge([self.netlist(["VSS"])])[0], 0)

    def test_on_vss_in_lower_case(self):
        self.assertEqual(self.judge([self.netlist(["vss"])])[0], 0)

    def test_floating(self):
        found, output = self.judge([self.netlist(["spiral_shield_1"])])
        self.assertEqual(found, 1)
        self.assertIn("XL1 on LA1, LB1: shield on net spiral_shield_1, not VSS", output)

    def test_two_spirals_one_floating(self):
        # Float the second spiral's shield, then the first's
        gds = [write(self.path("pair"), Planted(-40.0), Planted(40.0))]
        for shields, element in ((["VSS", "a_1_2#"], "XL2"), (["a_1_2#", "VSS"], "XL1")):
            with self.subTest(shields=shields):
                found, output = self.judge([self.netlist(shields)], gds)
                self.assertEqual(found, 1)
                self.assertIn(f"{element} on", output)

    def test_no_netlist(self):
        self.refuse(self.gds, "1 IND region(s) and no netlist of cell PLANTED")

    def test_missing_netlist(self):
        self.refuse(self.gds, "absent.spice: no such netlist", [self.path("absent").with_suffix(".spice")])

    def test_garbled_netlist(self):
        path = self.path("garbled").with_suffix(".spice")
        path.write_text("XL1 LA LB VSS inductor2\n")
        self.refuse(self.gds, "element XL1 outside the .subckt", [path])

    def test_unreadable_netlist(self):
        path = self.path("binary").with_suffix(".spice")
        path.write_bytes(b"\xff\xfe\x00garbage")
        self.refuse(self.gds, "unreadable netlist", [path])

    def test_other_cell(self):
        self.refuse(self.gds, ".subckt OTHER is the top cell of none of the GDS files", [self.netlist(["VSS"], cell="OTHER")])

    def test_two_netlists_for_one_cell(self):
        self.refuse(self.gds, "a second netlist for", [self.netlist(["VSS"], "one"), self.netlist(["VSS"], "two")])

    def test_fewer_instances_than_ind(self):
        self.refuse(self.gds, "0 inductor2 instance(s) for the 1 IND region(s)", [self.netlist([])])

    def test_more_instances_than_ind(self):
        self.refuse(self.gds, "2 inductor2 instance(s) for the 1 IND region(s)", [self.netlist(["VSS", "VSS"])])

    def test_instance_without_shield_node(self):
        path = self.path("short").with_suffix(".spice")
        path.write_text(".subckt PLANTED VSS\nXL1 LA LB inductor2 w=4u\n.ends\n")
        self.refuse(self.gds, "XL1 has 2 nodes, not inductor2's LA, LB and shield", [path])


class CentreHole(unittest.TestCase):
    """The centre hole is the largest hole of the turns, wherever it lies."""

    def hole_area(self, big_left):
        """Area and centre of the hole that two rings 2 um apart give."""
        with tempfile.TemporaryDirectory() as folder:
            spiral = Planted()
            spiral.shapes = [entry for entry in spiral.shapes if entry[0] == "IND"]
            rings = ((-14.0, 13.0), (8.0, 7.0)) if big_left else ((14.0, 13.0), (-8.0, 7.0))
            for x, size in rings:
                ring = db.DPolygon(db.DBox(x - size, -size, x + size, size))
                ring.insert_hole(db.DBox(x - size + 2, -size + 2, x + size - 2, size - 2))
                spiral.add("TopMetal2", "ring", ring)
            gds = rules.Layout(str(write(Path(folder) / "rings.gds", spiral)))
            hole = shield.centre_hole(gds, gds.inductors()[0])
            return gds.micrometres(gds.micrometres(hole.area())), gds.micrometres(hole.bbox().center().x)

    def test_big_ring_left(self):
        self.assertEqual(self.hole_area(True), (484.0, -14.0))

    def test_big_ring_right(self):
        self.assertEqual(self.hole_area(False), (484.0, 14.0))


class Inputs(Case):
    """Inputs that a check cannot run on."""

    def test_missing_gds(self):
        self.refuse(self.path("nowhere"), "no such file")

    def test_garbled_gds(self):
        path = self.path("garbled")
        path.write_text("this is not a GDS file\n")
        self.refuse(path, "not a GDS file")

    def test_truncated_gds(self):
        whole = write(self.path("whole"), self.spiral).read_bytes()
        path = self.path("truncated")
        path.write_bytes(whole[: len(whole) // 2])
        self.refuse(path, "unreadable GDS")

    def test_no_top_cell(self):
        layout = db.Layout()
        path = self.path("empty")
        layout.write(str(path))
        self.refuse(path, "no top cell")

    def test_two_top_cells(self):
        path = write(self.path("two"), self.spiral, cells=("ONE", "TWO"))
        self.refuse(path, "2 top cells")

    def test_no_ind(self):
        self.spiral.drop("ind")
        self.refuse(write(self.path("noind"), self.spiral), "no IND region")

    def test_no_psd_layer(self):
        # A shielded spiral without any pSD cannot be judged, so the check stops
        self.spiral.shapes = [entry for entry in self.spiral.shapes if entry[0] != "pSD"]
        self.refuse(write(self.path("nopsd"), self.spiral), "no pSD layer (14/0) in the GDS")

    def test_no_cont_layer(self):
        self.spiral.shapes = [entry for entry in self.spiral.shapes if entry[0] != "Cont"]
        self.refuse(write(self.path("nocont"), self.spiral), "no Cont layer (6/0) in the GDS")

    def test_no_top_metal(self):
        self.spiral.shapes = [entry for entry in self.spiral.shapes if entry[0] != "TopMetal2"]
        self.refuse(write(self.path("notopmetal"), self.spiral), "no TopMetal2 layer (134/0) in the GDS")

    def test_one_bad_file_of_several(self):
        clean = write(self.path("clean"), self.spiral)
        code, output, messages = run(self.script, clean, self.path("nowhere"))
        self.assertEqual(code, 2)
        self.assertNotIn(self.name, output)


def built(families):
    """The built GDS of every cell whose geometry file is of one of the families."""
    pattern = rf"^family\s+({'|'.join(families)})\b"
    return [ROOT / "build" / "gds" / f"{path.stem}.gds" for path in sorted((ROOT / "tests" / "cases").glob("*.geom"))
            if re.search(pattern, path.read_text(), re.MULTILINE)]


class BuiltSpirals(unittest.TestCase):
    """Run both scripts on the cells with spirals that make builds.

    The shield rule runs on every cell with a spiral, with its extracted
    netlist. The inductor rule judges a spiral that stands alone, so it
    runs on the spiral cells and the floorplan, and not on a tank, whose
    LB lead joins a device's drain on purpose.
    """

    def test_built_spirals(self):
        runs = [("shield.py", "shield_violations", built(("spiral", "floorplan", "tank"))),
                ("inductor.py", "inductor_violations", built(("spiral", "floorplan")))]
        for script, name, paths in runs:
            self.assertTrue(paths, f"no geometry files under tests/cases for {script}")
            missing = [str(path.relative_to(ROOT)) for path in paths if not path.is_file()]
            self.assertFalse(missing, f"missing {', '.join(missing)}: run make first")

            # Require that each script ran and found nothing, the shield rule with each cell's netlist
            for path in paths:
                with self.subTest(script=script, gds=path.name):
                    netlists = [ROOT / "build" / "extracted" / f"{path.stem}.spice"] if script == "shield.py" else []
                    code, output, messages = run(script, path, netlists=netlists)
                    self.assertEqual(code, 0, messages)
                    count = figure(self, output, name)
                    print(f"\n    {path.name}: {name} = {count}", file=sys.stderr, end=" ")
                    self.assertEqual(count, 0, output)


if __name__ == "__main__":
    unittest.main(verbosity=2)
