"""LU.b substrate tie distance"""

import math
import sys

import klayout.db as db

from . import CheckError, main as run, microns, read, region

LIMIT = 20000
SIDES = 1024


def disc(radius):
    """A regular polygon inside a circle of the radius in nm, with a vertex on each axis."""
    points = []
    for step in range(SIDES):
        angle = 2 * math.pi * step / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def areas(layout, cell):
    """N+ Activ in PWell, and the contacted P+ Activ in PWell that ties the substrate."""
    found = {name: region(layout, cell, name) for name in ("Activ", "pSD", "Cont", "NWell", "GatPoly")}
    for name in ("Activ", "pSD", "Cont"):
        if found[name] is None or found[name].is_empty():
            raise CheckError(f"no {name} in the layout, so LU.b can't be measured")
    well = found["NWell"] or db.Region()
    gates = found["GatPoly"] or db.Region()
    n_plus = found["Activ"] - found["pSD"] - well
    ties = ((found["Activ"] & found["pSD"]) - well - gates).interacting(found["Cont"])
    if n_plus.is_empty():
        raise CheckError("no N+ Activ outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise CheckError("no contacted pSD Activ outside NWell: no substrate tie")
    return n_plus, ties


def covered(n_plus, ties, distance):
    return (n_plus - ties.minkowski_sum(disc(distance))).is_empty() if distance else (n_plus - ties).is_empty()


def worst(n_plus, ties):
    """The greatest distance in nm from a part of N+ to its nearest tie, and the box of the parts that lie that far."""
    box = n_plus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    if not covered(n_plus, ties, high):
        raise CheckError("the search found no distance that reaches every N+ area")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(n_plus, ties, middle):
            high = middle
        else:
            low = middle
    if covered(n_plus, ties, low):
        high = low
    beyond = n_plus - ties.minkowski_sum(disc(high - 1)) if high else n_plus
    return high, beyond.bbox()


def check(path, top=None, say=print):
    """Measure LU.b on a GDS: 0 where every part of N+ lies within 20 um of a tie, 1 where one does not."""
    layout, cell = read(path, top)
    say(f"LU.b on {cell.name} of {path}: N+ Activ outside NWell against contacted pSD ties")
    n_plus, ties = areas(layout, cell)
    say(f"N+ areas: {n_plus.count()}, ties: {ties.count()}")
    distance, where = worst(n_plus, ties)
    centre = where.center()
    verdict = "pass" if distance <= LIMIT else "FAIL"
    say(f"LU.b worst distance {microns(distance)} um at ({microns(centre.x)}, {microns(centre.y)}) um, "
        f"limit {microns(LIMIT)} um: {verdict}")
    return 0 if distance <= LIMIT else 1


def main(words=None):
    return run(check, "python3 -m scavolt.drc.lu_b", "LU.b on an SG13G2 layout", "LU.b", words)


if __name__ == "__main__":
    sys.exit(main())
