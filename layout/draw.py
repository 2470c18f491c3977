import os

import gdstk

# gds layers
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "polyres": (66, 13),
    "rpm": (86, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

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

# gates shorter than this are contacted one cut on a pad
SHORT_GATE = 1.0

# res_high_po heads and contact slots, as the kit's device generator draws them
RES_HEAD = 2.08
RES_SLOT = 2.16


def snap(value):
    return round(value / 0.005) * 0.005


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
    return device["w"] / device["fingers"] + 0.2 + levels * bus_pitch(device)


def bus_pitch(device):
    # a shielded row puts a bus of its body net between every two of its own
    return 2 * BUS_PITCH if device.get("shielded") else BUS_PITCH


class Drawing:
    """One cell: boxes in um, and the metal2 buses that route() joins to metal1 risers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.buses = []

    def box(self, layer, x0, y0, x1, y1, frame=(0.0, 0.0, 1)):
        ox, oy, sy = frame
        ya, yb = oy + sy * y0, oy + sy * y1
        self.cell.add(gdstk.rectangle(
            (snap(ox + min(x0, x1)), snap(min(ya, yb))),
            (snap(ox + max(x0, x1)), snap(max(ya, yb))),
            layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1, frame=(0.0, 0.0, 1)):
        # an array of square cuts centred in the window; each cut starts on the grid so that it keeps its size
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = (x0 + x1 - (nx - 1) * pitch - size) / 2
        sy = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(sx + i * pitch), snap(sy + j * pitch)
                self.box(layer, x, y, x + size, y + size, frame)

    def via1(self, xc, yc, frame=(0.0, 0.0, 1)):
        self.box("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075, frame)

    def via2(self, xc, yc):
        self.box("via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)

    def via3(self, xc, yc):
        self.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)

    def label(self, net, x, y, layer="met1"):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def mos_row(self, frame, device, row, body):
        # in the row's own frame the diffusion spans y = 0 to the finger width, the
        # outer buses lie above it and the inner gate bus below it
        box, cuts, via1 = self.box, self.cuts, self.via1
        finger = device["w"] / device["fingers"]
        length = device["l"]
        sd = device.get("sd", SD)
        pitch = sd + length
        levels, inner_gate = bus_levels(row, body)

        def band(net):
            k = levels.index(net)
            return finger + 0.2 + k * bus_pitch(device), finger + 0.2 + k * bus_pitch(device) + BUS_H

        # islands side by side, with a tap at each end that the next island shares
        tap_implant = "nsdm" if device["pmos"] else "psdm"
        x = 0.0
        columns = [(x, TAP_W, body)]
        poles = []
        for strips, gates in row:
            x0 = x + TAP_W + TAP_GAP
            x1 = x0 + len(strips) * sd + len(gates) * length
            box("diff", x0, 0, x1, finger, frame)
            box("psdm" if device["pmos"] else "nsdm", x0 - TAP_GAP / 2, -0.125, x1 + TAP_GAP / 2, finger + 0.125, frame)
            box(tap_implant, x - 0.125, -0.125, x0 - TAP_GAP / 2, finger + 0.125, frame)
            box(tap_implant, x1 + TAP_GAP / 2, -0.125, x1 + TAP_GAP + TAP_W + 0.125, finger + 0.125, frame)
            if device["lvt"]:
                box("lvtn", x0, -0.18, x1, finger + 0.18, frame)
            box("npc", x0, finger + 0.265, x1, finger + 0.635, frame)
            if inner_gate:
                box("npc", x0, -0.635, x1, -0.265, frame)
            columns += [(x0 + i * pitch, sd, net) for i, net in enumerate(strips)]
            poles += [(x0 + sd + j * pitch, net) for j, net in enumerate(gates)]
            x = x1 + TAP_GAP
            columns.append((x, TAP_W, body))

        # source and drain strips, and the taps
        for xs, width, net in columns:
            xc = xs + width / 2
            if width == TAP_W:
                box("tap", xs, 0, xs + width, finger, frame)
            box("li", xc - 0.085, 0, xc + 0.085, finger, frame)
            cuts("licon", 0.17, 0.34, xc - 0.085, 0.08, xc + 0.085, finger - 0.08, frame)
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
            if length < SHORT_GATE:
                self.short_gate(xg, length, offset, band(net) if outer else (-0.7, -0.2), frame)
                continue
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
        if device.get("shielded"):
            spans += [(body, (band(net)[0] + BUS_PITCH, band(net)[1] + BUS_PITCH)) for net in levels[:-1]]
        for net, (ylo, yhi) in spans:
            ya, yb = sorted((oy + sy * ylo, oy + sy * yhi))
            self.buses.append((net, ya, yb, ox - 0.2))
        return x + TAP_W

    def short_gate(self, xg, length, offset, band, frame):
        # a gate under 1 um gets one contact on a poly pad, and its strips must be at least sd = 0.8 - l wide
        box = self.box
        xc = xg + length / 2
        ya, yb = offset(0.265, 0.635)
        box("poly", xc - 0.165, ya, xc + 0.165, yb, frame)
        ya, yb = offset(0.365, 0.535)
        box("licon", xc - 0.085, ya, xc + 0.085, yb, frame)
        box("mcon", xc - 0.085, ya, xc + 0.085, yb, frame)
        ya, yb = offset(0.285, 0.615)
        box("li", xc - 0.165, ya, xc + 0.165, yb, frame)
        ylo, yhi = band
        ya = offset(0.2, 0.2)[0]
        box("met1", xc - 0.13, min(ya, ylo), xc + 0.13, max(ya, yhi), frame)
        self.via1(xc, (ylo + yhi) / 2, frame)

    def mos_array(self, x, y, device, rows, body):
        # two rows facing each other across the row gap below y, a pmos array in an n-well on its body net
        finger = device["w"] / device["fingers"]
        right = x + self.mos_row((x, y, 1), device, rows[0], body)
        self.mos_row((x, y - ROW_GAP, -1), device, rows[1], body)
        if device["pmos"]:
            self.box("nwell", x - 1.0, y - ROW_GAP - finger - 1.0, right + 1.0, y + finger + 1.0)
        return right, y + reach(device, rows, body), y - ROW_GAP - reach(device, rows, body)

    def resistor(self, x, y, width, length):
        # one straight res_high_po bar from y up, with the generator's heads and slots
        # returns the centres of its bottom and top heads, each met1 pad 2.16 um tall
        box = self.box
        top = y + length + 2 * RES_HEAD
        box("poly", x, y, x + width, top)
        box("polyres", x, y + RES_HEAD, x + width, top - RES_HEAD)
        rpm = max(width + 0.4, 1.27)
        box("rpm", x + (width - rpm) / 2, y - 0.2, x + (width + rpm) / 2, top + 0.2)
        box("psdm", x - 0.11, y - 0.11, x + width + 0.11, top + 0.11)
        box("npc", x - 0.095, y - 0.095, x + width + 0.095, top + 0.095)
        slots = max(1, int((width - 0.51 + 0.52) / 0.71 + 1e-6))
        slot_x = x + (width - slots * 0.19 - (slots - 1) * 0.52) / 2
        for y0 in (y, top - RES_SLOT):
            for i in range(slots):
                box("licon", slot_x + i * 0.71, y0 + 0.08, slot_x + i * 0.71 + 0.19, y0 + 2.08)
            box("li", x, y0, x + width, y0 + RES_SLOT)
            self.cuts("mcon", 0.17, 0.36, x + 0.08, y0 + 0.08, x + width - 0.08, y0 + 2.08)
            pad = max(width - 0.1, 0.32)
            box("met1", x + (width - pad) / 2, y0 + 0.03, x + (width + pad) / 2, y0 + 2.13)
        xc = x + width / 2
        return (xc, y + RES_SLOT / 2), (xc, top - RES_SLOT / 2)

    def mim(self, x, y, side):
        # cap_mim_m3_1, bottom plate on metal3 0.2 um wider, top plate on metal4 over the via3 field
        self.box("capm", x, y, x + side, y + side)
        self.box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
        self.box("met4", x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
        self.cuts("via3", 0.2, 0.4, x + 0.45, y + 0.45, x + side - 0.45, y + side - 0.45)

    def route(self, riser_x, unlabelled=()):
        # buses on metal2, risers on metal1, one riser a net, labelled at its middle
        for net, ylo, yhi, xleft in self.buses:
            xr = riser_x[net]
            self.box("met2", min(xleft, xr - RISER_W / 2), ylo, max(xleft, xr + RISER_W / 2), yhi)
            self.via1(xr, (ylo + yhi) / 2)
        for net, xr in riser_x.items():
            spans = [(ylo, yhi) for n, ylo, yhi, _ in self.buses if n == net]
            ylo, yhi = min(s[0] for s in spans), max(s[1] for s in spans)
            self.box("met1", xr - RISER_W / 2, ylo, xr + RISER_W / 2, yhi)
            if net not in unlabelled:
                self.label(net, xr, (ylo + yhi) / 2)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(path)

    def device_row(self, x, top, islands, body, pmos, lvt=False, centred=False, local=()):
        # a row below top of small devices on islands (strips, gates, w, l) between taps, strips strapped up to
        # the buses above and gates contacted below, with no contact on a strip named None (an inner stack node)
        # a local pair (a, b) shares one track that stays in the row, a left of the centre and b right of it,
        # and (a, a) spans the row; returns the right, the bottom and the local pieces as (net, side, ylo, yhi)
        box, cuts, via1 = self.box, self.cuts, self.via1

        # short gates widen their strips, so that neighbouring gate pads keep the poly spacing
        strip = lambda l: max(SD, 0.48 - l)
        width = TAP_W + sum(2 * TAP_GAP + TAP_W + len(s) * strip(l) + len(g) * l for s, g, _, l in islands)
        if centred:
            x -= width / 2
        centre = x + width / 2
        tallest = max(w for _, _, w, _ in islands)

        # places of the taps, islands, strips and gates
        taps, spans, strips_at, gates_at = [x], [], [], []
        for strips, gates, w, l in islands:
            sd = strip(l)
            x0 = taps[-1] + TAP_W + TAP_GAP
            x1 = x0 + len(strips) * sd + len(gates) * l
            spans.append((x0, x1, w))
            strips_at += [(x0 + i * (sd + l) + sd / 2, w, net) for i, net in enumerate(strips) if net]
            gates_at += [(x0 + sd + j * (sd + l), l, w, net) for j, net in enumerate(gates)]
            taps.append(x1 + TAP_GAP)

        def track(xc, net):
            side = (xc > centre + 0.001) - (xc < centre - 0.001)
            for pair in local:
                if pair == (net, net) or (side < 0 and pair[0] == net) or (side > 0 and pair[1] == net):
                    return pair
            return net

        above = list(dict.fromkeys([track(xc, net) for xc, _, net in strips_at] + [body]))
        below = list(dict.fromkeys(track(xg + l / 2, net) for xg, l, _, net in gates_at))

        # buses 0.32 um tall, the least that keeps 0.085 um of metal around a via1 on two sides
        pitch, height = 0.5, 0.32
        base = top - tallest - 0.2 - (len(above) - 1) * pitch - height
        upper = {key: base + tallest + 0.2 + k * pitch for k, key in enumerate(above)}
        lower = {key: base - 0.2 - height - k * pitch for k, key in enumerate(below)}
        implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")

        def column(xc, w, net):
            y = upper[track(xc, net)]
            box("li", xc - 0.085, base, xc + 0.085, base + w)
            cuts("licon", 0.17, 0.34, xc - 0.085, base + 0.08, xc + 0.085, base + w - 0.08)
            cuts("mcon", 0.17, 0.36, xc - 0.085, base + 0.06, xc + 0.085, base + w - 0.06)
            box("met1", xc - STRAP / 2, base, xc + STRAP / 2, y + height)
            via1(xc, y + height / 2)

        for xs in taps:
            box("tap", xs, base, xs + TAP_W, base + tallest)
            box(tap_implant, xs - TAP_GAP / 2, base - 0.125, xs + TAP_W + TAP_GAP / 2, base + tallest + 0.125)
            column(xs + TAP_W / 2, tallest, body)

        for x0, x1, w in spans:
            box("diff", x0, base, x1, base + w)
            box(implant, x0 - TAP_GAP / 2, base - 0.125, x1 + TAP_GAP / 2, base + w + 0.125)
            if lvt:
                box("lvtn", x0, base - 0.18, x1, base + w + 0.18)
            box("npc", x0, base - 0.635, x1, base - 0.265)
        for xc, w, net in strips_at:
            column(xc, w, net)
        for xg, l, w, net in gates_at:
            xc = xg + l / 2
            y = lower[track(xc, net)]
            box("poly", xg, base - 0.615, xg + l, base + w + 0.15)
            box("poly", xc - 0.135, base - 0.615, xc + 0.135, base - 0.285)
            box("licon", xc - 0.085, base - 0.535, xc + 0.085, base - 0.365)
            box("li", xc - 0.115, base - 0.615, xc + 0.115, base - 0.285)
            box("mcon", xc - 0.085, base - 0.535, xc + 0.085, base - 0.365)
            box("met1", xc - 0.13, min(y, base - 0.6), xc + 0.13, base - 0.2)
            via1(xc, y + height / 2)

        # routed buses, and the local pieces
        right = taps[-1] + TAP_W
        pieces = []
        for key, y in list(upper.items()) + list(lower.items()):
            if key not in local:
                self.buses.append((key, y, y + height, x - 0.2))
            elif key[0] == key[1]:
                box("met2", x - 0.2, y, right + 0.2, y + height)
                pieces.append((key[0], 0, y, y + height))
            else:
                box("met2", x - 0.2, y, centre - 0.2, y + height)
                box("met2", centre + 0.2, y, right + 0.2, y + height)
                pieces += [(key[0], -1, y, y + height), (key[1], 1, y, y + height)]
        return right, min(lower.values()), pieces
