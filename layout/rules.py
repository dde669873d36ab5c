#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rules.py  Own measurement of the kit's latch-up tap rule
# ----------------------------------------------------------------------------
"""Prints lub_max_um, the largest distance from any portion of N+ active
outside NWell to a ptap1, for the top cell of a GDS.

The kit's LU.b, as signoff runs it, passes an N+ device that touches the
tap grown by 20 um anywhere, so a long finger with a tap at one end passes.
Here the taps are grown by a circle until they cover every N+ portion, and
the radius is found by bisection to STEP."""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

STEP = 0.01          # um, bisection resolution
SIDES = 64           # circle approximated from inside, so distances read high


class RuleError(RuntimeError):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def nplus_and_taps(layout, top):
    """N+ active outside NWell, and P+ active outside NWell (the taps)."""
    active = region(layout, top, ACTIV) - region(layout, top, NWELL)
    pplus = region(layout, top, PSD)
    return active - pplus, active & pplus


def grown(taps, radius, dbu):
    """Taps grown by a polygon inscribed in a circle of the radius."""
    r = radius / math.cos(math.pi / SIDES) / dbu
    size = int(math.ceil(r))
    circle = db.Polygon.ellipse(db.Box(-size, -size, size, size), SIDES)
    return taps.minkowski_sum(circle)


def farthest(nplus, taps, dbu):
    """Largest distance in um from a portion of nplus to taps."""
    if nplus.is_empty():
        return 0.0
    if taps.is_empty():
        raise RuleError("N+ active outside NWell but no ptap1 in the cell")
    box = nplus.bbox() + taps.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > STEP:
        middle = 0.5 * (low + high)
        if (nplus - grown(taps, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds)
        nplus, taps = nplus_and_taps(layout, top)
        distance = farthest(nplus, taps, layout.dbu)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(f"lub_max_um = {distance:.3f}")
    print(f"nplus_area_um2 = {nplus.area() * layout.dbu ** 2:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
