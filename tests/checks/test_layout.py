# Layer table and netlist reader tests

import os
import sys
import tempfile
import unittest
import xml.etree.ElementTree as tree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import layout  # noqa: E402
import planted  # noqa: E402
import test_shield  # noqa: E402


def kit_layers():
    """The kit's layer names and their GDS layer and datatype, from sg13g2.lyp."""
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no layer properties file of the kit")
    found = {}
    for entry in tree.parse(path).iter("properties"):
        name, source = entry.find("name"), entry.find("source")
        if name is None or source is None or not name.text or not source.text:
            continue
        layer, datatype = source.text.strip().split("@")[0].split("/")
        found[name.text.strip()] = (int(layer), int(datatype))
    if not found:
        raise ValueError(f"{path}: no layer with a name and a source")
    return found


def kit_name(name):
    """The kit's name of a layer of ours: Metal1 is Metal1.drawing, Metal1:pin is Metal1.pin."""
    return name.replace(":", ".") if ":" in name else f"{name}.drawing"


def mismatches(table):
    """Names of a table's layers that the kit lacks or numbers otherwise."""
    kit = kit_layers()
    return [name for name, numbers in table.items() if kit.get(kit_name(name)) != numbers]


class LayerTable(unittest.TestCase):
    """Hold each layer table to the kit's, layer by layer."""

    def hold(self, table):
        self.assertEqual(mismatches(table), [])

    def test_checks_table(self):
        for name in ("pSD", "nSD", "nSD:block", "NWell", "PWell", "PWell:block", "TopVia2"):
            self.assertIn(name, layout.LAYERS)
        self.hold(layout.LAYERS)

    def test_planted_tables(self):
        self.hold(test_shield.LAYERS)
        self.hold(planted.LAYERS)

    def test_wrong_number_caught(self):
        # Hold a copy with pSD on layer 15 to the kit, which must find pSD alone
        self.assertEqual(mismatches(dict(layout.LAYERS, pSD=(15, 0))), ["pSD"])

    def test_unknown_name_caught(self):
        self.assertEqual(mismatches({"Activ": (1, 0), "Nolayer": (1, 0)}), ["Nolayer"])

    def test_missing_kit_file(self):
        saved = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = str(ROOT / "build" / "nokit")
        try:
            with self.assertRaises(FileNotFoundError):
                kit_layers()
        finally:
            if saved is None:
                del os.environ["PDK_ROOT"]
            else:
                os.environ["PDK_ROOT"] = saved

    def test_names(self):
        self.assertEqual(kit_name("pSD"), "pSD.drawing")
        self.assertEqual(kit_name("IND:pin"), "IND.pin")


class NetlistReader(unittest.TestCase):
    """Read the one .subckt of a netlist, with or without ports."""

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.spice"
            path.write_text(text)
            return layout.Netlist(str(path))

    def test_no_ports(self):
        # Read a .subckt of a name alone, as Magic writes a spiral's turns copy
        netlist = self.read(".subckt bare\nC0 a b 1f\n.ends\n")
        self.assertEqual((netlist.name, netlist.ports, [element.name for element in netlist.elements]),
                         ("bare", [], ["C0"]))

    def test_ports(self):
        netlist = self.read(".subckt pair VSS A1 B1\n.ends\n")
        self.assertEqual((netlist.name, netlist.ports), ("pair", ["VSS", "A1", "B1"]))

    def test_no_name(self):
        with self.assertRaisesRegex(layout.CheckError, r"line 1: \.subckt without a name"):
            self.read(".subckt\n.ends\n")


if __name__ == "__main__":
    unittest.main()
