# Shield rule on planted layouts

import os
import shutil
import subprocess
import sys
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from test_shield import figure

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "shield"
BUILD = ROOT / "build" / "tests" / "planted"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", f"{PDK_ROOT}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"]

# Each case under tests/cases/shield with its count and the lines it must print
EXPECTED = {
    "clean": (0, []),
    "fine_clean": (0, []),
    "gatpoly_under_turns": (1, ["GatPoly (5/0) under the turn metal, 1.00 um2"]),
    "activ_under_turns": (1, ["Activ (1/0) under the turn metal, 1.00 um2"]),
    "floating_shield": (2, ["not tied to a VSS label on Metal1", "shield on net spiral_shield_1, not VSS"]),
    "fine_missing_finger": (1, ["outside the centre hole"]),
    "closed_loop": (1, ["shield conductors close a loop round 1 hole(s)"]),
}


def step(folder, log, command, environment=None):
    """Run one step of a case's build, appending its output to the case's log."""
    variables = dict(os.environ, PDK="ihp-sg13g2", RANGER_BUILD=str(folder), **(environment or {}))
    result = subprocess.run(command, cwd=ROOT, env=variables, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    with open(log, "a", encoding="utf-8") as handle:
        handle.write(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")


def build(name, root=BUILD):
    """Draw a case and extract it as make does for the library's cells.

    Each case builds in a folder of its own: the drawing, the export
    with its GDS edits, the cut and turns copies, their extraction and
    the assembled netlist.
    """
    folder = root / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    log = folder / "build.log"
    gds = folder / "gds" / f"{name}.gds"
    extract = folder / "extract"
    extract.mkdir()
    print(f"planted: building {name}", file=sys.stderr)

    # Draw and export it
    step(folder, log, MAGIC + [CASES / f"{name}.tcl"])
    step(folder, log, MAGIC + [ROOT / "lib" / "export.tcl"], {"RANGER_CELL": name})
    extra = folder / "mag" / f"{name}.extra"
    if extra.is_file():
        step(folder, log, [sys.executable, ROOT / "lib" / "extra.py", gds, extra])

    # Extract its copy without turns and its turns, and assemble the netlist
    record = folder / "mag" / f"{name}.spirals"
    cut, turns = extract / "cut", extract / "turns"
    cut.mkdir()
    turns.mkdir()
    step(folder, log, [sys.executable, ROOT / "lib" / "cut.py", gds, record, cut / f"{name}.gds", turns / f"{name}.gds"])
    for part in (cut, turns):
        step(folder, log, MAGIC + [ROOT / "lib" / "extract.tcl"],
             {"RANGER_CELL": name, "RANGER_GDS": str(part / f"{name}.gds"), "RANGER_NETLIST": str(part / f"{name}.spice")})
    netlist = folder / "extracted" / f"{name}.spice"
    step(folder, log, [shutil.which("tclsh") or "tclsh", ROOT / "lib" / "assemble.tcl", record,
                       cut / f"{name}.spice", cut / f"{name}.ext", turns / f"{name}.spice", netlist])
    return gds, netlist


def judge(gds, netlists):
    """Run the shield rule and return its exit code, output and messages."""
    command = [sys.executable, str(ROOT / "checks" / "shield.py")]
    for netlist in netlists:
        command += ["--netlist", str(netlist)]
    result = subprocess.run(command + [str(gds)], capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


class Planted(unittest.TestCase):
    """Each planted layout, drawn by the library and extracted, counted by the rule."""

    @classmethod
    def setUpClass(cls):
        names = sorted(path.stem for path in CASES.glob("*.tcl") if path.stem != "plant")
        cls.built = {}
        cls.errors = {}

        # Build two cases at a time, each in its own folder
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(build, name) for name in names}
        for name, future in futures.items():
            try:
                cls.built[name] = future.result()
            except RuntimeError as error:
                cls.errors[name] = str(error)

    def test_every_case_expected(self):
        self.assertEqual(sorted(self.built) + sorted(self.errors), sorted(EXPECTED))

    def test_counts(self):
        for name, (count, lines) in EXPECTED.items():
            with self.subTest(case=name):
                self.assertNotIn(name, self.errors, self.errors.get(name))
                gds, netlist = self.built[name]
                code, output, messages = judge(gds, [netlist])
                self.assertEqual(code, 0, messages)
                found = figure(self, output, "shield_violations")
                print(f"\n    {name}: shield_violations = {found}", file=sys.stderr, end=" ")
                self.assertEqual(found, count, output)
                for line in lines:
                    self.assertIn(line, output)

    def test_floating_netlist(self):
        # Require the assembly to put the floating shield's own net at the third terminal
        gds, netlist = self.built["floating_shield"]
        instance = [line for line in netlist.read_text().splitlines() if line.startswith("XL1 ")]
        self.assertEqual(len(instance), 1)
        self.assertEqual(instance[0].split()[1:5], ["LA", "LB", "spiral_shield_1", "inductor2"])


class Inputs(unittest.TestCase):
    """A missing or unreadable netlist or GDS of a built case stops the rule."""

    @classmethod
    def setUpClass(cls):
        cls.folder = BUILD / "inputs"
        shutil.rmtree(cls.folder, ignore_errors=True)
        cls.folder.mkdir(parents=True)
        cls.gds, cls.netlist = build("clean", cls.folder)

    def refuse(self, gds, netlists, text):
        code, output, messages = judge(gds, netlists)
        self.assertEqual(code, 2, output + messages)
        self.assertNotIn("shield_violations =", output)
        self.assertIn(text, messages)

    def test_missing_netlist(self):
        self.refuse(self.gds, [self.folder / "absent.spice"], "absent.spice: no such netlist")

    def test_no_netlist(self):
        self.refuse(self.gds, [], "no netlist of cell clean")

    def test_truncated_netlist(self):
        path = self.folder / "truncated.spice"
        text = self.netlist.read_text()
        path.write_text(text[: text.index(".ends")])
        self.refuse(self.gds, [path], ".subckt clean has no .ends")

    def test_netlist_without_spiral(self):
        path = self.folder / "bare.spice"
        path.write_text("".join(line + "\n" for line in self.netlist.read_text().splitlines()
                                if not line.startswith("XL1 ")))
        self.refuse(self.gds, [path], "0 inductor2 instance(s) for the 1 IND region(s)")

    def test_missing_gds(self):
        self.refuse(self.folder / "absent.gds", [self.netlist], "absent.gds: no such file")

    def test_truncated_gds(self):
        path = self.folder / "truncated.gds"
        whole = self.gds.read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
        self.refuse(path, [self.netlist], "unreadable GDS")


if __name__ == "__main__":
    unittest.main(verbosity=2)
