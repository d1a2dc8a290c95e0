"""The corner of a run and the decks that the block, model and lane benches share."""

import os
from pathlib import Path

import numpy as np

from hipvue import measure, spice

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_VCM = 0.6
CLOCK_EDGE = 50e-12
# The TSPC reset synchroniser only takes rst in while ck0 runs. Released from the operating
# point, one mismatch sample left the two dividers a UI apart and phase 1 two bits late.
RESET_CYCLES = 3
WORD_BITS = 8
IREF_UA = 50.0

# The lane deck takes steps of at most 40 ps with loose tolerances, checked against 5 ps steps
# at the defaults (doc/failures/lane.rst). A slicer that decides late, near metastability,
# regenerates within one long step; at 60 ps Newton found no solution there, and every retry
# after a failed step failed too, down to "time step too small". chgtol lets the femtofarad
# nodes through the truncation check, so the deck rejects almost no step. The operating point
# goes straight to source stepping: the plain Newton start fails on a floating DAC node, and
# gmin stepping takes ten times as long.
LANE_STEP = 40e-12
LANE_OPTIONS = ".options reltol=3e-3 chgtol=1e-12 vntol=1e-4 abstol=1e-10 noopiter gminsteps=0"

EQUALISER_PORTS = (
    [f"trim{i}" for i in range(5)] + [f"boost{i}" for i in range(3)] + ["squelch"]
    + [f"tap1_{i}" for i in range(6)] + [f"tap2_{i}" for i in range(6)]
    + [f"ofs0_{i}" for i in range(6)] + [f"ofs1_{i}" for i in range(6)]
    + [f"dtrim0_{i}" for i in range(5)] + [f"dtrim1_{i}" for i in range(5)]
    + [f"thr{i}" for i in range(7)] + ["thr_neg"]
)
CODE_PORTS = EQUALISER_PORTS + [f"phase{i}" for i in range(7)]
CODE_WIDTHS = {"trim": 5, "boost": 3, "tap1": 6, "tap2": 6, "ofs0": 6, "ofs1": 6,
               "dtrim0": 5, "dtrim1": 5, "thr": 7, "phase": 7}
UNDERSCORE_FREE = ("trim", "boost", "thr", "phase")
SIGNED_CODES = ("tap1", "tap2", "ofs0", "ofs1", "dtrim0", "dtrim1")
OUTPUTS = [f"data{i}" for i in range(8)] + [f"err{i}" for i in range(8)] + ["ck160"]


class Corner:
    def __init__(self, environ):
        try:
            self.dir = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.iref_scale = float(environ.get("SIGNOFF_IREF_SCALE", "1"))
            self.name = environ["SIGNOFF_CORNER"]
            self.rref_tol = float(environ["SIGNOFF_RREF_TOL"])
        except KeyError as missing:
            raise SystemExit(f"lane bench: {missing} is not set (run it through signoff)")


def corner_from_environment(environ=os.environ):
    """The lane bench's corner, with the model's common mode where the bench sets none."""
    environ = dict(environ)
    environ.setdefault("SIGNOFF_VCM", str(DEFAULT_VCM))
    return Corner(environ)


# codes

def default_codes():
    return {"trim": 16, "boost": 7, "squelch": 0, "tap1": 0, "tap2": 0, "ofs0": 0, "ofs1": 0,
            "dtrim0": 0, "dtrim1": 0, "thr": 0, "thr_neg": 0, "phase": 0}


def signed_code(sign, magnitude, width):
    return (sign << (width - 1)) | magnitude


def code_levels(codes, vdd):
    levels = {}
    for name, value in codes.items():
        if name in CODE_WIDTHS:
            for bit in range(CODE_WIDTHS[name]):
                port = f"{name}{bit}" if name in UNDERSCORE_FREE else f"{name}_{bit}"
                levels[port] = vdd * ((value >> bit) & 1)
        else:
            levels[name] = vdd * value
    missing = set(CODE_PORTS) - set(levels)
    if missing:
        raise ValueError(f"codes missing for {sorted(missing)}")
    return levels


# deck writer

def preamble(corner, title, with_channel=None):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    for wires in sorted((ROOT / "spice" / "wires").glob("*.spice")):
        lines.append(f".include {wires}")
    lines += [f".include {ROOT / 'spice' / 'deser.spice'}", f".include {ROOT / 'spice' / 'rx_lane.spice'}"]
    if with_channel:
        lines.append(f".include {ROOT / 'spice' / f'channel_{with_channel}.spice'}")
    lines += ["", "vdd vdd 0 {vdd}", f"iref vdd iref {IREF_UA * corner.iref_scale:.6g}u"]
    return lines


def code_sources(codes, corner):
    lines = ["", "* codes"]
    for port, level in code_levels(codes, corner.vdd).items():
        lines.append(f"vc_{port} {port} 0 {level:.6g}")
    return lines


def lane_instance(codes, corner):
    # the logic's divider reset stays low: the bench releases rst once, and no scan runs here
    return code_sources(codes, corner) + [
        "", "* lane", "vdiv_rst div_rst 0 0",
        "xlane pad_p pad_n ck640_p ck640_n iref rst div_rst " + " ".join(CODE_PORTS) + " "
        + " ".join(OUTPUTS) + " vdd 0 rx_lane"]


def equaliser_instance(codes, corner):
    # ck0 low and ck180 high: every slicer rests, with its input capacitance on the summer
    return code_sources(codes, corner) + [
        "", "* equaliser, clocks held",
        "vck0 ck0 0 0", f"vck180 ck180 0 {corner.vdd}",
        "xeq pad_p pad_n ck0 ck180 iref " + " ".join(EQUALISER_PORTS) + " d0 e0 d1 e1 vdd 0 rx_eq"]


def behavioural_pwl(head, points, per_line=8):
    """A B source whose value follows points (time, value), with continuation lines."""
    pairs = [f"{t:.6g}, {value:.6g}" for t, value in points]
    lines = [f"{head}=pwl(time,"]
    for start in range(0, len(pairs), per_line):
        last = start + per_line >= len(pairs)
        lines.append("+ " + ", ".join(pairs[start:start + per_line]) + (")" if last else ","))
    return lines


def run_deck(corner, name, lines, outputs=()):
    path = corner.dir / f"{name}.sp"
    path.write_text("\n".join(lines + [".end", ""]))
    return spice.run(path, cwd=corner.dir, outputs=outputs)


# outputs

def received_words(data, vdd, settle=0.0):
    """ck160 rising edges after `settle` and the word that each presents (1, 0, or -1 if undecided)."""
    t = data["time"]
    edges = measure.crossings(t, data["v(ck160)"], vdd / 2, "rise")
    edges = edges[edges > settle]
    if not len(edges):
        raise RuntimeError("no ck160 edge after the settling time")
    levels = np.array([measure.sample(t, data[f"v(data{i})"], edges) / vdd for i in range(WORD_BITS)]).T
    words = np.where(levels > 0.9, 1, np.where(levels < 0.1, 0, -1))
    return edges, words
