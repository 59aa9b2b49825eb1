# Strap margin rule tests

import unittest

from planted import ROOT, Case, run
from test_strap import FOOTPRINT, HAND_OHM, KEYS, Strap

# Two planted straps by hand, as in the strap rule's tests. The three-layer
# strap adds 9 TopVia1 cuts of 4 ohm each at most to the hand strap.
THREE_OHM = 4.0 / 9 + HAND_OHM
SERIES_OHM = HAND_OHM + THREE_OHM


class MarginCase(Case):
    """Two planted straps and strap sweep records written for each test."""

    script = "strap_margin.py"

    def setUp(self):
        super().setUp()
        self.cases = self.path("cases")
        self.cases.mkdir()
        for name, counts in (("strap_hand", {"TopVia2": 4}), ("strap_three", {"TopVia1": 9, "TopVia2": 4})):
            lines = ["# Planted strap", "family strap", "bottom metal3", f"width {FOOTPRINT}",
                     f"height {FOOTPRINT}", "length 20.0"]
            lines += [f"{key} {counts.get(layer, 0)}" for layer, key in KEYS.items()]
            (self.cases / f"{name}.geom").write_text("\n".join(lines) + "\n")
        self.hand = self.gds(Strap("strap_hand", {"TopVia2": 4}), "hand")
        self.three = self.gds(Strap("strap_three", {"TopVia1": 9, "TopVia2": 4}), "three")

    def record(self, stops, extra=()):
        """Write a strap sweep record with one line a corner, as signoff sim prints it."""
        lines = ["# Standard output of a strap sweep, written for this test"]
        for corner, stop in stops:
            lines.append(f"strapsweep {corner}: out_mean=1.1998..1.2, r_stop_ohm={stop}, search_runs=6")
            lines.append(f"row strap_stop, measured on the schematic: {stop} ohm (no limit) at {corner}")
            lines.append("Not a sign-off. Schematic of pfd; runs in build/signoff/pfd.sim.strapsweep/spec")
        lines += list(extra)
        path = self.path("record.txt")
        path.write_text("\n".join(lines) + "\n")
        return path

    def margin(self, record, *straps):
        return run(self.script, "--record", record, "--cases", self.cases, *(straps or (self.hand, self.three)))

    def verdict(self, record, expected_code, *straps):
        code, output, messages = self.margin(record, *straps)
        self.assertEqual(code, expected_code, output + messages)
        return output

    def refuse(self, record, text, *straps):
        code, output, messages = self.margin(record, *straps)
        self.assertEqual(code, 2, output + messages)
        self.assertIn("strap_margin: cannot judge", output)
        self.assertIn(text, output)
        self.assertNotIn("Traceback", messages)


class Limit(MarginCase):
    """The straps in series against half of the least r_stop."""

    def test_hand_values(self):
        output = self.verdict(self.record([("tt", 10.0)]), 0)
        self.assertIn(f"straps in series {SERIES_OHM:.4f} ohm, limit 5.0000 ohm", output)
        self.assertIn(f"hand.gds: {HAND_OHM:.4f} ohm", output)
        self.assertIn(f"three.gds: {THREE_OHM:.4f} ohm", output)
        self.assertTrue(output.rstrip().endswith("strap_margin: met"))

    def test_just_within(self):
        self.verdict(self.record([("tt", 2 * SERIES_OHM * 1.001)]), 0)

    def test_just_past(self):
        output = self.verdict(self.record([("tt", 2 * SERIES_OHM * 0.999)]), 1)
        self.assertTrue(output.rstrip().endswith("strap_margin: over the limit"))

    def test_least_corner_first(self):
        output = self.verdict(self.record([("ss_cold", 2 * SERIES_OHM * 0.999), ("tt", 10.0)]), 1)
        self.assertIn("least r_stop", output)
        self.assertIn("at ss_cold", output)

    def test_least_corner_second(self):
        output = self.verdict(self.record([("tt", 10.0), ("ss_cold", 2 * SERIES_OHM * 0.999)]), 1)
        self.assertIn("at ss_cold", output)

    def test_straps_in_both_orders(self):
        record = self.record([("tt", 2 * SERIES_OHM * 0.999)])
        self.verdict(record, 1, self.hand, self.three)
        self.verdict(record, 1, self.three, self.hand)

    def test_one_strap_over_alone(self):
        # A limit between the two straps marks the larger one, in either order
        record = self.record([("tt", 2 * (HAND_OHM + THREE_OHM) / 2)])
        for straps in ((self.hand, self.three), (self.three, self.hand)):
            output = self.verdict(record, 1, *straps)
            self.assertIn(f"three.gds: {THREE_OHM:.4f} ohm over the limit", output)
            self.assertNotIn(f"hand.gds: {HAND_OHM:.4f} ohm over", output)

    def test_committed_record(self):
        code, output, messages = run(self.script, "--cases", self.cases, self.hand)
        self.assertEqual(code, 0, output + messages)
        self.assertIn("least r_stop 1.8108 ohm at ss_cold", output)


class Inputs(MarginCase):
    """Inputs that the rule cannot judge, each of which must fail."""

    def test_missing_record(self):
        self.refuse(self.path("nowhere.txt"), "no strap sweep record")

    def test_garbled_stop(self):
        self.refuse(self.record([("tt", "2.8x")]), "r_stop_ohm at tt is not a number")

    def test_stop_of_nan(self):
        self.refuse(self.record([("tt", "nan")]), "r_stop_ohm at tt is not a number")

    def test_unknown_line(self):
        self.refuse(self.record([("tt", 10.0)], ["strapsweep was cut short"]), "not a line of a strap sweep record")

    def test_no_corner(self):
        self.refuse(self.record([]), "no strapsweep line with r_stop_ohm")

    def test_corner_twice(self):
        self.refuse(self.record([("tt", 10.0), ("tt", 9.0)]), "a second line for corner tt")

    def test_missing_gds(self):
        self.refuse(self.record([("tt", 10.0)]), "no such file", self.path("nowhere.gds"))

    def test_gds_without_strap(self):
        (self.cases / "strap_hand.geom").unlink()
        self.refuse(self.record([("tt", 10.0)]), "checks/strap.py exited 2", self.hand)

    def test_gds_twice(self):
        self.refuse(self.record([("tt", 10.0)]), "given twice", self.hand, self.hand)


if __name__ == "__main__":
    unittest.main()
