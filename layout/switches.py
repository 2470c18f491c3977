#!/usr/bin/env python3

import sys

from draw import Drawing

# islands as (strips, gates, w, l), with the w and l of spice/switches.spice
LOGIC_P = [
    (["calb", "VDD", "ab"], ["CAL", "AMP"], 1.0, 0.25),
    (["aa", "VDD", None, "gfb"], ["ab", "aa", "dcm"], 1.0, 0.25),
    (["gfbn", "VDD", None, "gcm"], ["gfb", "ab", "dfb"], 1.0, 0.25),
    (["gsh", "VDD"], ["calb"], 4.0, 0.25),
]
LOGIC_N = [
    (["calb", "VSS", "ab"], ["CAL", "AMP"], 0.5, 0.15),
    (["aa", "VSS", "gfb", "VSS", "gcm", "VSS"], ["ab", "aa", "dcm", "ab", "dfb"], 0.5, 0.15),
    (["gfbn", "VSS"], ["gfb"], 0.42, 0.15),
    (["gsh", "VSS"], ["calb"], 2.0, 0.15),
]

# delay chains, in rows of their own because of their length
DELAY_P = [(["df1", "VDD", "dfb"], ["gfb", "df1"], 0.84, 3.0), (["dc1", "VDD", "dcm"], ["gcm", "dc1"], 0.84, 3.0)]
DELAY_N = [(["df1", "VSS", "dfb"], ["gfb", "df1"], 0.42, 3.0), (["dc1", "VSS", "dcm"], ["gcm", "dc1"], 0.42, 3.0)]

# s_sh as one row of twelve fingers, and s_fb, s_cm and the dummy on M beside it
# the dummy sits at the far end of its row: at the near end its gate's track ran along M and coupled 0.28 fF
# into it, which added to the charge that the dummy takes back and moved the search's decisions by a step
SHORT = [(["QP", "QN"] * 6 + ["QP"], ["gsh"] * 12, 10.0, 0.15)]
LOOP = [(["FB", "M", "P"], ["gfb", "gcm"], 1.0, 0.15), (["M", "M"], ["gfbn"], 0.5, 0.15)]

ROW_SPACE = 0.6
RISER_PITCH = 0.8

layout = Drawing("switches")
edges = []


def row(x, top, islands, body, **options):
    right, bottom, _ = layout.device_row(x, top, islands, body, **options)
    edges.append(right)
    return bottom


bottom = row(0.0, 0.0, LOGIC_P, "VDD", pmos=True)
bottom = row(0.0, bottom - ROW_SPACE, DELAY_P, "VDD", pmos=True)
layout.box("nwell", -1.0, bottom, max(edges) + 1.0, 0.0)
bottom = row(0.0, bottom - 2.0, DELAY_N, "VSS", pmos=False)
bottom = row(0.0, bottom - ROW_SPACE, LOGIC_N, "VSS", pmos=False)

# the loop switches (4.9 um wide) sit in the height of the s_sh fingers, clear of its buses, and end next to
# the risers, so that M and P keep short wires
top = bottom - ROW_SPACE
row(0.0, top, SHORT, "VSS", pmos=False, lvt=True)
row(max(edges) - 5.3, top - 4.0, LOOP, "VSS", pmos=False, lvt=True)

nets = ["M", "P", "FB", "QP", "QN", "gsh", "gfbn", "gfb", "gcm", "calb", "ab", "aa", "dcm", "dfb", "df1", "dc1",
        "CAL", "AMP", "VDD", "VSS"]
riser_x = {net: max(edges) + 1.5 + i * RISER_PITCH for i, net in enumerate(nets)}
ports = ("VDD", "VSS", "CAL", "AMP", "QP", "QN", "FB", "M", "P")
layout.route(riser_x, unlabelled=[net for net in nets if net not in ports])

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/switches.gds")
