#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# latchup.py    Distance from n+ active to the nearest substrate tie
# ------------------------------------------------------------------------------
"""usage: latchup.py LAYOUT.gds [CELL]

LU.b allows no part of n+ active in the substrate more than 20 um from a substrate tie. The kit's deck
flags an active region only where none of it is within reach, so this measures every part.
"""
import math
import sys

import klayout.db as db

LIMIT = 20.0                      # um, LU.b
STEP = 0.05                       # um, the bisection's end
SIDES = 32                        # of the polygon that stands in for a circle, drawn inside it
LAYER = {"activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21)}


def regions(layout, cell):
    out = {}
    for name, (number, datatype) in LAYER.items():
        index = layout.find_layer(number, datatype)
        out[name] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return out


def parts(layout, cell):
    """n+ active and substrate ties in the p-substrate, as the kit's deck derives them."""
    r = regions(layout, cell)
    substrate = db.Region(cell.bbox()) - r["pwell_block"] - r["nwell"]
    n_active = ((r["activ"] - r["psd"] - r["nsd_block"]) & substrate).merged()
    ties = (r["activ"] & r["psd"] & substrate).merged()
    return n_active, ties


def beyond(n_active, ties, distance, dbu):
    """The parts of n+ active farther than distance (um) from every tie."""
    if distance <= 0:
        return n_active - ties
    # drawn inside the circle, the polygon reaches at least distance * cos(pi / 32), 0.5 % short, so a
    # part at the limit counts as beyond it
    circle = db.Polygon([db.Point(round(distance / dbu * math.cos(2 * math.pi * k / SIDES)),
                                  round(distance / dbu * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    return n_active - ties.minkowski_sum(circle)


def largest(n_active, ties, dbu):
    """The largest distance, within STEP, from a part of n+ active to its nearest tie, where it is at most
    LIMIT, and the parts just short of it."""
    low, high = 0.0, LIMIT
    farthest = beyond(n_active, ties, low, dbu)
    while high - low > STEP:
        middle = (low + high) / 2
        outside = beyond(n_active, ties, middle, dbu)
        if outside.is_empty():
            high = middle
        else:
            low, farthest = middle, outside
    return high, farthest


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    cell = layout.cell(argv[2]) if len(argv) == 3 else layout.top_cell()
    if cell is None:
        sys.exit(f"no cell {argv[2]} in {argv[1]}")
    n_active, ties = parts(layout, cell)
    if n_active.is_empty():
        sys.exit(f"{argv[1]}: no n+ active in the p-substrate, nothing to measure")
    if ties.is_empty():
        sys.exit(f"{argv[1]}: no substrate tie")
    outside = beyond(n_active, ties, LIMIT, layout.dbu)
    if not outside.is_empty():
        for polygon in outside.each():
            box = polygon.bbox().to_dtype(layout.dbu)
            print(f"latch-up: beyond {LIMIT:g} um: ({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f})")
        print(f"latch-up: FAIL, {outside.count()} parts of n+ active more than {LIMIT:g} um from a substrate tie (LU.b)")
        return 1
    distance, farthest = largest(n_active, ties, layout.dbu)
    where = farthest.bbox().to_dtype(layout.dbu).center()
    print(f"latch-up: PASS, largest distance from n+ active to a substrate tie {distance:.2f} um at "
          f"({where.x:.2f}, {where.y:.2f}), against {LIMIT:g} um (LU.b)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
