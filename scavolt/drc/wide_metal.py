"""Space beside wide metal"""

import sys

import klayout.db as db

from . import CheckError, main as run, microns, read, region

# Layer, rule, width and run that a line must pass, and the space beside it, in nm (SG13G2 Layout Rules, 5.16, 5.17, 5.25)
RULES = [("Metal1", "M1.e", 300, 1000, 220), ("Metal1", "M1.f", 10000, 10000, 600)]
RULES += [(f"Metal{n}", f"M{n}.{letter}", width, run, space) for n in range(2, 6)
          for letter, width, run, space in (("e", 390, 1000, 240), ("f", 10000, 10000, 600))]
RULES += [("TopMetal2", "TM2.bR", 5000, 50000, 5000)]

# How far past its space a neighbour is still reported, to give the least margin where nothing fails
REACH = 1000


def wide(metal, width):
    """The parts of a metal wider than the width: what survives shrinking by half of it and growing back."""
    return metal.sized(-(width // 2)).sized(width // 2) & metal


def pairs(metal, width, run, space):
    """Edge pairs of the metal closer than the space and the reach, over a run above the given one, one edge along a wide part."""
    broad = wide(metal, width)
    if broad.is_empty():
        return broad, []
    found = metal.space_check(space + REACH, False, db.Metrics.Euclidian, None, run + 1, None)
    border = broad.sized(1)
    kept = [pair for pair in found.each()
            if max((db.Edges([edge]) & border).length() for edge in (pair.first, pair.second)) > run]
    return broad, kept


def check(path, top=None, say=print):
    """Measure the space beside wide metal on a GDS: 0 where every rule holds, 1 where one fails."""
    layout, cell = read(path, top)
    say(f"wide-metal spacing on {cell.name} of {path}")
    present = {name: region(layout, cell, name) for name in dict.fromkeys(rule[0] for rule in RULES)}
    if all(metal is None or metal.is_empty() for metal in present.values()):
        raise CheckError("no metal layer in the layout, so the spacing beside wide metal can't be measured")
    least = None
    for name, rule, width, run, space in RULES:
        metal = present[name]
        if metal is None or metal.is_empty():
            say(f"{rule}: no {name} in the layout")
            continue
        broad, found = pairs(metal, width, run, space)
        if broad.is_empty():
            say(f"{rule}: no {name} line wider than {microns(width)} um")
            continue
        if not found:
            say(f"{rule}: {broad.count()} {name} lines wider than {microns(width)} um, none with a neighbour within "
                f"{microns(space + REACH)} um over a run above {microns(run)} um")
            continue
        closest = min(found, key=lambda pair: pair.distance())
        margin = closest.distance() - space
        centre = closest.bbox().center()
        say(f"{rule}: least space {microns(closest.distance())} um beside a {name} line wider than {microns(width)} um, "
            f"{microns(space)} um asked, margin {microns(margin)} um at ({microns(centre.x)}, {microns(centre.y)}) um")
        if least is None or margin < least[0]:
            least = (margin, rule, centre)
    if least is None:
        say("wide-metal spacing: no wide line has a neighbour within reach; nothing fails")
        return 0
    margin, rule, centre = least
    verdict = "pass" if margin >= 0 else "FAIL"
    say(f"wide-metal least margin {microns(margin)} um ({rule}) at ({microns(centre.x)}, {microns(centre.y)}) um: {verdict}")
    return 0 if margin >= 0 else 1


def main(words=None):
    return run(check, "python3 -m scavolt.drc.wide_metal", "space beside wide metal on an SG13G2 layout", "wide metal", words)


if __name__ == "__main__":
    sys.exit(main())
