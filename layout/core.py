#!/usr/bin/env python3

import datetime
import sys
from pathlib import Path

import gdstk

GRID = 5


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


# SIZES
# One row an instance of circuits/ota.spice, autozero.spice, reset.spice and core.spice, in um.
# Transistors: model, total W, L, fingers, and for a PMOS source on SUM or INM its drawn as and ps.
# Capacitors: w and l of one plate.
# Fingers stay in the schematic device's model bin (W under 0.55, 1, 3, 5, 7 um, or wider).
SIZES = {
    "xtail": ("pfet_01v8_lvt", 40, 2, 4),
    "xref_copy": ("pfet_01v8_lvt", 2, 2, 1),
    "xbias_rf": ("pfet_01v8_lvt", 0.42, 20, 1),
    "xbias_sw": ("pfet_01v8_lvt", 0.42, 0.35, 1),
    "xsrc_rf": ("pfet_01v8_lvt", 0.42, 20, 1),
    "xsrc_sw": ("pfet_01v8_lvt", 0.42, 0.35, 1),
    "xin1": ("pfet_01v8_lvt", 120, 3, 8),
    "xin2": ("pfet_01v8_lvt", 120, 3, 8),
    "xld1a": ("nfet_01v8", 14, 14, 1),
    "xld1b": ("nfet_01v8", 14, 14, 1),
    "xld2a": ("nfet_01v8", 14, 14, 1),
    "xld2b": ("nfet_01v8", 14, 14, 1),
    "xref_diode": ("nfet_01v8", 2, 8, 1),
    "xref_sink": ("nfet_01v8", 2, 8, 1),
    "xdrv": ("nfet_01v8", 40, 8, 4),
    "xsrc": ("pfet_01v8_lvt", 560, 8, 28),
    "xsrc_diode": ("pfet_01v8_lvt", 40, 8, 2),
    "xsw_cc": ("nfet_01v8", 2, 0.15, 1),
    "xsw_rst3": ("nfet_01v8", 2, 0.15, 1),
    "xsw_rst4": ("nfet_01v8", 2, 0.15, 1),
    "xsw_az4": ("nfet_01v8", 2, 0.15, 1),
    "xsw_az": ("nfet_01v8", 2, 0.15, 1),
    "xaz_n": ("nfet_01v8_lvt", 0.42, 0.6, 1),
    "xsum_n": ("nfet_01v8_lvt", 0.42, 0.6, 1),
    "xrst_n": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "xlg_n": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "xlg_p": ("pfet_01v8_lvt", 1, 0.35, 1),
    "xhg_n": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "xcaz1": ("mim", 112, 112),
    "xcaz2": ("mim", 112, 112),
    "xcc2a": ("mim", 150, 150),
    "xcc2b": ("mim", 150, 150),
    "xbias_hold": ("mim", 50, 50),
    "xsrc_hold": ("mim", 50, 50),
    "xsrc_hold2": ("mim", 50, 100),
    "xsrc_hold3": ("mim", 50, 100),
    "xcc1": ("mim", 15.7, 15.7),
    "xcc3": ("mim", 41.7, 41.7),
    "xcc4": ("mim", 77, 77),
    "xcint": ("mim", 3.05, 3.05),
    "xcint2": ("mim", 6.15, 6.15),
    "xrz": ("res_high_po", 0.35, 11),
}
MOS = {name: row[:4] for name, row in SIZES.items() if "fet" in row[0]}
HELD = {name: row[4:] for name, row in SIZES.items() if len(row) == 6}
MIM = {name: (nm(row[1]), nm(row[2])) for name, row in SIZES.items() if row[0] == "mim"}
RZ = SIZES["xrz"][1:]

# STACKS
# cap_mim_m3_2 plate over the cap_mim_m3_1 plates below it (bottom up), sharing one met4
STACKS = {
    "caz": ("xcaz2", ["xcaz1"]),  # SUM on met4, INM on met3 and met5
    "cc2": ("xcc2b", ["xcc2a"]),  # cc2 on met4, out on met3 and met5
    "hold": ("xsrc_hold", ["xbias_hold"]),  # vdd on met4, vbp_h on met3, src_gate on met5
    "hold2": ("xsrc_hold2", ["xsrc_hold3"]),  # vdd on met4, src_gate on met3 and met5
    "comp": ("xcc4", ["xcc3", "xcc1"]),  # out on met4, cc3 and ccn on met3, cc4 on met5
}

# CONNECTIONS
# drain, gate, source, body; nets of the core, with the OTA's inner nets under their flat names
NETS = {
    "xtail": ("tail", "vbp_h", "vdd", "vdd"),
    "xref_copy": ("bias_n", "vbp_h", "vdd", "vdd"),
    "xbias_rf": ("vbp", "vss", "vbp_f", "vdd"),
    "xbias_sw": ("vbp_f", "az_b", "vbp_h", "vdd"),
    "xsrc_rf": ("src_ref", "vss", "src_f", "vdd"),
    "xsrc_sw": ("src_f", "az_b", "src_gate", "vdd"),
    "xin1": ("x1", "inm", "tail", "tail"),
    "xin2": ("x2", "vref", "tail", "tail"),
    "xld1a": ("x1", "x1", "ld1", "vss"),
    "xld1b": ("ld1", "x1", "vss", "vss"),
    "xld2a": ("x2", "x1", "ld2", "vss"),
    "xld2b": ("ld2", "x1", "vss", "vss"),
    "xref_diode": ("bias_n", "bias_n", "vss", "vss"),
    "xref_sink": ("src_ref", "bias_n", "vss", "vss"),
    "xdrv": ("out", "x2", "vss", "vss"),
    "xsrc": ("out", "src_gate", "vdd", "vdd"),
    "xsrc_diode": ("src_ref", "src_ref", "vdd", "vdd"),
    "xsw_cc": ("ccn", "cc", "cc3", "vss"),
    "xsw_rst3": ("ccn", "rst", "cc3", "vss"),
    "xsw_rst4": ("ccn", "rst", "cc4", "vss"),
    "xsw_az4": ("ccn", "az", "cc4", "vss"),
    "xsw_az": ("ccn", "az", "cc2", "vss"),
    "xaz_n": ("out", "az", "inm", "vref"),
    "xsum_n": ("vref", "sum_az", "in", "vref"),
    "xrst_n": ("out", "rst", "in", "vref"),
    "xlg_n": ("cint2_b", "lg", "out", "vss"),
    "xlg_p": ("cint2_b", "lg_b", "out", "vdd"),
    "xhg_n": ("cint2_b", "hg", "vref", "vref"),
}
# labels of the OTA's inner nets, as the extracted netlist names them
INNER = {net: "xota_" + net for net in ("tail", "x1", "x2", "vbp_h", "src_ref", "src_gate", "vbp_f", "src_f")}

# LAYERS
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "cap2m": (97, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# RULES, nm
REGION = 290        # contacted source or drain between gates
POLY_END = 130      # gate past diffusion
WELL_OVER = 180     # n-well around p+ diffusion and n-tap
IMPLANT_OVER = 125
LVT_OVER = 180
DNWELL_OVER = 1600  # deep n-well past the isolated p-well's rows, so the ring's inner edge clears them
RING_OUT = 400      # n-well ring past the deep n-well's edge
RING_IN = 1030      # and inside it
TRACK = 800         # pitch of straps, gate bars and bus lines
WIRE = 300          # width of straps and bus lines
OUTER_GAP = 2000    # extra room between a held node's strap and its neighbours
CAPM_TO_MET3 = 1340  # capm to another net's met3 in Magic's rules (capm.11)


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
        # a fixed date keeps the file the same on every build, so a run can be tied to it
        self.library.write_gds(path, timestamp=datetime.datetime(1970, 1, 1))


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

    def __init__(self, fingers, kind, lvt=False, body=None, held=None, dummy_length=None, outer=None, split=False,
                 shield=False):
        self.fingers, self.kind, self.lvt, self.body, self.shield = fingers, kind, lvt, body, shield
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

        # met2 on the body net over the gates and bars, tied to the upper tap's met1
        if self.shield:
            x_low = 1100 + 400 * len(bars)
            cy = tap_low + 120
            for cx in range(x_low + 200, right - 400, 1000):
                box("via1", cx, cy + 10, cx + 150, cy + 160)
            box("met2", x_low, max(strap_y.values()) + 450, right + 200, high + 200)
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


def stack(d, name, x0, y0, island=True):
    """Draws STACKS[name] from x0 with its bottom at y0: the upper plate with its via4 column on the left, and the
    lower plates stacked against its right edge, their contacts just beyond it. With island, the upper plate's
    met5 comes down at x0 to met4 and met3 islands halfway up. Returns the boxes that the caller wires to."""
    upper, lowers = STACKS[name]
    w2, l2 = MIM[upper]
    cap2m_x0 = x0 + (3300 if island else 140)
    cap2m = (cap2m_x0, y0, cap2m_x0 + w2, y0 + l2)
    d.box("cap2m", *cap2m)
    right = cap2m[2] + 1000
    plates, columns, y = [], [], y0
    for lower in lowers:
        w1, l1 = MIM[lower]
        columns.append(mim_top(d, right - w1, y, w1, l1, "right"))
        plates.append((right - w1 - 140, y - 140, right + 140, y + l1 + 140))
        d.box("met3", *plates[-1])
        y += l1 + 1500
    top = max(y0 + l2, y - 1500)
    middle = (min(cap2m[0], min(plate[0] for plate in plates) + 140) - 140, y0 - 140,
              max(cap2m[2] + 140, max(column[2] for column in columns)), top + 140)
    d.box("met4", *middle)
    vx = cap2m[0] + 600
    ys = list(range(y0 + 200, y0 + l2 - 200 - 800 + 1, 1600))
    for vy in ys:
        d.box("via4", vx - 400, vy, vx + 400, vy + 800)
    d.box("met5", vx - 800, ys[0] - 310, vx + 800, ys[-1] + 1110)
    found = {"plates": plates, "middle": middle, "cap2m": cap2m, "right": right, "vx": vx,
             "box": (x0, y0 - 140, right + 140, top + 140)}
    if island:
        found["island"] = top_plate(d, x0, y0 + l2 // 2, vx)
    return found


def top_plate(d, x, y, vx):
    """met5 from the via4 column at vx to an island at x, taken down to met3 there. Returns the met3 island."""
    ix = x + 800
    d.box("met5", min(x, vx - 800), y - 800, max(x + 1600, vx + 800), y + 800)
    d.box("met4", x, y - 800, x + 1600, y + 800)
    d.box("via4", ix - 400, y - 400, ix + 400, y + 400)
    for k in (-1, 1):
        d.box("via3", ix - 100, y + k * 550 - 100, ix + 100, y + k * 550 + 100)
    d.box("met3", x, y - 800, x + 1600, y + 800)
    return (x, y - 800, x + 1600, y + 800)


def single(d, name, x0, y0):
    """Cint or Cint2: one cap_mim_m3_1 plate with its via3 column on the left. Returns the capm and the met4 strip."""
    w, l = MIM[name]
    capm = (x0, y0, x0 + w, y0 + l)
    d.box("capm", *capm)
    for vy in range(y0 + 140, y0 + l - 140 - 200 + 1, 400):
        d.box("via3", x0 + 140, vy, x0 + 340, vy + 200)
    strip = (x0 + 75, y0 + 75, x0 + 405, y0 + l - 75)
    d.box("met4", *strip)
    d.box("met3", x0 - 140, y0 - 140, x0 + w + 140, y0 + l + 140)
    return capm, strip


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


# PLACEMENT HELPERS

def place(d, row, x, y, flip=False, mirror=False):
    """Draws a row with its exits at x: its left end, or its right end when mirrored. Returns the exits."""
    if not mirror:
        return row.draw(d, x, y, flip)
    scratch = Drawing("scratch")
    exits = row.draw(scratch, 0, y, flip)
    for layer, x0, y0, x1, y1 in scratch.boxes:
        d.box(layer, x - x1, y0, x - x0, y1)
    _, bottom, right, top = row.box
    row.box = (x - right, bottom, x, top)
    return {net: [(x, py) for _, py in points] for net, points in exits.items()}


def jumpered(d, row, x, y, keep=(), flip=False):
    """Draws a row after a margin for its jumpers, which take every exit but those kept. Returns the kept exits,
    the jumpers as (x, y, net) with a via to met3 drawn, and the row's right end."""
    exits = row.draw(Drawing("scratch"), 0, y, flip)
    taken = sorted((py, net) for net, points in exits.items() if net not in keep for _, py in points)
    x_row = x + 600 + TRACK * len(taken)
    exits = row.draw(d, x_row, y, flip)
    jumpers = []
    for k, (py, net) in enumerate(taken):
        jx = x + 300 + TRACK * k
        d.box("met2", jx - 185, py - WIRE // 2, x_row, py + WIRE // 2)
        via(d, jx, py, "met2", "met3")
        jumpers.append((jx, py, net))
    return {net: exits[net] for net in keep if net in exits}, jumpers, row.box[2]


def line(d, layer, x, y0, y1, half=150):
    d.box(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)


# FLOORPLAN
# Caz and the out plate Cc2 sit side by side with the met3 bus between them. Cint2 and Cint sit at the top of
# the gap, where one met4 bar from Caz's SUM plate crosses both top plates' contacts. Under Caz come the switch
# strip, its own channel and the input pair, with S_g1 left of the pair. The other OTA rows lie wholly inside
# Cc2's capm, so no plate edge crosses a device (capm.10). Right of Cc2 a column holds the stacked holds and
# compensation capacitors over the bias and Cc switches, joined to the bus by a band of met2 tracks under Cc2.
# The second source-gate hold stands at the right edge.

# Cint2's free plate, which follows out in low gain, runs up the bus beside vdd and clear of the held bias nets.
BUS = ["inm", "vss", "vdd", "cint2_b", "vref", "tail", "x1", "x2", "ld1", "ld2", "bias_n", "vbp_h", "src_ref",
       "src_gate", "vbp", "az", "az_b", "sum_az", "rst", "cc", "out"]
PORTS = ["vss", "vdd", "vref", "vbp", "az", "az_b", "sum_az", "rst", "cc", "out"]
# The gates of S_g1 and S_g2 leave straight down to the bottom edge on met3, with no bus line of their own.
GATE_PORTS = ["lg", "lg_b", "hg"]
# the strip's channel: tracks from the switch strip and S_g1 to the bus
STRIP_NETS = ["vdd", "vss", "vref", "cint2_b", "out", "az", "sum_az", "rst"]
# risers from the rows below come first, then nets that also come down from the capacitors above
BAND = ["vbp", "src_ref", "az_b", "x2", "cc", "rst", "az", "vss", "cc2", "vdd", "ccn", "cc3", "cc4", "out"]
# The held bias nets keep clear of out: any coupling from out into them acts at DC, where a few fF of it
# moves the integrator's gain. They run below Cc2, and the rows whose gates they drive are shielded.
HELD_TRACKS = {"src_gate": 1000, "vbp_h": 1800}


def build():
    d = Drawing("core")
    held = {(name, "left"): HELD[name] for name in HELD}

    def row(names, kind, **options):
        return Row([Finger(name) for name in names], kind, **options)

    pair = row([None] + centroid("xin1", "xin2") + [None], "p", lvt=True, body="tail",
               dummy_length=nm(MOS["xin1"][2]))
    # S_sum and S_rst share their SUM diffusion; S_az stands apart with the minimum INM diffusion
    cluster = [row(["xsum_n", "xrst_n"], "n", lvt=True, body="vref", outer="in", split=True)]
    az_rows = [row(["xaz_n"], "n", lvt=True, body="vref", outer="inm", split=True)]
    # S_g2 shares the strip's p-well at Vref; the TG S_g1 takes the substrate and an n-well of its own
    hg_rows = [row(["xhg_n"], "n", lvt=True, body="vref")]
    lg_rows = [row(["xlg_n"], "n", lvt=True, body="vss"), row(["xlg_p"], "p", lvt=True, body="vdd")]
    half = MOS["xsrc"][3] // 2
    under = [row(["xref_copy"] * MOS["xref_copy"][3] + ["xtail"] * MOS["xtail"][3], "p", lvt=True, body="vdd",
                 shield=True),
             row(interleave("xref_diode", "xref_sink") + ["xld1b", "xld1a", "xld2a", "xld2b"], "n", body="vss"),
             row(["xdrv"] * MOS["xdrv"][3], "n", body="vss")]
    under += [row(["xsrc"] * (half // 2) + ["xsrc_diode"] + ["xsrc"] * (half - half // 2), "p", lvt=True, body="vdd",
                  shield=True) for _ in range(MOS["xsrc_diode"][3])]
    switches = row(["xbias_rf", "xbias_sw", "xsrc_rf", "xsrc_sw"], "p", lvt=True, body="vdd")
    comp = row(["xsw_cc", "xsw_rst3", "xsw_rst4", "xsw_az4", "xsw_az"], "n", body="vss")

    # VERTICAL PLAN, LEFT COLUMN
    # the pair, the strip's channel, the strip drawn upside down with its held straps on top, then Caz
    _, bottom, _, top = measure(pair)
    pair_y = 500 - bottom
    pair_top = pair_y + top
    local_y = {net: pair_top + 1000 + TRACK * k for k, net in enumerate(STRIP_NETS)}
    local_top = local_y[STRIP_NETS[-1]]
    strip = hg_rows + cluster + az_rows
    strip_low = max(-measure(r, flip=True)[1] for r in strip)
    strip_high = max(measure(r, flip=True)[3] for r in strip)
    # room under the strip for the bottom of the deep n-well's ring and its tap
    strip_y = local_top + 1500 + DNWELL_OVER + RING_OUT + 1000 + strip_low
    held_y = strip_y + 900  # the outer strap of every split row, flipped
    # a jumper's met3 on S_g2's top strap clears Caz's capm by 1.34 um (capm.11)
    caz_y0 = max(strip_y + strip_high + 1500, held_y + 1900)
    w2, l2 = MIM[STACKS["caz"][0]]
    left_top = caz_y0 + l2 + 140

    # VERTICAL PLAN, UNDER CC2 AND THE RIGHT COLUMN
    band_y = {net: local_top + 1000 + TRACK * k for k, net in enumerate(BAND)}
    band_top = band_y[BAND[-1]]
    under_y, y, exit_top = [], band_top + 1500, 0
    for r in under:
        _, bottom, _, top = measure(r)
        under_y.append(y - bottom)
        exits = r.draw(Drawing("scratch"), 0, y - bottom)
        exit_top = max(exit_top, max(py for points in exits.values() for _, py in points))
        y = y - bottom + top + 1500
    hold_y0 = band_top + 2500
    comp_y0 = hold_y0 + MIM[STACKS["hold"][0]][1] + 2000
    right_top = comp_y0 + MIM[STACKS["comp"][0]][1] + 140
    cint_l, cint2_l = MIM["xcint"][1], MIM["xcint2"][1]
    # the bus ends under Cint2 and Cint, which sit side by side at the top of the gap between Caz and Cc2
    height = max(left_top + 100, right_top + 100, exit_top + 185 + 1600 + 240 + max(cint_l, cint2_l))

    # HORIZONTAL PLAN
    caz_x0 = 200
    caz_right = caz_x0 + 3300 + w2 + 1000 + 140
    inm_x = caz_right + 1000
    bus_x = {net: inm_x + TRACK * k for k, net in enumerate(BUS)}
    out_x = bus_x["out"]
    cc2_x0 = out_x + 800
    cc2_y0 = height - 100 - 140 - MIM[STACKS["cc2"][0]][1]
    reach = {net: [] for net in BUS}

    def to_bus(exits, side):
        for net, points in exits.items():
            for x, py in points:
                target = bus_x[net]
                if side == "left":
                    d.box("met2", x, py - WIRE // 2, target + 185, py + WIRE // 2)
                else:
                    d.box("met2", target - 185, py - WIRE // 2, x, py + WIRE // 2)
                via(d, target, py, "met2", "met3")
                reach[net].append(py)

    # CAPACITORS
    shift = height - 100 - left_top
    caz = stack(d, "caz", caz_x0, caz_y0 + shift)
    d.box("met3", caz_x0, caz["plates"][0][1], caz["plates"][0][0] + 200, caz["plates"][0][3])
    cc2 = stack(d, "cc2", cc2_x0, cc2_y0)
    d.box("met3", out_x - 150, cc2["plates"][0][1], cc2["plates"][0][0] + 200, cc2["plates"][0][3])
    capm_x0, capm_x1 = cc2["plates"][0][0] + 140, cc2["plates"][0][2] - 140
    fr_x0 = capm_x1 + 2500
    hold = stack(d, "hold", fr_x0 + 4000, hold_y0, island=False)
    comp_caps = stack(d, "comp", fr_x0, comp_y0, island=False)
    cint_x0 = out_x - 4000
    cint_y0 = height - 100 - 140 - cint_l
    cint_capm, cint_strip = single(d, "xcint", cint_x0, cint_y0)
    d.box("met3", cint_capm[2], cint_y0 - 140, out_x, cint_capm[3] + 140)
    # Cint2 left of Cint, its capm clear of Caz's bottom plate, over the end of its bus line. It is the taller, so
    # the SUM bar at Cint's middle crosses its via3 strip.
    cint2_x0 = caz_right + CAPM_TO_MET3
    cint2_y0 = height - 100 - 140 - cint2_l
    cint2_capm, _ = single(d, "xcint2", cint2_x0, cint2_y0)
    reach["cint2_b"].append((cint2_capm[1] + cint2_capm[3]) // 2)

    # PAIR
    to_bus(place(d, pair, caz_right, pair_y, mirror=True), "left")

    # SWITCH STRIP
    strip_y += shift
    held_y += shift
    tracks = {net: [bus_x[net]] for net in STRIP_NETS}
    channel_x = []

    def down(jumpers):
        """Takes jumpers down on met3 to their tracks, and a gate of S_g1 or S_g2 on to its port at the bottom edge."""
        for jx, py, net in jumpers:
            channel_x.append(jx)
            if net in GATE_PORTS:
                d.box("met3", jx - 150, 0, jx + 150, py + 150)
                d.label("met3", net, jx, 200)
            else:
                line(d, "met3", jx, py, local_y[net])
                via(d, jx, local_y[net], "met2", "met3")
                tracks[net].append(jx)

    strip_x0 = caz_x0 + 3000
    x, sum_points, inm_points = strip_x0, [], []
    # S_g2 first, clear of the SUM and INM straps
    for r in hg_rows:
        _, jumpers, x = jumpered(d, r, x, strip_y, flip=True)
        down(jumpers)
        x += 1500
    for r in cluster:
        kept, jumpers, x = jumpered(d, r, x, strip_y, keep=("in",), flip=True)
        sum_points += kept["in"]
        down(jumpers)
        x += 1500
    sum_x = x
    x += 1500
    for r in az_rows:
        kept, jumpers, x = jumpered(d, r, x, strip_y, keep=("inm",), flip=True)
        inm_points += kept["inm"]
        down(jumpers)
        x += 1500
    if x > caz_right:
        sys.exit("the switch strip is wider than Caz")
    tracks["vdd"].append(isolated_well(d, strip, strip_x0, local_y["vdd"]))

    # S_G1 LEFT OF THE PAIR, on the pair's baseline and right of the strip's risers
    x = max(channel_x) + 500
    for r in lg_rows:
        _, jumpers, x = jumpered(d, r, x, 500 - measure(r)[1])
        down(jumpers)
        x += 1500
    if x > pair.box[0] or max(r.box[3] for r in lg_rows) > pair_top:
        sys.exit("S_g1 runs into the pair or its channel")
    for net, xs in tracks.items():
        d.box("met2", min(xs) - 185, local_y[net] - WIRE // 2, max(xs) + 185, local_y[net] + WIRE // 2)
        via(d, bus_x[net], local_y[net], "met2", "met3")
        reach[net].append(local_y[net])

    # SUM: the cluster's held straps up to Caz's met4, and across to Cint over Cint2's strip
    d.box("met2", min(px for px, _ in sum_points), held_y - WIRE // 2, sum_x + 185, held_y + WIRE // 2)
    via(d, sum_x, held_y, "met2", "met4")
    d.box("met4", sum_x - 300, held_y - 300, sum_x + 300, caz["middle"][1] + 300)
    d.label("met4", "in", sum_x, held_y + 1000)
    sum_y = (cint_capm[1] + cint_capm[3]) // 2
    d.box("met4", caz["middle"][2] - 400, sum_y - 300, cint_strip[2], sum_y + 300)

    # INM: S_az and the pair's gate line up to Caz's bottom plate
    d.box("met2", min(px for px, _ in inm_points), held_y - WIRE // 2, inm_x + 185, held_y + WIRE // 2)
    via(d, inm_x, held_y, "met2", "met3")
    reach["inm"].append(held_y)
    plate = caz["plates"][0]
    d.box("met3", plate[2] - 500, plate[1], inm_x + 150, plate[1] + 1000)
    reach["inm"].append(plate[1] + 500)

    # ROWS UNDER CC2
    for r, ry in zip(under, under_y):
        to_bus(place(d, r, capm_x0 + 600, ry), "right")
        box = r.box
        if box[2] > capm_x1 - 600 or box[1] < cc2_y0 + 500 or box[3] > cc2_y0 + MIM["xcc2a"][1] - 500:
            sys.exit("a row under Cc2 reaches past its plate")

    # RIGHT COLUMN ROWS
    band = {net: [] for net in BAND}
    risers = []
    y = max(HELD_TRACKS.values()) + 1000 - measure(switches)[1]
    kept, jumpers, _ = jumpered(d, switches, fr_x0, y, keep=("vbp_f", "src_f"))
    for net, points in kept.items():
        d.label("met2", INNER[net], points[0][0] + 400, points[0][1])
    risers += jumpers
    y = switches.box[3] + 1000 - measure(comp)[1]
    _, jumpers, end_comp = jumpered(d, comp, fr_x0 + 300 + TRACK * len(jumpers), y)
    risers += jumpers
    rz_ends = resistor(d, end_comp + 2000, comp.box[3] + 1500)
    if comp.box[3] + 2500 > band_y[BAND[0]]:
        sys.exit("the Cc switches reach into the band")
    for (rx, ry), net in zip(rz_ends, ("x2", "ccn")):
        via(d, rx, ry, "met1", "met3")
        risers.append((rx, ry, net))
    held_tracks = {net: [bus_x[net]] for net in HELD_TRACKS}
    for jx, py, net in risers:
        if net in HELD_TRACKS:
            line(d, "met3", jx, py, HELD_TRACKS[net])
            held_tracks[net].append(jx)
        else:
            line(d, "met3", jx, py, band_y[net])
            band[net].append(jx)

    # CAPACITORS IN THE RIGHT COLUMN DOWN TO THE BAND
    drops = []
    plate = hold["plates"][0]
    drops.append((plate[2] - 1140, plate[1], "vbp_h"))
    vx = plate[2] - 3140
    d.box("met4", vx - 400, hold["middle"][1] - 2100, vx + 400, hold["middle"][1] + 300)
    via(d, vx, hold["middle"][1] - 1800, "met3", "met4")
    drops.append((vx, hold["middle"][1] - 1800, "vdd"))
    island = top_plate(d, plate[2] + 1260, hold_y0 + 800, hold["vx"])
    drops.append((island[0] + 800, island[1], "src_gate"))

    right = comp_caps["right"]
    x_out_c, x_cc3, x_ccn = right + 1700, right + 2500, right + 3300
    bottom = comp_caps["middle"][1]
    d.box("met4", right - 600, bottom - 2100, x_out_c + 300, bottom + 300)
    via(d, x_out_c, bottom - 1800, "met3", "met4")
    drops.append((x_out_c, bottom - 1800, "out"))
    for plate, net, x in zip(comp_caps["plates"], ("cc3", "ccn"), (x_cc3, x_ccn)):
        mid = (plate[1] + plate[3]) // 2
        d.box("met3", plate[2] - 200, mid - 300, x + 150, mid + 300)
        drops.append((x, mid, net))
    island = top_plate(d, x_ccn + 450, comp_caps["cap2m"][3] - 800, comp_caps["vx"])
    drops.append((island[0] + 800, island[1], "cc4"))

    # The second source-gate hold stands right of the compensation drops. Its met5 joins the first hold's
    # at the bottom, and its met4 joins the first hold's vdd plate, so it needs no drop of its own.
    hold2_x0 = x_ccn + 2500
    hold2 = stack(d, "hold2", hold2_x0, hold_y0)
    d.box("met3", hold2_x0, hold2["plates"][0][1], hold2["plates"][0][0] + 200, hold2["plates"][0][3])
    d.box("met5", hold["vx"] - 800, hold_y0, hold2["vx"] + 800, hold_y0 + 1600)
    d.box("met4", hold["middle"][2] - 200, hold_y0 + 10000, hold2["middle"][0] + 200, hold_y0 + 10600)
    for x, y, net in drops:
        if net in HELD_TRACKS:
            line(d, "met3", x, y, HELD_TRACKS[net])
            held_tracks[net].append(x)
        else:
            line(d, "met3", x, y, band_y[net])
            band[net].append(x)
    for net, xs in held_tracks.items():
        ty = HELD_TRACKS[net]
        for x in xs:
            via(d, x, ty, "met2", "met3")
        d.box("met2", min(xs) - 185, ty - WIRE // 2, max(xs) + 185, ty + WIRE // 2)
        reach[net].append(ty)

    # cc2 from Cc2's met4 down to its track
    cy = band_y["cc2"]
    d.box("met4", capm_x1 - 600, cy - 300, capm_x1 + 2000, cy + 300)
    via(d, capm_x1 + 1700, cy, "met2", "met4")
    band["cc2"].append(capm_x1 + 1700)

    # BAND
    for net, xs in band.items():
        ty = band_y[net]
        for x in xs:
            if net != "cc2" or x != capm_x1 + 1700:
                via(d, x, ty, "met2", "met3")
        if net in bus_x:
            xs = xs + [bus_x[net]]
            via(d, bus_x[net], ty, "met2", "met3")
            reach[net].append(ty)
        d.box("met2", min(xs) - 185, ty - WIRE // 2, max(xs) + 185, ty + WIRE // 2)

    # BUS
    for net in BUS:
        if not reach[net]:
            continue
        low = 0 if net in PORTS else min(reach[net]) - 185
        high = max(reach[net]) + 185
        if net == "out":
            high = cc2["plates"][0][1]
        elif net != "cint2_b" and high > min(cint_y0, cint2_y0) - 1600:
            sys.exit(f"the bus line {net} runs into Cint or Cint2")
        d.box("met3", bus_x[net] - 150, low, bus_x[net] + 150, high)
        if net in PORTS:
            d.label("met3", net, bus_x[net], 200)
        elif net in INNER:
            d.label("met3", INNER[net], bus_x[net], min(reach[net]))
    d.label("met3", "inm", inm_x, min(reach["inm"]))
    return d


def isolated_well(d, rows, x_left, vdd_y):
    """Deep n-well under the strip's rows, so their p-well is isolated and takes its body from the rows' own
    taps, with the n-well ring that closes it and an n-tap along the ring's bottom, taken down on met3 to the
    vdd track at vdd_y. Returns the x of that riser."""
    x0 = min(r.box[0] for r in rows) - DNWELL_OVER
    y0 = min(r.box[1] for r in rows) - DNWELL_OVER
    x1 = max(r.box[2] for r in rows) + DNWELL_OVER
    y1 = max(r.box[3] for r in rows) + DNWELL_OVER
    x0 = min(x0, x_left - DNWELL_OVER)
    d.box("dnwell", x0, y0, x1, y1)
    for a, b, c, e in ((x0, y0, x1, y0 + RING_IN), (x0, y1 - RING_IN, x1, y1),
                       (x0, y0, x0 + RING_IN, y1), (x1 - RING_IN, y0, x1, y1)):
        d.box("nwell", a - RING_OUT if a == x0 else a, b - RING_OUT if b == y0 else b,
              c + RING_OUT if c == x1 else c, e + RING_OUT if e == y1 else e)

    # n-tap inside the ring's bottom band, over the deep n-well
    low, high = y0 + 200, y0 + 610
    left, right = x0 + 200, x1 - 200
    d.box("tap", left, low, right, high)
    d.box("nsdm", left - IMPLANT_OVER, low - IMPLANT_OVER, right + IMPLANT_OVER, high + IMPLANT_OVER)
    cy = low + 120
    for cx in range(left + 120, right - 120 - 170 + 1, 510):
        d.box("licon", cx, cy, cx + 170, cy + 170)
    d.box("li", left + 40, cy, right - 40, cy + 170)
    for cx in range(left + 120, right - 120 - 170 + 1, 540):
        d.box("mcon", cx, cy, cx + 170, cy + 170)
    d.box("met1", left + 60, cy - 60, right - 60, cy + 230)
    riser = x0 + 700
    via(d, riser, cy + 85, "met1", "met3")
    line(d, "met3", riser, cy + 85, vdd_y)
    via(d, riser, vdd_y, "met2", "met3")
    return riser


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
