#!/usr/bin/env python3

import os
import sys

import gdstk

# device sizes, um (w is a device's total width over an even number of fingers, dummies count at each island end)
# a change here needs the same w, l, nf in spice/opamp_core.spice, with the ad, as, pd and ps that the script prints
PAIR = dict(w=50.0, l=2.0, fingers=4, dummies=1, pmos=True, lvt=True)
LOAD = dict(w=80.0, l=4.0, fingers=4, dummies=1, pmos=False, lvt=True)
SOURCE = dict(w=16.0, l=4.0, fingers=4, dummies=1, pmos=True, lvt=False)
CASCODE = dict(w=10.0, l=1.0, fingers=4, dummies=1, pmos=False, lvt=True)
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
BLOCK_GAP = 4.0    # between arrays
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


def island(pattern, drain, gate, source, dummies):
    # nets of the strips and gates of one diffusion island, its end dummies shorted to the outer drains
    left, right = drain[pattern[0]], drain[pattern[-1]]
    strips = []
    for i in range(len(pattern) + 2 * dummies + 1):
        k = i - dummies
        if k <= 0:
            strips.append(left)
        elif k >= len(pattern):
            strips.append(right)
        else:
            strips.append(source if k % 2 else drain[pattern[k]])
    gates = [left] * dummies + [gate[g] for g in pattern] + [right] * dummies
    return strips, gates


def shared_rows(device, drain, gate, source):
    # one island a row, ABBA over BAAB, the two devices sharing their source strips
    assert device["fingers"] % 2 == 0, "fingers must be even"
    half = device["fingers"] // 2
    first = ("ABBA" * half)[:2 * half]
    second = first.translate(str.maketrans("AB", "BA"))
    return [[island(first, drain, gate, source, device["dummies"])],
            [island(second, drain, gate, source, device["dummies"])]]


def split_rows(device, drain, gate, source):
    # an island for each device, A then B over B then A
    # drain and source change places in island() so that the drains take the middle strips
    assert device["fingers"] % 4 == 0, "fingers must be a multiple of 4"
    pattern = "A" * (device["fingers"] // 2)
    a, b = (island(pattern, {"A": source[k]}, {"A": gate[k]}, drain[k], device["dummies"]) for k in "AB")
    return [[a, b], [b, a]]


def bus_levels(row, body):
    # outer buses from the first finger's gate on, and the other gate net, which is contacted below the row
    strips = [net for nets, _ in row for net in nets]
    gates = [net for _, nets in row for net in nets if net not in strips]
    inner_gate = next((net for net in gates if net != gates[0]), None)
    return list(dict.fromkeys(gates[:1] + strips + [body])), inner_gate


def reach(device, rows, body):
    # a row and its bus stack
    levels = max(len(bus_levels(row, body)[0]) for row in rows)
    return device["w"] / device["fingers"] + 0.2 + levels * BUS_PITCH


def mos_row(frame, device, row, body):
    # in the row's own frame the diffusion spans y = 0 to the finger width, the
    # outer buses lie above it and the inner gate bus below it
    finger = device["w"] / device["fingers"]
    length = device["l"]
    pitch = SD + length
    levels, inner_gate = bus_levels(row, body)

    def band(net):
        k = levels.index(net)
        return finger + 0.2 + k * BUS_PITCH, finger + 0.2 + k * BUS_PITCH + BUS_H

    # islands side by side, with a tap at each end that the next island shares
    tap_implant = "nsdm" if device["pmos"] else "psdm"
    x = 0.0
    columns = [(x, TAP_W, body)]
    poles = []
    for strips, gates in row:
        x0 = x + TAP_W + TAP_GAP
        x1 = x0 + len(strips) * SD + len(gates) * length
        box("diff", x0, 0, x1, finger, frame)
        box("psdm" if device["pmos"] else "nsdm", x0 - TAP_GAP / 2, -0.125, x1 + TAP_GAP / 2, finger + 0.125, frame)
        box(tap_implant, x - 0.125, -0.125, x0 - TAP_GAP / 2, finger + 0.125, frame)
        box(tap_implant, x1 + TAP_GAP / 2, -0.125, x1 + TAP_GAP + TAP_W + 0.125, finger + 0.125, frame)
        if device["lvt"]:
            box("lvtn", x0, -0.18, x1, finger + 0.18, frame)
        box("npc", x0, finger + 0.265, x1, finger + 0.635, frame)
        if inner_gate:
            box("npc", x0, -0.635, x1, -0.265, frame)
        columns += [(x0 + i * pitch, SD, net) for i, net in enumerate(strips)]
        poles += [(x0 + SD + j * pitch, net) for j, net in enumerate(gates)]
        x = x1 + TAP_GAP
        columns.append((x, TAP_W, body))

    # source and drain strips, and the taps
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
    for xg, net in poles:
        outer = net != inner_gate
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
    return x + TAP_W


def mos_array(x, y, device, rows, body):
    # two rows facing each other across the row gap below y, a pmos array in an n-well on its body net
    finger = device["w"] / device["fingers"]
    right = x + mos_row((x, y, 1), device, rows[0], body)
    mos_row((x, y - ROW_GAP, -1), device, rows[1], body)
    if device["pmos"]:
        box("nwell", x - 1.0, y - ROW_GAP - finger - 1.0, right + 1.0, y + finger + 1.0)
    return right, y + reach(device, rows, body), y - ROW_GAP - reach(device, rows, body)


# input pair in its n-well on TAIL, mirror loads below it
pair_rows = shared_rows(PAIR, {"A": "FX", "B": "FY"}, {"A": "INN", "B": "INP"}, "TAIL")
pair_right, _, pair_bottom = mos_array(0.0, 0.0, PAIR, pair_rows, "TAIL")
load_rows = shared_rows(LOAD, {"A": "FX", "B": "FY"}, {"A": "X", "B": "X"}, "VSS")
load_y = pair_bottom - BLOCK_GAP - reach(LOAD, load_rows, "VSS")
load_right, _, load_bottom = mos_array(0.0, load_y, LOAD, load_rows, "VSS")

# current sources beside the pair in an n-well of their own on VDD, cascodes beside the loads
# each keeps its neighbour's row gap, through which the pair's inner gate buses pass
source_rows = shared_rows(SOURCE, {"A": "X", "B": "Y"}, {"A": "PB", "B": "PB"}, "VDD")
source_right, _, _ = mos_array(pair_right + BLOCK_GAP, 0.0, SOURCE, source_rows, "VDD")
cascode_rows = split_rows(CASCODE, {"A": "X", "B": "Y"}, {"A": "VC", "B": "VC"}, {"A": "FX", "B": "FY"})
cascode_right, _, _ = mos_array(load_right + BLOCK_GAP, load_y, CASCODE, cascode_rows, "VSS")

# risers right of both columns, y last for the resistor
nets = ["INN", "INP", "TAIL", "VDD", "PB", "VC", "VSS", "FX", "FY", "X", "Y"]
right = max(pair_right, load_right, source_right, cascode_right)
riser_x = {net: right + 1.5 + i * RISER_PITCH for i, net in enumerate(nets)}

# nulling resistor, one straight bar of res_high_po
# heads and contact slots follow the kit's device generator, so that Magic extracts the standard device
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
# fx and fy are internal and carry no label
for net, ylo, yhi, xleft in buses:
    xr = riser_x[net]
    box("met2", min(xleft, xr - RISER_W / 2), ylo, max(xleft, xr + RISER_W / 2), yhi)
    via1(xr, (ylo + yhi) / 2, (0.0, 0.0, 1))
for net, xr in riser_x.items():
    spans = [(ylo, yhi) for n, ylo, yhi, _ in buses if n == net]
    ylo, yhi = min(s[0] for s in spans), max(s[1] for s in spans)
    box("met1", xr - RISER_W / 2, ylo, xr + RISER_W / 2, yhi)
    if net not in ("FX", "FY"):
        cell.add(gdstk.Label(net, (xr, (ylo + yhi) / 2), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))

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

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp_core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(out)
