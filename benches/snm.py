"""Butterfly noise margin"""

import math
import os
import sys
from bisect import bisect_left
from pathlib import Path

FORCED_Q = "butterfly_q.txt"
FORCED_QB = "butterfly_qb.txt"
ROOT2 = math.sqrt(2)


class CurveError(Exception):
    """A transfer curve that is missing, garbled or unusable."""


def read_curve(path):
    """(q, qb) points of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no transfer curve (the deck wrote no file)")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != 3 or not names[1].lower().startswith("v(") or not names[2].lower().startswith("v("):
        raise CurveError(f"{path}:1: expected the columns sweep, v(q), v(qb), not {lines[0].strip()!r}")
    points = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise CurveError(f"{path}:{number}: expected three finite numbers, not {line.strip()!r}")
        points.append((values[1], values[2]))
    if len(points) < 10:
        raise CurveError(f"{path}: {len(points)} points, too few for a transfer curve")
    return points


def rotated(points, what):
    """The curve in axes turned by 45 degrees, (u, v) with u increasing."""
    turned = [((q - qb) / ROOT2, (q + qb) / ROOT2) for q, qb in points]
    if turned[0][0] > turned[-1][0]:
        turned.reverse()
    for (u0, _), (u1, _) in zip(turned, turned[1:]):
        if not u1 > u0:
            raise CurveError(f"{what}: the transfer curve does not fall steadily (it turns back at u = {u0:.4g} V)")
    return turned


def along(curve, u):
    """Linear interpolation of v at u on a rotated curve."""
    place = min(max(bisect_left(curve, (u, -math.inf)), 1), len(curve) - 1)
    (u0, v0), (u1, v1) = curve[place - 1], curve[place]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def lobes(forced_q, forced_qb):
    """Side in volts of the largest square in the lobe around Q = 0 and in the lobe around Q = 1.

    forced_q holds (q, qb) with Q swept, forced_qb with QB swept. A lobe that has closed gives
    a negative side, the closest approach of the two curves where it would be."""
    # Refuse a curve whose forced node does not rise, as a second sweep that never ran leaves
    for points, index, what in ((forced_q, 0, "Q"), (forced_qb, 1, "QB")):
        if not points[-1][index] > points[0][index] or any(b[index] < a[index] for a, b in zip(points, points[1:])):
            raise CurveError(f"the {what}-forced curve does not sweep {what} upwards")
    first = rotated(forced_q, "Q forced")
    second = rotated(forced_qb, "QB forced")
    low, high = max(first[0][0], second[0][0]), min(first[-1][0], second[-1][0])
    grid = sorted({u for u, _ in first + second if low <= u <= high})
    if len(grid) < 10:
        raise CurveError("the two transfer curves hardly overlap, so they form no butterfly")

    # Gap along the diagonal, positive where the Q-forced curve lies above
    gap = [along(first, u) - along(second, u) for u in grid]

    # Take as the metastable point the falling zero of the gap that leaves the widest lobes
    best = None
    for index in range(1, len(gap)):
        if gap[index - 1] > 0 >= gap[index]:
            pair = (max(gap[:index]), max(-g for g in gap[index:]))
            if best is None or min(pair) > min(best):
                best = pair
    if best is None:
        # Find the lobe that is left, then the closest approach beyond its widest point
        peak = max(range(len(gap)), key=lambda i: abs(gap[i]))
        if gap[peak] > 0:
            best = (gap[peak], -min(gap[peak:]))
        else:
            best = (max(gap[:peak + 1]), -gap[peak])
    return best[0] / ROOT2, best[1] / ROOT2


def main(arguments):
    if len(arguments) != 1 or not arguments[0].isidentifier():
        print("usage: python3 benches/snm.py NAME (the figure's stem, hsnm or rsnm)", file=sys.stderr)
        return 2
    name = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        zero, one = lobes(read_curve(folder / FORCED_Q), read_curve(folder / FORCED_QB))
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    # Print each lobe and the worse one
    print(f"{name}0_mv = {zero * 1e3:.2f}")
    print(f"{name}1_mv = {one * 1e3:.2f}")
    print(f"{name}_mv = {min(zero, one) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
