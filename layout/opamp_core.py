#!/usr/bin/env python3

import sys

from draw import BLOCK_GAP, BUS_H, RISER_PITCH, SD, Drawing, reach, shared_rows, split_rows

# device sizes, um (w is a device's total width over an even number of fingers, dummies count at each island end)
# a change here needs the same w, l, nf in spice/opamp_core.spice, with the ad, as, pd and ps that the script prints
PAIR = dict(w=50.0, l=2.0, fingers=4, dummies=1, pmos=True, lvt=True)
LOAD = dict(w=80.0, l=4.0, fingers=4, dummies=1, pmos=False, lvt=True)
SOURCE = dict(w=16.0, l=4.0, fingers=4, dummies=1, pmos=True, lvt=False)
CASCODE = dict(w=10.0, l=1.0, fingers=4, dummies=1, pmos=False, lvt=True)
CC_SIDE = 13.0
RZ_W = 1.41
RZ_L = 14.0

layout = Drawing("opamp_core")
box, cuts, via1 = layout.box, layout.cuts, layout.via1

# input pair in its n-well on TAIL, mirror loads below it
pair_rows = shared_rows(PAIR, {"A": "FX", "B": "FY"}, {"A": "INN", "B": "INP"}, "TAIL")
pair_right, _, pair_bottom = layout.mos_array(0.0, 0.0, PAIR, pair_rows, "TAIL")
load_rows = shared_rows(LOAD, {"A": "FX", "B": "FY"}, {"A": "X", "B": "X"}, "VSS")
load_y = pair_bottom - BLOCK_GAP - reach(LOAD, load_rows, "VSS")
load_right, _, load_bottom = layout.mos_array(0.0, load_y, LOAD, load_rows, "VSS")

# current sources beside the pair in an n-well of their own on VDD, cascodes beside the loads
# each keeps its neighbour's row gap, through which the pair's inner gate buses pass
source_rows = shared_rows(SOURCE, {"A": "X", "B": "Y"}, {"A": "PB", "B": "PB"}, "VDD")
source_right, _, _ = layout.mos_array(pair_right + BLOCK_GAP, 0.0, SOURCE, source_rows, "VDD")
cascode_rows = split_rows(CASCODE, {"A": "X", "B": "Y"}, {"A": "VC", "B": "VC"}, {"A": "FX", "B": "FY"})
cascode_right, _, _ = layout.mos_array(load_right + BLOCK_GAP, load_y, CASCODE, cascode_rows, "VSS")

# risers right of both columns, y last for the resistor
nets = ["INN", "INP", "TAIL", "VDD", "PB", "VC", "VSS", "FX", "FY", "X", "Y"]
right = max(pair_right, load_right, source_right, cascode_right)
riser_x = {net: right + 1.5 + i * RISER_PITCH for i, net in enumerate(nets)}

# nulling resistor, one straight bar of res_high_po
rz_x = riser_x["Y"] + 3.0
rz_y = load_bottom + 2.0
(rz_xc, rz_ybot), (_, zc_y) = layout.resistor(rz_x, rz_y, RZ_W, RZ_L)
via1(rz_xc, rz_ybot)
layout.buses.append(("Y", rz_ybot - BUS_H / 2, rz_ybot + BUS_H / 2, rz_xc + 0.25))

# ZC from the resistor's top head up to metal4
via1(rz_xc, zc_y - 0.6)
box("met2", rz_xc - 0.3, zc_y - 0.9, rz_xc + 0.3, zc_y + 0.3)
box("via2", rz_xc - 0.1, zc_y - 0.1, rz_xc + 0.1, zc_y + 0.1)
box("met3", rz_xc - 0.4, zc_y - 0.4, rz_xc + 0.4, zc_y + 1.0)
box("via3", rz_xc - 0.1, zc_y + 0.5, rz_xc + 0.1, zc_y + 0.7)

# miller capacitor, bottom plate (metal3) on OUT, top plate (metal4) on ZC
cc_x = rz_x + RZ_W + 3.0
cc_y = zc_y - CC_SIDE / 2
box("capm", cc_x, cc_y, cc_x + CC_SIDE, cc_y + CC_SIDE)
# the bottom plate reaches 1 um further down to carry the OUT label clear of capm
box("met3", cc_x - 0.2, cc_y - 1.2, cc_x + CC_SIDE + 0.2, cc_y + CC_SIDE + 0.2)
box("met4", cc_x + 0.195, cc_y + 0.195, cc_x + CC_SIDE - 0.195, cc_y + CC_SIDE - 0.195)
cuts("via3", 0.2, 0.4, cc_x + 0.45, cc_y + 0.45, cc_x + CC_SIDE - 0.45, cc_y + CC_SIDE - 0.45)
box("met4", rz_xc - 0.4, zc_y + 0.2, cc_x + 1.0, zc_y + 1.0)
layout.label("OUT", cc_x + CC_SIDE / 2, cc_y - 0.7, "met3")

# fx and fy are internal and carry no label
layout.route(riser_x, unlabelled=("FX", "FY"))

# junctions for the schematic's ad, as, pd and ps, counted in strips
# the shared rows give each device half of the source strips, the cascodes have their drains in the middle
for name, device in (("pair", PAIR), ("load", LOAD), ("source", SOURCE), ("cascode", CASCODE)):
    finger = device["w"] / device["fingers"]
    half, dummies = device["fingers"] // 2, device["dummies"]
    if device is CASCODE:
        drains, sources = half, half + 2 + 4 * dummies
    else:
        drains, sources = half + 1 + 2 * dummies, half
    area, perimeter = finger * SD, 2 * (finger + SD)
    print(f"{name}: ad={drains * area:.5g} as={sources * area:.5g} "
          f"pd={drains * perimeter:.5g} ps={sources * perimeter:.5g}")

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp_core.gds")
