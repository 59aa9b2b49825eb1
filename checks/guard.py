# Guard ring rule

import sys

import layout

ABOUT = ("Count each NMOS gate outside a closed p+ tie ring, each such ring not on VSS, each PMOS "
         "gate outside a closed n+ tie ring in its NWell, each n+ ring with no label, and each NWell "
         "biased other than by VDD that lies in no closed p+ ring on VSS. With --netlist, count each "
         "NMOS whose body is not VSS and each PMOS whose body is not a port. "
         "Prints one line a violation, then guard_violations = N.")

# Farthest that a tie counts as lying round a gate, the 20 um of LU.a and LU.b
LATCHUP = 20.0

# The kit's MOS models by type
NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS = ("sg13_lv_pmos", "sg13_hv_pmos")

# Conductors from the diffusion up, each joined to the next
STACK = ("diffusion", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

# Metals whose labels name nets
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class Ring:
    """A tie polygon with at least one hole, and the centre of one of its contacts."""

    def __init__(self, polygon, contacts=None):
        self.polygon = polygon
        self.holes = layout.db.Region()
        for number in range(polygon.holes()):
            self.holes.insert(layout.db.Polygon(list(polygon.each_point_hole(number))))
        self.contact = None if contacts is None else layout.centre(next(contacts.each()))
        self.labels = set()
        self.gates = set()

    def holds(self, region):
        """Whether every polygon of a region lies in a hole of the ring."""
        return region.not_inside(self.holes).is_empty()


class Well:
    """One NWell polygon, its n+ ties and its closed n+ rings."""

    def __init__(self, polygon, well_ties, contacts):
        self.polygon = polygon
        self.region = layout.db.Region(polygon)
        self.ties = well_ties & self.region
        self.rings = rings(self.ties, contacts)


def rings(ties, contacts):
    """The closed, contacted rings of a tie region."""
    found = []
    for polygon in ties.each():
        if polygon.holes() == 0:
            continue
        held = contacts & layout.db.Region(polygon)
        if not held.is_empty():
            found.append(Ring(polygon, held))
    return found


def ties(gds):
    """Substrate ties and well ties, as the SG13G2 Layout Rules, section 4.2, derive them."""
    nwell = gds.region("NWell", optional=True)
    extent = layout.db.Region(gds.top.bbox().enlarged(1, 1))

    # Derive PWell and the n+ implant from what the layout draws and blocks
    pwell = (extent - nwell - gds.region("PWell:block", optional=True)) + gds.region("PWell", optional=True)
    psd = gds.region("pSD", optional=True)
    nsd = (extent - psd - gds.region("nSD:block", optional=True)) + gds.region("nSD", optional=True)

    # Cut the diffusion at the gates, so that no source joins its drain
    diffusion = gds.region("Activ", optional=True) - gds.region("GatPoly", optional=True)
    substrate = (diffusion & psd & pwell).merged()
    well = (diffusion & nsd & nwell).merged()
    return diffusion, nwell, substrate, well


def held_gates(gates, found):
    """Give each ring the gates in its holes, and return all the gates that some ring holds."""
    held = set()
    for ring in found:
        ring.gates = set(gates.inside(ring.holes).each())
        held |= ring.gates
    return held


def label(gds, diffusion, found):
    """Give each ring the labels of its net."""
    if not found:
        return
    regions = {"diffusion": diffusion}
    for name in STACK[1:]:
        regions[name] = gds.region(name, optional=True)
    nets = layout.Nets(gds.dbu, regions, list(zip(STACK, STACK[1:])))

    # Gather the strings of the labels on each net
    named = {}
    for metal in METALS:
        for text, point in gds.texts(f"{metal}:text") + gds.texts(f"{metal}:pin"):
            net = nets.probe(metal, point)
            if net is not None:
                named.setdefault(net, set()).add(text)
    for ring in found:
        ring.labels = named.get(nets.probe("diffusion", ring.contact), set())


def on(ring):
    """The labels of a ring's net, for a message."""
    return "on " + ", ".join(sorted(ring.labels)) if ring.labels else "on no label"


def unringed(gds, gate, kind, tie, nearby):
    """The violation of a gate in no closed ring, saying why where a tie lies round it."""
    close = nearby.interacting(layout.db.Region(gate.bbox().enlarged(gds.units(LATCHUP))))
    held = layout.db.Region(gate)
    message = f"{gds.path}: {kind} gate {gds.box(gate.bbox())} lies in no closed {tie} tie ring"
    if any(polygon.holes() and Ring(polygon).holds(held) for polygon in close.each()):
        return message + f", since the {tie} tie round it has no contact"
    if not close.is_empty() and gate.bbox().inside(close.bbox()):
        return message + f", since the {tie} tie round it is open"
    return message


def check(gds):
    diffusion, nwell, substrate, well = ties(gds)
    contacts = gds.region("Cont", optional=True)
    gates = (gds.region("GatPoly", optional=True) & gds.region("Activ", optional=True)).merged()
    pmos_gates = gates.inside(nwell)
    nmos_gates = gates.not_inside(nwell)

    # Find the closed rings, and the n+ rings of each NWell
    substrate_rings = rings(substrate, contacts)
    wells = [Well(polygon, well, contacts) for polygon in nwell.each()]
    well_rings = [ring for each in wells for ring in each.rings]
    label(gds, diffusion, substrate_rings + well_rings)
    print(f"guard_violations: {gds.path}: {nmos_gates.count()} NMOS and {pmos_gates.count()} PMOS gates, "
          f"{len(substrate_rings)} closed p+ and {len(well_rings)} closed n+ rings", file=sys.stderr)
    found = []

    # Require each NMOS gate in a closed p+ ring, and each such ring on VSS
    held = held_gates(nmos_gates, substrate_rings)
    for gate in nmos_gates.each():
        if gate not in held:
            found.append(unringed(gds, gate, "NMOS", "p+", substrate))
    for ring in substrate_rings:
        if ring.gates and "VSS" not in ring.labels:
            found.append(f"{gds.path}: p+ tie ring {gds.box(ring.polygon.bbox())} round NMOS gates "
                         f"is {on(ring)}, not VSS")

    for each in wells:

        # Require each PMOS gate in a closed n+ ring of its own NWell
        well_gates = pmos_gates.inside(each.region)
        held = held_gates(well_gates, each.rings)
        for gate in well_gates.each():
            if gate not in held:
                found.append(unringed(gds, gate, "PMOS", "n+", each.ties))

        # Require a label on each n+ ring
        for ring in each.rings:
            if not ring.labels:
                found.append(f"{gds.path}: n+ tie ring {gds.box(ring.polygon.bbox())} is on no label")

        # Require a well at its own bias to lie in a closed p+ ring on VSS
        labelled = [ring for ring in each.rings if ring.labels]
        if labelled and not any("VDD" in ring.labels for ring in labelled):
            if not any("VSS" in ring.labels and ring.holds(each.region) for ring in substrate_rings):
                found.append(f"{gds.path}: NWell {gds.box(each.polygon.bbox())} with its n+ ring "
                             f"{on(labelled[0])}, not VDD, lies in no closed p+ tie ring on VSS")
    return found


def bodies(netlist):
    """Violations for MOS bodies that are not on VSS or, for PMOS, not on a port."""
    found = []
    for element in netlist.elements:
        if element.name[0].lower() not in "xm":
            continue
        words = element.positional()
        model = words[-1].lower() if words else ""
        if model not in NMOS + PMOS:
            continue
        if len(words) != 5:
            netlist.fail(element.line, f"{element.name} is a {model} with {len(words) - 1} nodes, not 4")
        body = words[3]
        where = f"{netlist.path}: {element.name} ({model})"
        if model in NMOS and not layout.same(body, "VSS"):
            found.append(f"{where} has its body on {body}, not VSS")
        if model in PMOS and not netlist.has_port(body):
            found.append(f"{where} has its body on {body}, not a port of {netlist.name}")
    return found


def main():
    arguments = layout.parser(ABOUT)
    arguments.add_argument("--netlist", help="flat extracted SPICE netlist of the top cell of one GDS file")
    arguments = arguments.parse_args()

    # Judge the netlist first, so that a bad one stops the check before any layout is read
    netlist = None
    if arguments.netlist:
        try:
            netlist = layout.Netlist(arguments.netlist)
            found = bodies(netlist)
        except layout.CheckError as error:
            print(f"guard_violations: {error}", file=sys.stderr)
            return 2

    # Keep its violations only once its cell is among the files
    def finish(tops):
        if netlist is None:
            return [], []
        name, path = netlist.top(tops)
        print(f"guard_violations: {netlist.path} is the netlist of {name} in {path}", file=sys.stderr)
        return found, []

    return layout.run("guard_violations", arguments, check, finish)


if __name__ == "__main__":
    sys.exit(main())
