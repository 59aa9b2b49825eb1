# Shield rule

import sys

import layout

ABOUT = ("Count, in each IND region, a missing Metal1 shield, each part of IND that the shield "
         "leaves open outside the spiral's centre hole, each closed loop of shield conductors, "
         "each layer of the kit's inductor exclusion or Activ under the turn metal, each net of "
         "shield Metal1 not tied to a VSS label and each tie contact on Activ outside pSD, and in "
         "each file's extracted netlist each inductor2 whose shield terminal is not VSS. Prints one "
         "line a violation, then shield_violations = N. A file without Metal1 counts every IND "
         "as unshielded; one with Metal1 but without Activ, Cont, pSD or TopMetal2 stops the "
         "check, as does a file with IND and no netlist, or a netlist whose inductor2 count is not "
         "the file's IND count. A layer of the exclusion that the file lacks has nothing drawn on it.")

# Half the widest slot that the geometry reader allows, 5 um, so that
# every slot it accepts closes and any wider gap, such as a missing
# finger, stays open
CLOSING = 2.5

# Largest part of the IND area outside the centre hole that is ignored,
# in square micrometres. The rounding of 45-degree sides to the 5 nm grid
# and of sizing to the 1 nm database unit leaves strips a few nm wide
# along a side. A strip one grid step wide along the longest side of
# these spirals, about 140 um, is 0.7 um2, and one along 200 um is 1 um2.
SLIVER = 1.0

# Closing of the turns beyond half their spacing, for the 45-degree gaps
# that the drawing's rounding widens by up to 10 nm
TURN_MARGIN = 0.05

# Farthest turn spacing that is looked for
SPACING_SEARCH = 20.0

# Layers that the kit's LVS deck takes out of an inductor's metal, from
# the inductor derivations of its rule deck. Any of them under the turns
# cuts the inductor's core, so the deck finds no inductor2 or the wrong
# one.
EXCLUSION = ("GatPoly", "GatPoly:filler", "nSD", "nBuLay", "ThickGateOx", "EmWind", "EmWiHV",
             "SalBlock", "PolyRes", "MIM", "EXTBlock", "RES", "Activ:mask", "Recog:diode",
             "Recog:esd", "Substrate")

# Layers that the deck leaves in but the project keeps from under the
# turns too. Diffusion under the turns would carry the substrate's eddy
# currents and junction loss, so Activ and its fill lie only under the
# gaps and in the centre (the plan's shield family).
DIFFUSION = ("Activ", "Activ:filler")

# Ground that every shield sits on, the tile's only one
GROUND = "VSS"


def conductors(gds):
    """Metal1, GatPoly and Activ other than filler, as one region."""
    return (gds.region("Metal1") + gds.region("GatPoly", optional=True) + gds.region("Activ")).merged()


def turn_metal(gds, inductor):
    """TopMetal2 and TopMetal1 inside an IND region, as the deck takes them."""
    return ((gds.region("TopMetal2") + gds.region("TopMetal1", optional=True)) & inductor).merged()


def centre_hole(gds, inductor):
    """The largest hole of the turns in an IND region once merged."""
    top_metal = gds.region("TopMetal2") & inductor
    turns = turn_metal(gds, inductor)

    # Close the gaps between turns by a little more than half their spacing
    spaces = top_metal.space_check(gds.units(SPACING_SEARCH))
    distances = [pair.distance() for pair in spaces.each()]
    if distances:
        closing = min(distances) // 2 + gds.units(TURN_MARGIN)
        turns = turns.sized(closing).sized(-closing)

    # Take the largest hole of any polygon
    best = layout.db.Region()
    best_area = 0
    for polygon in turns.each():
        for number in range(polygon.holes()):
            hole = layout.db.Polygon(list(polygon.each_point_hole(number)))
            if hole.area() > best_area:
                best, best_area = layout.db.Region(hole), hole.area()
    return best


def coverage(gds, inductor, shield):
    """Violations for IND area left open outside the centre hole."""
    closing = gds.units(CLOSING)

    # Close the slots, with the area outside IND counted as covered so
    # that the rim between the tie strip and the IND edge closes too
    outside = inductor.sized(2 * closing) - inductor
    closed = ((shield & inductor) + outside).merged().sized(closing).sized(-closing) & inductor
    open_area = inductor - closed

    # Count each open part outside the centre hole, but slivers
    hole = centre_hole(gds, inductor)
    sliver = round(SLIVER / gds.dbu / gds.dbu)
    found = []
    for part in (open_area - hole).merged().each():
        area = gds.micrometres(gds.micrometres(part.area()))
        if part.area() > sliver:
            where = "outside the centre hole" if not hole.is_empty() else "and the turns enclose no hole"
            found.append(gds.violation(inductor, f"shield leaves {area:.2f} um2 open at "
                                                  f"{gds.box(part.bbox())} {where}"))
    return found


def loops(gds, inductor, shield):
    """Violations for shield conductors that close a loop."""
    found = []
    for polygon in (shield & inductor).merged().each():
        holes = [layout.db.Polygon(list(polygon.each_point_hole(number))).bbox()
                 for number in range(polygon.holes())]
        if holes:
            places = " ".join(gds.box(box) for box in holes)
            found.append(gds.violation(inductor, f"shield conductors close a loop round "
                                                  f"{len(holes)} hole(s) at {places}"))
    return found


def excluded(gds, inductor):
    """Violations for each layer of the deck's exclusion, and Activ, under the turn metal."""
    turns = turn_metal(gds, inductor)
    found = []
    for name in EXCLUSION + DIFFUSION:
        under = (gds.region(name, optional=True) & turns).merged()
        if under.is_empty():
            continue
        area = gds.micrometres(gds.micrometres(under.area()))
        layer, datatype = layout.LAYERS[name]
        why = ("which the kit's LVS deck cuts out of the inductor" if name in EXCLUSION
               else "where only the gaps and the centre may hold diffusion")
        found.append(gds.violation(inductor, f"{name} ({layer}/{datatype}) under the turn metal, "
                                              f"{area:.2f} um2 in {gds.box(under.bbox())}, {why}"))
    return found


def tie_nets(gds):
    """Connectivity of the shield and the nets of the VSS labels."""
    nets = layout.Nets(gds.dbu, {
        "GatPoly": gds.region("GatPoly", optional=True),
        "Activ": gds.region("Activ"),
        "Cont": gds.region("Cont"),
        "Metal1": gds.region("Metal1"),
    }, [("GatPoly", "Cont"), ("Activ", "Cont"), ("Cont", "Metal1")])
    labels = gds.texts("Metal1:text") + gds.texts("Metal1:pin")
    vss = {nets.probe("Metal1", point) for text, point in labels if text == "VSS"}
    return nets, vss - {None}


def ties(gds, inductor, nets, vss):
    """Violations for each net of Metal1 in IND that is not VSS."""
    found = []
    for net in sorted(nets.nets):
        pieces = (nets.shapes(net, "Metal1") & inductor).merged()
        if pieces.is_empty() or net in vss:
            continue
        found.append(gds.violation(inductor, f"{pieces.count()} Metal1 piece(s) in "
                                              f"{gds.box(pieces.bbox())} not tied to a VSS label on Metal1"))
    return found


def taps(gds, inductor):
    """Violations for tie contacts on Activ outside pSD, which make n+ taps."""
    contacts = gds.region("Cont") & gds.region("Activ") & inductor
    n_plus = (contacts - gds.region("pSD")).merged()
    if n_plus.is_empty():
        return []
    return [gds.violation(inductor, f"{n_plus.count()} tie contact(s) on Activ outside pSD in "
                                    f"{gds.box(n_plus.bbox())}, an n+ tap in the substrate, not a p+ tie")]


def check(gds):
    inductors = gds.inductors()

    # Count every IND as unshielded in a file without Metal1
    if not gds.has("Metal1"):
        return [gds.violation(inductor, "no shield: no Metal1 in IND") for inductor in inductors]

    shield = conductors(gds)
    nets, vss = tie_nets(gds)
    found = []
    for inductor in inductors:

        # Judge the turns' metal first, then the shield where there is one
        found.extend(excluded(gds, inductor))
        if (gds.region("Metal1") & inductor).is_empty():
            found.append(gds.violation(inductor, "no shield: no Metal1 in IND"))
            continue
        found.extend(coverage(gds, inductor, gds.region("Metal1")))
        found.extend(loops(gds, inductor, shield))
        found.extend(ties(gds, inductor, nets, vss))
        found.extend(taps(gds, inductor))
    return found


def inductor_instances(netlist):
    """The inductor2 instances of a netlist, each with its three nodes."""
    found = []
    for element in netlist.elements:
        words = element.positional()
        if not element.name.lower().startswith("x") or not words or words[-1].lower() != "inductor2":
            continue
        if len(words) != 4:
            netlist.fail(element.line, f"{element.name} has {len(words) - 1} nodes, not inductor2's LA, LB and shield")
        found.append((element.name, words[:3]))
    return found


def grounds(paths, tops, counts):
    """Violations for each inductor2 of the netlists whose shield terminal is not VSS.

    Each netlist is the extraction of one of the GDS files, found by its
    .subckt name, and each file with IND needs one, holding an inductor2
    for each of its IND regions.
    """
    netlists = {}
    for path in paths:
        netlist = layout.Netlist(path)
        name, gds = netlist.top(tops)
        if name in netlists:
            raise layout.CheckError(f"{path}: a second netlist for {gds}, after {netlists[name].path}")
        netlists[name] = netlist

    found = []
    for name, gds in tops.items():
        if name not in netlists:
            raise layout.CheckError(f"{gds}: {counts[name]} IND region(s) and no netlist of cell {name}, "
                                    f"so the shield's net cannot be read")
        netlist = netlists[name]
        instances = inductor_instances(netlist)
        if len(instances) != counts[name]:
            raise layout.CheckError(f"{netlist.path}: {len(instances)} inductor2 instance(s) for the "
                                    f"{counts[name]} IND region(s) of {gds}")
        for element, (la, lb, shield) in instances:
            if not layout.same(shield, GROUND):
                found.append(f"{gds}: netlist {netlist.path}: {element} on {la}, {lb}: "
                             f"shield on net {shield}, not {GROUND}")
    return found


def main():
    arguments = layout.parser(ABOUT)
    arguments.add_argument("--netlist", action="append", default=[],
                           help="extracted netlist of one of the GDS files, its .subckt named after the top cell")
    options = arguments.parse_args()
    counts = {}

    # Count each file's IND regions while checking its pattern
    def check_file(gds):
        found = check(gds)
        counts[gds.top.name] = len(gds.inductors())
        return found

    def finish(tops):
        return grounds(options.netlist, tops, counts), []

    return layout.run("shield_violations", options, check_file, finish)


if __name__ == "__main__":
    sys.exit(main())
