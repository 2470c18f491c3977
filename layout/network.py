#!/usr/bin/env python3

import sys

from draw import RES_HEAD, RES_SLOT, Drawing

# unit res_high_po, as in spice/network.spice
UNIT_W = 2.85
UNIT_L = 34.0
GAP = 0.65
PITCH = UNIT_W + GAP
DUMMIES = 2
HAIRPINS = 40
CF_SIDE = 11.0

# tracks below the open heads, nearest first
TRACK_H = 0.8
TRACK_PITCH = 1.4
TRACKS = ["sum", "input", "split", "end", "crossing"]
RING_GAP = 2.0
RING_W = 0.6

# hairpins of two units, numbered left to right: the left half runs P N P N and the right half mirrors it,
# so that every group below has its centroid at the array's centre
# the p side opens its heads at the bottom, the n side at the top
SIDES = {
    "p": dict(nets=dict(input="INP", split="QP", sum="P", end="REF"), frame=1,
              r1=(16, 18, 21, 23), r2=list(range(25, 40, 2)) + list(range(0, 15, 2))),
    "n": dict(nets=dict(input="INN", split="QN", sum="FB", end="OUT"), frame=-1,
              r1=(17, 19, 20, 22), r2=list(range(24, 39, 2)) + list(range(1, 16, 2))),
}

# port labels, offset from the array's centre so that they can be read apart
LABEL_SHIFT = dict(split=-7.0, input=0.0, sum=7.0)

HEIGHT = UNIT_L + 2 * RES_HEAD
HEAD_Y = RES_SLOT / 2

# a linear gradient along the row cancels in r2/r1 only while every group is centred
for side in SIDES.values():
    for group in (side["r1"], side["r2"]):
        assert 2 * sum(group) == len(group) * (HAIRPINS - 1), group

layout = Drawing("network")
box, cuts, via1 = layout.box, layout.cuts, layout.via1


def bar_x(hairpin, bar):
    # left edge of the hairpin's left ("L") or right ("R") bar
    return (DUMMIES + 2 * hairpin + (bar == "R")) * PITCH


def head_x(hairpin, bar):
    return bar_x(hairpin, bar) + UNIT_W / 2


def track_span(index):
    top = -0.6 - index * TRACK_PITCH
    return top - TRACK_H, top


# resistor array with its dummies
bars = 2 * HAIRPINS + 2 * DUMMIES
for i in range(bars):
    layout.resistor(i * PITCH, 0.0, UNIT_W, UNIT_L)
right = bars * PITCH - GAP
centre = right / 2

# one implant and rpm window over the whole row, to avoid narrow slivers between bars
box("rpm", -0.2, -0.2, right + 0.2, HEIGHT + 0.2)
box("psdm", -0.11, -0.11, right + 0.11, HEIGHT + 0.11)
box("npc", -0.095, -0.095, right + 0.095, HEIGHT + 0.095)

# substrate ring on VSS
ring_x0, ring_x1 = -RING_GAP - RING_W, right + RING_GAP + RING_W
margin = 1.0 - track_span(len(TRACKS) - 1)[0]
ring_y0, ring_y1 = -margin - RING_W, HEIGHT + margin + RING_W
ring = [
    (ring_x0, ring_y0, ring_x1, ring_y0 + RING_W, True),
    (ring_x0, ring_y1 - RING_W, ring_x1, ring_y1, True),
    (ring_x0, ring_y0 + RING_W, ring_x0 + RING_W, ring_y1 - RING_W, False),
    (ring_x1 - RING_W, ring_y0 + RING_W, ring_x1, ring_y1 - RING_W, False),
]
for x0, y0, x1, y1, across in ring:
    box("tap", x0, y0, x1, y1)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("li", x0, y0, x1, y1)
    box("met1", x0, y0, x1, y1)
    inset = (0.15, 0.2) if across else (0.2, 0.15)
    cuts("licon", 0.17, 0.5, x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1])
    cuts("mcon", 0.17, 0.5, x0 + inset[0], y0 + inset[1], x1 - inset[0], y1 - inset[1])
layout.label("VSS", ring_x0 + RING_W / 2, HEIGHT / 2)

# dummies, both heads strapped to the ring
for head_y in (0.0, HEIGHT - RES_SLOT):
    box("met1", ring_x0, head_y + 0.03, (DUMMIES - 1) * PITCH + UNIT_W - 0.05, head_y + 2.13)
    box("met1", right - (DUMMIES - 1) * PITCH - UNIT_W + 0.05, head_y + 0.03, ring_x1, head_y + 2.13)

# feed-forward caps right of the ring, one for each side
cf_x = ring_x1 + 2.0
cf_y = HEIGHT / 2 - 1.0 - CF_SIDE


def draw_side(side):
    nets, frame = side["nets"], (0.0, 0.0 if side["frame"] > 0 else HEIGHT, side["frame"])
    r1_outer_a, r1_inner_a, r1_inner_b, r1_outer_b = side["r1"]
    r2 = side["r2"]

    # closed ends: the two bars of every hairpin joined on metal1
    for hairpin in side["r1"] + tuple(r2):
        box("met1", bar_x(hairpin, "L") + 0.05, HEIGHT - RES_SLOT + 0.03,
            bar_x(hairpin, "R") + UNIT_W - 0.05, HEIGHT - 0.03, frame)

    # jumpers between open heads, metal2 over the other side's closed ends
    jumpers = [((r1_outer_a, "R"), (r1_inner_a, "L")), ((r1_inner_b, "R"), (r1_outer_b, "L"))]
    jumpers += [((a, "R"), (b, "L")) for a, b in zip(r2, r2[1:]) if b == a + 2]
    for start, stop in jumpers:
        box("met2", head_x(*start) - 1.0, HEAD_Y - 0.75, head_x(*stop) + 1.0, HEAD_Y + 0.75, frame)
        for head in (start, stop):
            xc = head_x(*head)
            cuts("via1", 0.15, 0.32, xc - 0.9, HEAD_Y - 0.65, xc + 0.9, HEAD_Y + 0.65, frame)

    # stubs from the open heads down to the tracks
    crossing = next(a for a, b in zip(r2, r2[1:]) if b != a + 2)
    stubs = {
        "sum": [(r1_inner_a, "R"), (r1_inner_b, "L"), (r2[0], "L")],
        "input": [(r1_outer_a, "L"), (r1_outer_b, "R")],
        "split": [(r1_outer_a, "R"), (r1_outer_b, "L")],
        "end": [(r2[-1], "R")],
        "crossing": [(crossing, "R"), (r2[r2.index(crossing) + 1], "L")],
    }
    spans = {}
    for track, heads in stubs.items():
        ylo, yhi = track_span(TRACKS.index(track))
        for head in heads:
            xc = head_x(*head)
            box("met1", xc - 0.5, ylo, xc + 0.5, HEAD_Y, frame)
            cuts("via1", 0.15, 0.32, xc - 0.4, ylo + 0.1, xc + 0.4, yhi - 0.1, frame)
        xs = [head_x(*head) for head in heads]
        spans[track] = [min(xs) - 0.5, max(xs) + 0.5, ylo, yhi]

    # sum and end tracks run on to the cap
    spans["sum"][1] = cf_x + 9.5
    spans["end"][1] = cf_x + 3.5
    for track, (x0, x1, ylo, yhi) in spans.items():
        box("met2", x0, ylo, x1, yhi, frame)
        if track in nets:
            xc = centre + LABEL_SHIFT[track] if track in LABEL_SHIFT else (x0 + x1) / 2
            layout.label(nets[track], xc, frame[1] + frame[2] * (ylo + yhi) / 2, "met2")

    # cap: top plate (metal4) on the sum net, bottom plate (metal3) on the end net
    layout.mim(cf_x, cf_y if frame[2] > 0 else HEIGHT - cf_y - CF_SIDE, CF_SIDE)
    ylo, yhi = spans["end"][2:]
    box("met3", cf_x + 0.5, ylo, cf_x + 3.5, cf_y, frame)
    cuts("via2", 0.2, 0.4, cf_x + 0.6, ylo + 0.1, cf_x + 3.4, yhi - 0.1, frame)
    ylo, yhi = spans["sum"][2:]
    box("met3", cf_x + 6.5, ylo - 0.1, cf_x + 9.5, yhi + 0.1, frame)
    cuts("via2", 0.2, 0.4, cf_x + 6.6, ylo + 0.1, cf_x + 9.4, yhi - 0.1, frame)
    cuts("via3", 0.2, 0.4, cf_x + 6.6, ylo, cf_x + 9.4, yhi, frame)
    box("met4", cf_x + 6.5, ylo - 0.1, cf_x + 9.5, cf_y + 1.0, frame)


for side in SIDES.values():
    draw_side(side)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/network.gds")
