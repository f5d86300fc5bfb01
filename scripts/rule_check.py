#!/usr/bin/env python3
# =============================================================================
# rule_check.py  --  LU.b and wide-metal spacing on a GDS
# =============================================================================
import argparse
import math
import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------
# GDS numbers are taken from the kit's sg13g2.map and drc/rule_decks/layers_def.drc.
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# The layout rules (SG13G2 Layout Rules, section 7.2.2) limit the distance from
# N+Activ inside PWell to a pSD-PWell tie. Neither PWell nor nSD is drawn.
# PWell is NOT(NWell OR PWell:block) (layer table) and nSD is NOT(pSD OR
# nSD:block) (section 5.11), so N+ Activ is Activ outside pSD and nSD:block.
# N+ Activ under NWell or PWell:block is not subject to LU.b.
LU_B_LIMIT = 20.0

# Grow the tie reach by 2 nm beyond the limit to avoid slivers where N+ Activ
# ends exactly on a rounded arc. The disc is an inscribed 256-gon, at most
# 1.5 nm short of a true circle at 20 um.
LU_B_SLACK = 0.002
DISC_SIDES = 256

# Rows of M1.e, M1.f, Mn.e, Mn.f and TM2.bR in the kit's rule table
# rule, layer, line wider than (um), run longer than (um), minimum space (um)
WIDE_SPACING = [
    ("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal2",    0.39,  1.0,  0.24),
    ("Mn.f",   "Metal2",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal3",    0.39,  1.0,  0.24),
    ("Mn.f",   "Metal3",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal4",    0.39,  1.0,  0.24),
    ("Mn.f",   "Metal4",    10.0,  10.0, 0.60),
    ("Mn.e",   "Metal5",    0.39,  1.0,  0.24),
    ("Mn.f",   "Metal5",    10.0,  10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,   50.0, 5.00),
]


def fail(message):
    print(f"rule_check: error: {message}", file=sys.stderr)
    sys.exit(2)


# -----------------------------------------------------------------------------
# Layout reading
# -----------------------------------------------------------------------------
def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            fail(f"{path} has no cell named {top_name}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def at(box, dbu):
    center = box.center()
    return f"({center.x * dbu:9.3f}, {center.y * dbu:9.3f}) um"


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------
def distance_to(polygons, point):
    nearest = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            nearest = min(nearest, edge.euclidian_distance(point))
    return nearest


def check_lu_b(layout, cell, activ):
    dbu = layout.dbu
    psd = shapes(layout, cell, PSD)

    pwell = db.Region(cell.bbox()) - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    radius = (LU_B_LIMIT + LU_B_SLACK) / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / DISC_SIDES)),
                                round(radius * math.sin(2 * math.pi * step / DISC_SIDES)))
                       for step in range(DISC_SIDES)])
    uncovered = nplus - ties.minkowski_sum(disc)

    tie_polygons = list(ties.each())
    findings = []
    for piece in uncovered.each():
        if tie_polygons:
            farthest = max(distance_to(tie_polygons, point) for point in piece.each_point_hull())
            value = f"farthest corner {farthest * dbu:.3f} um from a tie, limit {LU_B_LIMIT:.3f}"
        else:
            value = "no substrate tie in the layout"
        findings.append(("LU.b", "N+Activ", at(piece.bbox(), dbu), value))
    return findings


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------
def check_wide_spacing(layout, metals):
    dbu = layout.dbu
    findings = []
    for rule, name, wide_above, run_above, space in WIDE_SPACING:
        metal = metals[name]
        if metal.is_empty():
            continue

        # Opening by half the width keeps only lines strictly wider than it
        half = round(wide_above / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Shielding is turned off because the edges of a wide line lie on the
        # edges of its own metal and would hide every gap between two wide
        # lines. A gap measured across other metal then merges into the
        # marker of the nearer gap. A run exactly at the limit is legal, so the
        # projection starts 1 dbu above it.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                       None, round(run_above / dbu) + 1, None, False)
        pair_list = list(pairs.each())

        # Merge pairs into one marker per gap, since two wide lines report it from both sides
        for marker in pairs.polygons().merged().each():
            measured = min(pair.distance() for pair in pair_list
                           if marker.inside(pair.bbox().center()))
            findings.append((rule, name, at(marker.bbox(), dbu),
                             f"space {measured * dbu:.3f} um, minimum {space:.3f}"))
    return findings


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing check")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args()

    layout, cell = load(args.gds, args.top)

    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        fail(f"{cell.name} has no Activ {ACTIV}, so LU.b cannot be measured")
    metals = {name: shapes(layout, cell, layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        fail(f"{cell.name} has no Metal1 to Metal5 or TopMetal2, so wide-metal spacing cannot be measured")

    lu_b = check_lu_b(layout, cell, activ)
    wide = check_wide_spacing(layout, metals)
    for rule, layer, location, value in lu_b + wide:
        print(f"{rule:<7} {layer:<10} at {location}   {value}")

    print(f"lu_b_violations = {len(lu_b)}")
    print(f"wide_metal_spacing_violations = {len(wide)}")
    return 1 if lu_b or wide else 0


if __name__ == "__main__":
    sys.exit(main())
