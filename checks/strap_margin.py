# Strap margin rule

import argparse
import math
import os
import re
import subprocess
import sys

ABOUT = ("Hold the straps of Z3 in series to half of the least r_stop of the recorded strap sweep. "
         "Reads each strap's strap_ohm from checks/strap.py on its own GDS file and each corner's "
         "r_stop_ohm from the record. Exits 0 when the straps are within the limit, 1 when they are "
         "over it, and 2 when it cannot judge.")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = os.path.join(ROOT, "runs", "strapsweep.txt")
STRAP_RULE = os.path.join(ROOT, "checks", "strap.py")
CASES = os.path.join(ROOT, "tests", "cases")

# Lines of a record of `signoff sim ... strapsweep`
SWEEP = re.compile(r"strapsweep (\S+): (.*)")
STOP = re.compile(r"(?:^|, )r_stop_ohm=([^,]*)(?:,|$)")
KNOWN = (re.compile(r"#.*"), re.compile(r"row strap_stop, .*"), re.compile(r"Not a sign-off\..*"),
         re.compile(r""))
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")


class MarginError(Exception):
    """A margin that cannot be judged."""


def number(text, what):
    """A plain decimal number, or an error that names what it is."""
    if not NUMBER.fullmatch(text.strip()):
        raise MarginError(f"{what} is not a number: '{text.strip()}'")
    return float(text)


def least_stop(path):
    """The least r_stop of a strap sweep record, with its corner."""
    if not os.path.isfile(path):
        raise MarginError(f"{path}: no strap sweep record")
    stops = {}
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            line = line.rstrip("\n")

            # Take each corner's r_stop once
            sweep = SWEEP.fullmatch(line)
            if sweep:
                corner, figures = sweep.groups()
                found = STOP.findall(figures)
                if len(found) != 1:
                    raise MarginError(f"{path}, line {count}: strapsweep {corner} has {len(found)} r_stop_ohm figures")
                if corner in stops:
                    raise MarginError(f"{path}, line {count}: a second line for corner {corner}")
                stops[corner] = number(found[0], f"{path}, line {count}: r_stop_ohm at {corner}")
                if stops[corner] <= 0:
                    raise MarginError(f"{path}, line {count}: r_stop_ohm at {corner} is not positive")
                continue

            # Refuse any other line that a record does not hold
            if not any(pattern.fullmatch(line) for pattern in KNOWN):
                raise MarginError(f"{path}, line {count}: not a line of a strap sweep record: '{line[:60]}'")
    if not stops:
        raise MarginError(f"{path}: no strapsweep line with r_stop_ohm")
    corner = min(stops, key=lambda name: stops[name])
    return stops[corner], corner


def strap_ohm(gds, python, cases):
    """A strap's resistance from the strap rule on its own GDS file."""
    if not os.path.isfile(gds):
        raise MarginError(f"{gds}: no such file")
    done = subprocess.run([python, STRAP_RULE, "--cases", cases, gds], capture_output=True, text=True)
    if done.returncode != 0:
        raise MarginError(f"checks/strap.py exited {done.returncode} on {gds}: {done.stderr.strip()[-300:]}")
    found = re.findall(r"^strap_ohm = (\S+)$", done.stdout, re.MULTILINE)
    if len(found) != 1:
        raise MarginError(f"checks/strap.py printed {len(found)} strap_ohm lines for {gds}")
    value = number(found[0], f"strap_ohm of {gds}")
    if not math.isfinite(value) or value <= 0:
        raise MarginError(f"strap_ohm of {gds} is not positive: {value}")
    return value


def judge(straps, stop):
    """The verdict lines and whether the straps in series lie within half of stop."""
    limit = stop / 2
    total = sum(straps.values())
    lines = []
    for gds, ohm in straps.items():
        over = " over the limit" if ohm > limit else ""
        lines.append(f"strap_margin: {gds}: {ohm:.4f} ohm{over}")
    lines.append(f"strap_margin: straps in series {total:.4f} ohm, limit {limit:.4f} ohm")
    met = total <= limit
    lines.append("strap_margin: met" if met else "strap_margin: over the limit")
    return lines, met


def main():
    arguments = argparse.ArgumentParser(description=ABOUT)
    arguments.add_argument("gds", nargs="+", help="GDS file of one strap")
    arguments.add_argument("--record", default=RECORD, help="strap sweep record (default runs/strapsweep.txt)")
    arguments.add_argument("--cases", default=CASES, help="folder of the geometry files (default tests/cases)")
    arguments = arguments.parse_args()
    python = os.environ.get("PYTHON_EXE") or sys.executable

    # Read the least r_stop and each strap's resistance
    try:
        if len(set(arguments.gds)) != len(arguments.gds):
            raise MarginError("a GDS file is given twice")
        stop, corner = least_stop(arguments.record)
        print(f"strap_margin: least r_stop {stop:.4f} ohm at {corner} ({os.path.relpath(arguments.record)})")
        straps = {}
        for gds in arguments.gds:
            print(f"strap_margin: reading {gds}", file=sys.stderr)
            straps[gds] = strap_ohm(gds, python, arguments.cases)
    except MarginError as error:
        print(f"strap_margin: cannot judge: {error}")
        return 2

    # Judge the straps in series
    lines, met = judge(straps, stop)
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
