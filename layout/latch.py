#!/usr/bin/env python3

import sys

from draw import Drawing

# islands as (strips, gates, w, l), with the w and l of spice/latch.spice
# the core rows are mirror images about one axis, a and b sides swapped, so that oa, ob, xa and xb see equal loads
TAIL = [(["VDD", "tail"], ["clkb"], 1.0, 4.0)]
PAIR = [(["xa", "tail", "xb"], ["INP", "INN"], 8.0, 0.8)]
CORE_P = [
    (["rn", "VDD", "rn"], ["oa", "clk"], 1.0, 0.25),
    (["xa", "oa"], ["ob"], 2.0, 0.15),
    (["ob", "xb"], ["oa"], 2.0, 0.15),
    (["sn", "VDD", "sn"], ["clk", "ob"], 1.0, 0.25),
]
CORE_N = [
    (["rn", None, "VSS"], ["oa", "clk"], 0.5, 0.15),
    (["xa", "VSS", "oa"], ["clkb", "ob"], 1.0, 0.15),
    (["oa", "VSS", "ob"], ["rst", "rst"], 0.5, 0.15),
    (["ob", "VSS", "xb"], ["oa", "clkb"], 1.0, 0.15),
    (["VSS", None, "sn"], ["clk", "ob"], 0.5, 0.15),
]

# clock gate, reset delay, sr latch and buffers
LOGIC_P = [
    (["sb", "VDD", "eb"], ["STROBE", "EN"], 1.0, 0.25),
    (["enl", "VDD", "rst"], ["eb", "rsn"], 1.0, 0.25),
    (["rd1", "VDD", "rd2"], ["clkb", "rd1"], 1.0, 0.5),
    (["rsn", "VDD", "rsn"], ["clkb", "rd2"], 1.0, 0.25),
    (["clk", None, "VDD", "CMP"], ["eb", "sb", "qb"], 2.0, 0.25),
    (["clkb", "VDD"], ["clk"], 3.0, 0.25),
    (["qb", "VDD", "qb", "VDD", "q", "VDD"], ["rn", "q", "enl", "qb", "sn"], 1.0, 0.25),
]
LOGIC_N = [
    (["sb", "VSS", "eb"], ["STROBE", "EN"], 0.5, 0.15),
    (["enl", "VSS", "clk", "VSS", "rst"], ["eb", "sb", "eb", "rsn"], 0.5, 0.15),
    (["rd1", "VSS", "rd2"], ["clkb", "rd1"], 0.5, 0.5),
    (["rsn", None, "VSS", "clkb"], ["clkb", "rd2", "clk"], 1.0, 0.15),
    (["q", None, "VSS", "CMP"], ["sn", "qb", "qb"], 1.0, 0.15),
    (["qb", None, None, "VSS"], ["rn", "q", "enl"], 1.5, 0.15),
]

# the core's own nets run on tracks split at the axis, with a net left of it and its mirror image right of it,
# joined by metal3 risers at mirrored offsets from the axis (um)
# oa and ob are gates on both sides, so each has a riser on either side and a bridge between the core rows
# 1 fF more of clkb on ob than on oa moves the threshold by about 15 mV, so the wiring is mirrored as well
LOCAL = [("xa", "xb"), ("oa", "ob"), ("ob", "oa"), ("rn", "sn"), ("tail", "tail")]
RISERS = {("tail", 0): 0.0, ("xa", -1): -1.0, ("xb", 1): 1.0, ("oa", -1): -1.8, ("ob", 1): 1.8,
          ("ob", -1): -2.6, ("oa", 1): 2.6, ("rn", -1): -3.4, ("sn", 1): 3.4}
BRIDGES = {"oa": 1.0, "ob": 1.8}

ROW_SPACE = 0.6
AXIS = 14.0
RISER_PITCH = 0.8

layout = Drawing("latch")
edges, pieces = [], []


def row(x, top, islands, body, **options):
    right, bottom, found = layout.device_row(x, top, islands, body, **options)
    edges.append(right)
    pieces.extend(found)
    return bottom


# pmos rows in one n-well, the logic row first
bottom = row(0.0, 0.0, LOGIC_P, "VDD", pmos=True, local=[("rn", "rn"), ("sn", "sn")])
bottom = row(AXIS, bottom - ROW_SPACE, TAIL, "VDD", pmos=True, centred=True, local=LOCAL)
bottom = row(AXIS, bottom - ROW_SPACE, PAIR, "VDD", pmos=True, lvt=True, centred=True, local=LOCAL)
bottom = row(AXIS, bottom - ROW_SPACE, CORE_P, "VDD", pmos=True, centred=True, local=LOCAL)
layout.box("nwell", -1.0, bottom, max(edges) + 1.0, 0.0)

# bridges between the core rows, clear of both
joins = {}
for net, depth in BRIDGES.items():
    y = bottom - depth
    left, right = AXIS + RISERS[net, -1], AXIS + RISERS[net, 1]
    layout.box("met2", min(left, right) - 0.2, y - 0.16, max(left, right) + 0.2, y + 0.16)
    joins[net, -1] = [y]
    joins[net, 1] = [y]

# nmos core under the axis, then the logic row
bottom = row(AXIS, bottom - 2.8, CORE_N, "VSS", pmos=False, centred=True, local=LOCAL)
bottom = row(0.0, bottom - ROW_SPACE, LOGIC_N, "VSS", pmos=False, local=[("rn", "rn"), ("sn", "sn")])

# metal3 risers over the core
for net, side, ylo, yhi in pieces:
    side = {"rn": -1, "sn": 1}.get(net, side)
    joins.setdefault((net, side), []).append((ylo + yhi) / 2)
for key, heights in joins.items():
    xr = AXIS + RISERS[key]
    for y in heights:
        layout.via2(xr, y)
    layout.box("met3", xr - 0.2, min(heights) - 0.2, xr + 0.2, max(heights) + 0.2)

# metal1 risers right of the rows
nets = ["INP", "INN", "clk", "clkb", "rst", "rsn", "rd1", "rd2", "sb", "eb", "enl", "q", "qb", "CMP", "STROBE", "EN",
        "VDD", "VSS"]
riser_x = {net: max(edges) + 1.5 + i * RISER_PITCH for i, net in enumerate(nets)}
ports = ("VDD", "VSS", "EN", "STROBE", "INP", "INN", "CMP")
layout.route(riser_x, unlabelled=[net for net in nets if net not in ports])

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/latch.gds")
