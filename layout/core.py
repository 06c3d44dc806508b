#!/usr/bin/env python3

import sys
from pathlib import Path

import gdstk

# SIZES
# One row an instance of circuits/ota.spice, autozero.spice, reset.spice and core.spice, in um.
# Transistors: model, total W, L, fingers, and for a PMOS source on SUM or INM its drawn as and ps.
# Capacitors: the cap_mim_m3_1's w and l, then those of the cap_mim_m3_2 stacked over it.
# Fingers stay in the schematic device's model bin (W under 0.55, 1, 3, 5, 7 um, or wider).
SIZES = {
    "xtail": ("pfet_01v8_lvt", 40, 2, 4),
    "xref_copy": ("pfet_01v8_lvt", 2, 2, 1),
    "xin1": ("pfet_01v8_lvt", 80, 4, 4),
    "xin2": ("pfet_01v8_lvt", 80, 4, 4),
    "xld1": ("nfet_01v8", 4, 8, 1),
    "xld2": ("nfet_01v8", 4, 8, 1),
    "xref_diode": ("nfet_01v8", 2, 8, 1),
    "xref_sink": ("nfet_01v8", 2, 8, 1),
    "xdrv": ("nfet_01v8", 40, 8, 4),
    "xsrc": ("pfet_01v8_lvt", 560, 8, 28),
    "xsrc_diode": ("pfet_01v8_lvt", 40, 8, 2),
    "xsw_cc": ("nfet_01v8", 2, 0.15, 1),
    "xsw_az": ("nfet_01v8", 2, 0.15, 1),
    "xsw_rst": ("nfet_01v8", 2, 0.15, 1),
    "xaz_n": ("nfet_01v8", 1, 0.15, 1),
    "xaz_p": ("pfet_01v8_lvt", 1, 0.35, 1, 1.4, 11),
    "xsum_n": ("nfet_01v8", 0.42, 0.15, 1),
    "xsum_p": ("pfet_01v8_lvt", 0.42, 0.35, 1, 0.6, 5.5),
    "xrst_n": ("nfet_01v8", 0.42, 0.15, 1),
    "xrst_p": ("pfet_01v8_lvt", 0.42, 0.35, 1, 0.6, 5.5),
    "xcaz": ("mim", 79, 79, 79, 79),  # xcaz1 under xcaz2
    "xcint": ("mim", 3.05, 3.05),
    "xcc1": ("mim", 22.2, 22.2),
    "xcc3": ("mim", 31.4, 31.4),
    "xcc2": ("mim", 122, 122),
    "xrz": ("res_high_po", 0.35, 11),
}
MOS = {name: row[:4] for name, row in SIZES.items() if "fet" in row[0]}
HELD = {name: row[4:] for name, row in SIZES.items() if len(row) == 6}
MIM = {name[1:]: (row[1:3], row[3:5] or None) for name, row in SIZES.items() if row[0] == "mim"}
RZ = SIZES["xrz"][1:]

# CONNECTIONS
# drain, gate, source, body; nets of the core, with the OTA's inner nets under their flat names
NETS = {
    "xtail": ("tail", "vbp", "vdd", "vdd"),
    "xref_copy": ("bias_n", "vbp", "vdd", "vdd"),
    "xin1": ("x1", "inm", "tail", "tail"),
    "xin2": ("x2", "vref", "tail", "tail"),
    "xld1": ("x1", "x1", "vss", "vss"),
    "xld2": ("x2", "x1", "vss", "vss"),
    "xref_diode": ("bias_n", "bias_n", "vss", "vss"),
    "xref_sink": ("src_gate", "bias_n", "vss", "vss"),
    "xdrv": ("out", "x2", "vss", "vss"),
    "xsrc": ("out", "src_gate", "vdd", "vdd"),
    "xsrc_diode": ("src_gate", "src_gate", "vdd", "vdd"),
    "xsw_cc": ("ccn", "cc", "cc3", "vss"),
    "xsw_az": ("ccn", "az", "cc2", "vss"),
    "xsw_rst": ("ccn", "rst", "cc2", "vss"),
    "xaz_n": ("out", "az", "inm", "vss"),
    "xaz_p": ("out", "az_b", "inm", "vdd"),
    "xsum_n": ("vref", "sum_az", "in", "vss"),
    "xsum_p": ("vref", "sum_az_b", "in", "vdd"),
    "xrst_n": ("out", "rst", "in", "vss"),
    "xrst_p": ("out", "rst_b", "in", "vdd"),
}
# labels of the OTA's inner nets, as the extracted netlist names them
INNER = {"tail": "xota_tail", "x1": "xota_x1", "x2": "xota_x2"}

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "cap2m": (97, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# RULES, nm
GRID = 5
REGION = 290        # contacted source or drain between gates
POLY_END = 130      # gate past diffusion
WELL_OVER = 180     # n-well around p+ diffusion and n-tap
IMPLANT_OVER = 125
LVT_OVER = 180
TRACK = 800         # pitch of straps, gate bars and bus lines
WIRE = 300          # width of straps and bus lines
OUTER_GAP = 2000    # extra room between a held node's strap and its neighbours


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.boxes = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.boxes.append((layer, x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x) / 1000, snap(y) / 1000), layer=number, texttype=kind))

    def write(self, path):
        by_layer = {}
        for layer, x0, y0, x1, y1 in self.boxes:
            by_layer.setdefault(layer, []).append(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000)))
        for layer, shapes in by_layer.items():
            number, kind = LAYER[layer]
            for shape in gdstk.boolean(shapes, [], "or", precision=1e-4, layer=number, datatype=kind):
                self.cell.add(shape)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(path)


# CONTACTS AND VIAS
# cut, lower enclosure, upper enclosure (nm); pads are square
VIA = {
    "mcon": ("li", "met1", 170, 0, 60),
    "via1": ("met1", "met2", 150, 85, 85),
    "via2": ("met2", "met3", 200, 85, 150),
    "via3": ("met3", "met4", 200, 150, 150),
    "via4": ("met4", "met5", 800, 190, 400),
}
BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2",
           ("met3", "met4"): "via3", ("met4", "met5"): "via4"}


def via(d, x, y, lower, upper):
    """A stack of vias centred on (x, y) from metal lower to metal upper."""
    first, last = METALS.index(lower), METALS.index(upper)
    for bottom, top in zip(METALS[first:last], METALS[first + 1:last + 1]):
        cut = BETWEEN[bottom, top]
        _, _, size, below, above = VIA[cut]
        half = size // 2
        d.box(cut, x - half, y - half, x + half, y + half)
        pad = half + below
        d.box(bottom, x - pad, y - pad, x + pad, y + pad)
        pad = half + above
        d.box(top, x - pad, y - pad, x + pad, y + pad)
    if lower == "li":
        d.box("li", x - 85, y - 165, x + 85, y + 165)  # li area


# TRANSISTOR ROWS

class Finger:
    def __init__(self, device, net=None):
        self.device = device
        if device:
            model, width, length, count = MOS[device]
            self.width, self.length = nm(width / count), nm(length)
            self.drain, self.gate, self.source, _ = NETS[device]
        else:
            self.width, self.length = None, None
            self.drain = self.gate = self.source = net
        self.left = self.right = None


def orient(fingers):
    """Sets each finger's left and right net so that neighbours share diffusion, sources outermost where possible."""
    real = [f for f in fingers if f.device]
    options = [((f.source, f.drain), (f.drain, f.source)) for f in real]
    cost = [{} for _ in real]
    for choice, (left, right) in enumerate(options[0]):
        cost[0][choice] = (0 if left == real[0].source else 1, None)
    for index in range(1, len(real)):
        for choice, (left, right) in enumerate(options[index]):
            best = None
            for before, (total, _) in cost[index - 1].items():
                step = total + (0 if options[index - 1][before][1] == left else 10)
                if best is None or step < best[0]:
                    best = (step, before)
            cost[index][choice] = best
    last = min(cost[-1], key=lambda choice: cost[-1][choice][0] + (0 if options[-1][choice][1] == real[-1].source else 1))
    for index in range(len(real) - 1, -1, -1):
        real[index].left, real[index].right = options[index][last]
        last = cost[index][last][1]
    for index, finger in enumerate(fingers):
        if not finger.device:
            neighbour = fingers[index + 1] if index == 0 else fingers[index - 1]
            net = neighbour.left if index == 0 else neighbour.right
            finger.left = finger.right = finger.drain = finger.gate = finger.source = net


class Row:
    """Fingers on one line of diffusion, broken where neighbours share no net. Gate bars run on li above the
    diffusion, sources and drains drop on met1 to met2 straps below it, and the well or substrate tap runs above
    the bars. Every net leaves at the left end on met2. In a split row only the held net (outer) keeps its strap
    below; the others cross the bars and the tap to straps beyond them."""

    def __init__(self, fingers, kind, lvt=False, body=None, held=None, dummy_length=None, outer=None, split=False):
        self.fingers, self.kind, self.lvt, self.body = fingers, kind, lvt, body
        self.held = held or {}
        self.outer, self.split = outer, split
        for finger in fingers:
            if not finger.device:
                finger.length = dummy_length
        orient(fingers)
        for finger in fingers:
            if not finger.device:
                finger.width = max(f.width for f in fingers if f.device)

    def draw(self, d, x0, y0, flip=False):
        """Draws the row with its left end at x0 and the bottom of its diffusion at y0 (its top, flipped).
        Returns {net: [(x, y), ...]}, the met2 exits at the left end; sets self.box."""
        sign = -1 if flip else 1

        def box(layer, a, b, c, e):
            d.box(layer, x0 + a, y0 + sign * b, x0 + c, y0 + sign * e)

        exits = {}

        def leave(net, y):
            exits.setdefault(net, []).append((x0, y0 + sign * y))

        fingers = self.fingers
        segments, current = [], [fingers[0]]
        for before, finger in zip(fingers, fingers[1:]):
            if before.right == finger.left and before.width == finger.width:
                current.append(finger)
            else:
                segments.append(current)
                current = [finger]
        segments.append(current)

        # diffusion, regions and gates from left to right
        bars = []
        for finger in fingers:
            if finger.device and finger.gate not in bars:
                bars.append(finger.gate)
        x = 1500 + 400 * len(bars)
        regions, gates, starts = [], [], []
        for segment in segments:
            width = segment[0].width
            start = segment_start = x
            end = None
            first = segment[0]
            extra = self.held.get((first.device, "left")) if first.device else None
            if extra and first.left == NETS[first.device][2]:
                x = self._held(box, x, width, extra, "left", regions, first.left)
                start = regions[-1][0]
            else:
                regions.append((x, x + REGION, first.left, width))
                x += REGION
            for index, finger in enumerate(segment):
                gates.append((x, x + finger.length, finger, width))
                x += finger.length
                extra = self.held.get((finger.device, "right")) if finger.device and index == len(segment) - 1 else None
                if extra and finger.right == NETS[finger.device][2]:
                    x = self._held(box, x, width, extra, "right", regions, finger.right)
                    end = regions[-1][1]
                else:
                    regions.append((x, x + REGION, finger.right, width))
                    x += REGION
            box("diff", start, 0, end or x, width)
            starts.append(segment_start)
            x += 400
        right = x - 400
        left = min(starts)
        top = max(f.width for f in fingers)

        # vertical plan: straps below, then taps, bars and the far straps above
        inner_tap = self.body and top > 5000
        nets = []
        for _, _, net, _ in regions:
            if net not in nets:
                nets.append(net)
        far = [net for net in nets if self.split and net != self.outer]
        near = [net for net in nets if net not in far]
        if self.outer in near:
            near.remove(self.outer)
            near.append(self.outer)
        first = -2100 if inner_tap else -900
        strap_y = {net: first - TRACK * k - (OUTER_GAP if net == self.outer and k else 0) for k, net in enumerate(near)}
        bar_y = {net: top + 350 + TRACK * k for k, net in enumerate(bars)}
        tap_low = (max(bar_y.values()) + 170 + 500) if bar_y else top + 600
        far_first = tap_low + 410 + 600 if self.body else tap_low
        strap_y.update({net: far_first + TRACK * k for k, net in enumerate(far)})

        # implants and wells
        implant = "psdm" if self.kind == "p" else "nsdm"
        box(implant, left - IMPLANT_OVER, -IMPLANT_OVER, right + IMPLANT_OVER, top + IMPLANT_OVER)
        if self.lvt:
            box("lvtn", left - LVT_OVER, -LVT_OVER, right + LVT_OVER, top + LVT_OVER)

        # sources and drains, each column on met1 to its strap
        for a, b, net, width in regions:
            centre = (a + b) // 2 if b - a == REGION else self._contact_centre(a, b, regions, gates)
            count = max(1, (width - 120 - 170) // 340 + 1)
            span = 170 + 340 * (count - 1)
            low = (width - span) // 2
            for k in range(count):
                box("licon", centre - 85, low + 340 * k, centre + 85, low + 340 * k + 170)
            li_low, li_high = low - 80, low + span + 80
            box("li", centre - 85, li_low, centre + 85, li_high)
            count = max(1, (li_high - li_low - 170) // 360 + 1)
            span = 170 + 360 * (count - 1)
            low = (li_low + li_high - span) // 2
            for k in range(count):
                box("mcon", centre - 85, low + 360 * k, centre + 85, low + 360 * k + 170)
            strap = strap_y[net]
            box("met1", centre - 115, min(strap - 160, low - 60), centre + 115, max(strap + 160, low + span + 60))
            box("via1", centre - 75, strap - 75, centre + 75, strap + 75)
            box("met1", centre - 130, strap - 160, centre + 130, strap + 160)
        for net, y in strap_y.items():
            box("met2", 0, y - WIRE // 2, right + 200, y + WIRE // 2)
            leave(net, y)

        # gates
        heads = {net: [] for net in bars}
        for a, b, finger, width in gates:
            box("poly", a, -POLY_END, b, width + POLY_END)
            centre = (a + b) // 2
            half = max(finger.length, 270) // 2
            if finger.device:
                y = bar_y[finger.gate]
                box("poly", a, width, b, y + 250)
                box("poly", centre - half, y - 80, centre + half, y + 250)
                box("licon", centre - 85, y, centre + 85, y + 170)
                heads[finger.gate].append(centre)
            else:
                # dummy gate tied to the outer diffusion below the row
                y = -500
                box("poly", a, y - 80, b, 0)
                box("poly", centre - half, y - 80, centre + half, y + 250)
                box("licon", centre - 85, y, centre + 85, y + 170)
                box("npc", centre - 185, y - 100, centre + 185, y + 270)
                outer = regions[0] if a < regions[1][0] else regions[-1]
                middle = (outer[0] + outer[1]) // 2
                box("li", min(middle, centre) - 85 - (80 if centre < middle else 0), y,
                    max(middle, centre) + 85 + (80 if centre > middle else 0), y + 170)
                box("li", middle - 85, y, middle + 85, 400)
        for k, net in enumerate(bars):
            y = bar_y[net]
            xs = heads[net]
            # adjacent heads of one net are joined in poly, since narrow heads would sit too close
            for p, q in zip(xs, xs[1:]):
                if q - p < 700:
                    box("poly", p, y - 80, q, y + 250)
            pad = 500 + 400 * k
            box("li", pad - 85, y, max(xs) + 165, y + 170)
            box("npc", min(xs) - 185, y - 100, max(xs) + 185, y + 270)
            box("mcon", pad - 85, y, pad + 85, y + 170)
            box("li", pad - 85, y - 80, pad + 85, y + 250)
            box("met1", pad - 145, y - 75, pad + 145, y + 245)
            box("via1", pad - 75, y + 10, pad + 75, y + 160)
            box("met2", 0, y + 85 - WIRE // 2, pad + 160, y + 85 + WIRE // 2)
            leave(net, y + 85)

        # taps; met1 along the upper tap only where no column crosses it
        high = tap_low
        if self.body:
            if inner_tap:
                self._tap(box, leave, left, right, -1300, self.body)
            self._tap(box, leave, left, right, tap_low, self.body, met1=not far)
            high = tap_low + 410
        if self.kind == "p":
            box("nwell", left - WELL_OVER, (-1300 if inner_tap else 0) - WELL_OVER, right + WELL_OVER, high + WELL_OVER)
        low_edge = min(strap_y.values()) - 400
        high_edge = max([high + WELL_OVER + 100] + [y + 400 for y in strap_y.values()])
        ys = sorted((y0 + sign * low_edge, y0 + sign * high_edge))
        self.box = (x0, ys[0], x0 + right + 400, ys[1])
        return exits

    def _tap(self, box, leave, left, right, low, net, met1=False):
        """A tap strip with its li, leaving at the left end; met1 along it where asked."""
        high = low + 410
        box("tap", left, low, right, high)
        box("nsdm" if self.kind == "p" else "psdm", left - IMPLANT_OVER, low - IMPLANT_OVER,
            right + IMPLANT_OVER, high + IMPLANT_OVER)
        cy = low + 120
        for cx in range(left + 120, right - 120 - 170 + 1, 510):
            box("licon", cx, cy, cx + 170, cy + 170)
        pad = 500
        box("li", pad - 85, cy, right - 40, cy + 170)
        box("mcon", pad - 85, cy, pad + 85, cy + 170)
        box("li", pad - 85, cy - 80, pad + 85, cy + 250)
        if met1:
            for cx in range(left + 120, right - 120 - 170 + 1, 540):
                box("mcon", cx, cy, cx + 170, cy + 170)
            box("met1", pad - 145, cy - 60, right - 60, cy + 230)
        box("met1", pad - 145, cy - 75, pad + 145, cy + 245)
        box("via1", pad - 75, cy + 10, pad + 75, cy + 160)
        box("met2", 0, cy + 85 - WIRE // 2, pad + 160, cy + 85 + WIRE // 2)
        leave(net, cy + 85)

    def _held(self, box, x, width, extra, side, regions, net):
        """A source region drawn to a given area and perimeter: a wide part by the gate and a 0.15 um tail."""
        area, perimeter = extra
        w = width / 1000
        # w a + 0.15 t = area, a + t = (perimeter - 2 w) / 2
        total = (perimeter - 2 * w) / 2
        a = (area - 0.15 * total) / (w - 0.15)
        a, t = nm(a), nm(total) - nm(a)
        if side == "right":
            box("diff", x, 0, x + a, width)
            box("diff", x + a - 10, 0, x + a + t, 150)
            regions.append((x, x + a, net, width))
            return x + a + t
        box("diff", x, 0, x + t, 150)
        box("diff", x + t - 10, 0, x + t + a, width)
        regions.append((x + t, x + t + a, net, width))
        return x + t + a

    def _contact_centre(self, a, b, regions, gates):
        """The contact column of a held node's wide region sits at its far end, away from the other terminal."""
        for g0, g1, _, _ in gates:
            if g1 == a:
                return b - 145
            if g0 == b:
                return a + 145
        return (a + b) // 2


def measure(row, flip=False):
    """The row's box when drawn at the origin."""
    row.draw(Drawing("scratch"), 0, 0, flip)
    return row.box


# MIM CAPACITORS

def mim_top(d, x0, y0, w, l, side):
    """A capm top plate with via3 contacts along one side, under a met4 strip. Returns the strip."""
    d.box("capm", x0, y0, x0 + w, y0 + l)
    if side == "right":
        cx = x0 + w - 240
        ys = list(range(y0 + 140, y0 + l - 140 - 200 + 1, 400))
        for y in ys:
            d.box("via3", cx - 100, y, cx + 100, y + 200)
        strip = (cx - 165, ys[0] - 65, cx + 165, ys[-1] + 265)
    else:
        cy = y0 + 240
        xs = list(range(x0 + 140, x0 + w - 140 - 200 + 1, 400))
        for x in xs:
            d.box("via3", x, cy - 100, x + 200, cy + 100)
        strip = (xs[0] - 65, cy - 165, xs[-1] + 265, cy + 165)
    d.box("met4", *strip)
    return strip


def capacitor(d, name, x0, y0):
    """Draws MIM[name] from x0 on a met3 bottom plate that the caller draws, bottoms at y0.
    A stacked pair has its lower top plate and the upper bottom plate on one met4 (the middle net), and its
    upper top plate (met5) taken down to the bottom plate through an island at x0. Returns the capm box, the
    box of the met4 that carries the middle net (or the lower top plate) and the right end."""
    (w1, l1), upper = MIM[name]
    w1, l1 = nm(w1), nm(l1)
    if not upper:
        capm = (x0, y0, x0 + w1, y0 + l1)
        return capm, mim_top(d, x0, y0, w1, l1, "bottom"), x0 + w1
    w2, l2 = nm(upper[0]), nm(upper[1])
    island = (x0, x0 + 1600)
    cap2m_x0 = island[1] + 1700
    cap2m_x1 = cap2m_x0 + w2
    # the lower plate's contacts lie right of the upper plate, never under it
    capm_x0 = max(cap2m_x1 + 1000 - w1, island[1] + 1500)
    capm = (capm_x0, y0, capm_x0 + w1, y0 + l1)
    column = mim_top(d, capm_x0, y0, w1, l1, "right")
    d.box("cap2m", cap2m_x0, y0, cap2m_x1, y0 + l2)
    middle = (min(cap2m_x0, capm_x0) - 140, y0 - 140, max(cap2m_x1 + 140, column[2]), y0 + max(l1, l2) + 140)
    d.box("met4", *middle)
    vx = cap2m_x0 + 600
    ys = list(range(y0 + 200, y0 + l2 - 200 - 800 + 1, 1600))
    for vy in ys:
        d.box("via4", vx - 400, vy, vx + 400, vy + 800)
    d.box("met5", vx - 800, ys[0] - 310, vx + 800, ys[-1] + 1110)
    iy = y0 + l2 // 2
    ix = (island[0] + island[1]) // 2
    d.box("met5", island[0], iy - 800, vx, iy + 800)
    d.box("met4", island[0], iy - 800, island[1], iy + 800)
    d.box("via4", ix - 400, iy - 400, ix + 400, iy + 400)
    for k in (-1, 1):
        d.box("via3", ix - 100, iy + k * 550 - 100, ix + 100, iy + k * 550 + 100)
    return capm, middle, max(capm[2], middle[2])


def resistor(d, x0, y):
    """res_high_po laid along x from x0, centred on y. Returns the centres of its two met1 ends."""
    width, length = nm(RZ[0]), nm(RZ[1])
    end = 2080
    x1 = x0 + length + 2 * end
    half = width // 2
    d.box("poly", x0, y - half, x1, y + half)
    d.box("polyres", x0 + end, y - half, x1 - end, y + half)
    d.box("rpm", x0 - 200, y - 635, x1 + 200, y + 635)
    d.box("psdm", x0 - 110, y - 285, x1 + 110, y + 285)
    d.box("npc", x0 - 95, y - 270, x1 + 95, y + 270)
    ends = []
    for a, b in ((x0 + 80, x0 + end), (x1 - end, x1 - 80)):
        d.box("licon", a, y - 95, b, y + 95)
        d.box("li", a - 80, y - half, b + 80, y + half)
        for x in range(a + 10, b - 170 + 1, 360):
            d.box("mcon", x, y - 85, x + 170, y + 85)
        d.box("met1", a - 55, y - 145, b + 55, y + 145)
        ends.append(((a + b) // 2, y))
    return ends


# FLOORPLAN
# From the bottom: transistor rows fed by a met3 bus on the left, a met2 channel, the switch strip and the
# capacitors. Caz sits on the left over the INM line, the out plate with Cint and the compensation
# capacitors on the right, and SUM comes down between them.

def build():
    d = Drawing("core")

    def row(names, kind, **options):
        return Row([Finger(name) for name in names], kind, **options)

    drv = row(["xdrv"] * MOS["xdrv"][3], "n", body="vss")
    mirror = row(interleave("xref_diode", "xref_sink") + interleave("xld1", "xld2"), "n", body="vss")
    half = MOS["xsrc"][3] // 2
    source = row(["xsrc"] * half + ["xsrc_diode"] * MOS["xsrc_diode"][3] + ["xsrc"] * (MOS["xsrc"][3] - half),
                 "p", lvt=True, body="vdd")
    tail = row(["xref_copy"] * MOS["xref_copy"][3] + ["xtail"] * MOS["xtail"][3], "p", lvt=True, body="vdd")
    pair = row([None] + centroid("xin1", "xin2") + [None], "p", lvt=True, body="tail",
               dummy_length=nm(MOS["xin1"][2]))

    # BUS
    # INM alone at the edge, then one met3 line a net
    bus_nets = ["vss", "vdd", "vbp", "vref", "out", "tail", "x1", "x2", "bias_n", "src_gate"]
    inm_x = 500
    bus_x = {net: 1500 + TRACK * k for k, net in enumerate(bus_nets)}
    rows_x = 1500 + TRACK * len(bus_nets) + 700
    reach = {net: [] for net in bus_nets}

    def to_bus(exits):
        for net, points in exits.items():
            for x, y in points:
                target = inm_x if net == "inm" else bus_x[net]
                d.box("met2", target - 185, y - WIRE // 2, x, y + WIRE // 2)
                via(d, target, y, "met2", "met3")
                reach.setdefault(net, []).append(y)

    # TRANSISTOR ROWS
    y = 2000
    for each in (drv, mirror, source, tail, pair):
        left, bottom, right, top = measure(each)
        to_bus(each.draw(d, rows_x, y - bottom))
        y += top - bottom + 1500
    rows_right = max(r.box[2] for r in (drv, mirror, source, tail, pair))

    # CHANNEL
    channel_nets = ["x2", "vref", "out", "vdd", "vss", "az", "az_b", "sum_az", "sum_az_b", "rst", "rst_b", "cc"]
    track_y = {net: y + TRACK * k for k, net in enumerate(channel_nets)}
    track_x = {net: [bus_x[net]] if net in bus_x else [] for net in channel_nets}
    for net in channel_nets:
        if net in bus_x:
            via(d, bus_x[net], track_y[net], "met2", "met3")
            reach[net].append(track_y[net])
    y = track_y[channel_nets[-1]] + 1500

    # SWITCH STRIP
    # Drawn upside down: the held node's strap on top, gates and other terminals towards the channel.
    held = {(name, "left"): HELD[name] for name in HELD}
    az_n = row(["xaz_n"], "n", body="vss", outer="inm", split=True)
    az_p = row(["xaz_p"], "p", lvt=True, body="vdd", outer="inm", held=held, split=True)
    cluster = [row(["xrst_n"], "n", body="vss", outer="in", split=True),
               row(["xrst_p"], "p", lvt=True, body="vdd", outer="in", held=held, split=True),
               row(["xsum_p"], "p", lvt=True, body="vdd", outer="in", held=held, split=True),
               row(["xsum_n"], "n", body="vss", outer="in", split=True)]
    comp = row(["xsw_cc", "xsw_az", "xsw_rst"], "n", body="vss", outer="ccn")
    strip = [az_n, az_p, *cluster, comp]
    strip_y = y + max(-measure(r, flip=True)[1] for r in strip)
    jumpers = []

    def strip_row(r, x, keep):
        """Draws a strip row after a margin for its jumpers, which take every exit but those kept down
        to the channel. Returns the kept exits and the row's right end."""
        exits = r.draw(Drawing("scratch"), 0, strip_y, flip=True)
        down = sorted(((py, net) for net, points in exits.items() if net not in keep for _, py in points), reverse=True)
        x_row = x + 600 + TRACK * len(down)
        exits = r.draw(d, x_row, strip_y, flip=True)
        for k, (py, net) in enumerate(down):
            jx = x + 300 + TRACK * k
            d.box("met2", jx - 185, py - WIRE // 2, x_row, py + WIRE // 2)
            via(d, jx, py, "met2", "met3")
            jumpers.append((jx, py, net))
        return {net: exits[net] for net in keep}, r.box[2]

    # Caz's size sets where SUM comes down
    caz_x0 = 200
    scratch = Drawing("scratch")
    _, caz_middle, caz_x1 = capacitor(scratch, "caz", caz_x0, 0)
    sum_x = caz_x1 + 140 + 1500
    out_x0 = sum_x + 14000  # far from INM, which sees out through Caz as lost gain

    x = bus_x[bus_nets[-1]] + 1500
    az_inm = []
    for r in (az_n, az_p):
        kept, x = strip_row(r, x, ("inm",))
        az_inm += kept["inm"]
        x += 1500
    widths = [r.box[2] - r.box[0] for r in cluster]
    x = max(x, sum_x - sum(widths) - 1500 * (len(cluster) - 1) - 3000)
    sum_points = []
    for r in cluster:
        kept, x = strip_row(r, x, ("in",))
        sum_points += kept["in"]
        x += 1500
    out_tab_x = max(x, out_x0 + 1500)
    comp_x = out_tab_x + 1500
    comp_straps, comp_right = strip_row(comp, comp_x, ("ccn", "cc2", "cc3"))
    comp_straps = {net: points[0][1] for net, points in comp_straps.items()}
    rz_x = comp_right + 2000
    rz_ends = resistor(d, rz_x, strip_y - 600)
    strip_top = max(r.box[3] for r in strip)

    # INM from S_az to the INM line
    for px, py in az_inm:
        d.box("met2", inm_x - 185, py - WIRE // 2, px, py + WIRE // 2)
        via(d, inm_x, py, "met2", "met3")

    # SUM over the cluster's held straps
    sum_y = sum_points[0][1]
    d.box("met2", min(px for px, _ in sum_points), sum_y - WIRE // 2,
          max(max(px for px, _ in sum_points) + 1000, sum_x + 300), sum_y + WIRE // 2)

    # CAPACITORS
    band_y0 = strip_top + 3000
    caz_capm, caz_middle, caz_x1 = capacitor(d, "caz", caz_x0, band_y0)
    d.box("met3", caz_x0, band_y0 - 140, caz_x1 + 140, caz_capm[3] + 140)
    d.box("met3", inm_x - 150, min(reach["inm"]) - 185, inm_x + 150, band_y0)
    d.label("met3", "inm", inm_x, min(reach["inm"]))

    # out plate: Cint, then Cc1, Cc3 and Cc2
    (w, l), _ = MIM["cint"]
    cint_capm = (out_x0 + 140, band_y0, out_x0 + 140 + nm(w), band_y0 + nm(l))
    d.box("capm", *cint_capm)
    cint_y = (cint_capm[1] + cint_capm[3]) // 2
    for vy in range(cint_capm[1] + 140, cint_capm[3] - 140 - 200 + 1, 400):
        d.box("via3", cint_capm[0] + 140, vy, cint_capm[0] + 340, vy + 200)
    d.box("met4", cint_capm[0] + 75, cint_capm[1] + 75, cint_capm[0] + 405, cint_capm[3] - 75)
    tops, x, plate_top = {}, cint_capm[2] + 1000, cint_capm[3]
    for name in ("cc1", "cc3", "cc2"):
        capm, tops[name], x = capacitor(d, name, x, band_y0)
        plate_top = max(plate_top, capm[3], tops[name][3] - 140)
        x += 1000
    out_x1 = x - 1000 + 140
    d.box("met3", out_x0, band_y0 - 140, out_x1, plate_top + 140)
    d.label("met3", "out", out_x0 + 500, band_y0)

    # SUM: Caz's met4 to Cint and down to the cluster
    d.box("met4", caz_middle[2] - 400, cint_y - 300, cint_capm[0] + 405, cint_y + 300)
    d.box("met4", sum_x - 300, sum_y - 300, sum_x + 300, cint_y)
    via(d, sum_x, sum_y, "met2", "met4")
    d.label("met4", "in", sum_x, sum_y + 1000)

    # out plate down to its track
    d.box("met3", out_tab_x - 300, track_y["out"] - 185, out_tab_x + 300, band_y0)
    via(d, out_tab_x, track_y["out"], "met2", "met3")
    track_x["out"].append(out_tab_x)

    # compensation capacitors down to the switches' straps
    for k, (name, net) in enumerate((("cc1", "ccn"), ("cc3", "cc3"), ("cc2", "cc2"))):
        top = tops[name]
        tx = max(top[0] + 300, comp_x + 1000 + 1200 * k)
        if tx > top[2] - 300:
            sys.exit(f"the switch row no longer lies under {name}")
        d.box("met4", tx - 300, comp_straps[net] - 300, tx + 300, top[1] + 330)
        via(d, tx, comp_straps[net], "met2", "met4")
        d.box("met2", comp_x, comp_straps[net] - WIRE // 2, tx + 300, comp_straps[net] + WIRE // 2)

    # Rz: one end on ccn, the other down to x2
    (ax, ay), (bx, by) = rz_ends
    d.box("met1", ax - 145, ay - 145, ax + 145, comp_straps["ccn"] + 160)
    via(d, ax, comp_straps["ccn"], "met1", "met2")
    d.box("met2", comp_x, comp_straps["ccn"] - WIRE // 2, ax + 185, comp_straps["ccn"] + WIRE // 2)
    via(d, bx, by, "met1", "met3")
    jumpers.append((bx, by, "x2"))

    # JUMPERS AND TRACKS
    for jx, jy, net in jumpers:
        ty = track_y[net]
        d.box("met3", jx - 150, ty - 185, jx + 150, jy + 185)
        via(d, jx, ty, "met2", "met3")
        track_x[net].append(jx)
    # gate lines run to the right edge, where they are pins
    right_edge = max(rows_right, out_x1, rz_x + nm(RZ[1]) + 6000) + 1000
    for net, xs in track_x.items():
        end = right_edge if net not in bus_x else max(xs) + 185
        d.box("met2", min(xs) - 185, track_y[net] - WIRE // 2, end, track_y[net] + WIRE // 2)
        if net not in bus_x:
            d.label("met2", net, right_edge - 200, track_y[net])

    # bus lines; ports are pinned at the bottom edge
    ports = ("vss", "vdd", "vbp", "vref")
    for net in bus_nets:
        low = 0 if net in ports else min(reach[net]) - 185
        d.box("met3", bus_x[net] - 150, low, bus_x[net] + 150, max(reach[net]) + 185)
        if net in ports:
            d.label("met3", net, bus_x[net], 200)
        elif net in INNER:
            d.label("met3", INNER[net], bus_x[net], min(reach[net]))
    return d


def interleave(a, b):
    """Single fingers of two devices that pair, A B B A across the row (A B for one finger each)."""
    count = MOS[a][3]
    if MOS[b][3] != count or count > 1 and count % 2:
        sys.exit(f"{a} and {b} need equal finger counts, one or even")
    if count == 1:
        return [a, b]
    return [name for k in range(count // 2) for name in (a, b, b, a)]


def centroid(a, b):
    """Fingers of two matched devices in units of two, A B B A across the row, so both share one centroid."""
    count = MOS[a][3]
    if MOS[b][3] != count or count % 4:
        sys.exit(f"{a} and {b} need equal finger counts that are a multiple of 4")
    units = []
    for k in range(count // 4):
        units += [a, b, b, a]
    return [name for unit in units for name in (unit, unit)]


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
    build().write(path)


if __name__ == "__main__":
    main()
