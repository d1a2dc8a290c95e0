# Hipvue DFE summer, drawn with the kit's PCells: klayout -b -r layout/dfe_summer.py [-rd png=FILE] [-rd gds=FILE]

import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GDS = globals().get("gds") or "build/layout/dfe_summer.gds"
NOFILL_GDS = GDS.replace(".gds", "_nofill.gds")

# Sizes from xschem/dfe_summer.sch in um, total width (w times m) and length, and for RC its bends. A matched
# set has one entry (MM for MMP and MMN, MT for MTP, MTN, MQTP and MQTN, MTAP for the eight tap pair devices).
SIZE = {
    "RL": (1, 4.35), "RS": (1, 1.6), "RDG": (1, 13), "RC": (0.5, 15.065, 9), "RCD": (0.5, 236),
    "RRU": (0.5, 93.6), "RRD": (0.5, 106.4),
    "MPB": (105.6, 0.13), "MM": (24, 0.13), "MT": (440, 2), "MTD": (40, 2), "MTAP": (4, 0.13),
    "MSIGN": (8, 0.13), "MSPLIT": (12, 0.13), "MSQ": (4, 0.13), "MDUMP": (12, 0.13), "MOS": (0.5, 0.13),
    "MINP": (0.6, 0.13), "MINN": (0.3, 0.13), "MG": (1, 0.13),
    "MREF": (5, 0.5), "MNDAC": (50, 0.5), "MPREF": (10, 0.5), "MPDAC": (15.4, 0.5), "MTREF": (10, 0.5),
    "MCS": (10, 0.5), "MCM": (5, 0.5),
    "CDAC": (10, 10), "CPMOS": (10, 10), "CG": (10, 10), "CDG": (10, 10), "CBL": (26, 26),
}

# DAC unit and switch widths by bit of the taps (the offset DAC's switches are all 0.5 um); a unit is
# 5/0.5 um and bit k has 2**k of them
UNIT = (5, 0.5)
SWITCH = (0.5, 0.5, 1, 2, 4)

# Finger width of each array, which must divide every width in it
FINGER = {"tail": 20.0, "bleed": 6.6, "pair": 6.0, "tap": 2.0, "sign": 4.0, "switch": 6.0, "unit": 5.0,
          "pdac": 7.7}

# GDS layer numbers, drawing purpose 0, text purpose 25 and no-fill purpose 23
LAYERS = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126,
          "tm2": 134, "via1": 19, "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "nwell": 31}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
# No fill is drawn on the metals only, in a cell of its own (dfe_summer_nofill.gds) that the chip
# places over the block. Magic reads every no-fill marker as an obstruction. On Activ and GatPoly
# LVS lost the devices under them, and on the metals the outputs' wiring fell from 78 fF to 5 fF.
NOFILL = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# tallest Metal2 band over a device's stripes
BAND = 0.8

# cut size, space, enclosure
CUTS = {"cont": (0.16, 0.2, 0.07), "via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05),
        "via3": (0.19, 0.29, 0.05), "via4": (0.19, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dfe_summer")
cell = top
placed = {}


# Drawing helpers

def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, purpose=0):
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
    cell.shapes(layout.layer(LAYERS[layer], purpose)).insert(box)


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


def via(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over the box, with the cuts between."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x1, y1, x2, y2)
    for layer in VIAS[low - 1:high - 1]:
        edge = CUTS[layer][2]
        cuts(layer, x1 + edge, y1 + edge, x2 - edge, y2 - edge)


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


def alternating(first, second, fingers):
    return [(first, second)[k % 2] for k in range(fingers + 1)]


# Parts. Each is drawn from its lower left corner and keeps its Metal2 bars by net.

class Mos:
    """Gates strapped in poly on one side, stripes brought up to Metal2 bands in the order `bands`."""

    def __init__(self, kind, wf, l, nets, gate, side="top", bands=None):
        self.kind, self.wf, self.l, self.nets, self.gate, self.side = kind, wf, l, nets, gate, side
        self.ng = len(nets) - 1
        self.pitch = l + 0.38
        self.active = 0.3 + self.ng * self.pitch
        self.order = bands or list(dict.fromkeys(nets))
        # A strap no longer than the diffusion leaves no room for the gate's stub beside those of the
        # stripes, so a device of few fingers gets one 0.6 um longer at each end.
        self.strap = max(self.pitch * (self.ng - 1) + l, self.active + (1.2 if self.ng <= 4 else 0), 1.0)
        self.width = max(self.active, self.strap + 0.68)
        self.height = wf + 0.5 + (0.18 if side == "top" else 0.5)

    def reach(self, stripe, left):
        """Bars of the outer stripes of a short device reach 0.45 um outwards, so that their stubs clear
        each other's (0.29 um wide Metal3 needs 0.24 um of space, more than a gate of 0.13 um leaves)."""
        if self.ng > 4:
            return 0.0
        return 0.45 if stripe == (0 if left else self.ng) else 0.0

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

        # Bands, or on fingers too short for bands a pad on each stripe, whose via sits on Metal1
        # carried past the diffusion on the side away from the gate.
        start, end = (ay, ay + self.wf - 0.05) if above else (ay + 0.05, ay + self.wf)
        height = (end - start - 0.24 * (len(self.order) - 1)) / len(self.order)
        if height < 0.4:
            for k, (xc, net) in enumerate(zip(self.xs, self.nets)):
                if above:
                    rect("m1", xc - 0.13, ay - 0.45, xc + 0.13, ay)
                    rect("via1", xc - 0.095, ay - 0.345, xc + 0.095, ay - 0.155)
                    rect("m2", xc - 0.145, ay - 0.45, xc + 0.145, max(ay + self.wf - 0.05, ay - 0.05))
                    foot = (ay - 0.45, ay - 0.2)
                else:
                    rect("m1", xc - 0.13, ay + self.wf, xc + 0.13, ay + self.wf + 0.45)
                    rect("via1", xc - 0.095, ay + self.wf + 0.155, xc + 0.095, ay + self.wf + 0.345)
                    rect("m2", xc - 0.145, min(ay + 0.05, ay + self.wf + 0.05), xc + 0.145, ay + self.wf + 0.45)
                    foot = (ay + self.wf + 0.2, ay + self.wf + 0.45)
                pad = (xc - 0.145 - self.reach(k, True), foot[0], xc + 0.145 + self.reach(k, False), foot[1])
                rect("m2", *pad)
                self.bars.setdefault(net, []).append(pad)

            # a shorted dummy's pads joined along their outer ends
            for net, pads in self.bars.items():
                if net != self.gate and len(pads) > 1:
                    assert set(self.nets) == {net}, "only a dummy joins its pads"
                    outer = (ay - 0.45, ay - 0.2) if above else (ay + self.wf + 0.2, ay + self.wf + 0.45)
                    joined = (pads[0][0], outer[0], pads[-1][2], outer[1])
                    rect("m2", *joined)
                    self.bars[net] = [joined]
            return self
        # Bands are kept to BAND and spread over the finger, because each one runs across the other
        # nets' stripes. Full-height bands put 5 to 7 fF more on each output.
        band = min(height, BAND)
        step = (end - start - band) / max(len(self.order) - 1, 1)
        for k, net in enumerate(self.order):
            b1 = snap(start + k * step)
            b2 = snap(b1 + band)
            columns = [xc for xc, stripe in zip(self.xs, self.nets) if stripe == net]
            for xc in columns:
                cuts("via1", xc - 0.095, b1 + 0.05, xc + 0.095, b2 - 0.05)
            first, last = self.xs.index(columns[0]), self.xs.index(columns[-1])
            bar = (columns[0] - 0.2 - self.reach(first, True), b1, columns[-1] + 0.2 + self.reach(last, False), b2)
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


class Bent:
    """An rppd in stripes, an odd number of bends, so both heads sit on Metal2 pads along the bottom."""

    def __init__(self, w, l, bends, nets):
        assert bends % 2 == 1
        self.w, self.l, self.bends, self.nets = w, l, bends, nets
        self.pitch = w + 0.18
        self.width = (bends + 1) * self.pitch - 0.18 + 0.4
        self.height = l + w + 1.03 + 0.8

    def draw(self, x, y):
        pcell("rppd", x + 0.2, y + 1.03, w=um(self.w), l=um(self.l), b=self.bends)
        self.bars = {}
        for net, across in zip(self.nets, (x + 0.2, x + 0.2 + self.bends * self.pitch)):
            pad = (across + 0.02, y, across + self.w - 0.02, y + 1.03)
            via(*pad, 1, 2)
            self.bars.setdefault(net, []).append(pad)
        return self


class Well:
    """PMOS side by side in one well tied to `net`, with ties along its top (and its bottom when tall).
    Its bars are kept device by device, since one device's bars of a net must share a column."""

    def __init__(self, devices, net, gap=0.5):
        self.devices, self.net, self.gap = devices, net, gap
        self.inner = sum(device.width for device in devices) + gap * (len(devices) - 1)
        self.both = max(device.height for device in devices) > 12
        self.width = self.inner + 1.2
        self.height = max(device.height for device in devices) + 2.6 + 2.0 * self.both

    def draw(self, x, y):
        low = y + 2.0 * self.both
        left = x + 0.6
        self.bars = []
        for device in self.devices:
            device.draw(left, low + 0.6)
            self.bars += device.bars.items()
            left += device.width + self.gap
        ties = [low + 0.6 + max(device.height for device in self.devices) + 0.6] + [y + 0.4] * self.both
        for ty in ties:
            pcell("ntap1", x + 0.7, ty, w=um(self.inner - 0.2), l="1u")
            pad = (x + 0.93, ty + 0.03, x + self.inner + 0.47, ty + 0.97)
            via(*pad, 1, 2)
            self.bars.append((self.net, [pad]))
        rect("nwell", x, y, x + self.width, y + self.height)
        return self


def pairs(part):
    return list(part.bars.items()) if isinstance(part.bars, dict) else part.bars


# Rows and routing. Every part of a row brings each of its nets on a Metal3 stub to that net's
# Metal4 track over the row, and Metal5 trunks join the tracks of one net across rows.

TRACK, TRUNK = 0.3, 0.6
WIDE = {"vdd": 1.2, "vss": 1.2}

# The output trunks keep 3 um from every other trunk, and each output track keeps 0.8 um more than the usual
# space from its neighbours, to keep coupling off the outputs.
APART = {"outp": 3.0, "outn": 3.0}


def width_of(net):
    return WIDE.get(net, TRACK)


def room_of(net):
    """A track's width and the extra space that it keeps from its neighbours in the row."""
    return width_of(net) + (1.6 if net in APART else 0.0)


class Row:
    """Parts side by side over a substrate tie when `tap` is set, and a second tie over tall parts. With
    `follow` the tracks are stacked in the order of their bars' heights, which keeps the stubs short."""

    def __init__(self, name, parts, tracks, gap=0.8, tap=False, follow=False):
        self.name, self.parts, self.gap, self.tap, self.follow = name, parts, gap, tap, follow
        self.tracks = tracks
        self.width = sum(part.width for part in parts) + gap * (len(parts) - 1)
        tallest = max(part.height for part in parts)
        self.top_tap = tap and tallest > 12
        needed = sum(map(room_of, self.tracks)) + 0.45 * (len(self.tracks) - 1) + 0.6
        self.height = max(tallest + (1.18 if tap else 0) + (1.08 if self.top_tap else 0), needed)
        self.track_y = {}

    def draw(self, x, y):
        self.x, self.y, self.bars, self.centres, base = x, y, [], {}, y
        if self.tap:
            ties = [y] + [y + 1.18 + max(part.height for part in self.parts) + 0.3] * self.top_tap
            for ty in ties:
                pcell("ptap1", x, ty, w=um(self.width), l="0.78u")
                pad = (x + 0.23, ty + 0.09, x + self.width - 0.23, ty + 0.69)
                via(*pad, 1, 2)
                self.bars.append(("vss", [pad]))
            base += 1.18
        for part in self.parts:
            part.draw(x, base)
            for net, _ in pairs(part):
                self.centres.setdefault(net, []).append(x + part.width / 2)
            self.bars += pairs(part)
            x += part.width + self.gap
        for net in self.tracks:
            if net not in self.centres:
                raise ValueError(f"row {self.name} has a track for {net}, which none of its parts carries")
        for net in self.centres:
            if net not in self.tracks:
                raise ValueError(f"row {self.name} has no track for {net}")
        if self.follow:
            heights = {}
            for net, bars in self.bars:
                heights.setdefault(net, []).extend(middle(bar) for bar in bars)
            self.tracks = sorted(self.tracks, key=lambda net: sum(heights[net]) / len(heights[net]))
        gap = (self.height - 0.6 - sum(map(room_of, self.tracks))) / max(len(self.tracks) - 1, 1)
        level = y + 0.3
        for net in self.tracks:
            self.track_y[net] = snap(level + room_of(net) / 2)
            level += room_of(net) + gap


def stubs(row):
    """Metal3 stubs from each part's bars to the row's tracks, the narrowest span first, each as near
    its net's trunk as the stubs already placed allow. Returns the x of every stub by net."""
    taken, spans, wanted = [], {}, []
    for net, bars in row.bars:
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
            wanted.append((part_high - part_low, net, part_low, part_high, min(ys), max(ys), bars, half, count))
    for _, net, low, high, y1, y2, bars, half, count in sorted(wanted, key=lambda item: item[0]):
        target = TRUNKS.get(net, (low + high) / 2)
        options = sorted((snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)),
                         key=lambda x: abs(x - target))
        ya, yb = min(y1 - half - 0.1, y2 - 0.6), max(y2 + half + 0.1, y1 + 0.6)
        for x in options:
            if all(abs(x - ox) >= half + other + 0.25 or ya > ob + 0.3 or yb < oa - 0.3 for ox, other, oa, ob in taken):
                break
        else:
            # a long supply bar can do without one of its several stubs
            if count > 1:
                continue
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


TRUNKS = {}


def trunks(rows, fixed, reserved):
    """A Metal5 trunk for every net with tracks in more than one row, each as near the middle of its
    parts as the trunks already placed allow, 1 um apart (3 um beside a supply) and out of the
    span `reserved` that the capacitors take. Trunks whose rows do not overlap may share an x."""
    found, rows_of = {}, {}
    for index, row in enumerate(rows):
        for net, centres in row.centres.items():
            found.setdefault(net, []).extend(centres)
        for net in row.tracks:
            rows_of.setdefault(net, []).append(index)
    span = {net: (min(indices), max(indices)) for net, indices in rows_of.items()}
    shared = [net for net in found if sum(net in row.tracks for row in rows) > 1 or net in fixed]
    TRUNKS.update({net: x for net, x in fixed.items()})
    span.update({net: (0, len(rows)) for net in fixed})

    def clear(net, x):
        for name, other in TRUNKS.items():
            if span[name][1] < span[net][0] or span[net][1] < span[name][0]:
                continue
            space = 3.0 if name in WIDE or net in WIDE else max(APART.get(name, 1.0), APART.get(net, 1.0))
            if abs(x - other) < space:
                return False
        return True

    for net in sorted((net for net in shared if net not in fixed), key=lambda net: sum(found[net]) / len(found[net])):
        want = snap(sum(found[net]) / len(found[net]))
        for step in range(400):
            for x in (want + step * 0.5, want - step * 0.5):
                if not reserved[0] < x < reserved[1] and clear(net, x):
                    TRUNKS[net] = x
                    break
            if net in TRUNKS:
                break


# Capacitors in two columns just inside the vss trunk, beside the narrow rows, each column as its x
# offset and its capacitors from the bottom up as (name, top plate net and row, bottom plate net and
# row). Its plates come out on its right side and run on Metal4 straight into those two tracks.

COLUMNS = [
    (0.0, [("CPMOS", "vdd", "bias_p", "bias_pmos", "bias_p"), ("CDAC", "bias_dac", "dac_tap2", "vss", "dac_tap2"),
           ("CG", "tail_gate", "switches", "vss", "switches"), ("CBL", "vdd", "loads", "bias_bleed", "loads")]),
    (16.5, [("CDG", "dump_gate", "bias_n", "vss", "bias_n")]),
]
RESERVED = 45.0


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


def capacitors(rows, left, reach):
    for offset, column in COLUMNS:
        x, y = left + 4.0 + offset, 0.0
        for name, top_net, top_row, bottom_net, bottom_row in column:
            w, l = SIZE[name]
            top_y, bottom_y = rows[top_row].track_y[top_net], rows[bottom_row].track_y[bottom_net]
            low, high = min(top_y, bottom_y), max(top_y, bottom_y)
            start = max(y + 0.6, low - 1.5 - (l - 3.0 - (high - low)) / 2)
            if high - low < 0.9 or low < start + 1.5 or high > start + l - 1.5:
                raise ValueError(f"{name} cannot reach {top_net} in {top_row} and {bottom_net} in {bottom_row}")
            bottom_x, top_x = capacitor(x, start, w, l, top_y, bottom_y)
            reach.setdefault((bottom_row, bottom_net), []).append(bottom_x)
            reach.setdefault((top_row, top_net), []).append(top_x)
            y = start + l + 2.0


def label(layer, x, y, text):
    top.shapes(layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, snap(x), snap(y)))


# Matched sets

def dummy(wf, l):
    return Mos("nmos", wf, l, ["vss"] * 3, "vss")


def centroid(units, wf, l, fingers):
    """Units as (source, drain, gate) in a symmetric order, a shorted dummy at both ends, and every
    unit right of the middle drawn as the mirror image of its partner on the left."""
    parts = [dummy(wf, l)]
    for k, (source, drain, gate) in enumerate(units):
        stripes = alternating(source, drain, fingers)
        if k >= len(units) // 2:
            stripes = stripes[::-1]
        parts.append(Mos("nmos", wf, l, stripes, gate, bands=[drain, source]))
    return parts + [dummy(wf, l)]


def tap_pair(tap, feedback):
    """A tap's four devices, common-centroid: A plain, B crossed for sign 1."""
    p, n = feedback
    plain, swap = f"tail_tap{tap}_plain", f"tail_tap{tap}_swap"
    a_p, a_n, b_p, b_n = (plain, "outp", p), (plain, "outn", n), (swap, "outn", p), (swap, "outp", n)
    units = [a_p, a_n, b_p, b_n, b_n, b_p, a_n, a_p]
    parts = centroid(units, FINGER["tap"], SIZE["MTAP"][1], split("MTAP", "tap") // 2)
    for bit, tail in ((f"tap{tap}_5_bar", plain), (f"tap{tap}_5", swap)):
        parts.append(Mos("nmos", FINGER["sign"], SIZE["MSIGN"][1],
                         alternating(tail, f"tail_tap{tap}", split("MSIGN", "sign")), bit))
    return parts


def dac(name, bits, output):
    """Binary-weighted legs: bit k has 2**k units and its steering pair ON (to `output`) and OFF (to
    dump). The offset DAC stacks three units a leg in one PCell (leg, stack 1, stack 2, vss)."""
    parts = []
    for k in range(5):
        leg = f"leg_{name}_{k}"
        if name == "ofs":
            period = [leg, f"stack_ofs_{k}_1", f"stack_ofs_{k}_2", "vss", f"stack_ofs_{k}_2", f"stack_ofs_{k}_1"]
            stripes = (period * 2 ** k)[:3 * 2 ** k] + [period[(3 * 2 ** k) % 6]]
        else:
            stripes = alternating(leg, "vss", 2 ** k)
        parts.append(Mos("nmos", UNIT[0], UNIT[1], stripes, "bias_dac"))
        switch = SWITCH[k] if name != "ofs" else SWITCH[0]
        parts.append(Mos("nmos", switch, 0.13, [output, leg], bits[k]))
        parts.append(Mos("nmos", switch, 0.13, ["dump", leg], bits[k] + "_bar"))
    return parts


def legs(name):
    return [f"leg_{name}_{k}" for k in range(5)]


def inverters(bits):
    """The NMOS of each bit's inverter, for a row over a substrate tie."""
    return [Mos("nmos", *SIZE["MINN"], ["vss", bit + "_bar"], bit) for bit in bits]


def inverter_well(bits):
    return Well([Mos("pmos", *SIZE["MINP"], ["vdd", bit + "_bar"], bit, side="bottom") for bit in bits], "vdd")


def tail_pattern(codes):
    """Drain stripes of two devices with an odd count each: a palindrome with one pair in its middle,
    so the two centroids lie a stripe pitch over the count apart (0.43 um for the split tails, and
    0.87 um for the squelch tails, whose middle pair has MTD's stripe between them)."""
    first, second = codes
    half = (first + second + second + first) * 3
    return half[:10] + first + second + half[:10][::-1]


# The rows from the bottom up

def rows():
    bits1 = [f"tap1_{k}" for k in range(6)]
    bits2 = [f"tap2_{k}" for k in range(6)]
    bitso = [f"ofs{k}" for k in range(6)]
    stacks = [f"stack_ofs_{k}_{j}" for k in range(5) for j in (1, 2)]
    made = []

    # common-mode sense and reference resistors, laid flat
    made += [Row("cm_d", [Res(*SIZE["RCD"], ("cm_sense", "vss"), True)], ["vss", "cm_sense"]),
             Row("ref", [Res(*SIZE["RRU"], ("vdd", "cm_ref"), True), Res(*SIZE["RRD"], ("cm_ref", "vss"), True),
                         Res(*SIZE["RDG"], ("vdd", "dump_gate"), True)], ["vdd", "cm_ref", "vss", "dump_gate"])]

    # PMOS on vdd: bias references, the common-mode loop's mirror, tail gate switch, squelch inverter
    unit = FINGER["unit"]
    made.append(Row("bias_p", [Well([
        Mos("pmos", unit, SIZE["MPREF"][1], ["bias_pmos", "vdd", "bias_pmos"], "bias_pmos", side="bottom"),
        Mos("pmos", FINGER["pdac"], SIZE["MPDAC"][1], ["bias_dac", "vdd", "bias_dac"], "bias_pmos", side="bottom"),
        Mos("pmos", unit, SIZE["MTREF"][1], ["tail_ref", "vdd", "tail_ref"], "bias_pmos", side="bottom"),
        Mos("pmos", unit, SIZE["MCM"][1], ["cm_mirror", "vdd"], "cm_mirror", side="bottom"),
        Mos("pmos", unit, SIZE["MCM"][1], ["vdd", "bias_bleed"], "cm_mirror", side="bottom"),
        Mos("pmos", *SIZE["MG"], ["tail_ref", "tail_gate"], "squelch", side="bottom"),
        Mos("pmos", *SIZE["MINP"], ["vdd", "squelch_bar"], "squelch", side="bottom")], "vdd")],
        ["cm_mirror", "bias_dac", "tail_ref", "tail_gate", "squelch", "squelch_bar", "bias_bleed", "bias_pmos",
         "vdd"]))

    # NMOS bias: nbias mirrors, the DAC reference, common-mode loop pair and tail
    made.append(Row("bias_n", [
        Mos("nmos", *SIZE["MREF"], ["bias_pmos", "vss"], "nbias"),
        Mos("nmos", *SIZE["MREF"], ["vss", "dump_gate"], "nbias"),
        Mos("nmos", *SIZE["MREF"], ["cm_tail", "vss"], "nbias"),
        Mos("nmos", unit, SIZE["MCS"][1], ["cm_tail", "cm_mirror", "cm_tail"], "cm_sense"),
        Mos("nmos", unit, SIZE["MCS"][1], ["cm_tail", "bias_bleed", "cm_tail"], "cm_ref"),
        Mos("nmos", unit, SIZE["MNDAC"][1], alternating("bias_dac", "vss", split("MNDAC", "unit")), "bias_dac"),
        Mos("nmos", *SIZE["MINN"], ["vss", "squelch_bar"], "squelch")],
        ["vss", "dump_gate", "nbias", "bias_dac", "bias_pmos", "cm_tail", "cm_mirror", "cm_sense", "bias_bleed",
         "cm_ref", "squelch", "squelch_bar"], tap=True))

    # DACs, each over its inverters' NMOS, with the inverters' PMOS in a well above
    for name, bits, output in (("ofs", bitso, "offset"), ("tap2", bits2, "tail_tap2")):
        made.append(Row(f"dac_{name}", dac(name, bits, output) + inverters(bits),
                        ["vss", "bias_dac", "dump", output] + legs(name) + stacks * (name == "ofs")
                        + bits + [bit + "_bar" for bit in bits], tap=True))
        made.append(Row(f"inv_{name}", [inverter_well(bits)], bits + [bit + "_bar" for bit in bits] + ["vdd"]))

    # tap 1's inverters and DAC, below the output rows so that their trunks stay short
    made.append(Row("inv_tap1", [inverter_well(bits1)], bits1 + [bit + "_bar" for bit in bits1] + ["vdd"]))
    made.append(Row("dac_tap1", dac("tap1", bits1, "tail_tap1") + inverters(bits1),
                    ["vss", "bias_dac", "dump", "tail_tap1"] + legs("tap1") + bits1 + [bit + "_bar" for bit in bits1],
                    tap=True))

    # tails, split and squelch tails in two PCells
    assert 2 * tail_pattern("AB").count("A") == split("MT", "tail") and split("MTD", "tail") == 2
    made.append(Row("tails", [
        Mos("nmos", FINGER["tail"], SIZE["MT"][1], ["vss"]
            + [net for code in tail_pattern("AB") for net in ({"A": "source_p", "B": "source_n"}[code], "vss")],
            "tail_gate"),
        Mos("nmos", FINGER["tail"], SIZE["MT"][1], ["vss"]
            + [net for code in tail_pattern("CD")[:11] + "E" + tail_pattern("CD")[11:]
               for net in ({"C": "squelch_p", "D": "squelch_n", "E": "tail_ref"}[code], "vss")], "tail_ref")],
        ["vss", "tail_gate", "source_p", "source_n", "squelch_p", "tail_ref", "squelch_n"], tap=True))

    # split switch, degeneration, tail gate switches
    sw = FINGER["switch"]
    made.append(Row("switches", [
        Res(*SIZE["RS"], ("source_p", "split_p")),
        Mos("nmos", sw, SIZE["MSPLIT"][1], ["split_p", "split_n", "split_p"], "squelch_bar"),
        Res(*SIZE["RS"], ("source_n", "split_n")),
        Mos("nmos", *SIZE["MG"], ["tail_ref", "tail_gate"], "squelch_bar"),
        Mos("nmos", *SIZE["MG"], ["tail_gate", "vss"], "squelch")],
        ["vss", "tail_gate", "source_p", "split_p", "squelch_bar", "source_n", "split_n", "squelch", "tail_ref"],
        tap=True))

    # Every device on outp and outn sits in the four rows from here to the top edge, narrow and near the
    # axis, because each femtofarad on the outputs costs tap 1 settling.

    # offset pair beside the tap 2 pairs, sign switches at the far end
    made.append(Row("tap2", centroid([("offset", "outp", "ofs5"), ("offset", "outn", "ofs5_bar")], *SIZE["MOS"], 1)
                    + tap_pair(2, ("fbs_p", "fbs_n")),
                    ["outp", "vss", "outn", "tail_tap2_plain", "tail_tap2_swap", "tail_tap2", "fbs_p", "fbs_n",
                     "tap2_5", "tap2_5_bar", "offset", "ofs5", "ofs5_bar"], tap=True, follow=True))

    # main pair, ABBA with two fingers a unit, between the dump and squelch pairs
    made.append(Row("pair", [
        Mos("nmos", SIZE["MSQ"][0], SIZE["MSQ"][1], ["squelch_p", "outn"], "squelch"),
        Mos("nmos", sw, SIZE["MDUMP"][1], ["dump", "outp", "dump"], "dump_gate")]
        + centroid([("source_p", "outn", "inp"), ("source_n", "outp", "inn"),
                    ("source_n", "outp", "inn"), ("source_p", "outn", "inp")],
                   FINGER["pair"], SIZE["MM"][1], split("MM", "pair") // 2)
        + [Mos("nmos", sw, SIZE["MDUMP"][1], ["dump", "outn", "dump"], "dump_gate"),
           Mos("nmos", SIZE["MSQ"][0], SIZE["MSQ"][1], ["outp", "squelch_n"], "squelch")],
        ["outp", "vss", "outn", "squelch_p", "dump", "source_p", "inp", "squelch", "inn", "source_n", "dump_gate",
         "squelch_n"], tap=True, follow=True))

    # bleed PMOS, ABBA stripes in one PCell, between the load resistors, and the common-mode sense
    # resistors bent outside them
    bleed = [net for code in "ABBAABBA" for net in ("vdd", {"A": "outp", "B": "outn"}[code])] + ["vdd"]
    assert len(bleed) - 1 == split("MPB", "bleed")
    made.append(Row("loads", [Bent(*SIZE["RC"], ("cm_sense", "outp")),
                              Res(*SIZE["RL"], ("outp", "vdd")),
                              Well([Mos("pmos", FINGER["bleed"], SIZE["MPB"][1], bleed, "bias_bleed", side="bottom",
                                         bands=["outp", "outn", "vdd"])], "vdd"),
                              Res(*SIZE["RL"], ("outn", "vdd")),
                              Bent(*SIZE["RC"], ("outn", "cm_sense"))],
                    ["outp", "outn", "bias_bleed", "cm_sense", "vdd"], gap=1.5))

    # tap 1 pairs at the top edge, where fbo_p and fbo_n come in
    made.append(Row("tap1", tap_pair(1, ("fbo_p", "fbo_n")),
                    ["outp", "vss", "outn", "tail_tap1_plain", "tail_tap1_swap", "tail_tap1", "tap1_5", "tap1_5_bar",
                     "fbo_p", "fbo_n"], tap=True, follow=True))
    return made


def summer():
    stack = rows()
    y = 0.0
    for row in stack:
        y += 1.0 if row is not stack[0] else 0
        row.draw(snap(-row.width / 2), y)
        y += row.height
    named = {row.name: row for row in stack}
    left = min(row.x for row in stack)
    right = max(row.x + row.width for row in stack)
    ceiling = y

    # supplies at the two edges, every other net over its parts
    trunks(stack, {"vss": snap(left + 1.0), "vdd": snap(right - 1.0)}, (left + 2.0, left + RESERVED))
    reach = {}
    capacitors(named, left, reach)
    drawn = tracks(stack, reach)

    # fbo_p and fbo_n straight up from the tap 1 row's tracks to the top edge, clear of every trunk
    for net, end in (("fbo_p", 0), ("fbo_n", 1)):
        x1, x2, ty = drawn["tap1", net]
        spots = [snap(x1 + k * 0.05) for k in range(int((x2 - x1) / 0.05) + 1)]
        x = min((spot for spot in spots if all(abs(spot - other) >= 1.0 for other in TRUNKS.values())),
                key=lambda spot: abs(spot - (x1, x2)[end]))
        TRUNKS[net] = x
        rect("m5", x - TRUNK / 2, ty - 0.3, x + TRUNK / 2, ceiling + 1.0)
        cuts("via4", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
        label("m5", x, ceiling + 0.7, net)

    # no fill over the rows of the signal path
    signal = [named[name] for name in ("switches", "tap2", "pair", "loads", "tap1")]
    low, high = min(row.y for row in signal) - 0.5, max(row.y + row.height for row in signal) + 1.0
    marker = pya.DBox(snap(left - 1.0), snap(low), snap(right + 1.0), snap(high))

    # ports on their trunks, or on their one track
    ports = (["inp", "inn", "squelch", "fbs_p", "fbs_n", "outp", "outn", "nbias", "vdd", "vss"]
             + [f"tap{tap}_{k}" for tap in (1, 2) for k in range(6)] + [f"ofs{k}" for k in range(6)])
    for net in ports:
        where = [(row, drawn[row.name, net]) for row in stack if (row.name, net) in drawn]
        row, (x1, x2, ty) = where[-1]
        if net in TRUNKS:
            label("m5", TRUNKS[net], ty, net)
        else:
            label("m4", (x1 + x2) / 2, ty, net)
    return marker


def nofill(marker):
    """The marker on every metal's no-fill purpose, in a cell at the block's origin."""
    marked = pya.Layout()
    marked.dbu = layout.dbu
    cover = marked.create_cell("dfe_summer_nofill")
    for layer in NOFILL:
        cover.shapes(marked.layer(LAYERS[layer], 23)).insert(marker)
    marked.write(NOFILL_GDS)


marker = summer()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
nofill(marker)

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
