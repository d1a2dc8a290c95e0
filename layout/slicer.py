# Hipvue slicer, drawn with the kit's PCells: klayout -b -r layout/slicer.py [-rd gds=FILE] [-rd png=FILE] [-rd placement=FILE]

import json
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = globals().get("gds", "build/layout/slicer.gds")
NOFILL_GDS = os.path.join(os.path.dirname(GDS), "slicer_nofill.gds")

# Sizes from xschem/slicer.sch in um: total width, length and fingers. A matched pair has one
# entry (MIN for M1 and M2, MREF for M3 and M4, MLN for M5 and M6 and so on).
SIZE = {
    "MIN": (16, 0.13, 4), "MREF": (16, 0.13, 4), "MTAIL": (44, 0.13, 22),
    "MLN": (8, 0.15, 2), "MLP": (4, 0.13, 2), "MRST": (2, 0.13, 2), "MRX": (0.5, 0.13, 1),
    "MINVP": (3.5, 0.13, 1), "MINVN": (0.3, 0.13, 1), "MPU": (7, 0.13, 4), "MPD": (6, 0.13, 3),
    "MKP": (0.3, 0.5, 1), "MKN": (0.3, 0.5, 1),
    "R": (1, 3.6), "C": (4.5, 4.5),
}

# GDS layer numbers, drawing purpose 0, text purpose 25 and no-fill purpose 23
LAYERS = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "via1": 19,
          "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "tm2": 134, "nwell": 31}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
# Activ.nofill is left out: Magic reads 1/23 as active area, which shorts every device under it in LVS
NOFILL = ["poly", "m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# cut size, space, enclosure
CUTS = {"cont": (0.16, 0.2, 0.07), "via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05),
        "via3": (0.19, 0.29, 0.05), "via4": (0.19, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42)}

# every transistor as drawn, for the placement checks (-rd placement=FILE writes them)
units = []

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("slicer")
cell = top
placed = {}


# Drawing helpers, as in layout/frontend.py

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

# Parts. Each is drawn from its lower left corner and keeps its Metal2 bars by net.

class Mos:
    """Gates strapped in poly on one side, stripes brought up to Metal2 bands in the order `bands`,
    or at the heights of the row's lanes where the row sets them.
    Stripes on the net `tie` run on Metal1 past the other side to the tap at the height `reach`,
    which the row or well sets. A single finger gets a longer strap, which leaves its gate stub room
    beside the two stripes."""

    def __init__(self, kind, wf, l, nets, gate, side="top", bands=None, strap=1.0, tie=None):
        self.kind, self.wf, self.l, self.nets, self.gate, self.side = kind, wf, l, nets, gate, side
        self.tie, self.reach, self.lanes = tie, None, None
        self.ng = len(nets) - 1
        self.pitch = l + 0.38
        self.active = 0.3 + self.ng * self.pitch
        self.order = [net for net in bands or dict.fromkeys(nets) if net != tie]
        self.strap = max(self.pitch * (self.ng - 1) + l, self.active, strap)
        self.width = max(self.active, self.strap + 0.68)
        self.height = wf + 0.5 + (0.18 if side == "top" else 0.5)

    def draw(self, x, y):
        above = self.side == "top"
        dx = (self.width - self.active) / 2
        ay = y + (0.18 if above else 0.5)
        pcell(self.kind, x + dx, ay, w=um(self.wf * self.ng), l=um(self.l), ng=self.ng)
        units.append({"kind": self.kind, "gate": self.gate, "nets": self.nets, "fingers": self.ng,
                      "x": round(x + dx + self.active / 2, 3), "y": round(ay + self.wf / 2, 3)})
        self.xs = [x + dx + 0.15 + k * self.pitch for k in range(self.ng + 1)]
        for xc, net in zip(self.xs, self.nets):
            rect("m1", xc - 0.13, ay, xc + 0.13, ay + self.wf)
            if net == self.tie:
                rect("m1", xc - 0.13, ay + self.wf / 2, xc + 0.13, self.reach)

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
        if not self.order:
            return self
        start, end = (ay, ay + self.wf - 0.05) if above else (ay + 0.05, ay + self.wf)
        order = self.lanes or self.order
        height = (end - start - 0.24 * (len(order) - 1)) / len(order)
        if height < 0.4:
            for xc, net in zip(self.xs, self.nets):
                if net == self.tie:
                    continue
                # The via sits on the stripe's end away from the gate, where it keeps its
                # distance from the strap's vias on fingers as short as 0.3 um.
                pad = (xc - 0.145, ay - 0.35, xc + 0.145, ay + self.wf - 0.05) if above else \
                      (xc - 0.145, ay + 0.05, xc + 0.145, ay + self.wf + 0.35)
                end = ay - 0.205 if above else ay + self.wf + 0.205
                rect("m1", xc - 0.13, min(end - 0.145, ay), xc + 0.13, max(end + 0.145, ay + self.wf))
                rect("via1", xc - 0.095, end - 0.095, xc + 0.095, end + 0.095)
                rect("m2", *pad)
                self.bars.setdefault(net, []).append(pad)
            return self
        # Narrow bands spread over the finger cross fewer stripes of the other nets than full ones.
        band = min(height, BAND)
        for k, net in enumerate(order):
            if net not in self.order:
                continue
            b1 = snap(start + k * (end - start - band) / max(len(order) - 1, 1))
            b2 = snap(b1 + band)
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


class Bars(list):
    """(net, bars) of several parts, read as a dictionary's items by the row."""

    def items(self):
        return self


class Well:
    """PMOS side by side in one n-well on `net`, gates below, with a tie along the top."""

    def __init__(self, parts, net="vdd", gap=0.8):
        self.parts, self.net, self.gap = parts, net, gap
        self.inner = sum(part.width for part in parts) + gap * (len(parts) - 1)
        self.width = self.inner + 1.2
        self.tall = max(part.height for part in parts)
        self.height = self.tall + 2.6

    def draw(self, x, y):
        ty = y + 0.6 + self.tall + 0.6
        left = x + 0.6
        self.bars = Bars()
        for part in self.parts:
            part.reach = ty + 0.5
            part.draw(left, y + 0.6)
            self.bars += part.bars.items()
            left += part.width + self.gap
        pcell("ntap1", x + 0.7, ty, w=um(self.inner - 0.2), l="1u")
        pad = (x + 0.93, ty + 0.03, x + self.inner + 0.47, ty + 0.97)
        via(*pad, 1, 2)
        self.bars.append((self.net, [pad]))
        rect("nwell", x, y, x + self.width, y + self.height)
        return self


# Rows and routing. Every part of a row brings each of its nets on a Metal3 stub to that net's
# Metal4 track over the row, and Metal5 trunks join the tracks of one net across rows.

TRACK, TRUNK, BAND = 0.3, 0.3, 0.5
WIDE = {"vdd": 1.2, "vss": 1.2}


def width_of(net):
    return WIDE.get(net, TRACK)


class Row:
    def __init__(self, name, parts, tracks, gap=0.8, tap=False, lanes=None):
        self.name, self.parts, self.gap, self.tap, self.lanes = name, parts, gap, tap, lanes or []
        for part in parts:
            part.lanes = lanes
        self.tracks = tracks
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
            part.reach = y + 0.39
            part.draw(x, base)
            self.bars += part.bars.items()
            x += part.width + self.gap

        # one Metal2 line a lane
        for net in self.lanes:
            bars = [bar for name, found in self.bars if name == net for bar in found]
            line = (min(bar[0] for bar in bars), bars[0][1], max(bar[2] for bar in bars), bars[0][3])
            rect("m2", *line)
            self.bars = [(name, found) for name, found in self.bars if name != net] + [(net, [line])]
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
        target = min(trunks(net) or [(low + high) / 2], key=lambda x: abs(x - (low + high) / 2))
        options = sorted((snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)),
                         key=lambda x: abs(x - target))
        ya, yb = min(y1 - half - 0.1, y2 - 0.6), max(y2 + half + 0.1, y1 + 0.6)
        for x in options:
            if all(abs(x - ox) >= half + other + 0.25 or ya > ob + 0.3 or yb < oa - 0.3 for ox, other, oa, ob in taken):
                break
        else:
            raise ValueError(f"no room in {row.name} for the stub of {net} between x = {low:.2f} and {high:.2f} um {taken}")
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
            xs = spans.get(net, []) + trunks(net) + reach.get((row.name, net), [])
            y, half = row.track_y[net], width_of(net) / 2
            rect("m4", min(xs) - max(half, 0.3), y - half, max(xs) + max(half, 0.3), y + half)
            drawn[row.name, net] = (min(xs), max(xs), y)
            for x in trunks(net):
                cuts("via4", x - half + 0.05, y - half + 0.05, x + half - 0.05, y + half - 0.05)
            if net in TRUNKS:
                ends.setdefault(net, []).append(y)
    for net, ys in ends.items():
        half = TRUNK / 2 if net not in WIDE else 1.0
        for x in trunks(net):
            rect("m5", x - half, min(ys) - 0.6, x + half, max(ys) + 0.6)
    return drawn




# Slicer

def alternating(source, drain, count):
    return [(source, drain)[k % 2] for k in range(count + 1)]


def device(kind, name, source, drain, gate):
    """One device, its source stripes tied straight to the row's tap or the well's. Fingers too
    short for two bands and with the drain on more than one stripe are drawn as single fingers
    side by side, since a drain on two stripes would need a band."""
    w, l, ng = SIZE[name]
    side = "top" if kind == "nmos" else "bottom"
    if w / ng < 1.1 and ng > 2:
        return [Mos(kind, w / ng, l, [source, drain], gate, side, strap=2.2, tie=source) for _ in range(ng)]
    return [Mos(kind, w / ng, l, alternating(source, drain, ng), gate, side, [source, drain],
                strap=2.2 if ng == 1 else 1.0, tie=source)]


def pair(name, a, b):
    """Units A B B A of half a device each, with a and b as (source, drain, gate), every unit
    between shorted dummies that its neighbours share. The pairs have an even finger count, so
    the centroids coincide."""
    w, l, ng = SIZE[name]
    assert ng % 2 == 0, f"{name} needs an even finger count for its common centroid"
    parts = [Mos("nmos", w / ng, l, ["vss"] * 3, "vss", tie="vss")]
    for source, drain, gate in (a, b, b, a):
        parts.append(Mos("nmos", w / ng, l, alternating(source, drain, ng // 2), gate, bands=[source, drain]))
        parts.append(Mos("nmos", w / ng, l, ["vss"] * 3, "vss", tie="vss"))
    return parts


def capacitor(edge, side, y, top_y, bottom_y):
    """A MIM whose plates come out at its edge facing the core (side +1 for a capacitor left of
    the core), the top plate on TopMetal1 and the bottom on Metal5, both down to Metal4."""
    w, l = SIZE["C"]

    def at(offset):
        return edge + side * offset

    pcell("cmim", min(at(0), at(-w)), y, w=um(w), l=um(l))
    rect("m5", at(0.3), bottom_y - 0.3, at(1.4), bottom_y + 0.3)
    cuts("via4", min(at(0.7), at(1.3)), bottom_y - 0.2, max(at(0.7), at(1.3)), bottom_y + 0.2)
    rect("m4", at(0.6), bottom_y - 0.15, at(1.4), bottom_y + 0.15)
    rect("tm1", at(-1.0), top_y - 0.82, at(4.4), top_y + 0.82)
    rect("topvia1", min(at(2.7), at(3.12)), top_y - 0.21, max(at(2.7), at(3.12)), top_y + 0.21)
    rect("m5", at(2.4), top_y - 0.4, at(3.5), top_y + 0.4)
    cuts("via4", min(at(2.7), at(3.3)), top_y - 0.2, max(at(2.7), at(3.3)), top_y + 0.2)
    rect("m4", at(2.6), top_y - 0.15, at(3.4), top_y + 0.15)
    return at(0.6), at(2.6)


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, snap(x), snap(y)))


# Metal5 trunks, mirrored about the axis. The regeneration nodes om and op have none.
TRUNKS = {"tail": 0.0, "xa": -2.7, "xb": 2.7, "dp": -3.9, "dn": 3.9, "q": -5.1, "qb": 5.1,
          "clk": -6.3, "gn": -7.5, "gp": 7.5, "vss": -12.0, "vdd": 9.5}


def trunks(net):
    """The supplies get a trunk on either side, so that both halves of the latch see the same."""
    if net not in TRUNKS:
        return []
    return [TRUNKS[net], -TRUNKS[net]] if net in WIDE else [TRUNKS[net]]


GAPS = {"latch_p": 1.4, "sr_n": 1.4, "sr_p": 1.4}


def bars_of(row, net):
    return [bar for name, found in row.bars if name == net for bar in found]


def centre(bar):
    return (bar[0] + bar[2]) / 2


def riser(x, ys):
    """A Metal3 line at x through Metal2 at the heights ys, ending at its outer vias."""
    rect("m3", x - 0.15, min(ys) - 0.145, x + 0.15, max(ys) + 0.145)
    for y in ys:
        dot("via2", x, y)


def latch_nodes(rows):
    """om and op on Metal2 and Metal3 straight at the devices, mirrored about the axis. Each node's
    drains share one Metal3 column, and a Metal2 line in the gap under the latch PMOS crosses the
    axis to the other side's gates."""
    latch_n, latch_p, sr_n, sr_p = (rows[name] for name in ("latch_n", "latch_p", "sr_n", "sr_p"))

    # The om and op crossings sit at the bottom and top of the gap, because every
    # femtofarad between the two nodes counts twice while they regenerate.
    for net, side, cross in (("om", -1, 0.32), ("op", 1, 1.25)):
        def own(bars):
            return sorted((bar for bar in bars if side * centre(bar) > 0), key=lambda bar: abs(centre(bar)))

        def other(bars):
            return [bar for bar in bars if side * centre(bar) < 0]

        drain_n, = own(bars_of(latch_n, net))
        gate_n, = other(bars_of(latch_n, net))
        drain_p, reset = own(bars_of(latch_p, net))
        gate_p, = other(bars_of(latch_p, net))
        inverter, = bars_of(sr_n, net)
        far, near = sorted(bars_of(sr_p, net), key=lambda bar: -abs(centre(bar)))

        # drains and the crossing to the other side's gates
        y = latch_n.y + latch_n.height + cross
        riser(centre(drain_n), [middle(drain_n), y, middle(drain_p)])
        gate_x = -side * (min(abs(gate_n[0]), abs(gate_n[2])) + 0.16)
        riser(gate_x, [middle(gate_n), y, middle(gate_p)])
        wire("m2", centre(drain_n), y, gate_x, y, 0.3)
        rect("m2", min(reset[0], drain_p[0]), reset[1], max(reset[2], drain_p[2]), reset[3])

        # reset drain up to the SR stage's gates
        jog = sr_n.y + sr_n.height + 0.7
        riser(centre(reset), [middle(reset), middle(inverter), jog])
        far_x = side * (min(abs(far[0]), abs(far[2])) + 0.19)
        near_x = side * (max(abs(near[0]), abs(near[2])) - 0.18)
        wire("m2", far_x, jog, near_x, jog, 0.3)
        riser(far_x, [jog, middle(far)])
        riser(near_x, [jog, middle(near)])


def slicer():
    res = [Res(*SIZE["R"], ("refn", "gn"), True), Res(*SIZE["R"], ("gp", "refp"), True)]
    rows = [Row("refs", res, ["refn", "gn", "vss", "gp", "refp"], gap=3.0)]

    # Both pairs drawn A B B A with the reference pair's units swapped, so that xa and xb each
    # have the outer units in one row and the inner ones in the other. Every net of a pair row
    # runs on one Metal2 lane.
    rows.append(Row("pair_ref", pair("MREF", ("tail", "xb", "gp"), ("tail", "xa", "gn")),
                    ["vss", "tail", "xa", "xb", "gn", "gp"], tap=True, lanes=["tail", "xb", "xa"]))
    rows.append(Row("tail", device("nmos", "MTAIL", "vss", "tail", "clk"), ["vss", "tail", "clk"], tap=True))
    rows.append(Row("pair_in", pair("MIN", ("tail", "xa", "inp"), ("tail", "xb", "inn")),
                    ["vss", "tail", "xa", "xb", "inp", "inn"], tap=True, lanes=["tail", "xa", "xb"]))

    # latch NMOS side by side between dummies, each a mirror of the other
    w, l, ng = SIZE["MLN"]
    latch = [Mos("nmos", w / ng, l, alternating(source, drain, ng), gate, bands=[source, drain])
             for source, drain, gate in (("xa", "om", "op"), ("xb", "op", "om"))]
    dummies = [Mos("nmos", w / ng, l, ["vss"] * 3, "vss", tie="vss") for _ in range(2)]
    rows.append(Row("latch_n", dummies[:1] + latch + dummies[1:], ["vss", "xa", "xb"], tap=True))

    # Latch PMOS between the output and X node resets. The clock track lies between xa and xb,
    # which keeps its coupling into the twins nearly equal.
    rows.append(Row("latch_p", [Well(device("pmos", "MRX", "vdd", "xa", "clk") + device("pmos", "MRST", "vdd", "om", "clk") +
                                     device("pmos", "MLP", "vdd", "om", "op") + device("pmos", "MLP", "vdd", "op", "om") +
                                     device("pmos", "MRST", "vdd", "op", "clk") + device("pmos", "MRX", "vdd", "xb", "clk"))],
                    ["xa", "clk", "xb", "vdd"]))

    # SR stage, each side the mirror of the other, with the pull-ups and pull-downs nearest the
    # axis, the inverters next and the keepers outside
    rows.append(Row("sr_n", device("nmos", "MKN", "vss", "q", "qb") + device("nmos", "MINVN", "vss", "dp", "om") +
                    device("nmos", "MPD", "vss", "q", "dn") + device("nmos", "MPD", "vss", "qb", "dp") +
                    device("nmos", "MINVN", "vss", "dn", "op") + device("nmos", "MKN", "vss", "qb", "q"),
                    ["vss", "q", "dp", "dn", "qb"], tap=True))
    rows.append(Row("sr_p", [Well(device("pmos", "MKP", "vdd", "q", "qb") + device("pmos", "MINVP", "vdd", "dp", "om") +
                                  device("pmos", "MPU", "vdd", "q", "om") + device("pmos", "MPU", "vdd", "qb", "op") +
                                  device("pmos", "MINVP", "vdd", "dn", "op") + device("pmos", "MKP", "vdd", "qb", "q"))],
                    ["vdd", "q", "dp", "dn", "qb"]))

    y = 0.0
    for row in rows:
        y += GAPS.get(row.name, 1.0) if row is not rows[0] else 0
        row.draw(snap(-row.width / 2), y)
        y += row.height
    rows = {row.name: row for row in rows}
    for name, row in rows.items():
        print(f"{name}: {row.width:.2f} by {row.height:.2f} um")

    # replica capacitors either side of the resistors, centred on their gate tracks
    refs = rows["refs"]
    reach = {}
    edge = max(abs(x) for x in TRUNKS.values()) + 5.0
    for net, side in (("gn", 1), ("gp", -1)):
        top_y, bottom_y = refs.track_y[net], refs.track_y["vss"]
        bottom_x, top_x = capacitor(-side * edge, side, top_y - SIZE["C"][1] / 2, top_y, bottom_y)
        reach.setdefault(("refs", "vss"), []).append(bottom_x)
        reach.setdefault(("refs", net), []).append(top_x)

    drawn = tracks(rows.values(), reach)
    latch_nodes(rows)

    # q and qb run on up to the top edge, towards the other phase's summer
    height = y
    for net in ("q", "qb"):
        rect("m5", TRUNKS[net] - TRUNK / 2, rows["sr_p"].track_y[net], TRUNKS[net] + TRUNK / 2, height)
        label("m5", TRUNKS[net], height - 0.3, net)

    # ports
    for net, row in (("vss", "latch_n"), ("vdd", "sr_p"), ("clk", "tail")):
        label("m5", TRUNKS[net], rows[row].track_y[net], net)
    for net, row in (("inp", "pair_in"), ("inn", "pair_in"), ("refp", "refs"), ("refn", "refs")):
        x1, x2, y = drawn[row, net]
        label("m4", (x1 + x2) / 2, y, net)

    box = top.dbbox()
    print(f"slicer: {box.width():.2f} by {box.height():.2f} um")
    return box


def nofill(box):
    """No fill over the whole block, every net of which is on the signal path. The markers go in a
    cell of their own in another file, because Magic reads them as obstructions and then hides
    the wiring under them from its capacitance extraction."""
    marked = pya.Layout()
    marked.dbu = layout.dbu
    cover = marked.create_cell("slicer_nofill")
    for layer in NOFILL:
        cover.shapes(marked.layer(LAYERS[layer], 23)).insert(box.enlarged(1.0, 1.0))
    marked.write(NOFILL_GDS)


outline = slicer()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
nofill(outline)
if globals().get("placement"):
    with open(placement, "w") as file:  # noqa: F821
        json.dump(units, file, indent=1)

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
    view.save_image(png, 600, 600)  # noqa: F821
