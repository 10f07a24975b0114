"""Farthest point of N+ Activ outside NWell from a p+ substrate tie.

The kit's latch-up rule LU.b allows at most 20 um from any part of N+ Activ
outside NWell to a substrate tie. The kit's KLayout deck passes a whole N+
Activ shape once any part of it lies within reach, so this script measures
every part: it grows the ties by a disc and finds the smallest radius whose
growth covers all of the N+ Activ, to 0.01 um.

usage: ties.py CELL.gds [CELL.gds ...]

The limit is LU.b from the kit's table of rule values under $PDK_ROOT. Each
file's top cell is read flat. Exits with 1 when a cell goes over the limit,
has N+ Activ outside NWell and no substrate tie, or cannot be read.
"""

import json
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# the disc is a polygon inscribed in the circle, so the growth never reaches
# past the radius and the figure errs on the far side by at most
# r * (1 - cos(pi / SIDES)), 0.005 um at 20 um
SIDES = 128
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
STEP = 0.01


def regions(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # copies, since a region made from an iterator reads the layout later
    def flat(layer):
        region = db.Region()
        region.insert(top.begin_shapes_rec(layout.layer(*layer)))
        return region

    activ, psd, nwell = flat(ACTIV), flat(PSD), flat(NWELL)
    outside = activ - nwell
    return top.name, layout.dbu, outside - psd, outside & psd


def disc(radius, dbu):
    points = [
        db.Point(round(radius / dbu * math.cos(2 * math.pi * k / SIDES)),
                 round(radius / dbu * math.sin(2 * math.pi * k / SIDES)))
        for k in range(SIDES)
    ]
    return db.Polygon(points)


# each tie shape is grown on its own, so that no polygon with a hole is grown
def growth(ties, radius, dbu):
    grown = db.Region()
    for piece in ties.decompose_trapezoids_to_region():
        grown.insert(db.Region(piece).minkowski_sum(disc(radius, dbu)))
    return grown


def farthest(nplus, ties, dbu):
    """Smallest radius in STEP that covers nplus, or None without ties."""
    if ties.is_empty():
        return None
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) * dbu / STEP)
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - growth(ties, middle * STEP, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high * STEP


def kit_limit():
    """LU.b from the kit's table of rule values, in um."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", RULES)
    with open(path) as table:
        return float(json.load(table)["drc_rules"]["LU_b"])


def check(path, limit):
    """One cell's lines and whether it passes."""
    try:
        name, dbu, nplus, ties = regions(path)
    except Exception as error:  # klayout raises its own RuntimeError
        return [f"ties {path}: cannot read: {error}"], False
    if nplus.is_empty():
        return [f"ties {name}: no N+ Activ outside NWell"], True
    distance = farthest(nplus, ties, dbu)
    if distance is None:
        return [f"ties {name}: N+ Activ outside NWell and no substrate tie: fail"], False
    passed = distance <= limit
    lines = [f"ties {name}: farthest N+ Activ {distance:.2f} um from a substrate tie, "
             f"limit {limit:g} um (LU.b): {'pass' if passed else 'fail'}"]
    if not passed:
        for polygon in (nplus - growth(ties, limit, dbu)).each():
            box = polygon.bbox().to_dtype(dbu)
            lines.append(f"  beyond {limit:g} um: x {box.left:.2f} to {box.right:.2f}, "
                         f"y {box.bottom:.2f} to {box.top:.2f}")
    return lines, passed


def main(paths):
    if not paths:
        print("usage: ties.py CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 1
    limit = kit_limit()
    status = 0
    for path in paths:
        lines, passed = check(path, limit)
        print("\n".join(lines))
        status |= not passed
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
