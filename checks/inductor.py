# Inductor rule

import sys

import layout

ABOUT = ("Check each spiral in IND as the kit's LVS deck reads it: count IND regions without "
         "the kit's LA and LB pins on one IND edge or without the inductor2 text, spirals whose "
         "LA and LB are not joined by their own conductor, spirals joined to another IND or "
         "through TopVia1 to another label, and LA or LB port labels on the wrong net. "
         "Prints one line a violation, then inductor_violations = N.")

# Text on TEXT inside IND that marks a two-port inductor for the kit's LVS deck
MARKER = "inductor2"

NAMES = ("LA", "LB")

# The spiral's own conductor, from TopMetal1 up
OWN = ("TopMetal1", "TopVia2", "TopMetal2")

# Every conductor, from the substrate up, each joined to the next
STACK = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
         "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
PAIRS = [("Activ", "Cont"), ("GatPoly", "Cont")] + [
    (lower, upper) for lower, upper in zip(STACK[2:], STACK[3:])]

# Metals whose labels name nets
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def pins(gds, inductor, top_metal):
    """The sound IND:pin rectangles of an IND region by name, and what is wrong."""
    labels = gds.texts("IND:text")
    interior = inductor.sized(-1)
    found = [polygon for polygon in gds.region("IND:pin", optional=True).each()
             if not layout.db.Region(polygon).overlapping(inductor).is_empty()]
    problems = []
    if len(found) != 2:
        problems.append(f"{len(found)} IND:pin rectangle(s), not 2")

    # Check each pin's shape, place, metal and label
    named = {}
    for polygon in found:
        where = f"IND:pin {gds.box(polygon.bbox())}"
        pin = layout.db.Region(polygon)
        wrong = []
        if not polygon.is_box():
            wrong.append(f"{where} is not a rectangle")
        if pin.not_inside(interior).is_empty():
            wrong.append(f"{where} does not touch the IND edge")
        if not (pin - top_metal).is_empty():
            wrong.append(f"{where} is not on TopMetal2")
        held = [text for text, point in labels if polygon.inside(point)]
        if len(held) != 1:
            wrong.append(f"{where} holds {len(held)} IND:text labels, not 1")
        else:
            named.setdefault(held[0], []).append((polygon, not wrong))
        problems.extend(wrong)

    # Require one pin LA and one pin LB, and use only sound ones
    names = sorted(named)
    if names != sorted(NAMES) or any(len(entries) != 1 for entries in named.values()):
        labelled = ", ".join(f"{name} x{len(named[name])}" for name in names) or "none"
        problems.append(f"IND:text labels {labelled}, not one LA and one LB")
    usable = {name: entries[0][0] for name, entries in named.items()
              if name in NAMES and len(entries) == 1 and entries[0][1]}
    return usable, problems


def edges_touched(inductor, pin):
    """Which sides of an IND region's box a pin rectangle touches."""
    box = inductor.bbox()
    pin_box = pin.bbox()
    sides = {"left": pin_box.left <= box.left, "bottom": pin_box.bottom <= box.bottom,
             "right": pin_box.right >= box.right, "top": pin_box.top >= box.top}
    return {side for side, touched in sides.items() if touched}


def one_edge(gds, inductor, usable):
    """Violations for LA and LB pins that do not share one IND edge.

    The deck measures the inner diameter along the edges of the core's
    box that touch no pin, so pins on two sides leave it too little.
    """
    if len(usable) != 2:
        return []
    sides = [edges_touched(inductor, pin) for pin in usable.values()]
    if sides[0] & sides[1]:
        return []
    named = ", ".join(f"{name} on the {'/'.join(sorted(side)) or 'no'} edge"
                      for name, side in zip(usable, sides))
    return [gds.violation(inductor, f"IND pins on different edges ({named}), not one")]


def marker(gds, inductor):
    """Violations for an IND region without the deck's inductor2 text."""
    found = [text for text, point in gds.texts("TEXT")
             if text.lower().startswith(MARKER) and layout.inside(inductor, point)]
    if found:
        return []
    return [gds.violation(inductor, f"no {MARKER} text on TEXT ({layout.LAYERS['TEXT'][0]}/"
                                    f"{layout.LAYERS['TEXT'][1]}) inside IND")]


def nearest(inductors, point):
    """The IND region nearest a point."""
    def distance(region):
        box = region.bbox()
        across = max(box.left - point.x, 0, point.x - box.right)
        up = max(box.bottom - point.y, 0, point.y - box.top)
        return across * across + up * up
    return min(inductors, key=distance)


def check(gds):
    inductors = gds.inductors()
    everywhere = layout.db.Region()
    for inductor in inductors:
        everywhere += inductor

    # Take TopMetal2, the turns, as required and the rest of the stack as
    # optional, since a layer that nothing uses joins nothing
    regions = {name: gds.region(name, optional=name != "TopMetal2") for name in STACK}

    # Join the spiral's own conductor, every conductor, and every
    # conductor cut at the IND edges but for the pins
    own = layout.Nets(gds.dbu, {name: regions[name] for name in OWN},
                      [("TopMetal1", "TopVia2"), ("TopVia2", "TopMetal2")])
    full = layout.Nets(gds.dbu, regions, PAIRS)
    cut_regions = dict(regions)
    for name in OWN:
        cut_regions[name] = regions[name] - everywhere
    cut_regions["TopMetal2"] += gds.region("IND:pin", optional=True) & regions["TopMetal2"]
    cut = layout.Nets(gds.dbu, cut_regions, PAIRS)

    # Find each label's net
    labels = []
    for metal in METALS:
        for text, point in gds.texts(f"{metal}:text") + gds.texts(f"{metal}:pin"):
            labels.append((text, metal, point, full.probe(metal, point)))

    found = []
    named_pins = []
    for number, inductor in enumerate(inductors):
        usable, problems = pins(gds, inductor, regions["TopMetal2"])
        named_pins.append(usable)
        if problems:
            found.append(gds.violation(inductor, "kit inductor pins: " + "; ".join(problems)))
        found.extend(one_edge(gds, inductor, usable))
        found.extend(marker(gds, inductor))

        # Require LA and LB joined through the spiral's own conductor
        own_nets = {name: own.probe("TopMetal2", layout.centre(pin)) for name, pin in usable.items()}
        if len(own_nets) == 2 and (None in own_nets.values() or own_nets["LA"] != own_nets["LB"]):
            found.append(gds.violation(inductor, "LA and LB are not joined by TopMetal2, TopVia2 "
                                                 "and TopMetal1"))

        # Forbid a join to another IND's conductor or to another label
        spiral = {full.probe("TopMetal2", layout.centre(pin)) for pin in usable.values()} - {None}
        for other_number, other in enumerate(inductors):
            if other_number == number:
                continue
            if any(not (full.shapes(net, name) & other).is_empty() for net in spiral for name in OWN):
                found.append(gds.violation(inductor, f"spiral joined to the conductor in IND "
                                                     f"{gds.box(other.bbox())}"))
        # Take a label on the spiral's own conductor as its own name, and
        # count only those that the net reaches through TopVia1
        own_spiral = set(own_nets.values()) - {None}
        foreign = {}
        for text, metal, point, net in labels:
            if net not in spiral or text in NAMES:
                continue
            if metal in OWN and own.probe(metal, point) in own_spiral:
                continue
            foreign.setdefault(text, (metal, point))
        for text, (metal, point) in sorted(foreign.items()):
            found.append(gds.violation(inductor, f"spiral joined to the net of label {text} "
                                                 f"on {metal} at {gds.point(point)}"))

    # Hold each port label outside IND to the net of the IND pin of its name
    for name in NAMES:
        targets = {cut.probe("TopMetal2", layout.centre(usable[name]))
                   for usable in named_pins if name in usable} - {None}
        if not targets:
            continue
        for text, point in gds.texts("TopMetal2:text") + gds.texts("TopMetal2:pin"):
            if text != name or layout.inside(everywhere, point):
                continue
            net = cut.probe("TopMetal2", point)
            if net is None:
                problem = "is not on TopMetal2"
            elif net not in targets:
                problem = f"is not on the net of IND:pin {name}"
            else:
                continue
            found.append(gds.violation(nearest(inductors, point),
                                       f"port label {name} at {gds.point(point)} {problem}"))
    return found


if __name__ == "__main__":
    sys.exit(layout.main("inductor_violations", check, ABOUT))
