#!/usr/bin/env python3

import sys

from draw import BLOCK_GAP, BUS_H, RISER_PITCH, Drawing, reach, shared_rows

# device sizes, um; each row has one finger width, w / fingers, and one length
# a change here needs the same w, l, nf in spice/bias.spice
MIRROR = dict(w=12.0, l=4.0, fingers=2, dummies=1, pmos=True, lvt=False)
CORE = dict(w=12.0, l=3.0, fingers=1, pmos=False, lvt=False)
UNIT = dict(w=2.0, l=1.0, fingers=1, pmos=True, lvt=False)
SMALL_P = dict(w=0.42, l=0.15, fingers=1, pmos=True, lvt=False, sd=0.65)
INJECT = dict(w=0.42, l=0.5, fingers=1, pmos=True, lvt=False, sd=0.3)
SMALL_N = dict(w=0.42, l=0.15, fingers=1, pmos=False, lvt=False, sd=0.65)
DETECT = dict(w=0.42, l=4.0, fingers=1, pmos=False, lvt=False)
RS_W = 1.41
RS_L = 39.0

ROW_SPACE = 1.5

layout = Drawing("bias")
rows = []


def place(top, device, islands, body, height=None):
    # a row hangs below top: its bus stack, the diffusion, then the inner gate bus
    y = top - (height or reach(device, [islands], body)) + 0.2
    right = layout.mos_row((0.0, y, 1), device, islands, body)
    rows.append((device, y, right))
    return y - 0.7 - ROW_SPACE


# core mirror, xmp1 (drain n1) and xmp2 (diode, pc) crossed over two rows
mirror = shared_rows(MIRROR, {"A": "n1", "B": "pc"}, {"A": "pc", "B": "pc"}, "VDD")
mirror_right, _, mirror_bottom = layout.mos_array(0.0, -reach(MIRROR, mirror, "VDD"), MIRROR, mirror, "VDD")
rows.append((MIRROR, mirror_bottom, mirror_right))

# pb units, clamps, start-up nand and enable buffers; the two-finger devices are the 0.84 um ones
top = mirror_bottom - ROW_SPACE
top = place(top, UNIT, [(["PB", "VDD", "PB", "VDD", "PB"], ["PB"] * 4)], "VDD")
top = place(top, SMALL_P, [(["pc", "VDD", "s"], ["eni", "eni"]),
                           (["kickb", "VDD", "kickb"], ["s", "eni"]),
                           (["enb", "VDD", "enb"], ["EN", "EN"]),
                           (["eni", "VDD", "eni"], ["enb", "enb"]),
                           (["PB", "VDD", "PB"], ["eni", "eni"])], "VDD")
top = place(top, INJECT, [(["n1", "VDD"], ["kickb"])], "VDD")
well_bottom = rows[-1][1] - 1.0
layout.box("nwell", -1.0, well_bottom, max(r for _, _, r in rows) + 1.0, 0.0)

# enable buffer, nand and n1 clamp; the start-up detector with its long gate
top = well_bottom - BLOCK_GAP + 1.0
top = place(top, SMALL_N, [(["enb", "VSS", "eni"], ["EN", "enb"]),
                           (["kickb", "nk", "VSS", "n1"], ["s", "eni", "enb"])], "VSS")
top = place(top, DETECT, [(["s", "VSS"], ["n1"])], "VSS")

# core pair, 3 by 3 with xmn1 in the centre, mirrored about the middle column; xmo1 and xmo2 below
# every row takes the height of the tallest, so the rows keep one pitch about xmn1
core_rows = [
    [(["pc", "nr"], ["n1"]), (["nr", "pc"], ["n1"]), (["pc", "nr"], ["n1"])],
    [(["pc", "nr"], ["n1"]), (["n1", "VSS"], ["n1"]), (["nr", "pc"], ["n1"])],
    [(["pc", "nr"], ["n1"]), (["nr", "pc"], ["n1"]), (["pc", "nr"], ["n1"])],
    [(["PB", "VSS"], ["n1"]), (["VSS", "PB"], ["n1"])],
]
pitch = max(reach(CORE, [row], "VSS") for row in core_rows)
for row in core_rows:
    top = place(top, CORE, row, "VSS", height=pitch)

# risers right of the widest row, nr last for the resistor
nets = ["EN", "enb", "eni", "s", "kickb", "nk", "VDD", "PB", "pc", "n1", "VSS", "nr"]
right = max(r for _, _, r in rows)
riser_x = {net: right + 1.5 + i * RISER_PITCH for i, net in enumerate(nets)}

# bias resistor, one straight bar of res_high_po from nr down to VSS
rs_x = riser_x["nr"] + 2.0
rs_y = rows[-1][1]
(xc, y_foot), (_, y_head) = layout.resistor(rs_x, rs_y, RS_W, RS_L)
for net, yc in (("VSS", y_foot), ("nr", y_head)):
    layout.via1(xc, yc)
    layout.buses.append((net, yc - BUS_H / 2, yc + BUS_H / 2, xc + 0.25))

layout.route(riser_x, unlabelled=("enb", "eni", "s", "kickb", "nk", "pc", "n1", "nr"))
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds")
