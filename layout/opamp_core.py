#!/usr/bin/env python3

import os
import sys

import gdstk

# device sizes, um (w is a device's total width over an even number of fingers, dummies count at each row end)
# a change here needs the same w, l, nf in spice/opamp_core.spice, with the ad, as, pd and ps that the script prints
PAIR = dict(w=50.0, l=2.0, fingers=4, dummies=1)
LOAD = dict(w=80.0, l=4.0, fingers=4, dummies=1)
CC_SIDE = 13.0
RZ_W = 1.41
RZ_L = 14.0

# gds layers
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "polyres": (66, 13),
    "rpm": (86, 20),
}
LABEL = {"met1": (68, 5), "met3": (70, 5)}

# rule-driven dimensions, um
SD = 0.29          # source or drain strip between gates
STRAP = 0.26       # metal1 strap over a strip
TAP_W = 0.41
TAP_GAP = 0.4
BUS_H = 0.5
BUS_PITCH = 0.8
ROW_GAP = 2.0      # between the two rows of one array
BLOCK_GAP = 4.0    # between the pair and the loads
RISER_W = 0.5
RISER_PITCH = 1.0

cell = gdstk.Cell("opamp_core")
buses = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, frame=(0.0, 0.0, 1)):
    ox, oy, sy = frame
    ya, yb = oy + sy * y0, oy + sy * y1
    cell.add(gdstk.rectangle(
        (snap(ox + min(x0, x1)), snap(min(ya, yb))),
        (snap(ox + max(x0, x1)), snap(max(ya, yb))),
        layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cuts(layer, size, pitch, x0, y0, x1, y1, frame=(0.0, 0.0, 1)):
    # an array of square cuts centred in the window; each cut starts on the grid so that it keeps its size
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
    sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(sx + i * pitch), snap(sy + j * pitch)
            box(layer, x, y, x + size, y + size, frame)


def via1(xc, yc, frame):
    box("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075, frame)


def mos_row(frame, device, pattern, drain, gate, source, pmos):
    # in the row's own frame the diffusion spans y = 0 to the finger width, the
    # outer buses lie above it and the inner gate bus below it
    finger = device["w"] / device["fingers"]
    length = device["l"]
    dummies = device["dummies"]
    gates = [None] * dummies + list(pattern) + [None] * dummies
    count = len(gates)
    pitch = SD + length
    x0 = TAP_W + TAP_GAP
    x1 = x0 + (count + 1) * SD + count * length

    # nets of the strips and gates
    left, right = drain[pattern[0]], drain[pattern[-1]]
    strip_nets = []
    for i in range(count + 1):
        k = i - dummies
        if k <= 0:
            strip_nets.append(left)
        elif k >= len(pattern):
            strip_nets.append(right)
        else:
            strip_nets.append(source if k % 2 else drain[pattern[k]])
    gate_nets = [gate[g] if g else (left if j < dummies else right)
                 for j, g in enumerate(gates)]
    outer_gate = gate[pattern[0]]
    inner_gate = next((gate[g] for g in pattern if gate[g] != outer_gate), None)
    levels = [outer_gate]
    for net in (drain[pattern[0]], drain[pattern[1]], source):
        if net not in levels:
            levels.append(net)

    def band(net):
        k = levels.index(net)
        return finger + 0.2 + k * BUS_PITCH, finger + 0.2 + k * BUS_PITCH + BUS_H

    # diffusion, implants and threshold marker
    box("diff", x0, 0, x1, finger, frame)
    box("psdm" if pmos else "nsdm", x0 - TAP_GAP / 2, -0.125, x1 + TAP_GAP / 2, finger + 0.125, frame)
    tap_implant = "nsdm" if pmos else "psdm"
    box(tap_implant, -0.125, -0.125, x0 - TAP_GAP / 2, finger + 0.125, frame)
    box(tap_implant, x1 + TAP_GAP / 2, -0.125, x1 + TAP_GAP + TAP_W + 0.125, finger + 0.125, frame)
    box("lvtn", x0, -0.18, x1, finger + 0.18, frame)
    box("npc", x0, finger + 0.265, x1, finger + 0.635, frame)
    if inner_gate:
        box("npc", x0, -0.635, x1, -0.265, frame)

    # source and drain strips, and the taps at both ends
    columns = [(x0 + i * pitch, SD, net) for i, net in enumerate(strip_nets)]
    columns += [(0.0, TAP_W, source), (x1 + TAP_GAP, TAP_W, source)]
    for xs, width, net in columns:
        xc = xs + width / 2
        if width == TAP_W:
            box("tap", xs, 0, xs + width, finger, frame)
        box("li", xc - 0.085, 0, xc + 0.085, finger, frame)
        cuts("licon", 0.17, 0.34, xc - 0.085, 0.06, xc + 0.085, finger - 0.06, frame)
        cuts("mcon", 0.17, 0.36, xc - 0.085, 0.06, xc + 0.085, finger - 0.06, frame)
        ylo, yhi = band(net)
        box("met1", xc - STRAP / 2, 0, xc + STRAP / 2, yhi, frame)
        via1(xc, (ylo + yhi) / 2, frame)

    # gates, contacted on the outer side, or on the inner side for the second gate net
    for j, net in enumerate(gate_nets):
        xg = x0 + SD + j * pitch
        outer = gates[j] is None or net == outer_gate
        base, sign = (finger, 1) if outer else (0.0, -1)
        tip = 0.615 if outer else 0.15
        foot = 0.15 if outer else 0.615
        box("poly", xg, -foot, xg + length, finger + tip, frame)
        offset = lambda a, b: (base + sign * a, base + sign * b)
        ya, yb = offset(0.365, 0.535)
        cuts("licon", 0.17, 0.34, xg + 0.08, min(ya, yb), xg + length - 0.08, max(ya, yb), frame)
        cuts("mcon", 0.17, 0.36, xg + 0.215, min(ya, yb), xg + length - 0.215, max(ya, yb), frame)
        ya, yb = offset(0.285, 0.615)
        box("li", xg, ya, xg + length, yb, frame)
        if outer:
            ylo, yhi = band(net)
            box("met1", xg + 0.155, finger + 0.2, xg + length - 0.155, yhi, frame)
            yc = (ylo + yhi) / 2
            cuts("via1", 0.15, 0.32, xg + 0.24, yc - 0.075, xg + length - 0.24, yc + 0.075, frame)
        else:
            box("met1", xg + 0.155, -0.7, xg + length - 0.155, -0.2, frame)
            cuts("via1", 0.15, 0.32, xg + 0.24, -0.525, xg + length - 0.24, -0.375, frame)

    # buses in global coordinates
    ox, oy, sy = frame
    spans = [(net, band(net)) for net in levels]
    if inner_gate:
        spans.append((inner_gate, (-0.7, -0.2)))
    for net, (ylo, yhi) in spans:
        ya, yb = sorted((oy + sy * ylo, oy + sy * yhi))
        buses.append((net, ya, yb, ox - 0.2))
    return x1 + TAP_GAP + TAP_W


def mos_array(y_top, device, drain, gate, source, pmos):
    # two rows, ABBA over BAAB, facing each other across their inner buses
    assert device["fingers"] % 2 == 0, "fingers must be even"
    half = device["fingers"] // 2
    first = ("ABBA" * half)[:2 * half]
    second = first.translate(str.maketrans("AB", "BA"))
    finger = device["w"] / device["fingers"]
    stack = 0.2 + 4 * BUS_PITCH
    y_row1 = y_top - stack - finger
    width = mos_row((0.0, y_row1, 1), device, first, drain, gate, source, pmos)
    y_row2 = y_row1 - ROW_GAP
    mos_row((0.0, y_row2, -1), device, second, drain, gate, source, pmos)
    y_bottom = y_row2 - finger - stack
    return width, (y_row1, y_row2 - finger), y_bottom


# input pair in its n-well on TAIL, loads below it
pair_width, pair_rows, pair_bottom = mos_array(
    0.0, PAIR, {"A": "FX", "B": "FY"}, {"A": "INN", "B": "INP"}, "TAIL", pmos=True)
box("nwell", -1.0, pair_rows[1] - 1.0, pair_width + 1.0, pair_rows[0] + PAIR["w"] / PAIR["fingers"] + 1.0)
load_width, _, load_bottom = mos_array(
    pair_bottom - BLOCK_GAP, LOAD, {"A": "FX", "B": "FY"}, {"A": "X", "B": "X"}, "VSS", pmos=False)

# nulling resistor, one straight bar of res_high_po
# heads and contact slots follow the kit's device generator, so that Magic extracts the standard device
riser_x = {net: max(pair_width, load_width) + 1.5 + i * RISER_PITCH
           for i, net in enumerate(["INN", "INP", "TAIL", "VSS", "FX", "FY", "X", "Y"])}
rz_x = riser_x["Y"] + 3.0
rz_y = load_bottom + 2.0
rz_head = 2.08
rz_top = rz_y + RZ_L + 2 * rz_head
box("poly", rz_x, rz_y, rz_x + RZ_W, rz_top)
box("polyres", rz_x, rz_y + rz_head, rz_x + RZ_W, rz_top - rz_head)
box("rpm", rz_x - 0.2, rz_y - 0.2, rz_x + RZ_W + 0.2, rz_top + 0.2)
box("psdm", rz_x - 0.11, rz_y - 0.11, rz_x + RZ_W + 0.11, rz_top + 0.11)
box("npc", rz_x - 0.095, rz_y - 0.095, rz_x + RZ_W + 0.095, rz_top + 0.095)
slots = max(1, int((RZ_W - 0.51 + 0.52) / 0.71 + 1e-6))
slot_x = rz_x + (RZ_W - slots * 0.19 - (slots - 1) * 0.52) / 2
for y0 in (rz_y, rz_top - 2.16):
    for i in range(slots):
        box("licon", slot_x + i * 0.71, y0 + 0.08, slot_x + i * 0.71 + 0.19, y0 + 2.08)
    box("li", rz_x, y0, rz_x + RZ_W, y0 + 2.16)
    cuts("mcon", 0.17, 0.36, rz_x + 0.08, y0 + 0.08, rz_x + RZ_W - 0.08, y0 + 2.08)
    box("met1", rz_x + 0.05, y0 + 0.03, rz_x + RZ_W - 0.05, y0 + 2.13)
rz_xc = rz_x + RZ_W / 2
rz_ybot = rz_y + 1.08
via1(rz_xc, rz_ybot, (0.0, 0.0, 1))
buses.append(("Y", rz_ybot - BUS_H / 2, rz_ybot + BUS_H / 2, rz_xc + 0.25))

# ZC from the resistor's top head up to metal4
zc_y = rz_top - 1.08
via1(rz_xc, zc_y - 0.6, (0.0, 0.0, 1))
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
cell.add(gdstk.Label("OUT", (cc_x + CC_SIDE / 2, cc_y - 0.7), layer=LABEL["met3"][0], texttype=LABEL["met3"][1]))

# buses on metal2, risers on metal1, one riser a net
for net, ylo, yhi, xleft in buses:
    xr = riser_x[net]
    box("met2", min(xleft, xr - RISER_W / 2), ylo, max(xleft, xr + RISER_W / 2), yhi)
    via1(xr, (ylo + yhi) / 2, (0.0, 0.0, 1))
for net, xr in riser_x.items():
    spans = [(ylo, yhi) for n, ylo, yhi, _ in buses if n == net]
    ylo, yhi = min(s[0] for s in spans), max(s[1] for s in spans)
    box("met1", xr - RISER_W / 2, ylo, xr + RISER_W / 2, yhi)
    cell.add(gdstk.Label(net, (xr, (ylo + yhi) / 2), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))

# junctions for the schematic's ad, as, pd and ps
for name, device in (("pair", PAIR), ("load", LOAD)):
    finger = device["w"] / device["fingers"]
    drains = device["fingers"] // 2 + 1 + 2 * device["dummies"]
    sources = device["fingers"] // 2
    area, perimeter = finger * SD, 2 * (finger + SD)
    print(f"{name}: ad={drains * area:.5g} as={sources * area:.5g} "
          f"pd={drains * perimeter:.5g} ps={sources * perimeter:.5g}")

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp_core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(out)
