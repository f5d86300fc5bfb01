#!/usr/bin/env python3
# =============================================================================
# mark_rhigh.py  --  nSD and EXTBlock over the rhigh resistors of a GDS
# =============================================================================

import argparse

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# The kit's rhigh PCell draws nSD and EXTBlock over the whole strip, heads
# included, 0.18 um beyond the poly (Rhi.c).
OVERLAP_UM = 0.18


def main():
    parser = argparse.ArgumentParser(prog="mark_rhigh")
    parser.add_argument("gds", help="GDS written by Magic, rewritten in place")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    # Magic writes the body on POLYRES alone and the heads on poly
    strips = (poly.interacting(marker) + marker).merged().sized(int(round(OVERLAP_UM / layout.dbu)))
    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(strips)
    layout.write(args.gds)
    print(f"{args.gds}: {strips.count()} rhigh strips marked")


if __name__ == "__main__":
    main()
