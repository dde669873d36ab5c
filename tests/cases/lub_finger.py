#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lub_finger.py  N+ finger with one tap, for the LU.b measurement
# ----------------------------------------------------------------------------
"""Writes a GDS with a ptap1-sized P+ tap at the left and an N+ finger to
its right whose far end lies FAR um from the tap. Options add a tap at the
far end, an NWell over the finger or a second finger, each with a known
answer."""

import argparse

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TAP = 0.78


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("far", type=float)
    parser.add_argument("--both-ends", action="store_true")
    parser.add_argument("--in-well", action="store_true")
    parser.add_argument("--no-tap", action="store_true")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    activ, psd, nwell = (layout.layer(*spec) for spec in (ACTIV, PSD, NWELL))

    def box(layer, x1, y1, x2, y2):
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    if not args.no_tap:
        box(activ, 0, 0, TAP, TAP)
        box(psd, -0.1, -0.1, TAP + 0.1, TAP + 0.1)
    end = TAP + args.far
    box(activ, TAP + 0.3, 0, end, TAP)
    if args.both_ends:
        box(activ, end + 0.3, 0, end + 0.3 + TAP, TAP)
        box(psd, end + 0.2, -0.1, end + 0.4 + TAP, TAP + 0.1)
    if args.in_well:
        box(nwell, TAP + 0.1, -1, end + 1, TAP + 1)
    layout.write(args.out)


if __name__ == "__main__":
    main()
