#!/usr/bin/env python3
# =============================================================================
# well_cap.py  --  n-well capacitance of the bulk-driven inputs
# =============================================================================
import argparse
import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers and junction values
# -----------------------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
METAL2      = (10, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)

# The kit has no plain n-well diode. The outer junction of its isolation box
# (libs.tech/ngspice/models/diodes.lib, subcircuit ddnwpsub, model
# doutcaparea_mod) is the n-type well against the p-substrate, so its zero-bias
# cj and its cjsw at xd = 0 are taken. Reverse bias only lowers them.
CJ_AREA     = 70.13e-18     # F/um2
CJ_PERIM    = 471.3008e-18  # F/um

INPUTS = ["ys", "vcm", "zs", "x"]


def fail(message):
    print(f"well_cap: error: {message}", file=sys.stderr)
    sys.exit(2)


# -----------------------------------------------------------------------------
# Well nets
# -----------------------------------------------------------------------------
# Only the path from a well through its tap to the labelled Metal3 spines is
# connected, which is all that names a well's net.
def well_nets(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec, name):
        return l2n.make_layer(layout.layer(*spec), name)

    nwell = layer(NWELL, "nwell")
    activ = layer(ACTIV, "activ")
    psd = layer(PSD, "psd")
    poly = layer(GATPOLY, "poly")
    ntap = l2n.make_polygon_layer(layout.layer(), "ntap")
    ntap.insert(((activ & nwell) - psd - poly).merged())
    conductors = [ntap, layer(CONT, "cont"), layer(METAL1, "metal1"), layer(VIA1, "via1"),
                  layer(METAL2, "metal2"), layer(VIA2, "via2"), layer(METAL3, "metal3")]
    labels = l2n.make_text_layer(layout.layer(*METAL3_TEXT), "metal3_text")

    for region in [nwell] + conductors:
        l2n.connect(region)
    l2n.connect(nwell, ntap)
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    l2n.connect(conductors[-1], labels)
    l2n.extract_netlist()

    wells = {}
    for polygon in nwell.merged().each():
        net = l2n.probe_net(nwell, polygon.bbox().center())
        if net is None:
            net = l2n.probe_net(nwell, next(polygon.each_point_hull()))
        name = net.name if net is not None and net.name else "unnamed"
        wells.setdefault(name, []).append(polygon)
    return wells


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="n-well capacitance of the bulk-driven inputs")
    parser.add_argument("gds", nargs="?", default="build/layout/vcii.gds")
    parser.add_argument("--top", default="vcii")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        fail(f"no such file: {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.top)
    if cell is None:
        fail(f"{args.gds} has no cell named {args.top}")

    wells = well_nets(layout, cell)
    dbu = layout.dbu
    for net in sorted(wells):
        area = sum(polygon.area() for polygon in wells[net]) * dbu * dbu
        perimeter = sum(polygon.perimeter() for polygon in wells[net]) * dbu
        print(f"# {net:<8} wells {len(wells[net]):2d}   area {area:9.2f} um2   perimeter {perimeter:8.2f} um")

    missing = [net for net in INPUTS if net not in wells]
    if missing:
        fail(f"no well found on {', '.join(missing)}")
    for net in INPUTS:
        area = sum(polygon.area() for polygon in wells[net]) * dbu * dbu
        perimeter = sum(polygon.perimeter() for polygon in wells[net]) * dbu
        farads = area * CJ_AREA + perimeter * CJ_PERIM
        print(f"well_cap_ff_{net} = {farads * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
