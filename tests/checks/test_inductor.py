# Inductor rule tests

import unittest

from test_shield import Case, Planted, run, write


class InductorCase(Case):
    script = "inductor.py"
    name = "inductor_violations"

    def move_text(self, spiral, tag, layer, string, x, y):
        spiral.drop(tag)
        spiral.text(layer, tag, string, x, y)

    def move_pin(self, spiral, name, x0, y0, x1, y1):
        spiral.drop(f"pin {name}")
        spiral.drop(f"ind text {name}")
        spiral.box("IND:pin", f"pin {name}", x0, y0, x1, y1)
        spiral.text("IND:text", f"ind text {name}", name, (x0 + x1) / 2, (y0 + y1) / 2)


class Inductor(InductorCase):

    def test_clean(self):
        self.assertEqual(self.count(), 0)

    def test_la_lb_open(self):
        # Cut the underpass in the gap between the turns
        self.spiral.drop("underpass")
        self.spiral.box("TopMetal1", "underpass", 4.0, -34.0, 8.0, -23.5)
        self.spiral.box("TopMetal1", "underpass", 4.0, -22.5, 8.0, -18.0)
        self.assertEqual(self.count(expect_lines=["LA and LB are not joined"]), 1)

    def test_joined_only_below_top_metal(self):
        # Keep the underpass under both pads only, joined through TopVia1 and Metal5
        self.spiral.drop("underpass")
        self.spiral.box("TopMetal1", "underpass", 4.0, -34.0, 8.0, -30.0)
        self.spiral.box("TopMetal1", "underpass", 4.0, -22.0, 8.0, -18.0)
        self.spiral.box("TopVia1", "bypass", 5.55, -32.45, 6.45, -31.55)
        self.spiral.box("TopVia1", "bypass", 5.55, -20.45, 6.45, -19.55)
        self.spiral.box("Metal5", "bypass", 5.0, -33.0, 7.0, -19.0)
        self.assertEqual(self.count(expect_lines=["LA and LB are not joined"]), 1)

    def short_to_vss(self, spiral):
        """Drop a via stack from the underpass to the bottom tie strip."""
        spiral.box("TopVia1", "short", 5.55, -33.45, 6.45, -32.55)
        spiral.box("Metal5", "short", 5.0, -39.0, 7.0, -32.0)
        for via, metal in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2"), ("Via1", None)):
            spiral.box(via, "short", 5.9, -38.6, 6.1, -38.4)
            if metal:
                spiral.box(metal, "short", 5.75, -38.75, 6.25, -38.25)

    def test_shorted_to_vss(self):
        self.short_to_vss(self.spiral)
        self.assertEqual(self.count(expect_lines=["joined to the net of label VSS on Metal1 at (-29,-38.5)"]), 1)

    def test_own_name_on_lead(self):
        self.spiral.text("TopMetal2:text", "name", "L9", -6.0, -43.0)
        self.assertEqual(self.count(), 0)

    def test_other_label_through_top_via1(self):
        self.spiral.box("TopVia1", "tap", 5.55, -33.45, 6.45, -32.55)
        self.spiral.box("Metal5", "tap", 5.0, -34.0, 7.0, -32.0)
        self.spiral.text("Metal5:text", "tap", "VARG", 6.0, -33.5)
        self.assertEqual(self.count(expect_lines=["joined to the net of label VARG on Metal5 at (6,-33.5)"]), 1)

    def test_stack_without_metal1_is_no_short(self):
        self.short_to_vss(self.spiral)
        self.spiral.drop("strip")
        self.assertEqual(self.count(), 0)

    def test_missing_pin(self):
        self.spiral.drop("pin LB")
        self.assertEqual(self.count(expect_lines=["1 IND:pin rectangle(s), not 2"]), 1)

    def test_missing_la_text(self):
        self.spiral.drop("ind text LA")
        self.assertEqual(self.count(expect_lines=["holds 0 IND:text labels", "not one LA and one LB"]), 1)

    def test_two_texts_in_one_pin(self):
        self.spiral.text("IND:text", "extra", "LB", -5.5, -39.5)
        self.assertEqual(self.count(expect_lines=["holds 2 IND:text labels"]), 1)

    def test_wrong_text(self):
        self.move_text(self.spiral, "ind text LB", "IND:text", "LC", 6.0, -39.5)
        self.assertEqual(self.count(expect_lines=["IND:text labels LA x1, LC x1"]), 1)

    def test_pin_off_edge(self):
        self.move_pin(self.spiral, "LA", -8.0, -39.0, -4.0, -38.0)
        self.assertEqual(self.count(expect_lines=["does not touch the IND edge"]), 1)

    def test_pin_off_top_metal(self):
        self.move_pin(self.spiral, "LA", -14.0, -40.0, -10.0, -39.0)
        self.assertEqual(self.count(expect_lines=["is not on TopMetal2"]), 1)

    def test_pins_on_two_edges(self):
        # Lead LB out of the top of the outer turn instead, as a spiral with LB at the top would
        self.spiral.box("TopMetal2", "lead top", 4.0, 24.0, 8.0, 39.0)
        self.move_pin(self.spiral, "LB", 4.0, 33.0, 8.0, 34.0)
        self.spiral.drop("port LB")
        self.assertEqual(self.count(expect_lines=["IND pins on different edges (LA on the bottom edge, LB on the top edge), not one"]), 1)

    def test_no_marker(self):
        self.spiral.drop("inductor2")
        self.assertEqual(self.count(expect_lines=["no inductor2 text on TEXT (63/0) inside IND"]), 1)

    def test_marker_outside(self):
        self.move_text(self.spiral, "inductor2", "TEXT", "inductor2", 0.0, 40.0)
        self.assertEqual(self.count(expect_lines=["no inductor2 text on TEXT (63/0) inside IND"]), 1)

    def test_marker_in_capitals(self):
        # The deck matches the marker in any case
        self.move_text(self.spiral, "inductor2", "TEXT", "INDUCTOR2", 0.0, 0.0)
        self.assertEqual(self.count(), 0)

    def test_port_label_on_other_lead(self):
        self.move_text(self.spiral, "port LA", "TopMetal2:text", "LA", 6.0, -43.0)
        self.assertEqual(self.count(expect_lines=["port label LA at (6,-43) is not on the net of IND:pin LA"]), 1)

    def test_port_label_off_metal(self):
        self.move_text(self.spiral, "port LA", "TopMetal2:text", "LA", 14.0, -43.0)
        self.assertEqual(self.count(expect_lines=["port label LA at (14,-43) is not on TopMetal2"]), 1)

    def test_port_label_on_pin_layer(self):
        self.move_text(self.spiral, "port LB", "TopMetal2:pin", "LB", -6.0, -42.0)
        self.assertEqual(self.count(expect_lines=["port label LB at (-6,-42) is not on the net of IND:pin LB"]), 1)

    def test_no_port_labels(self):
        self.spiral.drop("port LA")
        self.spiral.drop("port LB")
        self.assertEqual(self.count(), 0)

    def test_strict(self):
        clean = write(self.path("clean"), self.spiral)
        self.spiral.drop("pin LB")
        faulty = write(self.path("faulty"), self.spiral)
        self.assertEqual(run(self.script, clean, strict=True)[0], 0)
        self.assertEqual(run(self.script, faulty, strict=True)[0], 1)


class TwoSpirals(InductorCase):

    def test_clean(self):
        self.assertEqual(self.count(Planted(-40.0), Planted(40.0)), 0)

    def test_joined(self):
        # Bridge the left spiral's LB lead to the right spiral's LA lead outside IND
        left, right = Planted(-40.0), Planted(40.0)
        left.box("TopMetal2", "bridge", 4.0, -44.0, 76.0, -42.0)
        self.assertEqual(self.count(left, right, expect_lines=[
            "IND (-74,-40;-6,34): spiral joined to the conductor in IND (6,-40;74,34)",
            "IND (6,-40;74,34): spiral joined to the conductor in IND (-74,-40;-6,34)"]), 2)

    def wrong_label(self, near_right):
        """Put a stray LA label beside one spiral and return the line expected."""
        left, right = Planted(-40.0), Planted(40.0)
        spiral, box = (right, "(6,-40;74,34)") if near_right else (left, "(-74,-40;-6,34)")
        spiral.box("TopMetal2", "scrap", 20.0, -46.0, 24.0, -42.0)
        spiral.text("TopMetal2:text", "stray", "LA", 22.0, -44.0)
        return left, right, f"IND {box}: port label LA at ({22 + spiral.offset:g},-44) is not on the net"

    def test_wrong_label_near_left(self):
        left, right, line = self.wrong_label(False)
        self.assertEqual(self.count(left, right, expect_lines=[line]), 1)

    def test_wrong_label_near_right(self):
        left, right, line = self.wrong_label(True)
        self.assertEqual(self.count(left, right, expect_lines=[line]), 1)


class Inputs(InductorCase):

    def test_missing_gds(self):
        self.refuse(self.path("nowhere"), "no such file")

    def test_garbled_gds(self):
        path = self.path("garbled")
        path.write_bytes(b"\x89PNG\r\n\x1a\n not a layout")
        self.refuse(path, "not a GDS file")

    def test_no_ind(self):
        self.spiral.drop("ind")
        self.refuse(write(self.path("noind"), self.spiral), "no IND region")

    def test_no_top_metal(self):
        self.spiral.shapes = [entry for entry in self.spiral.shapes if entry[0] != "TopMetal2"]
        self.refuse(write(self.path("notopmetal"), self.spiral), "no TopMetal2 layer (134/0) in the GDS")


if __name__ == "__main__":
    unittest.main(verbosity=2)
