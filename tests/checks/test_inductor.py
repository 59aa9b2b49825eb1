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
        self.spiral.drop("underpass")
        self.spiral.box("TopMetal1", "underpass", -2.0, 12.0, 2.0, 22.5)
        self.spiral.box("TopMetal1", "underpass", -2.0, 23.5, 2.0, 34.0)
        self.assertEqual(self.count(expect_lines=["LA and LB are not joined"]), 1)

    def test_joined_only_below_top_metal(self):
        self.spiral.drop("underpass")
        self.spiral.box("TopMetal1", "underpass", -2.0, 12.0, 2.0, 16.0)
        self.spiral.box("TopMetal1", "underpass", -2.0, 30.0, 2.0, 34.0)
        self.spiral.box("TopVia1", "bypass", -0.45, 13.55, 0.45, 14.45)
        self.spiral.box("TopVia1", "bypass", -0.45, 31.55, 0.45, 32.45)
        self.spiral.box("Metal5", "bypass", -1.0, 13.0, 1.0, 33.0)
        self.assertEqual(self.count(expect_lines=["LA and LB are not joined"]), 1)

    def short_to_vss(self, spiral):
        """Drop a via stack from the underpass to the top tie strip."""
        spiral.box("TopVia1", "short", -0.45, 32.55, 0.45, 33.45)
        spiral.box("Metal5", "short", -1.0, 32.0, 1.0, 39.0)
        for via, metal in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2"), ("Via1", None)):
            spiral.box(via, "short", -0.1, 38.4, 0.1, 38.6)
            if metal:
                spiral.box(metal, "short", -0.25, 38.25, 0.25, 38.75)

    def test_shorted_to_vss(self):
        self.short_to_vss(self.spiral)
        self.assertEqual(self.count(expect_lines=["joined to the net of label VSS on Metal1 at (-29,-32.5)"]), 1)

    def test_own_name_on_lead(self):
        self.spiral.text("TopMetal2:text", "name", "L9", 0.0, -38.0)
        self.assertEqual(self.count(), 0)

    def test_other_label_through_top_via1(self):
        self.spiral.box("TopVia1", "tap", -0.45, 32.55, 0.45, 33.45)
        self.spiral.box("Metal5", "tap", -1.0, 32.0, 1.0, 34.0)
        self.spiral.text("Metal5:text", "tap", "VARG", 0.0, 33.5)
        self.assertEqual(self.count(expect_lines=["joined to the net of label VARG on Metal5 at (0,33.5)"]), 1)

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
        self.spiral.text("IND:text", "extra", "LB", 0.5, -33.5)
        self.assertEqual(self.count(expect_lines=["holds 2 IND:text labels"]), 1)

    def test_wrong_text(self):
        self.move_text(self.spiral, "ind text LB", "IND:text", "LC", 0.0, 39.5)
        self.assertEqual(self.count(expect_lines=["IND:text labels LA x1, LC x1"]), 1)

    def test_pin_off_edge(self):
        self.move_pin(self.spiral, "LA", -2.0, -33.0, 2.0, -32.0)
        self.assertEqual(self.count(expect_lines=["does not touch the IND edge"]), 1)

    def test_pin_off_top_metal(self):
        self.move_pin(self.spiral, "LA", 3.0, -34.0, 7.0, -33.0)
        self.assertEqual(self.count(expect_lines=["is not on TopMetal2"]), 1)

    def test_port_label_on_other_lead(self):
        self.move_text(self.spiral, "port LA", "TopMetal2:text", "LA", 0.0, 43.5)
        self.assertEqual(self.count(expect_lines=["port label LA at (0,43.5) is not on the net of IND:pin LA"]), 1)

    def test_port_label_off_metal(self):
        self.move_text(self.spiral, "port LA", "TopMetal2:text", "LA", 10.0, -37.0)
        self.assertEqual(self.count(expect_lines=["port label LA at (10,-37) is not on TopMetal2"]), 1)

    def test_port_label_on_pin_layer(self):
        self.move_text(self.spiral, "port LB", "TopMetal2:pin", "LB", 0.0, -36.0)
        self.assertEqual(self.count(expect_lines=["port label LB at (0,-36) is not on the net of IND:pin LB"]), 1)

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
        left, right = Planted(-40.0), Planted(40.0)
        left.box("TopMetal2", "bridge", -2.0, 42.0, 82.0, 44.0)
        self.assertEqual(self.count(left, right, expect_lines=[
            "IND (-74,-34;-6,40): spiral joined to the conductor in IND (6,-34;74,40)",
            "IND (6,-34;74,40): spiral joined to the conductor in IND (-74,-34;-6,40)"]), 2)

    def wrong_label(self, near_right):
        """Put a stray LA label beside one spiral and return the line expected."""
        left, right = Planted(-40.0), Planted(40.0)
        spiral, box = (right, "(6,-34;74,40)") if near_right else (left, "(-74,-34;-6,40)")
        spiral.box("TopMetal2", "scrap", 20.0, -40.0, 24.0, -36.0)
        spiral.text("TopMetal2:text", "stray", "LA", 22.0, -38.0)
        return left, right, f"IND {box}: port label LA at ({22 + spiral.offset:g},-38) is not on the net"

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
