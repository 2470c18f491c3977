#!/usr/bin/env python3

import sys

from draw import BUS_H, BUS_PITCH, RISER_PITCH, ROW_GAP, STRAP, Drawing, island, reach

# device sizes, um, as scripts/gen_trim_dac.py writes them
# the drain buses of the bits couple through each other into X and Y, and at 0.3 um apart that moved the
# search's decisions by most of a step, so every bus of the array has a VSS line beside it
UNIT = dict(w=2.0, l=10.0, fingers=1, pmos=False, lvt=False, shielded=True)
DIODE = dict(w=5.0, l=0.5, fingers=1, pmos=False, lvt=False, sd=0.3)
LEG = dict(w=4.0, l=1.0, fingers=2, pmos=True, lvt=False)
DIODE_UNITS = 50
# islands of ten fingers keep every n diffusion of the diode within 15 um of a tap (LU.2)
DIODE_FINGERS = 10

# a quadrant of the 8 by 8 unit array, counted out from the centre; each entry stands for its
# four mirror images, so that every bit has its centroid at the array's centre
QUADRANT = ["c545", "5354", "4525", "5453"]
# centre units by (column, row) from the lower left
CENTRE = {(3, 3): "D1", (4, 4): "D1", (4, 3): "D0", (3, 4): "DH"}

# logic slice, x from its first strip and y from the top of its n diffusion
STRIP_X = (0.0, 0.75, 1.5)
GATE_X = (0.3, 1.2)
P_LOW, P_W = 1.0, 0.84
N_W = 0.42
SWITCH_TOP, SWITCH_W, SWITCH_L = -1.6, 0.42, 0.5
TAP_X = 2.045
SLICE_PITCH = 3.3
VDD_BAND = 2.6
VSS_BAND = -1.25
PIN_TOP = 3.6
LOW_BANDS = ["VDD", "X", "Y", "D5", "D4", "D3", "D2", "D1", "D0", "DH", "NG"]
LOW_TOP = SWITCH_TOP - SWITCH_W - 0.2

layout = Drawing("trim_dac")
box, cuts, via1 = layout.box, layout.cuts, layout.via1


def drain(column, row):
    i = column - 4 if column >= 4 else 3 - column
    j = row - 4 if row >= 4 else 3 - row
    bit = QUADRANT[j][i]
    return CENTRE[column, row] if bit == "c" else "D" + bit


def low_band(net):
    top = LOW_TOP - LOW_BANDS.index(net) * BUS_PITCH
    return top - BUS_H, top


def contact(x, y0, y1, frame, metal=True):
    # li strip with licons, and mcons where metal1 lands
    box("li", x - 0.085, y0, x + 0.085, y1, frame)
    cuts("licon", 0.17, 0.34, x - 0.085, y0 + 0.08, x + 0.085, y1 - 0.08, frame)
    if metal:
        cuts("mcon", 0.17, 0.36, x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, frame)


def poly_contact(x, y, frame, pad=True):
    # poly licon with its npc
    if pad:
        box("poly", x - 0.165, y - 0.185, x + 0.165, y + 0.185, frame)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, frame)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185, frame)


def strap(x, y0, y1, band, frame):
    # metal1 to a bus, and its via1
    ylo, yhi = band
    box("met1", x - STRAP / 2, min(y0, ylo), x + STRAP / 2, max(y1, yhi), frame)
    via1(x, (ylo + yhi) / 2, frame)


def logic_slice(ox, oy, pin, steer):
    # two inverters in series from the pin, driving the steering pair below on li
    # the enable slice has one p device and no steering pair, and its second n device is the clamp on NG
    frame = (ox, oy, 1)
    s0, s1, s2 = STRIP_X
    g1, g2 = GATE_X
    p_top = P_LOW + P_W
    vdd, vss = (VDD_BAND, VDD_BAND + BUS_H), (VSS_BAND, VSS_BAND + BUS_H)

    # diffusions and taps
    p_right = s2 + 0.145 if steer else s1 + 0.145
    box("diff", s0 - 0.145, P_LOW, p_right, p_top, frame)
    box("psdm", s0 - 0.27, P_LOW - 0.125, TAP_X - 0.2, p_top + 0.125, frame)
    box("diff", s0 - 0.145, -N_W, s2 + 0.145, 0, frame)
    box("nsdm", s0 - 0.27, -N_W - 0.125, TAP_X - 0.2, 0.125, frame)
    for low, high, implant, supply in ((P_LOW, p_top, "nsdm", vdd), (-N_W, 0, "psdm", vss)):
        box("tap", TAP_X, low, TAP_X + 0.41, high, frame)
        box(implant, TAP_X - 0.2, low - 0.125, TAP_X + 0.535, high + 0.125, frame)
        contact(TAP_X + 0.205, low, high, frame)
        strap(TAP_X + 0.205, low, high, supply, frame)

    # supplies on metal1, inverter outputs on li
    contact(s1, P_LOW, p_top, frame)
    strap(s1, P_LOW, p_top, vdd, frame)
    contact(s1, -N_W, 0, frame)
    strap(s1, -N_W, 0, vss, frame)
    low = SWITCH_TOP + 0.285 if steer else -N_W
    contact(s0, P_LOW, p_top, frame, metal=False)
    contact(s0, -N_W, 0, frame, metal=False)
    box("li", s0 - 0.085, low, s0 + 0.085, p_top, frame)
    if steer:
        contact(s2, P_LOW, p_top, frame, metal=False)
        contact(s2, -N_W, 0, frame, metal=False)
        box("li", s2 - 0.085, low, s2 + 0.085, p_top, frame)
    else:
        contact(s2, -N_W, 0, frame)
        strap(s2, -N_W, 0, low_band("NG"), frame)

    # inverter gates, l=0.25 over p and l=0.15 over n
    box("poly", g1 - 0.075, -N_W - 0.13, g1 + 0.075, 0.5, frame)
    box("poly", g1 - 0.125, 0.5, g1 + 0.125, p_top + 0.45, frame)
    box("poly", g2 - 0.075, -N_W - 0.13, g2 + 0.075, 0.5, frame)
    if steer:
        box("poly", g2 - 0.125, 0.5, g2 + 0.125, p_top + 0.15, frame)

    # input pin above, middle node in the gap
    poly_contact(g1, p_top + 0.45, frame)
    box("li", g1 - 0.165, p_top + 0.285, g1 + 0.165, p_top + 0.615, frame)
    box("mcon", g1 - 0.085, p_top + 0.365, g1 + 0.085, p_top + 0.535, frame)
    box("met1", g1 - 0.13, p_top + 0.305, g1 + 0.13, PIN_TOP, frame)
    layout.label(pin, ox + g1, oy + PIN_TOP - 0.2)
    pad = g2 - 0.1
    box("poly", pad - 0.165, 0.315, g2 + 0.075, 0.685, frame)
    poly_contact(pad, 0.5, frame, pad=False)
    box("li", pad - 0.125, 0.335, pad + 0.125, 0.665, frame)
    box("li", s0 - 0.085, 0.415, pad, 0.585, frame)

    if not steer:
        return
    # steering pair
    left, drain_net, right = steer
    top, bottom = SWITCH_TOP, SWITCH_TOP - SWITCH_W
    box("diff", s0 - SWITCH_L / 2 - 0.29, bottom, s2 + SWITCH_L / 2 + 0.29, top, frame)
    box("nsdm", s0 - SWITCH_L / 2 - 0.415, bottom - 0.125, s2 + SWITCH_L / 2 + 0.415, top + 0.125, frame)
    box("npc", s0 - SWITCH_L / 2 - 0.29, top + 0.265, s2 + SWITCH_L / 2 + 0.29, top + 0.635, frame)
    for x in (s0, s2):
        box("poly", x - SWITCH_L / 2, bottom - 0.15, x + SWITCH_L / 2, top + 0.635, frame)
        box("licon", x - 0.085, top + 0.365, x + 0.085, top + 0.535, frame)
        box("li", x - 0.165, top + 0.285, x + 0.165, top + 0.615, frame)
    for x, net in ((s0 - SWITCH_L / 2 - 0.145, left), (s1, drain_net), (s2 + SWITCH_L / 2 + 0.145, right)):
        contact(x, bottom, top, frame)
        strap(x, bottom, top, low_band(net), frame)


# unit array in facing pairs of rows, dummy rows at top and bottom
dummy_end = (["VSS", "VSS"], ["VSS"])
dummy_row = [dummy_end] + [(["VSS"] * 3, ["VSS"] * 2)] * 4 + [dummy_end]
unit_rows = [[dummy_end] + [([drain(2 * m, row), "VSS", drain(2 * m + 1, row)], ["NG", "NG"]) for m in range(4)]
             + [dummy_end] for row in range(8)]
stack = [dummy_row] + unit_rows[::-1] + [dummy_row]
height = reach(UNIT, stack, "VSS")
array_top = reach(UNIT, [dummy_row], "VSS")
for pair in range(5):
    y = -pair * (2 * height + ROW_GAP)
    array_right = layout.mos_row((0.0, y, 1), UNIT, stack[2 * pair], "VSS")
    layout.mos_row((0.0, y - ROW_GAP, -1), UNIT, stack[2 * pair + 1], "VSS")

# logic above the right end of the array, next to the risers, to keep X and Y short
slices = [(f"T{bit}", ("X", f"D{bit}", "Y")) for bit in range(5, -1, -1)]
slices += [("HALF", ("VDD", "DH", "Y")), ("EN", None)]
logic_x = array_right - (len(slices) - 1) * SLICE_PITCH - TAP_X - 0.41
logic_y = array_top + 1.0 - (LOW_TOP - len(LOW_BANDS) * BUS_PITCH + 0.3)
for index, (pin, steer) in enumerate(slices):
    logic_slice(logic_x + index * SLICE_PITCH, logic_y, pin, steer)
box("nwell", logic_x - 1.2, logic_y + 0.6, array_right + 1.0, logic_y + P_LOW + P_W + 1.0)
for net, ylo in [("VDD", VDD_BAND), ("VSS", VSS_BAND)] + [
        (net, LOW_TOP - k * BUS_PITCH - BUS_H) for k, net in enumerate(LOW_BANDS)]:
    layout.buses.append((net, logic_y + ylo, logic_y + ylo + BUS_H, logic_x - 0.8))

# bias diode and pb units left of the logic
# their buses cross the logic where it has no metal2, the diode's above its VDD bus and the pb units'
# between its VSS and VDD buses
diode_row = [island("A" * DIODE_FINGERS, {"A": "NG"}, {"A": "NG"}, "VSS", 1)] * (DIODE_UNITS // DIODE_FINGERS)
diode_y = logic_y + VDD_BAND + BUS_H + 0.3 - DIODE["w"] - 0.2
diode_right = layout.mos_row((0.0, diode_y, 1), DIODE, diode_row, "VSS")
leg_row = [island("AA", {"A": "NG"}, {"A": "PB"}, "VDD", 1)]
leg_x = diode_right + 4.0
leg_y = logic_y + VSS_BAND + BUS_H + 0.3 - LEG["w"] / LEG["fingers"] - 0.2
leg_right = leg_x + layout.mos_row((leg_x, leg_y, 1), LEG, leg_row, "VDD")
box("nwell", leg_x - 1.0, leg_y - 1.0, leg_right + 1.0, leg_y + LEG["w"] / LEG["fingers"] + 1.0)

# risers, the drain risers spread out as their buses are shielded
nets = ["VDD", "VSS", "PB", "NG", "D5", "D4", "D3", "D2", "D1", "D0", "DH", "X", "Y"]
pitches = [RISER_PITCH if net in ("VDD", "VSS", "PB", "X", "Y") else 2.5 * RISER_PITCH for net in nets]
riser_x = {net: array_right + 1.5 + sum(pitches[:i]) for i, net in enumerate(nets)}
layout.route(riser_x, unlabelled=("NG", "D5", "D4", "D3", "D2", "D1", "D0", "DH"))
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/trim_dac.gds")
