# Hipvue front end, drawn with the kit's PCells: klayout -b -r layout/frontend.py [-rd png=FILE] [-rd gds=FILE]

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = globals().get("gds") or "build/layout/frontend.gds"
NOFILL_GDS = GDS.replace(".gds", "_nofill.gds")

# Sizes from xschem/frontend.sch in um, total width (w times m) and length. A matched set has one
# entry (MN for MN1 and MN2, RLD for RLP and RLN, MF3 for MF3, MF4, MF6 and MF7).
SIZE = {
    "RF": (4, 1.48),
    "RL0": (1, 22.63), "RL1": (1, 11.23), "RL2": (1, 5.46), "RL3": (1, 2.6), "RL4": (2, 2.59),
    "MT0": (16.4, 0.13), "MT1": (32.8, 0.13), "MT2": (65.6, 0.13), "MT3": (131.2, 0.13), "MT4": (262.4, 0.13),
    "MIN": (0.5, 0.13), "MIP": (1, 0.13),
    "MN": (42, 0.25), "MP": (80, 0.15),
    "RDN": (2, 0.9), "RDP": (4, 0.6), "CDN": (16, 16), "CDP": (16, 16),
    "MTN": (200, 0.5), "MND": (300, 0.5), "MTP": (800, 0.5), "MPD": (160, 0.5),
    "MK": (144, 0.8), "RK": (8, 2.5), "MC": (24, 0.13), "RLD": (4, 8.95),
    "MB1": (10, 0.5), "MPY": (10, 0.5), "MPF": (32, 0.18), "CB1": (10, 10),
    "RS": (0.5, 20), "RR1": (0.5, 41), "RR2": (0.5, 40), "RR3": (0.5, 40),
    "MF1": (8, 0.5), "MF3": (20, 0.6), "MF8": (32, 2), "CF1": (40, 40),
    "MOFF": (25, 0.5), "MF5": (10, 0.5), "MPB": (10, 0.5), "MNS": (5, 0.5),
    "MX": (20, 0.5), "MY": (10, 0.5), "MZ": (5, 0.5),
    "CPT": (20, 20), "MSW": (128, 0.18), "RSH": (0.5, 11.5), "MRS": (6.4, 0.18), "CSW": (20, 20),
}

# Finger width of each array, which must divide every width in it
FINGER = {"tg": 3.28, "ntail": 10.0, "ptail": 20.0, "nbias": 5.0, "pair_n": 6.0, "pair_p": 8.0, "fold": 9.0,
          "cascode": 6.0}

# GDS layer numbers, drawing purpose 0, text purpose 25 and no-fill purpose 23
LAYERS = {"poly": 5, "cont": 6, "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134, "via1": 19,
          "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "nwell": 31}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
NOFILL = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# cut size, space, enclosure
CUTS = {"cont": (0.16, 0.2, 0.07), "via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05),
        "via3": (0.19, 0.29, 0.05), "via4": (0.19, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("frontend")
cell = top
placed = {}


# Drawing helpers

def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    box = pya.DBox(snap(x1), snap(y1), snap(x1) + snap(x2 - x1), snap(y1) + snap(y2 - y1))
    if layer in CUTS:
        # Two via arrays over one spot would merge their cuts into larger ones, so a cut that lands
        # within spacing of one already placed is left out.
        space = CUTS[layer][1] - 0.001
        near = placed.setdefault((cell.cell_index(), layer), {})
        spots = [(i, j) for i in range(int(box.left // 2) - 1, int(box.right // 2) + 2)
                 for j in range(int(box.bottom // 2) - 1, int(box.top // 2) + 2)]
        if any(other.enlarged(space, space).overlaps(box) for spot in spots for other in near.get(spot, [])):
            return
        near.setdefault((int(box.left // 2), int(box.bottom // 2)), []).append(box)
    cell.shapes(layout.layer(LAYERS[layer], 0)).insert(box)


def cuts(layer, x1, y1, x2, y2):
    size, space, _ = CUTS[layer]
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def dot(layer, x, y):
    rect(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over the box, with the cuts between."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for layer in VIAS[low - 1:high - 1]:
        edge = CUTS[layer][2]
        cuts(layer, x1 + edge, y1 + edge, x2 - edge, y2 - edge)


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def strap(x, ys):
    """A vertical Metal3 strap over Metal2 bars at the heights ys."""
    rect("m3", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
    for y in ys:
        dot("via2", x, y)


def middle(bar):
    return (bar[1] + bar[3]) / 2


def pcell(name, x, y, rotation=0, **params):
    made = layout.create_cell(name, "SG13_dev", params)
    if made is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    cell.insert(pya.DCellInstArray(made.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))


def um(value):
    return f"{value:.5g}u"


def split(name, key):
    count = SIZE[name][0] / FINGER[key]
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"{name} is {SIZE[name][0]} um wide, no whole number of {FINGER[key]} um fingers")
    return round(count)


# Parts. Each is drawn from its lower left corner and keeps its Metal2 bars by net.

class Mos:
    """Gates strapped in poly on one side, stripes brought up to Metal2 bands in the order `bands`."""

    def __init__(self, kind, wf, l, nets, gate, side="top", bands=None):
        self.kind, self.wf, self.l, self.nets, self.gate, self.side = kind, wf, l, nets, gate, side
        self.ng = len(nets) - 1
        self.pitch = l + 0.38
        self.active = 0.3 + self.ng * self.pitch
        self.order = bands or list(dict.fromkeys(nets))
        self.strap = max(self.pitch * (self.ng - 1) + l, self.active, 1.0)
        self.width = max(self.active, self.strap + 0.68)
        self.height = wf + 0.5 + (0.18 if side == "top" else 0.5)

    def draw(self, x, y):
        above = self.side == "top"
        dx = (self.width - self.active) / 2
        ay = y + (0.18 if above else 0.5)
        pcell(self.kind, x + dx, ay, w=um(self.wf * self.ng), l=um(self.l), ng=self.ng)
        self.xs = [x + dx + 0.15 + k * self.pitch for k in range(self.ng + 1)]
        for xc in self.xs:
            rect("m1", xc - 0.13, ay, xc + 0.13, ay + self.wf)

        # gate strap
        centre = x + dx + 0.34 + (self.pitch * (self.ng - 1) + self.l) / 2
        left, right = centre - self.strap / 2, centre + self.strap / 2
        low = ay + self.wf + 0.14 if above else ay - 0.5
        rect("poly", left, low, right, low + 0.36)
        cuts("cont", left + 0.07, low + 0.1, right - 0.07, low + 0.26)
        rect("m1", left, low + 0.05, right, low + 0.31)
        rect("m2", left, low + 0.05, right, low + 0.31)
        cuts("via1", left + 0.06, low + 0.085, right - 0.06, low + 0.275)
        self.bars = {self.gate: [(left, low + 0.05, right, low + 0.31)]}

        # bands, or a pad on each stripe where the fingers are too short for bands
        start, end = (ay, ay + self.wf - 0.05) if above else (ay + 0.05, ay + self.wf)
        height = (end - start - 0.24 * (len(self.order) - 1)) / len(self.order)
        if height < 0.4:
            for xc, net in zip(self.xs, self.nets):
                pad = (xc - 0.145, ay - 0.35, xc + 0.145, ay + self.wf - 0.05) if above else \
                      (xc - 0.145, ay + 0.05, xc + 0.145, ay + self.wf + 0.35)
                rect("via1", xc - 0.095, ay + 0.155, xc + 0.095, ay + 0.345)
                rect("m2", *pad)
                self.bars.setdefault(net, []).append(pad)
            return self
        # each band ends 0.24 um below the next once both are on the 5 nm grid (M2.e beside bands
        # wider than 0.39 um)
        lows = [snap(start + k * (height + 0.24)) for k in range(len(self.order))]
        for k, net in enumerate(self.order):
            b1 = lows[k]
            b2 = snap(b1 + height) if k + 1 == len(lows) else min(snap(b1 + height), lows[k + 1] - 0.24)
            columns = [xc for xc, stripe in zip(self.xs, self.nets) if stripe == net]
            for xc in columns:
                cuts("via1", xc - 0.095, b1 + 0.05, xc + 0.095, b2 - 0.05)
            bar = (columns[0] - 0.2, b1, columns[-1] + 0.2, b2)
            rect("m2", *bar)
            self.bars.setdefault(net, []).append(bar)
        return self


class Res:
    """An rppd bar with its heads on Metal2 pads, upright (nets bottom, top) or lying (nets left, right)."""

    def __init__(self, w, l, nets, flat=False):
        self.w, self.l, self.nets, self.flat = w, l, nets, flat
        self.width, self.height = (l + 0.86 + 1.2 + 0.4, w + 0.4) if flat else (w + 0.4, l + 0.86 + 1.2)

    def draw(self, x, y):
        along, across = (x + 1.23, y + 0.2) if self.flat else (y + 1.03, x + 0.2)
        pads = [(across + 0.02, along - 1.03, across + self.w - 0.02, along),
                (across + 0.02, along + self.l, across + self.w - 0.02, along + self.l + 1.03)]
        if self.flat:
            pcell("rppd", along + self.l, across, rotation=1, w=um(self.w), l=um(self.l), b=0)
            pads = [(y1, x1, y2, x2) for x1, y1, x2, y2 in pads]
        else:
            pcell("rppd", across, along, w=um(self.w), l=um(self.l), b=0)
        self.bars = {}
        for net, pad in zip(self.nets, pads):
            via(*pad, 1, 2)
            self.bars.setdefault(net, []).append(pad)
        return self


class Welled:
    """A PMOS in a well of its own tied to `net`, with ties along its top (and its bottom when tall).
    A unit of a pair gets a dummy on each side, every terminal on the well."""

    def __init__(self, device, net, dummies=False):
        self.device, self.net = device, net
        self.extras = [Mos(device.kind, device.wf, device.l, [net] * 3, net, side=device.side)
                       for _ in range(2 if dummies else 0)]
        self.inner = device.width + sum(extra.width + 0.5 for extra in self.extras)
        self.both = device.height > 12
        self.width = self.inner + 1.2
        self.height = device.height + 2.6 + 2.0 * self.both

    def draw(self, x, y):
        low = y + 2.0 * self.both
        left = x + 0.6
        if self.extras:
            self.extras[0].draw(left, low + 0.6)
            left += self.extras[0].width + 0.5
        self.device.draw(left, low + 0.6)
        if self.extras:
            self.extras[1].draw(left + self.device.width + 0.5, low + 0.6)
        self.bars = {net: list(bars) for net, bars in self.device.bars.items()}
        ties = [low + 0.6 + self.device.height + 0.6] + [y + 0.4] * self.both
        for ty in ties:
            pcell("ntap1", x + 0.7, ty, w=um(self.inner - 0.2), l="1u")
            pad = (x + 0.93, ty + 0.03, x + self.inner + 0.47, ty + 0.97)
            via(*pad, 1, 2)
            self.bars.setdefault(self.net, []).append(pad)

        # each dummy strapped to the tie on its outer stripe
        for extra, side in zip(self.extras, ("left", "right")):
            bars = extra.bars[self.net]
            column = bars[-1][0] + 0.35 if side == "left" else bars[-1][2] - 0.35
            strap(column, [middle(bar) for bar in bars] + [ties[0] + 0.5])
        rect("nwell", x, y, x + self.width, y + self.height)
        return self


# Rows and routing. Every part of a row brings each of its nets on a Metal3 stub to that net's
# Metal4 track over the row, and Metal5 trunks join the tracks of one net across rows.

TRACK, TRUNK = 0.3, 0.6
WIDE = {"vdd": 1.2, "vss": 1.2}


def width_of(net):
    return WIDE.get(net, TRACK)


class Row:
    def __init__(self, name, parts, tracks, gap=0.8, tap=False):
        self.name, self.parts, self.gap, self.tap = name, parts, gap, tap
        self.tracks = tracks + EXTRA.get(name, [])
        self.width = sum(part.width for part in parts) + gap * (len(parts) - 1)
        needed = sum(map(width_of, self.tracks)) + 0.45 * (len(self.tracks) - 1) + 0.6
        self.height = max(max(part.height for part in parts) + (1.18 if tap else 0), needed)
        self.track_y = {}

    def draw(self, x, y):
        self.x, self.y, self.bars, base = x, y, [], y
        if self.tap:
            pcell("ptap1", x, y, w=um(self.width), l="0.78u")
            pad = (x + 0.23, y + 0.09, x + self.width - 0.23, y + 0.69)
            via(*pad, 1, 2)
            self.bars.append(("vss", [pad]))
            base += 1.18
        for part in self.parts:
            part.draw(x, base)
            self.bars += part.bars.items()
            x += part.width + self.gap
        gap = (self.height - 0.6 - sum(map(width_of, self.tracks))) / max(len(self.tracks) - 1, 1)
        level = y + 0.3
        for net in self.tracks:
            self.track_y[net] = snap(level + width_of(net) / 2)
            level += width_of(net) + gap


def stubs(row):
    """Metal3 stubs from each part's bars to the row's tracks, the narrowest span first, each as near
    its net's trunk as the stubs already placed allow. Returns the x of every stub by net."""
    taken, spans, wanted = [], {}, []
    for net, bars in row.bars:
        if net not in row.track_y:
            continue
        left, right = max(bar[0] for bar in bars), min(bar[2] for bar in bars)
        half = max(0.145, min(width_of(net) / 2, (right - left) / 6))
        low, high = left + half, right - half
        ys = [middle(bar) for bar in bars] + [row.track_y[net]]
        if high < low:
            raise ValueError(f"the bars of {net} in {row.name} share no column: {bars}")
        count = max(1, int((high - low) / 8)) if net in WIDE else 1
        for k in range(count):
            part_low = low + k * (high - low) / count
            part_high = low + (k + 1) * (high - low) / count if count > 1 else high
            wanted.append((part_high - part_low, net, part_low, part_high, min(ys), max(ys), bars, half))
    for _, net, low, high, y1, y2, bars, half in sorted(wanted, key=lambda item: item[0]):
        target = TRUNKS.get(net, (low + high) / 2)
        options = sorted((snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)),
                         key=lambda x: abs(x - target))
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
            tall = min(bar[3] - bar[1], 2 * half + 0.1)
            cuts("via2", x - half + 0.05, middle(bar) - tall / 2 + 0.05, x + half - 0.05, middle(bar) + tall / 2 - 0.05)
        across = min(half, width_of(net) / 2)
        cuts("via3", x - half + 0.05, ty - across + 0.05, x + half - 0.05, ty + across - 0.05)
        spans.setdefault(net, []).append(x)
    return spans


def tracks(rows, reach):
    """Each track from its stubs to its trunk and any further reach, and each trunk over its tracks.
    Returns {(row, net): (x1, x2, y)}."""
    ends, drawn = {}, {}
    for row in rows:
        spans = stubs(row)
        for net in row.tracks:
            if net not in spans and (row.name, net) not in reach:
                continue
            xs = spans.get(net, []) + ([TRUNKS[net]] if net in TRUNKS else []) + reach.get((row.name, net), [])
            y, half = row.track_y[net], width_of(net) / 2
            rect("m4", min(xs) - max(half, 0.3), y - half, max(xs) + max(half, 0.3), y + half)
            drawn[row.name, net] = (min(xs), max(xs), y)
            if net in TRUNKS:
                x = TRUNKS[net]
                cuts("via4", x - half + 0.05, y - half + 0.05, x + half - 0.05, y + half - 0.05)
                ends.setdefault(net, []).append(y)
    for net, ys in ends.items():
        half = TRUNK / 2 if net not in WIDE else 1.0
        rect("m5", TRUNKS[net] - half, min(ys) - 0.6, TRUNKS[net] + half, max(ys) + 0.6)
    return drawn


# Input stage

def alternating(source, drain, count):
    return [(source, drain)[k % 2] for k in range(count + 1)]


def tails(name, kind, pair, mirror, patterns, nets):
    """Two rows of tails (A, B) and their mirror (C), every other stripe on the supply nets[0]."""
    key = kind[0] + "tail"
    counts = {"A": split(pair, key) // 2, "B": split(pair, key) // 2, "C": split(mirror, key) // 2}
    for code in "ABC":
        assert sum(pattern.count(code) for pattern in patterns) == counts[code], "the tail pattern does not match the sizes"
    drain = dict(zip("ABC", nets[1:]))
    rows = []
    for suffix, pattern in zip("ab", patterns):
        stripes = [nets[0]] + [net for code in pattern for net in (drain[code], nets[0])]
        mos = Mos(kind, FINGER[key], SIZE[pair][1], stripes, nets[3], bands=list(nets))
        part = mos if kind == "nmos" else Welled(mos, nets[0])
        rows.append(Row(f"{name}_{suffix}", [part], list(nets), tap=kind == "nmos"))
    return rows


def abba(kind, name, key, unit, side="top", drain_first=False):
    """Four units of half a device each, A B B A, with unit = {code: (source, drain, gate)}. With an
    odd finger count the first unit of each code takes the extra finger, so both centroids move
    towards the same end and stay close (1.3 um apart for the NMOS pair at 7 fingers)."""
    fingers, parts = split(name, key), []
    for code, count in zip("ABBA", ((fingers + 1) // 2, (fingers + 1) // 2, fingers // 2, fingers // 2)):
        source, drain, gate = unit[code]
        bands = [drain, source] if drain_first else [source, drain]
        parts.append(Mos(kind, FINGER[key], SIZE[name][1], alternating(source, drain, count), gate, side, bands))
    return parts


# Rows from the NMOS tails at the bottom to the PMOS tails at the top, centred on one axis. Some rows
# carry a track only for a capacitor or a link beside them.

TRUNKS = {"vss": -20.5, "nsw": -18.5, "vsw": -17.5, "ptail": -16.5, "pby": -15.5, "cmd": -14.5, "cmr": -13.5,
          "cmm": -12.5, "vcmfb": -11.5, "vcas": -10.5, "kn": -9.5, "sn1": -8, "inp": -6.5, "yn": -5.5,
          "outn": -4.5, "sp1": -3, "sp2": 3, "outp": 4.5, "yp": 5.5, "inn": 6.5, "sn2": 8, "kp": 9.5,
          "spm": 10.5, "vref": 11.5, "vrefm": 12.5, "ocm": 13.5, "swa": 14.5, "vdd": 20.5}
GAPS = {"bias_p": 2.5, "ptail_a": 1.4, "ptail_b": 1.4}
EXTRA = {"ladder1": ["sn1"], "ladder3": ["sn2"], "bias_p": ["ptail"]}


def core():
    """The rows of the input stage from the bottom up, centred on x = 0."""
    rows = tails("ntail", "nmos", "MTN", "MND", ("CABCABCABBACBACBAC", "CACBCACBCBCACBCAC"), ("vss", "sn1", "sn2", "nsw"))

    # Input pairs, every unit between shorted dummies. The NMOS units share theirs, while each PMOS
    # unit sits in a well on its own source and keeps two of its own.
    nmos = abba("nmos", "MN", "pair_n", {"A": ("sn1", "outn", "inp"), "B": ("sn2", "outp", "inn")}, drain_first=True)
    pmos = abba("pmos", "MP", "pair_p", {"A": ("sp1", "yn", "inp"), "B": ("sp2", "yp", "inn")}, side="bottom")
    pair_n = [Mos("nmos", FINGER["pair_n"], SIZE["MN"][1], ["vss"] * 3, "vss")]
    for unit in nmos:
        pair_n += [unit, Mos("nmos", FINGER["pair_n"], SIZE["MN"][1], ["vss"] * 3, "vss")]
    rows += [Row("pair_n", pair_n, ["vss", "sn1", "sn2", "outn", "outp", "inp", "inn"], tap=True),
             Row("pair_p", [Welled(mos, mos.nets[0], dummies=True) for mos in pmos],
                 ["inp", "inn", "yn", "yp", "sp1", "sp2"], gap=3.0)]

    # fold sinks and cascodes
    fold = abba("nmos", "MK", "fold", {"A": ("kn", "yn", "vcmfb"), "B": ("kp", "yp", "vcmfb")})
    for source, drain in (("yn", "outn"), ("yp", "outp")):
        fold.append(Mos("nmos", FINGER["cascode"], SIZE["MC"][1], alternating(source, drain, split("MC", "cascode")),
                        "vcas", bands=[source, drain]))
    rows.append(Row("fold", fold, ["vss", "kn", "kp", "yn", "yp", "vcmfb", "vcas", "outn", "outp"], tap=True))

    # resistors
    loads = [Res(*SIZE["RLD"], ("outn", "vdd")), Res(*SIZE["RLD"], ("outp", "vdd")),
             Res(*SIZE["RK"], ("vss", "kn")), Res(*SIZE["RK"], ("vss", "kp")),
             Res(*SIZE["RDN"], ("sn1", "sn2")), Res(*SIZE["RDP"], ("sp1", "spm")), Res(*SIZE["RDP"], ("spm", "sp2"))]
    rows += [Row("loads", loads, ["sn1", "sp1", "spm", "outn", "outp", "vss", "kn", "kp", "sn2", "sp2", "vdd"]),
             Row("ladder1", [Res(*SIZE["RR1"], ("vdd", "vref"), True)], ["vdd", "vref"]),
             Row("ladder2", [Res(*SIZE["RR2"], ("vrefm", "vref"), True)], ["vrefm", "vref"]),
             Row("ladder3", [Res(*SIZE["RR3"], ("vrefm", "vss"), True)], ["vrefm", "vss"]),
             Row("sense", [Res(*SIZE["RS"], ("outp", "ocm"), True), Res(*SIZE["RS"], ("ocm", "outn"), True)],
                 ["outp", "ocm", "outn"]),
             Row("shift", [Res(*SIZE["RSH"], ("vdd", "swa"), True)], ["vdd", "swa"])]

    # nbias mirrors MOFF, MF5, MPB and MNS in one PCell, the ptail cascode stack, CMFB pair and mirror
    per = {name: split(name, "nbias") for name in ("MOFF", "MF5", "MPB", "MNS")}
    assert per == {"MOFF": 5, "MF5": 2, "MPB": 2, "MNS": 1}, "the nbias array stripes follow these counts"
    rows.append(Row("bias_n", [
        Mos("nmos", FINGER["nbias"], SIZE["MOFF"][1], ["nsw", "vss"] * 3 + ["cmt", "vss", "pbd", "vss", "vsw"], "nbias"),
        Mos("nmos", SIZE["MX"][0] / 2, SIZE["MX"][1], ["pbd", "ptail", "pbd"], "pby"),
        Mos("nmos", SIZE["MY"][0], SIZE["MY"][1], ["pbz", "pby"], "pby"),
        Mos("nmos", SIZE["MZ"][0], SIZE["MZ"][1], ["vss", "pbz"], "pbz"),
        Mos("nmos", SIZE["MF1"][0] / 2, SIZE["MF1"][1], ["cmt", "cmd", "cmt"], "ocm"),
        Mos("nmos", SIZE["MF1"][0] / 2, SIZE["MF1"][1], ["cmt", "cmr", "cmt"], "vref"),
        Mos("nmos", SIZE["MF8"][0] / 4, SIZE["MF8"][1], ["cmm", "vss", "vcmfb", "vss"] * 2 + ["cmm"], "cmm")],
        ["vss", "nsw", "cmt", "pbd", "vsw", "nbias", "ptail", "pby", "pbz", "cmd", "cmr", "ocm", "vref", "cmm", "vcmfb"],
        tap=True))

    # tail switch, cascode follower and shifter diode, each in a well on its source
    msw = Mos("pmos", FINGER["pair_p"], SIZE["MSW"][1], alternating("spm", "nsw", split("MSW", "pair_p")), "vsw")
    mpf = Mos("pmos", FINGER["pair_p"], SIZE["MPF"][1], alternating("vcas", "vss", split("MPF", "pair_p")), "spm")
    mrs = Mos("pmos", SIZE["MRS"][0], SIZE["MRS"][1], ["swa", "vsw"], "vsw")
    rows.append(Row("wells", [Welled(msw, "spm"), Welled(mpf, "vcas"), Welled(mrs, "swa")],
                    ["nsw", "spm", "vsw", "vss", "vcas", "swa"], gap=3.0))

    # PMOS on vdd: cascode and ptail bias (MB1, MPY), CMFB loads (MF3, MF4 and MF6, MF7)
    assert SIZE["MPY"] == SIZE["MB1"], "MB1 and MPY share one PCell"
    bias_p = [Mos("pmos", *SIZE["MB1"], ["vcas", "vdd", "pby"], "pbias"),
              Mos("pmos", SIZE["MF3"][0] / 2, SIZE["MF3"][1], ["cmd", "vdd", "vcmfb", "vdd", "cmd"], "cmd"),
              Mos("pmos", SIZE["MF3"][0] / 2, SIZE["MF3"][1], ["cmr", "vdd", "cmm", "vdd", "cmr"], "cmr")]
    rows.append(Row("bias_p", [Welled(mos, "vdd") for mos in bias_p],
                    ["vdd", "vcas", "pby", "pbias", "cmd", "vcmfb", "cmr", "cmm"], gap=1.0))
    rows += tails("ptail", "pmos", "MTP", "MPD", ("ABABABABABCCBABABABABA", "BABABABABACCABABABABAB"),
                  ("vdd", "sp1", "sp2", "ptail"))

    y = 0.0
    for row in rows:
        y += GAPS.get(row.name, 1.0) if row is not rows[0] else 0
        row.draw(snap(-row.width / 2), y)
        y += row.height
    return {row.name: row for row in rows}


# Termination, drawn in its own cell: the fixed leg at the bottom, trim legs 4 to 0 above it and the
# trim inverters on top, every leg mirrored about x = 0 with inp on the left and inn on the right

BUS = 1.5


def drop(x, y, jog, line):
    """Metal3 from (x, y) to the height jog, then Metal4 across to the Metal5 line at x = line."""
    wire("m3", x, y, x, jog, 0.3)
    via(x - 0.15, jog - 0.15, x + 0.15, jog + 0.15, 3, 4)
    wire("m4", x, jog, line, jog, 0.3)
    via(line - 0.2, jog - 0.25, line + 0.2, jog + 0.25, 4, 5)
    return jog


def termination():
    """Returns the cell, its ports {name: (x, y, layer)}, its outline, and the x of its substrate
    lines and of its supply, all in its own frame."""
    global cell
    cell = layout.create_cell("termination")
    legs = []
    for leg in (4, 3, 2, 1, 0):
        ng, l = split(f"MT{leg}", "tg"), SIZE[f"MT{leg}"][1]
        nets = alternating("a", "b", ng)
        n = Mos("nmos", FINGER["tg"], l, nets, f"trim{leg}", bands=["b", "a"])
        p = Mos("pmos", FINGER["tg"], l, nets, f"trimb{leg}", side="bottom", bands=["a", "b"])
        legs.append((leg, n, p, Res(*SIZE[f"RL{leg}"], ("inp", "a"), True), Res(*SIZE[f"RL{leg}"], ("b", "inn"), True)))
    bus = max(n.width / 2 + 1.6 + a.width for _, n, _, a, _ in legs) + 0.6 + BUS / 2
    tie = max(n.width for _, n, _, _, _ in legs) / 2
    vss_x = tie - 0.8
    lines = {}
    for k in range(5):
        lines[f"trim{k}"], lines[f"trimb{k}"] = -(0.35 + k * 1.2), 0.35 + k * 1.2

    def substrate(y):
        pcell("ptap1", -tie, y, w=um(2 * tie), l="0.78u")
        for x in (-vss_x, vss_x):
            via(x - 0.5, y + 0.09, x + 0.5, y + 0.69, 1, 5)

    # fixed leg, short and wide, with large pads so that its contacts and vias add little
    rw, rl = SIZE["RF"]
    pcell("rppd", rl / 2, 0, rotation=1, w=um(rw), l=um(rl), b=0)
    pads = ((-rl / 2 - 0.43 - 3.0, 0.02, -rl / 2, rw - 0.02), (rl / 2, 0.02, rl / 2 + 0.43 + 3.0, rw - 0.02))
    for box in pads:
        via(*box, 1, 3)
    ports = {"inp": ((pads[0][0] + pads[0][2]) / 2, rw / 2, "m3"), "inn": ((pads[1][0] + pads[1][2]) / 2, rw / 2, "m3")}
    for box, side in zip(pads, (-1, 1)):
        rect("m3", box[2 if side > 0 else 0], rw / 2 - BUS / 2, side * bus, rw / 2 + BUS / 2)
        via(side * bus - BUS / 2, rw / 2 - BUS / 2, side * bus + BUS / 2, rw / 2 + BUS / 2, 3, 5)

    # trim legs
    y = rw + 1.5
    lowest = {}
    for leg, n, p, a, b in legs:
        substrate(y)
        n.draw(-n.width / 2, y + 1.08)
        n_top = y + 1.08 + n.height
        p.draw(-p.width / 2, n_top + 0.3)
        tie_y = n_top + 0.3 + 0.5 + p.wf + 0.6
        pcell("ntap1", -n.width / 2 - 0.1, tie_y, w=um(n.width + 0.2), l="1u")
        rect("nwell", -n.width / 2 - 0.6, n_top + 0.2, n.width / 2 + 0.6, tie_y + 1.4)
        ry = (2 * n_top + 0.3) / 2 - (a.w + 0.4) / 2
        a.draw(-n.width / 2 - 1.6 - a.width, ry)
        b.draw(n.width / 2 + 1.6, ry)

        # leg nodes: a on the left end of the gate, b on the right end
        xa = [x for x, net in zip(n.xs, n.nets) if net == "a"][0] + 0.1
        xb = [x for x, net in zip(n.xs, n.nets) if net == "b"][-1] - 0.1
        tie_pad = (-n.width / 2 + 0.13, tie_y + 0.03, n.width / 2 - 0.13, tie_y + 0.97)
        via(*tie_pad, 1, 2)
        strap(xa, [middle(bar) for bar in n.bars["a"] + p.bars["a"] + [tie_pad]])
        strap(xb, [middle(bar) for bar in n.bars["b"] + p.bars["b"]])
        for box, x in ((a.bars["a"][0], xa), (b.bars["b"][0], xb)):
            via(*box, 2, 3)
            rect("m3", min(box[2] if x < 0 else box[0], x), box[1], max(box[2] if x < 0 else box[0], x), box[3])
        for box, side in ((a.bars["inp"][0], -1), (b.bars["inn"][0], 1)):
            via(*box, 2, 3)
            rect("m3", box[0] if side > 0 else box[2], box[1], side * bus, box[3])
            via(side * bus - BUS / 2, box[1], side * bus + BUS / 2, box[3], 3, 5)

        # Gates reach the inverters' lines through a Metal4 jog. Each drop stands 0.65 um clear of
        # both leg stubs, which would otherwise short trimb to a leg node on narrow legs.
        for mos, net in ((n, f"trim{leg}"), (p, f"trimb{leg}")):
            bar = mos.bars[net][0]
            line, cy = lines[net], middle(bar)
            free = [snap(bar[0] + 0.15 + k * 0.05) for k in range(int((bar[2] - bar[0] - 0.3) / 0.05) + 1)]
            x = min((x for x in free if abs(x - xa) >= 0.65 and abs(x - xb) >= 0.65), key=lambda x: abs(x - line))
            dot("via2", x, cy)
            rect("m3", x - 0.25, cy - 0.15, x + 0.25, cy + 0.15)
            dot("via3", x, cy)
            rect("m4", min(x, line) - 0.25, cy - 0.15, max(x, line) + 0.25, cy + 0.15)
            dot("via4", line, cy)
            lowest[net] = cy
        y = tie_y + 1.4 + 0.8

    # inverters: NMOS over a substrate tie, PMOS in a vdd well under a well tie
    iy = y + 0.6
    substrate(iy)
    span = 15.0
    ny = iy + 1.2
    py = ny + 0.18 + SIZE["MIN"][0] + 0.5 + 0.3
    ty = py + 0.5 + SIZE["MIP"][0] + 0.6
    rect("nwell", -span / 2 - 0.5, py - 0.1, span / 2 + 0.5, ty + 1.4)
    pcell("ntap1", -span / 2, ty, w=um(span), l="1u")
    via(span / 2 - 0.9, ty + 0.1, span / 2 - 0.3, ty + 0.9, 1, 4)
    via(span / 2 - 1.3, ty - 0.32, span / 2 + 0.34, ty + 1.32, 4, 6)
    ends = {}
    for leg in range(5):
        x = -span / 2 + leg * 3.0 + 0.4
        gate, out = f"trim{leg}", f"trimb{leg}"
        n = Mos("nmos", *SIZE["MIN"], ["vss", out], gate).draw(x, ny)
        p = Mos("pmos", *SIZE["MIP"], ["vdd", out], gate, side="bottom").draw(x, py)
        rect("m1", n.xs[0] - 0.13, iy + 0.5, n.xs[0] + 0.13, ny + 0.3)
        rect("m1", p.xs[0] - 0.13, py + 0.6, p.xs[0] + 0.13, ty + 0.5)

        # gate: both straps joined on Metal2
        bar_n, bar_p = n.bars[gate][0], p.bars[gate][0]
        rect("m2", bar_n[0], bar_n[1], bar_n[0] + 0.3, bar_p[3])
        gx, gy = bar_n[0] + 0.15, (bar_n[3] + bar_p[1]) / 2
        via(gx - 0.15, gy - 0.2, gx + 0.15, gy + 0.2, 2, 3)
        ends[gate] = drop(gx, gy, ty + 2.2 + leg * 0.8, lines[gate])
        ports[gate] = (gx, middle(bar_n), "m2")

        # output: both drains on Metal3
        pad_n, pad_p = n.bars[out][0], p.bars[out][0]
        for pad in (pad_n, pad_p):
            dot("via2", n.xs[1], middle(pad))
        ends[out] = drop(n.xs[1], pad_n[1] + 0.15, ty + 6.2 + leg * 0.8, lines[out])
    supply = (span / 2 - 0.48, ty + 0.5)

    # pad buses, lines, substrate and supply
    for side in (-1, 1):
        rect("m5", side * bus - BUS / 2, rw / 2 - BUS / 2, side * bus + BUS / 2, y - 0.8)
    for net, x in lines.items():
        rect("m5", x - 0.2, lowest[net] - 0.2, x + 0.2, ends[net] + 0.25)
    for x in (-vss_x, vss_x):
        rect("m5", x - 0.5, -1.0, x + 0.5, y + 1.5)
    rect("tm1", supply[0] - 0.82, -1.0, supply[0] + 0.82, supply[1] + 0.82)
    done, cell = cell, top
    return done, ports, (-bus - BUS / 2, -1.0, bus + BUS / 2, ty + 6.2 + 5 * 0.8), vss_x, supply[0]


# Capacitors in three columns left of the core, from the core outwards and bottom to top, each as
# (name, top plate net and row, bottom plate net and row). Its plates come out on its right side and
# run on Metal4 straight into those two tracks, so it is centred on them where the column allows.

COLUMNS = [
    [("CDN", "sn1", "ladder1", "sn2", "ladder3"), ("CF1", "vcmfb", "bias_n", "vss", "bias_n"),
     ("CDP", "sp1", "ptail_a", "sp2", "ptail_a")],
    [("CDN", "sn2", "ladder3", "sn1", "ladder1"), ("CSW", "vsw", "bias_n", "vss", "bias_n"),
     ("CPT", "vdd", "bias_p", "ptail", "bias_p"), ("CDP", "sp2", "ptail_a", "sp1", "ptail_a")],
    [("CB1", "vcas", "wells", "vss", "wells")],
]


def capacitor(x, y, w, l, top_y, bottom_y):
    pcell("cmim", x, y, w=um(w), l=um(l))
    right = x + w
    rect("m5", right + 0.3, bottom_y - 0.3, right + 1.4, bottom_y + 0.3)
    cuts("via4", right + 0.7, bottom_y - 0.2, right + 1.3, bottom_y + 0.2)
    rect("m4", right + 0.6, bottom_y - 0.15, right + 1.4, bottom_y + 0.15)
    rect("tm1", right - 1.0, top_y - 0.82, right + 4.4, top_y + 0.82)
    rect("topvia1", right + 2.7, top_y - 0.21, right + 3.12, top_y + 0.21)
    rect("m5", right + 2.4, top_y - 0.4, right + 3.5, top_y + 0.4)
    cuts("via4", right + 2.7, top_y - 0.2, right + 3.3, top_y + 0.2)
    rect("m4", right + 2.6, top_y - 0.15, right + 3.4, top_y + 0.15)
    return right + 0.6, right + 2.6


def capacitors(rows, x, floor, reach):
    """Returns the outline of each capacitor by name."""
    outlines = []
    for column in COLUMNS:
        x -= 6.5 + max(SIZE[name][0] for name, *_ in column)
        y = floor
        for name, top_net, top_row, bottom_net, bottom_row in column:
            w, l = SIZE[name]
            top_y, bottom_y = rows[top_row].track_y[top_net], rows[bottom_row].track_y[bottom_net]
            low, high = min(top_y, bottom_y), max(top_y, bottom_y)
            start = max(y + 0.6, low - 1.5 - (l - 3.0 - (high - low)) / 2)
            if high - low < 0.9 or low < start + 1.5 or high > start + l - 1.5:
                raise ValueError(f"{name} cannot reach {top_net} in {top_row} and {bottom_net} in {bottom_row}")
            bottom_x, top_x = capacitor(x, start, w, l, top_y, bottom_y)
            outlines.append((name, (x, start, x + w, start + l)))
            reach.setdefault((bottom_row, bottom_net), []).append(bottom_x)
            reach.setdefault((top_row, top_net), []).append(top_x)
            y = start + l + 2.0
    return outlines


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, snap(x), snap(y)))


def frontend():
    rows = core()

    # termination, turned so that its fixed leg faces the input pairs
    term, ports, box, vss_x, supply_x = termination()
    oy = snap((rows["pair_n"].track_y["inp"] + rows["pair_p"].track_y["inp"]) / 2)
    ox = snap(min(row.x for row in rows.values()) - 6.0 + box[1])
    turn = pya.DTrans(1, False, ox, oy)
    top.insert(pya.DCellInstArray(term.cell_index(), turn))

    def place(x, y):
        point = turn * pya.DPoint(x, y)
        return point.x, point.y

    # pad ports along Metal4 into the gap, then on Metal3 to their tracks
    reach = {}
    for net, row, gap in (("inp", "pair_n", 2.5), ("inn", "pair_p", 3.8)):
        x, y = place(*ports[net][:2])
        gx, ty = ox + gap, rows[row].track_y[net]
        via(x - 0.3, y - 0.3, x + 0.3, y + 0.3, 3, 4)
        wire("m4", x, y, gx, y, 0.5)
        via(gx - 0.25, y - 0.25, gx + 0.25, y + 0.25, 3, 4)
        wire("m3", gx, y, gx, ty, 0.5)
        via(gx - 0.25, ty - 0.15, gx + 0.25, ty + 0.15, 3, 4)
        reach.setdefault((row, net), []).append(gx)
        label("m3", x, y, net)
    for leg in range(5):
        x, y, layer = ports[f"trim{leg}"]
        label(layer, *place(x, y), f"trim{leg}")

    mims = capacitors(rows, ox, max(place(box[0], box[1])[1], place(box[2], box[3])[1]) + 1.0, reach)

    # tracks, trunks, supplies
    drawn = tracks(rows.values(), reach)
    for side in (-1, 1):
        x, y = place(side * vss_x, box[1])
        rect("m5", x - 0.5, y - 0.5, TRUNKS["vss"] + 1.0, y + 0.5)
    x, y = place(supply_x, box[1])
    vdd_low = rows["loads"].track_y["vdd"]
    rect("tm1", x - 0.2, y - 0.82, TRUNKS["vdd"] + 0.82, y + 0.82)
    rect("tm1", TRUNKS["vdd"] - 0.82, y - 0.82, TRUNKS["vdd"] + 0.82, vdd_low + 3.0)
    cuts("topvia1", TRUNKS["vdd"] - 0.4, vdd_low - 0.2, TRUNKS["vdd"] + 0.4, vdd_low + 2.6)

    # ports
    for net, row in (("vss", "fold"), ("vdd", "ptail_a"), ("outp", "sense"), ("outn", "sense")):
        label("m5", TRUNKS[net], rows[row].track_y[net], net)
    for net, row in (("nbias", "bias_n"), ("pbias", "bias_p")):
        x1, x2, y = drawn[row, net]
        label("m4", (x1 + x2) / 2, y, net)

    # No fill over the signal path: the termination, the rows from the NMOS pair to the output
    # sense with the pad routes beside them, and the degeneration capacitors. Fill next to these
    # nets would add coupling that the extraction of this layout never saw. The markers go in a
    # cell of their own in another file, because Magic reads them as obstructions, which hide the
    # wiring from its capacitance extraction.
    corners = [place(box[0], box[1]), place(box[2], box[3])]
    keep = [(min(x for x, _ in corners), min(y for _, y in corners), max(x for x, _ in corners),
             max(y for _, y in corners))]
    signal = [rows[name] for name in ("pair_n", "pair_p", "fold", "loads", "ladder1", "ladder2", "ladder3", "sense")]
    keep.append((keep[0][2], signal[0].y, max(row.x + row.width for row in signal), signal[-1].y + signal[-1].height))
    keep += [outline for name, outline in mims if name in ("CDN", "CDP")]
    outline = top.dbbox()
    return [pya.DBox(snap(x1 - 1), snap(y1 - 1), snap(x2 + 1), snap(y2 + 1)) & outline for x1, y1, x2, y2 in keep]


def nofill(markers):
    """The markers on every metal's no-fill purpose, in a cell at the block's origin."""
    marked = pya.Layout()
    marked.dbu = layout.dbu
    cover = marked.create_cell("frontend_nofill")
    for layer in NOFILL:
        for marker in markers:
            cover.shapes(marked.layer(LAYERS[layer], 23)).insert(marker)
    marked.write(NOFILL_GDS)


markers = frontend()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
nofill(markers)

# picture for the documents, without the PCells' text and thermal markers
if globals().get("png"):
    for index in layout.layer_indexes():
        if layout.get_info(index).layer in (51, 52, 63):
            layout.clear_layer(index)
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 900)  # noqa: F821
