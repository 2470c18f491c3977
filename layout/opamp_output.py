#!/usr/bin/env python3

import sys

from draw import BLOCK_GAP, BUS_H, RISER_PITCH, SD, Drawing, island, reach

# device sizes, um; each row has one finger width, w / fingers, and one length
# a change here needs the same w, l, nf in spice/opamp_output.spice
UNIT = dict(w=2.0, l=1.0, fingers=1, pmos=True, lvt=False)
SMALL_P = dict(w=0.42, l=0.25, fingers=1, pmos=True, lvt=False, sd=0.55)
FEED_P = dict(w=1.0, l=0.25, fingers=1, pmos=True, lvt=False, sd=0.55)
SMALL_N = dict(w=0.42, l=0.15, fingers=1, pmos=False, lvt=False, sd=0.65)
CLAMP = dict(w=5.0, l=1.0, fingers=1, pmos=False, lvt=False)
REPLICA = dict(w=10.0, l=1.0, fingers=4, pmos=False, lvt=True)
STAGE = dict(w=300.0, l=1.5, fingers=30, pmos=False, lvt=True)
VCR_W = 0.35
VCR_L = 39.0

ROW_SPACE = 1.5

layout = Drawing("opamp_output")
rows = []


def place(top, device, islands, body):
    # a row hangs below top: its bus stack first, then the diffusion, then the inner gate bus
    y = top - reach(device, [islands], body) + 0.2
    right = layout.mos_row((0.0, y, 1), device, islands, body)
    rows.append((device, y, right))
    return y - 0.7 - ROW_SPACE


# bias units from PB on one island, sources on VDD shared between neighbours
# xvcf and xcfeed take the two end strips, so each has one finger
unit_strips = ["VC", "VDD"] + ["TAIL", "VDD"] * 4 + ["OUT", "VDD"] * 6 + ["CF"]
units = [(unit_strips, ["PB"] * (len(unit_strips) - 1))]

# enable and cal buffers; xcalp in two fingers of the inverter's width
small_p = [(["ENB", "VDD"], ["EN"]), (["CALB", "VDD", "CALB"], ["CAL", "CAL"])]
feed_p = [(["VG", "CF"], ["CALB"])]

# power-down and clamp-off devices on shared VSS strips
small_n = [(["ENB", "VSS", "VC"], ["EN", "ENB"]),
           (["Y", "VSS", "CALB"], ["ENB", "CAL"]),
           (["VG", "VSS"], ["CALB"])]

# the matched clamps side by side, then the clamp reference in two fingers
clamps = [(["Y", "OUT"], ["VG"]), (["X", "REF"], ["VG"]), (["VSS", "VG", "VSS"], ["VG", "VG"])]

# cascode replica, drains inside as in the core's cascodes, a shorted dummy at each end
replica = [(["VSS", "VSS", "VCK", "VSS", "VCK", "VSS", "VSS"], ["VSS", "VCK", "VCK", "VCK", "VCK", "VSS"])]

# second stage, 30 fingers of 10 um in three islands, so that no n-diffusion is far from a tap
stage = [island("A" * (STAGE["fingers"] // 3), {"A": "OUT"}, {"A": "Y"}, "VSS", 1)] * 3

# pmos rows in one n-well on VDD
top = 0.0
top = place(top, UNIT, units, "VDD")
top = place(top, SMALL_P, small_p, "VDD")
top = place(top, FEED_P, feed_p, "VDD")
well_bottom = rows[-1][1] - 1.0
layout.box("nwell", -1.0, well_bottom, max(r for _, _, r in rows) + 1.0,
           rows[0][1] + UNIT["w"] + 1.0)

# nmos rows below, clear of the well
top = well_bottom - BLOCK_GAP + 1.0
top = place(top, SMALL_N, small_n, "VSS")
top = place(top, CLAMP, clamps, "VSS")
top = place(top, REPLICA, replica, "VSS")
top = place(top, STAGE, stage, "VSS")

# risers right of the widest row, vc and vck last for the resistor
nets = ["EN", "ENB", "CAL", "CALB", "CF", "VG", "PB", "VDD", "VSS", "TAIL", "REF", "X", "Y", "OUT", "VC", "VCK"]
right = max(r for _, _, r in rows)
riser_x = {net: right + 1.5 + i * RISER_PITCH for i, net in enumerate(nets)}

# cascode bias resistor, one straight bar of res_high_po, VCK at its foot and VC at its head
vcr_x = riser_x["VCK"] + 2.0
vcr_y = rows[-1][1]
(xc, y_foot), (_, y_head) = layout.resistor(vcr_x, vcr_y, VCR_W, VCR_L)
for net, yc in (("VCK", y_foot), ("VC", y_head)):
    layout.via1(xc, yc)
    layout.buses.append((net, yc - BUS_H / 2, yc + BUS_H / 2, xc + 0.25))

layout.route(riser_x, unlabelled=("ENB", "CALB", "CF", "VG", "VCK"))

# junctions for the schematic's ad, as, pd and ps of the fingered devices
for name, device, drains, sources in (("xm2", STAGE, 18, 15), ("xvcd", REPLICA, 2, 5)):
    finger = device["w"] / device["fingers"]
    area, perimeter = finger * SD, 2 * (finger + SD)
    print(f"{name}: ad={drains * area:.5g} as={sources * area:.5g} "
          f"pd={drains * perimeter:.5g} ps={sources * perimeter:.5g}")

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp_output.gds")
