"""Latch-up rule LU.b on every part of N+Activ: none of it may lie further than the kit's distance from a
substrate tie (SG13G2 Layout Rules, section 7.2).

The kit's DRC deck flags an N+Activ shape only where no part of it comes within that distance of a tie, so a
long shape with one end near a tie passes there however far its other end lies. This check takes every part.
N+Activ is Activ outside pSD and nSD block, and a substrate tie is Activ under pSD; both count only outside
NWell and PWell block, as the kit derives them. Distances are Euclidean: each tie is grown by a 256-sided
polygon whose corners lie on the circle, so a part counts as reached only where it lies within the distance.
The worst distance is found by halving to 0.01 um.
"""

import math
import os
import sys

import klayout.db as db

# KLayout's Python ignores PYTHONPATH, so the project root goes on the path here
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from flugmid import FlugmidError
from flugmid.kit import ihp_sg13g2 as kit
from layout.ring_check import read_top

# layer numbers of SG13G2, drawing purpose
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
NSD_BLOCK, PWELL_BLOCK, DIGISUB = (7, 21), (46, 21), (16, 0)
SIDES = 256
RESOLUTION = 0.01    # um, of the worst distance
LISTED = 10          # far parts named in a failure


class LatchupError(Exception):
    pass


def regions(path, top_name):
    """(N+Activ, substrate ties, dbu) of the top cell, flattened."""
    layout, top = read_top(path, top_name, LatchupError)

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    if not region(DIGISUB).is_empty():
        # the kit takes the edge of DigiSub out of PWell, which this check does not derive
        raise LatchupError(f"{path}: DigiSub is drawn, which this check cannot judge")
    activ, psd = region(ACTIV), region(PSD)
    outside = region(NWELL) + region(PWELL_BLOCK)
    nactiv = (activ - psd - region(NSD_BLOCK)) - outside
    ties = (activ & psd) - outside
    if nactiv.is_empty():
        raise LatchupError(f"{path}: no N+Activ outside NWell in {top_name}")
    if ties.is_empty():
        raise LatchupError(f"{path}: no substrate tie in {top_name}")
    return nactiv.merged(), ties.merged(), layout.dbu


def disc(radius):
    """A polygon of SIDES sides with its corners on the circle, in database units; one corner on each axis."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)), round(radius * math.sin(2 * math.pi * k / SIDES)))
              for k in range(SIDES)]
    return db.Polygon(points)


def far_parts(nactiv, pieces, radius):
    """The parts of nactiv further than radius (database units) from every tie, given as convex pieces."""
    if radius <= 0:
        return nactiv.dup()
    shape = disc(radius)
    reached = db.Region()
    # convex pieces have no holes, so the sum of each with the disc is exact
    for piece in pieces:
        reached.insert(piece.minkowski_sum(shape, False))
    return (nactiv - reached.merged()).merged()


def convex_pieces(region):
    return list(region.decompose_convex_to_region().each())


def places(region, dbu):
    """Centres of a region's shapes in um, from the left."""
    centres = sorted(polygon.bbox().to_dtype(dbu).center() for polygon in region.each())
    named = ", ".join(f"({point.x:.2f}, {point.y:.2f})" for point in centres[:LISTED])
    return named + (f" and {len(centres) - LISTED} more" if len(centres) > LISTED else "")


def worst_distance(nactiv, ties, pieces, dbu):
    """The least distance in um, to RESOLUTION, within which every part of nactiv lies of some tie (given whole
    and as its convex pieces), and the parts that lie beyond one step less."""
    step = round(RESOLUTION / dbu)
    box = nactiv.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / step) + 1
    if not far_parts(nactiv, pieces, high * step).is_empty():
        raise LatchupError("no distance within the layout's diagonal reaches every part of N+Activ")
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if far_parts(nactiv, pieces, middle * step).is_empty():
            high = middle
        else:
            low = middle
    return high * step * dbu, far_parts(nactiv, pieces, low * step)


def check(path, top_name, limit):
    """Lines of the report; raises LatchupError where the rule fails or cannot be judged."""
    nactiv, ties, dbu = regions(path, top_name)
    pieces = convex_pieces(ties)
    worst, last = worst_distance(nactiv, ties, pieces, dbu)
    summary = (f"worst distance from N+Activ to a substrate tie {worst:.2f} um, at {places(last, dbu)};"
               f" limit {limit:g} um, {nactiv.count()} N+Activ shapes, {ties.count()} ties")
    far = far_parts(nactiv, pieces, round(limit / dbu))
    if not far.is_empty():
        raise LatchupError(f"{path}: LU.b: {far.count()} parts of N+Activ lie further than {limit:g} um from a"
                           f" substrate tie, at {places(far, dbu)}; {summary}")
    return [f"{path}: {summary}"]


def main(path, top_name):
    try:
        limit = kit.rules().substrate_tie_um
        lines = check(path, top_name, limit)
    except (LatchupError, FlugmidError) as error:
        print(f"latchup_check.py: FAIL {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"latchup_check.py: {line}")
    print("latchup_check.py: PASS")
    return 0


if __name__ == "__main__":
    arguments = globals()
    if "gds" in arguments:
        # klayout -zz -r layout/latchup_check.py -rd gds=FILE [-rd top=CELL], as make runs it
        sys.exit(main(arguments["gds"], arguments.get("top", "osi_lna")))
    if 2 <= len(sys.argv) <= 3:
        # a Python with the klayout module: python layout/latchup_check.py FILE [CELL]
        sys.exit(main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "osi_lna"))
    print("latchup_check.py: give -rd gds=... to klayout, or the GDS (and the top cell) to Python", file=sys.stderr)
    sys.exit(2)
