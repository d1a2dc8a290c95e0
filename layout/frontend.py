# Hipvue front end, drawn with the kit's PCells: klayout -b -r layout/frontend.py [-rd png=FILE]

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = "build/layout/frontend.gds"

# Device sizes from xschem/frontend.sch, in um: total width (w times m) and length. A matched pair
# has one entry (MN for MN1 and MN2, RLD for RLP and RLN, MF3 for MF3, MF4, MF6 and MF7).
SIZE = {
    "RF": (4, 1.48),
    "RL0": (1, 22.63), "RL1": (1, 11.23), "RL2": (1, 5.46), "RL3": (1, 2.6), "RL4": (2, 2.59),
    "MT0": (16.4, 0.13), "MT1": (32.8, 0.13), "MT2": (65.6, 0.13), "MT3": (131.2, 0.13), "MT4": (262.4, 0.13),
    "MIN": (0.5, 0.13), "MIP": (1, 0.13),
    "MN": (50, 0.3), "MP": (96, 0.18),
    "RDN": (2, 0.9), "RDP": (4, 0.6), "CDN": (32, 32), "CDP": (36, 36),
    "MTN": (200, 0.5), "MND": (300, 0.5), "MTP": (800, 0.5), "MPD": (160, 0.5),
    "MK": (144, 0.8), "RK": (8, 2.5), "MC": (24, 0.13), "RLD": (4, 8.95),
    "MB1": (10, 0.5), "MPY": (10, 0.5), "MPF": (32, 0.18), "CB1": (10, 10),
    "RS": (0.5, 20), "RR1": (0.5, 41), "RR2": (0.5, 40), "RR3": (0.5, 40),
    "MF1": (8, 0.5), "MF3": (20, 0.6), "MF8": (32, 2), "CF1": (40, 40),
    "MOFF": (25, 0.5), "MF5": (10, 0.5), "MPB": (10, 0.5), "MNS": (5, 0.5),
    "MX": (20, 0.5), "MY": (10, 0.5), "MZ": (5, 0.5),
    "CPT": (20, 20), "MSW": (128, 0.18), "RSH": (0.5, 11.5), "MRS": (6.4, 0.18), "CSW": (20, 20),
}

# Finger widths of the arrays that share one PCell; each width above must be a whole number of them
FINGER = {"tg": 5.0, "ntail": 10.0, "ptail": 20.0, "nbias": 5.0, "pair_n": 5.0, "pair_p": 8.0, "fold": 9.0}

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0),
          "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "via1": (19, 0), "via2": (29, 0), "via3": (49, 0),
          "via4": (66, 0), "topvia1": (125, 0), "nwell": (31, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# cut, size, space, enclosure
CUTS = {1: ("via1", 0.19, 0.29, 0.05), 2: ("via2", 0.19, 0.29, 0.05), 3: ("via3", 0.19, 0.29, 0.05),
        4: ("via4", 0.19, 0.29, 0.05), 5: ("topvia1", 0.42, 0.42, 0.42)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("frontend")
cell = top


# Drawing helpers

def snap(value):
    return round(value / 0.005) * 0.005


CUT_LAYERS = {"cont", "via1", "via2", "via3", "via4", "topvia1"}
placed = {}


def rect(layer, x1, y1, x2, y2):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    left, bottom = snap(x1), snap(y1)
    box = pya.DBox(left, bottom, left + snap(x2 - x1), bottom + snap(y2 - y1))
    if layer in CUT_LAYERS:
        # a cut that lands on one already there (two via arrays over one spot) is left out
        key = (cell.cell_index(), layer)
        near = placed.setdefault(key, {})
        cells = [(i, j) for i in range(int(box.left // 2) - 1, int(box.right // 2) + 2)
                 for j in range(int(box.bottom // 2) - 1, int(box.top // 2) + 2)]
        space = CUTS[int(layer[-1])][2] if layer[-1].isdigit() else 0.2
        if any(other.enlarged(space - 0.001, space - 0.001).overlaps(box) for spot in cells for other in near.get(spot, [])):
            return
        near.setdefault((int(box.left // 2), int(box.bottom // 2)), []).append(box)
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over the box, with the vias between."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for level in range(low, high):
        name, size, space, edge = CUTS[level]
        cuts(name, x1 + edge, y1 + edge, x2 - edge, y2 - edge, size, space)


def wire(layer, points, width):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def pcell(name, x, y, rotation=0, **params):
    made = layout.create_cell(name, "SG13_dev", params)
    if made is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    cell.insert(pya.DCellInstArray(made.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))


def um(value):
    return f"{value:.5g}u"


def fingers(width, most):
    """The fewest fingers, each at most `most` wide and on the 10 nm grid."""
    for count in range(1, 400):
        each = width / count
        if each <= most + 1e-9 and abs(each * 100 - round(each * 100)) < 1e-6:
            return count, round(each, 2)
    raise ValueError(f"no finger split for {width} um")


def split(name, key):
    """Fingers of one device in an array of fixed finger width."""
    count = SIZE[name][0] / FINGER[key]
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"{name} is {SIZE[name][0]} um wide, no whole number of {FINGER[key]} um fingers")
    return round(count)


# Devices. Each one is drawn with its lower left corner at (x, y) and keeps its Metal2 bars by net.

class Mos:
    """A multi-finger PCell: gates strapped in poly on one side, stripes brought up to Metal2 bands."""

    def __init__(self, kind, wf, l, nets, gate, side="top", bands=None):
        self.kind, self.wf, self.l, self.nets, self.gate_net, self.side = kind, wf, l, nets, gate, side
        self.ng = len(nets) - 1
        self.pitch = l + 0.38
        self.active = 0.3 + self.ng * self.pitch
        self.order = bands or list(dict.fromkeys(nets))
        self.strap = max(self.pitch * (self.ng - 1) + l, self.active, 1.0)
        self.width = max(self.active, self.strap + 0.68)
        self.height = wf + 0.5 + (0.18 if side == "top" else 0.5)
        self.bars = {}

    def draw(self, x, y):
        dx = (self.width - self.active) / 2
        ay = y + (0.18 if self.side == "top" else 0.5)
        pcell(self.kind, x + dx, ay, w=um(self.wf * self.ng), l=um(self.l), ng=self.ng)
        self.xs = [x + dx + 0.15 + k * self.pitch for k in range(self.ng + 1)]
        for xc in self.xs:
            rect("m1", xc - 0.13, ay, xc + 0.13, ay + self.wf)

        # gate strap
        middle = x + dx + 0.34 + (self.pitch * (self.ng - 1) + self.l) / 2
        left, right = middle - self.strap / 2, middle + self.strap / 2
        low = ay + self.wf + 0.14 if self.side == "top" else ay - 0.5
        rect("poly", left, low, right, low + 0.36)
        cuts("cont", left + 0.07, low + 0.1, right - 0.07, low + 0.26, 0.16, 0.2)
        rect("m1", left, low + 0.05, right, low + 0.31)
        rect("m2", left, low + 0.05, right, low + 0.31)
        cuts("via1", left + 0.06, low + 0.085, right - 0.06, low + 0.275, 0.19, 0.29)
        self.bars = {self.gate_net: [(left, low + 0.05, right, low + 0.31)]}

        # source and drain bands, or a pad on each stripe where the fingers are too short for bands
        start, end = (ay, ay + self.wf - 0.05) if self.side == "top" else (ay + 0.05, ay + self.wf)
        count = len(self.order)
        height = (end - start - 0.24 * (count - 1)) / count
        if height < 0.4:
            for xc, net in zip(self.xs, self.nets):
                pad = (xc - 0.145, ay - 0.35, xc + 0.145, ay + self.wf - 0.05) if self.side == "top" else \
                      (xc - 0.145, ay + 0.05, xc + 0.145, ay + self.wf + 0.35)
                rect("via1", xc - 0.095, ay + 0.155, xc + 0.095, ay + 0.345)
                rect("m2", *pad)
                self.bars.setdefault(net, []).append(pad)
            self.box = (x, y, x + self.width, y + self.height)
            return self
        for k, net in enumerate(self.order):
            b1 = snap(start + k * (height + 0.24))
            b2 = snap(b1 + height)
            columns = [xc for xc, stripe in zip(self.xs, self.nets) if stripe == net]
            for xc in columns:
                cuts("via1", xc - 0.095, b1 + 0.05, xc + 0.095, b2 - 0.05, 0.19, 0.29)
            bar = (columns[0] - 0.2, b1, columns[-1] + 0.2, b2)
            rect("m2", *bar)
            self.bars.setdefault(net, []).append(bar)
        self.box = (x, y, x + self.width, y + self.height)
        return self


class Res:
    """An rppd bar standing upright, its heads on Metal2 pads: nets (bottom, top)."""

    def __init__(self, w, l, nets):
        self.w, self.l, self.nets = w, l, nets
        self.width = w + 0.4
        self.height = l + 2 * 0.43 + 2 * 0.6
        self.bars = {}

    def draw(self, x, y):
        bx, by = x + 0.2, y + 0.6 + 0.43
        pcell("rppd", bx, by, w=um(self.w), l=um(self.l), b=0)
        pads = [(bx + 0.02, by - 1.03, bx + self.w - 0.02, by), (bx + 0.02, by + self.l, bx + self.w - 0.02, by + self.l + 1.03)]
        for net, pad in zip(self.nets, pads):
            via(*pad, 1, 2)
            self.bars.setdefault(net, []).append(pad)
        self.box = (x, y, x + self.width, y + self.height)
        return self


class Welled:
    """A PMOS in a well of its own tied to `net`, with the ties along its top (and its bottom when tall).
    An end unit of a pair gets a dummy on its outer side, all of its terminals on the well."""

    def __init__(self, device, net, dummy=None):
        self.device, self.net, self.dummy = device, net, dummy
        self.extra = Mos(device.kind, device.wf, device.l, [net] * 3, net, side=device.side) if dummy else None
        self.inner = device.width + (self.extra.width + 0.5 if dummy else 0)
        self.both = device.height > 12
        self.width = self.inner + 1.2
        self.height = device.height + 2.6 + 2.0 * self.both
        self.bars = {}

    def draw(self, x, y):
        low = y + 2.0 * self.both
        left = x + 0.6
        if self.dummy == "left":
            self.extra.draw(left, low + 0.6)
            left += self.extra.width + 0.5
        self.device.draw(left, low + 0.6)
        if self.dummy == "right":
            self.extra.draw(left + self.device.width + 0.5, low + 0.6)
        self.bars = {net: list(bars) for net, bars in self.device.bars.items()}
        ties = [low + 0.6 + self.device.height + 0.6] + [y + 0.4] * self.both
        for ty in ties:
            pcell("ntap1", x + 0.7, ty, w=um(self.inner - 0.2), l="1u")
            pad = (x + 0.93, ty + 0.03, x + self.inner + 0.47, ty + 0.97)
            via(*pad, 1, 2)
            self.bars.setdefault(self.net, []).append(pad)
        if self.extra:
            # the dummy reaches its tie on its own Metal3
            bars = self.extra.bars[self.net]
            cx = bars[-1][0] + 0.35
            ys = [(bar[1] + bar[3]) / 2 for bar in bars] + [ties[0] + 0.5]
            rect("m3", cx - 0.15, min(ys) - 0.25, cx + 0.15, max(ys) + 0.25)
            for cy in ys:
                rect("via2", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        rect("nwell", x, y, x + self.width, y + self.height)
        self.box = (x, y, x + self.width, y + self.height)
        return self


class Tap:
    """A substrate tie strip on Metal2."""

    def __init__(self, width, net="vss"):
        self.width, self.height, self.net = width, 0.78, net
        self.bars = {}

    def draw(self, x, y):
        pcell("ptap1", x, y, w=um(self.width), l="0.78u")
        pad = (x + 0.23, y + 0.09, x + self.width - 0.23, y + 0.69)
        via(*pad, 1, 2)
        self.bars = {self.net: [pad]}
        self.box = (x, y, x + self.width, y + self.height)
        return self


# Rows and routing. Every part of a row brings each of its nets on a Metal3 stub to that net's
# Metal4 track over the row; Metal5 trunks join the tracks of one net across rows.

TRACK, TRUNK = 0.3, 0.6
WIDE = {"vdd": 1.2, "vss": 1.2}


class Row:
    def __init__(self, name, parts, tracks, gap=0.8, tap=False):
        self.name, self.parts, self.gap, self.tap = name, parts, gap, tap
        self.width = sum(part.width for part in parts) + gap * (len(parts) - 1)
        self.tracks, self.track_y = [], {}
        self.add(tracks)

    def add(self, tracks):
        """More tracks; the row grows where they need more height than its parts."""
        self.tracks += tracks
        needed = sum(width_of(net) for net in self.tracks) + 0.45 * (len(self.tracks) - 1) + 0.6
        self.height = max(max(part.height for part in self.parts) + (1.18 if self.tap else 0), needed)

    def draw(self, x, y):
        self.x, self.y = x, y
        base = y + (1.18 if self.tap else 0)
        if self.tap:
            self.parts = [Tap(self.width).draw(x, y)] + self.parts
        for part in self.parts[1:] if self.tap else self.parts:
            part.draw(x, base)
            x += part.width + self.gap
        total = sum(width_of(net) for net in self.tracks)
        gap = (self.height - 0.6 - total) / max(len(self.tracks) - 1, 1)
        level = y + 0.3
        for net in self.tracks:
            self.track_y[net] = snap(level + width_of(net) / 2)
            level += width_of(net) + gap
        return self


def width_of(net):
    return WIDE.get(net, TRACK)


def place_stubs(row, trunks):
    """Metal3 stubs for each net of each part, from its bars to the row's track, clear of other stubs."""
    taken, spans, wanted = [], {}, []
    for part in row.parts:
        for net, bars in part.bars.items():
            if net not in row.track_y:
                continue
            left, right = max(bar[0] for bar in bars), min(bar[2] for bar in bars)
            half = max(0.145, min(width_of(net) / 2, (right - left) / 6))
            low, high = left + half, right - half
            ys = [(bar[1] + bar[3]) / 2 for bar in bars] + [row.track_y[net]]
            if high < low:
                raise ValueError(f"the bars of {net} in {row.name} share no column: {bars}")
            count = max(1, int((high - low) / 8)) if net in WIDE else 1
            for k in range(count):
                part_low = low + k * (high - low) / count
                part_high = low + (k + 1) * (high - low) / count if count > 1 else high
                wanted.append((part_high - part_low, net, part_low, part_high, min(ys), max(ys), bars, half))
    for _, net, low, high, y1, y2, bars, half in sorted(wanted, key=lambda item: item[0]):
        target = trunks.get(net, (low + high) / 2)
        options = sorted((snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)), key=lambda x: abs(x - target))
        ya, yb = min(y1 - half - 0.1, y2 - 0.6), max(y2 + half + 0.1, y1 + 0.6)
        for x in options:
            if all(abs(x - ox) >= half + other + 0.25 or ya > ob + 0.3 or yb < oa - 0.3 for ox, other, oa, ob in taken):
                break
        else:
            raise ValueError(f"no room in {row.name} for the stub of {net} between x = {low:.2f} and {high:.2f} um")
        taken.append((x, half, ya, yb))
        ty = row.track_y[net]
        rect("m3", x - half, ya, x + half, yb)
        for bar in bars:
            cy = (bar[1] + bar[3]) / 2
            tall = min(bar[3] - bar[1], 2 * half + 0.1)
            cuts("via2", x - half + 0.05, cy - tall / 2 + 0.05, x + half - 0.05, cy + tall / 2 - 0.05, 0.19, 0.29)
        across = min(half, width_of(net) / 2)
        cuts("via3", x - half + 0.05, ty - across + 0.05, x + half - 0.05, ty + across - 0.05, 0.19, 0.29)
        spans.setdefault(net, []).append(x)
    return spans


def draw_tracks(rows, trunks, reach):
    """Tracks from their stubs to the net's trunk and any extra reach; trunks over their tracks.
    Returns each track as {(row, net): (x1, x2, y)}."""
    ends, tracks = {}, {}
    for row in rows:
        spans = place_stubs(row, trunks)
        for net in row.tracks:
            if net not in spans and (row.name, net) not in reach:
                continue
            xs = spans.get(net, [])
            xs = xs + ([trunks[net]] if net in trunks else []) + reach.get((row.name, net), [])
            y, half = row.track_y[net], width_of(net) / 2
            rect("m4", min(xs) - max(half, 0.3), y - half, max(xs) + max(half, 0.3), y + half)
            tracks[row.name, net] = (min(xs), max(xs), y)
            if net in trunks:
                x = trunks[net]
                cuts("via4", x - half + 0.05, y - half + 0.05, x + half - 0.05, y + half - 0.05, 0.19, 0.29)
                ends.setdefault(net, []).append(y)
    for net, ys in ends.items():
        half = TRUNK / 2 if net not in WIDE else 1.0
        x = trunks[net]
        rect("m5", x - half, min(ys) - 0.6, x + half, max(ys) + 0.6)
    return tracks


# Input stage

def striped(drains, source):
    """Stripes of an array whose every other stripe is the common source."""
    nets = [source]
    for net in drains:
        nets += [net, source]
    return nets


def alternating(source, drain, count):
    """Stripes of a unit of `count` fingers that starts on its source."""
    return [(source, drain)[k % 2] for k in range(count + 1)]


def tail_rows():
    """NMOS tails and their mirror in two interleaved rows: A = MTN1, B = MTN2, C = MND."""
    wf = FINGER["ntail"]
    counts = {"A": split("MTN", "ntail") // 2, "B": split("MTN", "ntail") // 2, "C": split("MND", "ntail") // 2}
    first = "CABCABCABBACBACBAC"
    second = "CACBCACBCBCACBCAC"
    for code in "ABC":
        assert first.count(code) + second.count(code) == counts[code], "the tail pattern does not match the sizes"
    net = {"A": "sn1", "B": "sn2", "C": "nsw"}
    rows = []
    for name, pattern in (("ntail_a", first), ("ntail_b", second)):
        mos = Mos("nmos", wf, SIZE["MTN"][1], striped([net[c] for c in pattern], "vss"), "nsw",
                  bands=["vss", "sn1", "sn2", "nsw"])
        rows.append(Row(name, [mos], ["vss", "sn1", "sn2", "nsw"], tap=True))
    return rows


def pair_n():
    count, wf = split("MN", "pair_n") // 2, FINGER["pair_n"]
    l = SIZE["MN"][1]
    unit = {"A": ("sn1", "outn", "inp"), "B": ("sn2", "outp", "inn")}
    parts = [Mos("nmos", wf, l, ["vss"] * 3, "vss")]
    for code in "ABBA":
        source, drain, gate = unit[code]
        parts.append(Mos("nmos", wf, l, alternating(source, drain, count), gate, bands=[drain, source]))
    parts.append(Mos("nmos", wf, l, ["vss"] * 3, "vss"))
    return Row("pair_n", parts, ["vss", "sn1", "sn2", "outn", "outp", "inp", "inn"], tap=True)


def pair_p():
    count, wf = split("MP", "pair_p") // 2, FINGER["pair_p"]
    l = SIZE["MP"][1]
    unit = {"A": ("sp1", "yn", "inp"), "B": ("sp2", "yp", "inn")}
    parts = []
    for code, dummy in zip("ABBA", ("left", None, None, "right")):
        source, drain, gate = unit[code]
        parts.append(Welled(Mos("pmos", wf, l, alternating(source, drain, count), gate, side="bottom",
                                bands=[source, drain]), source, dummy))
    return Row("pair_p", parts, ["inp", "inn", "yn", "yp", "sp1", "sp2"], gap=3.0)


def fold():
    count, wf = split("MK", "fold") // 2, FINGER["fold"]
    l = SIZE["MK"][1]
    unit = {"A": ("kn", "yn"), "B": ("kp", "yp")}
    parts = []
    for code in "ABBA":
        source, drain = unit[code]
        parts.append(Mos("nmos", wf, l, alternating(source, drain, count), "vcmfb", bands=[source, drain]))
    ng, each = fingers(SIZE["MC"][0], 6.0)
    for source, drain in (("yn", "outn"), ("yp", "outp")):
        parts.append(Mos("nmos", each, SIZE["MC"][1], alternating(source, drain, ng), "vcas", bands=[source, drain]))
    return Row("fold", parts, ["vss", "kn", "kp", "yn", "yp", "vcmfb", "vcas", "outn", "outp"], tap=True)


def loads():
    parts = [Res(*SIZE["RLD"], ("outn", "vdd")), Res(*SIZE["RLD"], ("outp", "vdd")),
             Res(*SIZE["RK"], ("vss", "kn")), Res(*SIZE["RK"], ("vss", "kp")),
             Res(*SIZE["RDN"], ("sn1", "sn2")), Res(*SIZE["RDP"], ("sp1", "spm")), Res(*SIZE["RDP"], ("spm", "sp2"))]
    return Row("loads", parts, ["sn1", "sp1", "spm", "outn", "outp", "vss", "kn", "kp", "sn2", "sp2", "vdd"])


class Flat:
    """An rppd bar lying down, its heads on Metal2 pads: nets (left, right)."""

    def __init__(self, w, l, nets):
        self.w, self.l, self.nets = w, l, nets
        self.width = l + 0.86 + 1.2 + 0.4
        self.height = w + 0.4
        self.bars = {}

    def draw(self, x, y):
        x0, y0 = x + 0.2 + 0.6 + 0.43, y + 0.2
        pcell("rppd", x0 + self.l, y0, rotation=1, w=um(self.w), l=um(self.l), b=0)
        pads = [(x0 - 1.03, y0 + 0.02, x0, y0 + self.w - 0.02), (x0 + self.l, y0 + 0.02, x0 + self.l + 1.03, y0 + self.w - 0.02)]
        for net, pad in zip(self.nets, pads):
            via(*pad, 1, 2)
            self.bars.setdefault(net, []).append(pad)
        self.box = (x, y, x + self.width, y + self.height)
        return self


def ladder():
    return [Row("ladder1", [Flat(*SIZE["RR1"], ("vdd", "vref"))], ["vdd", "vref"]),
            Row("ladder2", [Flat(*SIZE["RR2"], ("vrefm", "vref"))], ["vrefm", "vref"]),
            Row("ladder3", [Flat(*SIZE["RR3"], ("vrefm", "vss"))], ["vrefm", "vss"]),
            Row("sense", [Flat(*SIZE["RS"], ("outp", "ocm")), Flat(*SIZE["RS"], ("ocm", "outn"))], ["outp", "ocm", "outn"]),
            Row("shift", [Flat(*SIZE["RSH"], ("vdd", "swa"))], ["vdd", "swa"])]


def bias_n():
    """nbias mirrors in one array (MOFF, MF5, MPB, MNS), the ptail cascode stack, the CMFB pair and mirror."""
    wf = FINGER["nbias"]
    per = {name: split(name, "nbias") for name in ("MOFF", "MF5", "MPB", "MNS")}
    assert per == {"MOFF": 5, "MF5": 2, "MPB": 2, "MNS": 1}, "the nbias array stripes follow these counts"
    mirrors = Mos("nmos", wf, SIZE["MOFF"][1], ["nsw", "vss", "nsw", "vss", "nsw", "vss", "cmt", "vss", "pbd", "vss", "vsw"], "nbias")
    mx = Mos("nmos", SIZE["MX"][0] / 2, SIZE["MX"][1], ["pbd", "ptail", "pbd"], "pby")
    my = Mos("nmos", SIZE["MY"][0], SIZE["MY"][1], ["pbz", "pby"], "pby")
    mz = Mos("nmos", SIZE["MZ"][0], SIZE["MZ"][1], ["vss", "pbz"], "pbz")
    mf1 = Mos("nmos", SIZE["MF1"][0] / 2, SIZE["MF1"][1], ["cmt", "cmd", "cmt"], "ocm")
    mf2 = Mos("nmos", SIZE["MF1"][0] / 2, SIZE["MF1"][1], ["cmt", "cmr", "cmt"], "vref")
    mf8 = Mos("nmos", SIZE["MF8"][0] / 4, SIZE["MF8"][1], ["cmm", "vss", "vcmfb", "vss", "cmm", "vss", "vcmfb", "vss", "cmm"], "cmm")
    return Row("bias_n", [mirrors, mx, my, mz, mf1, mf2, mf8],
               ["vss", "nsw", "cmt", "pbd", "vsw", "nbias", "ptail", "pby", "pbz", "cmd", "cmr", "ocm", "vref", "cmm", "vcmfb"], tap=True)


def wells():
    """PMOS whose wells sit on their sources: the tail switch, the cascode follower, the shifter diode."""
    ng, wf = fingers(SIZE["MSW"][0], FINGER["pair_p"])
    msw = Welled(Mos("pmos", wf, SIZE["MSW"][1], alternating("spm", "nsw", ng), "vsw"), "spm")
    ng, wf = fingers(SIZE["MPF"][0], FINGER["pair_p"])
    mpf = Welled(Mos("pmos", wf, SIZE["MPF"][1], alternating("vcas", "vss", ng), "spm"), "vcas")
    mrs = Welled(Mos("pmos", SIZE["MRS"][0], SIZE["MRS"][1], ["swa", "vsw"], "vsw"), "swa")
    return Row("wells", [msw, mpf, mrs], ["nsw", "spm", "vsw", "vss", "vcas", "swa"], gap=3.0)


def bias_p():
    """PMOS on vdd: the cascode and ptail bias pair, and the CMFB loads."""
    assert SIZE["MPY"] == SIZE["MB1"], "MB1 and MPY share one PCell"
    pair = Mos("pmos", SIZE["MB1"][0], SIZE["MB1"][1], ["vcas", "vdd", "pby"], "pbias")
    f34 = Mos("pmos", SIZE["MF3"][0] / 2, SIZE["MF3"][1], ["cmd", "vdd", "vcmfb", "vdd", "cmd"], "cmd")
    f67 = Mos("pmos", SIZE["MF3"][0] / 2, SIZE["MF3"][1], ["cmr", "vdd", "cmm", "vdd", "cmr"], "cmr")
    return Row("bias_p", [Welled(pair, "vdd"), Welled(f34, "vdd"), Welled(f67, "vdd")],
               ["vdd", "vcas", "pby", "pbias", "cmd", "vcmfb", "cmr", "cmm"], gap=1.0)


def ptail_rows():
    """PMOS tails and their mirror in two rows, the second with A and B swapped: A = MTP1, B = MTP2, C = MPD."""
    wf = FINGER["ptail"]
    counts = {"A": split("MTP", "ptail") // 2, "B": split("MTP", "ptail") // 2, "C": split("MPD", "ptail") // 2}
    first = "ABABABABABCCBABABABABA"
    second = first.translate(str.maketrans("AB", "BA"))
    for code in "ABC":
        assert first.count(code) + second.count(code) == counts[code], "the tail pattern does not match the sizes"
    net = {"A": "sp1", "B": "sp2", "C": "ptail"}
    rows = []
    for name, pattern in (("ptail_a", first), ("ptail_b", second)):
        mos = Mos("pmos", wf, SIZE["MTP"][1], striped([net[c] for c in pattern], "vdd"), "ptail",
                  bands=["vdd", "sp1", "sp2", "ptail"])
        rows.append(Row(name, [Welled(mos, "vdd")], ["vdd", "sp1", "sp2", "ptail"]))
    return rows


# Termination, drawn in its own frame: the fixed leg at the bottom, trim legs 4 to 0 above it and the
# trim inverters on top, every leg mirrored about x = 0 with inp on the left and inn on the right

BUS = 1.5
LINES = 0.6


def alternate(count):
    return [("a", "b")[k % 2] for k in range(count + 1)]


def inverters(y, lines, tie, vss_x):
    """The five trim inverters in a row: NMOS over a substrate tie, PMOS in a vdd well under a well tie."""
    n_w, n_l = SIZE["MIN"]
    p_w, p_l = SIZE["MIP"]
    pitch = 3.0
    span = 5 * pitch
    left = -span / 2
    pcell("ptap1", -tie, y, w=um(2 * tie), l="0.78u")
    for x in (-vss_x, vss_x):
        via(x - 0.5, y + 0.09, x + 0.5, y + 0.69, 1, 5)
    ny = y + 1.2
    py = ny + 0.18 + n_w + 0.5 + 0.3
    ty = py + 0.5 + p_w + 0.6
    rect("nwell", left - 0.5, py - 0.1, left + span + 0.5, ty + 1.4)
    pcell("ntap1", left, ty, w=um(span), l="1u")
    supply = (span / 2 - 0.9, ty + 0.1, span / 2 - 0.3, ty + 0.9)
    via(*supply, 1, 4)
    via(span / 2 - 1.3, ty - 0.32, span / 2 + 0.34, ty + 1.32, 4, 6)
    ports, ends = {}, {}
    for leg in range(5):
        x = left + leg * pitch + 0.4
        n = Mos("nmos", n_w, n_l, ["vss", f"trimb{leg}"], f"trim{leg}").draw(x, ny)
        p = Mos("pmos", p_w, p_l, ["vdd", f"trimb{leg}"], f"trim{leg}", side="bottom").draw(x, py)
        source_n, drain = n.xs
        source_p = p.xs[0]
        rect("m1", source_n - 0.13, y + 0.5, source_n + 0.13, ny + 0.3)
        rect("m1", source_p - 0.13, py + 0.6, source_p + 0.13, ty + 0.5)

        # gate: the two strap bars joined on Metal2, then up to the line
        gate_n, gate_p = n.bars[f"trim{leg}"][0], p.bars[f"trim{leg}"][0]
        rect("m2", gate_n[0], gate_n[1], gate_n[0] + 0.3, gate_p[3])
        gx = gate_n[0] + 0.15
        gy = (gate_n[3] + gate_p[1]) / 2
        jog = ty + 2.2 + leg * 0.8
        via(gx - 0.15, gy - 0.2, gx + 0.15, gy + 0.2, 2, 3)
        wire("m3", [(gx, gy), (gx, jog)], 0.3)
        via(gx - 0.15, jog - 0.15, gx + 0.15, jog + 0.15, 3, 4)
        wire("m4", [(gx, jog), (lines[f"trim{leg}"], jog)], 0.3)
        via(lines[f"trim{leg}"] - 0.2, jog - 0.25, lines[f"trim{leg}"] + 0.2, jog + 0.25, 4, 5)
        ports[f"trim{leg}"] = (gx, (gate_n[1] + gate_n[3]) / 2, "m2")
        ends[f"trim{leg}"] = jog

        # output: the two drains on Metal3, then up to the line
        pad_n, pad_p = n.bars[f"trimb{leg}"][0], p.bars[f"trimb{leg}"][0]
        jog = ty + 6.2 + leg * 0.8
        for pad in (pad_n, pad_p):
            cy = (pad[1] + pad[3]) / 2
            rect("via2", drain - 0.095, cy - 0.095, drain + 0.095, cy + 0.095)
        wire("m3", [(drain, pad_n[1] + 0.15), (drain, jog)], 0.3)
        via(drain - 0.15, jog - 0.15, drain + 0.15, jog + 0.15, 3, 4)
        wire("m4", [(drain, jog), (lines[f"trimb{leg}"], jog)], 0.3)
        via(lines[f"trimb{leg}"] - 0.2, jog - 0.25, lines[f"trimb{leg}"] + 0.2, jog + 0.25, 4, 5)
        ends[f"trimb{leg}"] = jog
    return ty + 6.2 + 5 * 0.8, ports, (span / 2 - 0.48, ty + 0.5), ends


def termination():
    """Returns the cell, its ports {name: (x, y, layer)} in its own frame, its outline, the x of its
    substrate lines and of its supply."""
    global cell
    cell = layout.create_cell("termination")
    legs = []
    for leg in (4, 3, 2, 1, 0):
        ng, wf = fingers(SIZE[f"MT{leg}"][0], FINGER["tg"])
        nets = alternate(ng)
        n = Mos("nmos", wf, SIZE[f"MT{leg}"][1], nets, f"trim{leg}", bands=["b", "a"])
        p = Mos("pmos", wf, SIZE[f"MT{leg}"][1], nets, f"trimb{leg}", side="bottom", bands=["a", "b"])
        a = Flat(*SIZE[f"RL{leg}"], ("inp", "a"))
        b = Flat(*SIZE[f"RL{leg}"], ("b", "inn"))
        legs.append((leg, n, p, a, b))
    reach = max(n.width / 2 + 1.6 + a.width for _, n, _, a, _ in legs)
    bus = reach + 0.6 + BUS / 2
    tie = max(n.width for _, n, _, _, _ in legs) / 2
    vss_x = tie - 0.8
    lines = {}
    for k, leg in enumerate((0, 1, 2, 3, 4)):
        lines[f"trim{leg}"] = -(0.35 + k * LINES * 2)
        lines[f"trimb{leg}"] = 0.35 + k * LINES * 2

    # fixed leg: short and wide, with large pads so that its contacts and vias add little
    rw, rl = SIZE["RF"]
    pad = 3.0
    pcell("rppd", rl / 2, 0, rotation=1, w=um(rw), l=um(rl), b=0)
    left_pad = (-rl / 2 - 0.43 - pad, 0.02, -rl / 2, rw - 0.02)
    right_pad = (rl / 2, 0.02, rl / 2 + 0.43 + pad, rw - 0.02)
    for box in (left_pad, right_pad):
        via(*box, 1, 3)
    ports = {"inp": ((left_pad[0] + left_pad[2]) / 2, rw / 2, "m3"), "inn": ((right_pad[0] + right_pad[2]) / 2, rw / 2, "m3")}
    for box, side in ((left_pad, -1), (right_pad, 1)):
        edge = box[0] if side < 0 else box[2]
        rect("m3", edge, rw / 2 - BUS / 2, side * bus, rw / 2 + BUS / 2)
        via(side * bus - BUS / 2, rw / 2 - BUS / 2, side * bus + BUS / 2, rw / 2 + BUS / 2, 3, 5)

    # trim legs
    y = rw + 1.5
    lowest = {}
    for leg, n, p, a, b in legs:
        pcell("ptap1", -tie, y, w=um(2 * tie), l="0.78u")
        for x in (-vss_x, vss_x):
            via(x - 0.5, y + 0.09, x + 0.5, y + 0.69, 1, 5)
        n.draw(-n.width / 2, y + 1.08)
        n_top = y + 1.08 + n.height
        p.draw(-p.width / 2, n_top + 0.3)
        p_active_top = n_top + 0.3 + 0.5 + p.wf
        tie_y = p_active_top + 0.6
        pcell("ntap1", -n.width / 2 - 0.1, tie_y, w=um(n.width + 0.2), l="1u")
        rect("nwell", -n.width / 2 - 0.6, n_top + 0.2, n.width / 2 + 0.6, tie_y + 1.4)
        centre = (n_top + n_top + 0.3) / 2
        ry = centre - (a.w + 0.4) / 2
        a.draw(-n.width / 2 - 1.6 - a.width, ry)
        b.draw(n.width / 2 + 1.6, ry)

        # leg nodes: a on the left end of the gate, b on the right end
        stripes_a = [x for x, net in zip(n.xs, n.nets) if net == "a"]
        stripes_b = [x for x, net in zip(n.xs, n.nets) if net == "b"]
        xa, xb = stripes_a[0] + 0.1, stripes_b[-1] - 0.1
        tie_pad = (-n.width / 2 + 0.13, tie_y + 0.03, n.width / 2 - 0.13, tie_y + 0.97)
        via(*tie_pad, 1, 2)
        for x, bars in ((xa, n.bars["a"] + p.bars["a"] + [tie_pad]), (xb, n.bars["b"] + p.bars["b"])):
            ys = [(bar[1] + bar[3]) / 2 for bar in bars]
            rect("m3", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
            for cy in ys:
                rect("via2", x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
        for bars, x in ((a.bars["a"], xa), (b.bars["b"], xb)):
            box = bars[0]
            inner = box[2] if x < 0 else box[0]
            via(box[0], box[1], box[2], box[3], 2, 3)
            rect("m3", min(inner, x), box[1], max(inner, x), box[3])
        for bars, side in ((a.bars["inp"], -1), (b.bars["inn"], 1)):
            box = bars[0]
            via(box[0], box[1], box[2], box[3], 2, 3)
            rect("m3", box[0] if side > 0 else box[2], box[1], side * bus, box[3])
            via(side * bus - BUS / 2, box[1], side * bus + BUS / 2, box[3], 3, 5)

        # gates to the lines from the inverters, dropped beside the leg-node stubs
        for mos, net in ((n, f"trim{leg}"), (p, f"trimb{leg}")):
            bar = mos.bars[net][0]
            line, cy = lines[net], (bar[1] + bar[3]) / 2
            free = [snap(bar[0] + 0.15 + k * 0.05) for k in range(int((bar[2] - bar[0] - 0.3) / 0.05) + 1)]
            x = min((x for x in free if abs(x - xa) >= 0.65 and abs(x - xb) >= 0.65), key=lambda x: abs(x - line))
            rect("via2", x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
            rect("m3", x - 0.25, cy - 0.15, x + 0.25, cy + 0.15)
            rect("via3", x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
            rect("m4", min(x, line) - 0.25, cy - 0.15, max(x, line) + 0.25, cy + 0.15)
            rect("via4", line - 0.095, cy - 0.095, line + 0.095, cy + 0.095)
            lowest[net] = cy
        y = tie_y + 1.4 + 0.8

    # inverters, pad buses, lines
    top_y, trim_ports, supply, ends = inverters(y + 0.6, lines, tie, vss_x)
    ports.update(trim_ports)
    for side in (-1, 1):
        rect("m5", side * bus - BUS / 2, rw / 2 - BUS / 2, side * bus + BUS / 2, y - 0.8)
    for net, x in lines.items():
        rect("m5", x - 0.2, lowest[net] - 0.2, x + 0.2, ends[net] + 0.25)
    for x in (-vss_x, vss_x):
        rect("m5", x - 0.5, -1.0, x + 0.5, y + 1.5)
    rect("tm1", supply[0] - 0.82, -1.0, supply[0] + 0.82, supply[1] + 0.82)
    done, cell = cell, top
    return done, ports, (-bus - BUS / 2, -1.0, bus + BUS / 2, top_y), vss_x, supply[0]


# Core: rows from the NMOS tails at the bottom to the PMOS tails at the top, centred on one axis.
# Some rows carry a track only for a capacitor or a link beside them.

TRUNKS = {"vss": -20.5, "nsw": -18.5, "vsw": -17.5, "ptail": -16.5, "pby": -15.5, "cmd": -14.5, "cmr": -13.5,
          "cmm": -12.5, "vcmfb": -11.5, "vcas": -10.5, "kn": -9.5, "sn1": -8, "inp": -6.5, "yn": -5.5,
          "outn": -4.5, "sp1": -3, "sp2": 3, "outp": 4.5, "yp": 5.5, "inn": 6.5, "sn2": 8, "kp": 9.5,
          "spm": 10.5, "vref": 11.5, "vrefm": 12.5, "ocm": 13.5, "swa": 14.5, "vdd": 20.5}
GAPS = {"bias_p": 2.5, "ptail_a": 1.4, "ptail_b": 1.4}
EXTRA = {"ladder1": ["sn1"], "ladder3": ["sn2"], "bias_p": ["ptail"]}


def core(x_mid, y0):
    rows = tail_rows() + [pair_n(), pair_p(), fold(), loads()] + ladder() + [bias_n(), wells(), bias_p()] + ptail_rows()
    y = y0
    for row in rows:
        row.add(EXTRA.get(row.name, []))
        y += GAPS.get(row.name, 1.0) if row is not rows[0] else 0
        row.draw(snap(x_mid - row.width / 2), y)
        y += row.height
    return {row.name: row for row in rows}


# Capacitors, in three columns left of the core and above the termination. Each one is held at the
# height of the core tracks that it joins: its plates come out on its right side and run on Metal4
# straight into those tracks. Columns from the core outwards, bottom to top:
# (name, top plate net, bottom plate net)

COLUMNS = [
    [("CDN", "sn1", "sn2"), ("CF1", "vcmfb", "vss"), ("CDP", "sp1", "sp2")],
    [("CDN", "sn2", "sn1"), ("CSW", "vsw", "vss"), ("CPT", "vdd", "ptail"), ("CDP", "sp2", "sp1")],
    [("CB1", "vcas", "vss")],
]


def capacitor(x, y, w, l, top_y, bottom_y):
    """A cap_cmim with its plates brought out at its right edge to Metal4 at the given heights."""
    pcell("cmim", x, y, w=um(w), l=um(l))
    right = x + w
    rect("m5", right + 0.3, bottom_y - 0.3, right + 1.4, bottom_y + 0.3)
    cuts("via4", right + 0.7, bottom_y - 0.2, right + 1.3, bottom_y + 0.2, 0.19, 0.29)
    rect("m4", right + 0.6, bottom_y - 0.15, right + 1.4, bottom_y + 0.15)
    rect("tm1", right - 1.0, top_y - 0.82, right + 4.4, top_y + 0.82)
    rect("topvia1", right + 2.7, top_y - 0.21, right + 3.12, top_y + 0.21)
    rect("m5", right + 2.4, top_y - 0.4, right + 3.5, top_y + 0.4)
    cuts("via4", right + 2.7, top_y - 0.2, right + 3.3, top_y + 0.2, 0.19, 0.29)
    rect("m4", right + 2.6, top_y - 0.15, right + 3.4, top_y + 0.15)
    return right + 0.6, right + 2.6


def capacitors(rows, right_edge, floor, reach):
    """Each capacitor goes as low in its column as the first pair of tracks of its two nets allows."""
    x_right = right_edge
    for column in COLUMNS:
        widest = max(SIZE[name][0] for name, *_ in column)
        x = x_right - 6.5 - widest
        y = floor
        for name, top_net, bottom_net in column:
            w, l = SIZE[name]
            options = []
            for top_row in rows.values():
                for bottom_row in rows.values():
                    if top_net in top_row.track_y and bottom_net in bottom_row.track_y:
                        top_y, bottom_y = top_row.track_y[top_net], bottom_row.track_y[bottom_net]
                        low, high = min(top_y, bottom_y), max(top_y, bottom_y)
                        start = max(y + 0.6, low - 1.5 - (l - 3.0 - (high - low)) / 2)
                        if abs(top_y - bottom_y) > 0.9 and start + 1.5 <= low and high <= start + l - 1.5:
                            options.append((start, top_row.name, top_y, bottom_row.name, bottom_y))
            if not options:
                raise ValueError(f"{name} finds no two tracks of {top_net} and {bottom_net} above {y:.1f} um")
            start, top_row, top_y, bottom_row, bottom_y = min(options)
            bottom_x, top_x = capacitor(x, start, w, l, top_y, bottom_y)
            reach.setdefault((bottom_row, bottom_net), []).append(bottom_x)
            reach.setdefault((top_row, top_net), []).append(top_x)
            y = start + l + 2.0
        x_right = x


def link(x_from, y_from, x_gap, row, net, reach):
    """From a Metal3 port of the termination along Metal4 into the gap, then on Metal3 to the net's track."""
    via(x_from - 0.3, y_from - 0.3, x_from + 0.3, y_from + 0.3, 3, 4)
    wire("m4", [(x_from, y_from), (x_gap, y_from)], 0.5)
    ty = row.track_y[net]
    via(x_gap - 0.25, y_from - 0.25, x_gap + 0.25, y_from + 0.25, 3, 4)
    wire("m3", [(x_gap, y_from), (x_gap, ty)], 0.5)
    via(x_gap - 0.25, ty - 0.15, x_gap + 0.25, ty + 0.15, 3, 4)
    reach.setdefault((row.name, net), []).append(x_gap)


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def frontend():
    rows = core(0.0, 0.0)
    trunks = dict(TRUNKS)
    core_left = min(row.x for row in rows.values())

    # termination, turned so that its fixed leg faces the input pairs
    term, ports, box, vss_x, supply_x = termination()
    oy = snap((rows["pair_n"].track_y["inp"] + rows["pair_p"].track_y["inp"]) / 2)
    ox = snap(core_left - 6.0 + box[1])
    turn = pya.DTrans(1, False, ox, oy)
    top.insert(pya.DCellInstArray(term.cell_index(), turn))

    def place(x, y):
        point = turn * pya.DPoint(x, y)
        return point.x, point.y

    reach = {}
    for net, row, gap in (("inp", "pair_n", 2.5), ("inn", "pair_p", 3.8)):
        x, y, layer = ports[net]
        gx, gy = place(x, y)
        link(gx, gy, ox + gap, rows[row], net, reach)
        label(layer, gx, gy, net)
    for name in ("trim0", "trim1", "trim2", "trim3", "trim4"):
        x, y, layer = ports[name]
        label(layer, *place(x, y), name)

    # capacitors over the termination
    term_top = max(place(box[0], box[1])[1], place(box[2], box[3])[1])
    capacitors(rows, ox, term_top + 1.0, reach)

    # tracks, trunks, supplies
    tracks = draw_tracks(list(rows.values()), trunks, reach)
    for side in (-1, 1):
        x, y = place(side * vss_x, box[1])
        rect("m5", x - 0.5, y - 0.5, trunks["vss"] + 1.0, y + 0.5)
    x, y = place(supply_x, box[1])
    vdd_low = rows["loads"].track_y["vdd"]
    rect("tm1", x - 0.2, y - 0.82, trunks["vdd"] + 0.82, y + 0.82)
    rect("tm1", trunks["vdd"] - 0.82, y - 0.82, trunks["vdd"] + 0.82, vdd_low + 3.0)
    cuts("topvia1", trunks["vdd"] - 0.4, vdd_low - 0.2, trunks["vdd"] + 0.4, vdd_low + 2.6, 0.42, 0.42)

    # ports
    label("m5", trunks["vss"], rows["fold"].track_y["vss"], "vss")
    label("m5", trunks["vdd"], rows["ptail_a"].track_y["vdd"], "vdd")
    label("m5", trunks["outp"], rows["sense"].track_y["outp"], "outp")
    label("m5", trunks["outn"], rows["sense"].track_y["outn"], "outn")
    for net, row in (("nbias", "bias_n"), ("pbias", "bias_p")):
        x1, x2, y = tracks[row, net]
        label("m4", (x1 + x2) / 2, y, net)


def picture(path):
    """A view of the drawn block for the documents, with the kit's layer colours."""
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    entry = view.begin_layers()
    while not entry.at_end():
        # the PCells' text and thermal markers only clutter the picture
        props = entry.current().dup()
        if props.source_layer in (51, 52, 63):
            props.visible = False
            view.set_layer_properties(entry, props)
        entry.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 900)


if __name__ == "__main__":
    # klayout -b -r passes the picture as a variable (-rd png=FILE), python as an option
    png = globals().get("png") or (sys.argv[sys.argv.index("--png") + 1] if "--png" in sys.argv else None)
    frontend()
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    if png:
        picture(png)
