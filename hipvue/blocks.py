"""Block measurements at one corner, for the model and the lane bench."""

import math
import os
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from hipvue import channel, deck, link, logicbench, measure, model, prbs, spice

ROOT = Path(__file__).resolve().parents[1]
UI = model.UI_S
AC_POINTS_PER_DECADE = 10
NOISE_BAND_HZ = (1e6, 10e9)

# ramp for the slicer offsets, as summer output swing either side of zero, at 4.2 mV a UI;
# a flip outside it sends one wider run at the same slope
RAMP_SUMMER_V = 0.04
RAMP_UI = 19
RAMP_WIDENING = 2
RAMP_START = 1e-9
RAMP_STEP = 40e-12
SQUELCH_UI = 6

# The operating point of every rx_eq deck goes straight to source stepping, which takes about
# a fifth of dynamic gmin stepping. Nodesets from an earlier run cost more: an iteration from
# 600 cards took 50 ms, against 5 ms without them.
SOURCE_STEPPING = "option noopiter gminsteps=0"

# The ramp holds each slicer near metastability, and a step across the start of a late
# regeneration has no solution that Newton can reach, after which every retry fails
# (doc/failures/lane.rst). The step is capped at 40 ps, well under twice the latches'
# regeneration time constant, and the charge check is relaxed as in the lane deck.
RAMP_OPTIONS = "option reltol=3e-3 chgtol=1e-12 vntol=1e-4 abstol=1e-10"

# inputs are read this long before the clock's 50% point, ahead of the slicer's kickback
SAMPLE_LEAD = 40e-12

# binary DACs: each bit alone, then full scale each way as a check on superposition
OFS_BITS, OFS_WIDTH = 5, 6
THR_BITS = 7
DTRIM_BITS, DTRIM_WIDTH = 4, 5
TAP_BITS = 5


@dataclass
class Blocks:
    """Every block figure that the model takes, at one corner and common mode."""
    corner: str
    vcm: float
    ctle_cm_v: float
    summer_cm_v: float
    dc_gain: float                 # source open-circuit voltage to s0 at 1 MHz, boost 7
    responses: list                # per boost: (f, H) from the source's open-circuit voltage to s0
    noise_rms_v: list              # per boost, at s0; NaN at a code no channel takes
    summer_offset_v: list          # [phase], codes at zero, squelch off
    squelch_offset_v: list         # [phase], squelch on
    ofs_v: list                    # [phase][64]
    thr_v: list                    # 128: refp - refn of the error slicers
    dtrim_v: list                  # [phase][32]: refp - refn of the data slicers, less its value at code 0
    tap1_v: list                   # 64
    tap2_v: list                   # 64
    linear_v: float
    transfer_linear_v: list = field(default_factory=list)
    transfer_out_v: list = field(default_factory=list)
    data_slicer_offset_v: list = field(default_factory=list)
    error_slicer_offset_v: list = field(default_factory=list)
    deskew_delay_s: list = field(default_factory=list)     # [step]: clock source to ck0 at the slicers
    deskew_skew_s: list = field(default_factory=list)      # [step]: ck180 less ck0 less half a period
    deser_latency_s: float = 0.0                           # a word's first sampling edge to its ck160 edge

    def summary(self):
        """Everything but the ac responses, for a record of the run."""
        record = asdict(self)
        record.pop("responses")
        record["measured_boosts"] = [b for b, response in enumerate(self.responses) if response is not None]
        record["noise_rms_v"] = [None if np.isnan(v) else v for v in self.noise_rms_v]
        return record


# register tables from single-bit measurements

def sign_magnitude_table(bit_weights, width, full_positive, full_negative, name):
    """Table over every raw code of a sign-and-magnitude DAC from its bit weights.

    The bits must all move the output one way, and the sign bit the other way; which way
    is the circuit's, so a DAC whose sign is crossed gives a table of the opposite sign. The
    negative side is the positive one scaled to the measured negative full scale.
    """
    bits = np.asarray(bit_weights, dtype=float)
    magnitudes = 1 << (width - 1)
    if bits.size != width - 1:
        raise ValueError(f"{name}: {bits.size} bit weights for a {width}-bit code")
    if not (np.all(bits > 0) or np.all(bits < 0)):
        raise ValueError(f"{name}: the bits do not all move the output the same way: {bits}")
    positive = np.array([sum(w for i, w in enumerate(bits) if (m >> i) & 1) for m in range(magnitudes)])
    top = positive[-1]
    if abs(full_positive - top) > 0.1 * abs(top):
        raise ValueError(f"{name}: full scale is {full_positive:.4g} V, its bits add up to {top:.4g} V")
    if not 0.9 < -full_negative / top < 1.1:
        raise ValueError(f"{name}: full scale with the sign set is {full_negative:.4g} V against {top:.4g} V")
    negative = positive * (-full_negative / top)
    return [float(v) for v in positive] + [float(-v) for v in negative]


def unsigned_table(bit_weights, full_scale, name):
    bits = np.asarray(bit_weights, dtype=float)
    if np.any(bits <= 0):
        raise ValueError(f"{name}: a bit moves the output the wrong way or not at all: {bits}")
    table = np.array([sum(w for i, w in enumerate(bits) if (m >> i) & 1) for m in range(1 << bits.size)])
    if abs(full_scale - table[-1]) > 0.1 * table[-1]:
        raise ValueError(f"{name}: full scale is {full_scale:.4g} V, its bits add up to {table[-1]:.4g} V")
    return [float(v) for v in table]


def _deltas(figures, node, bits):
    zero = figures[f"{node}_zero"]
    return ([figures[f"{node}_bit{b}"] - zero for b in range(bits)],
            figures[f"{node}_full"] - zero, figures[f"{node}_negative"] - zero)


def _code_alters(name, value, corner):
    width = deck.CODE_WIDTHS[name]
    lines = []
    for bit in range(width):
        port = f"{name}{bit}" if name in ("trim", "boost", "thr") else f"{name}_{bit}"
        lines.append(f"alter vc_{port} dc={corner.vdd * ((value >> bit) & 1):.6g}")
    return lines


# equaliser: ac response, noise and offsets on the lane's own rx_eq

def _equaliser_lines(corner):
    codes = deck.default_codes()
    lines = deck.preamble(corner, "* Hipvue equaliser: ac response, noise and offsets")
    lines += deck.equaliser_instance(codes, corner)
    lines += ["", "* source, 50 ohm a side",
              f"vs_p src_p 0 dc {corner.vcm} ac 0.5", f"vs_n src_n 0 dc {corner.vcm} ac 0.5 180",
              "rs_p src_p pad_p 50", "rs_n src_n pad_n 50"]
    return lines


def equaliser_deck(corner, boosts=range(8)):
    lines = _equaliser_lines(corner)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", SOURCE_STEPPING, "op",
              "let ctle_cm = (v(xeq.ct_p) + v(xeq.ct_n)) / 2", "print ctle_cm",
              "let summer_cm = (v(xeq.s0_p) + v(xeq.s0_n)) / 2", "print summer_cm",
              "let s0_zero = v(xeq.s0_p) - v(xeq.s0_n)", "print s0_zero",
              "let s1_zero = v(xeq.s1_p) - v(xeq.s1_n)", "print s1_zero"]
    for boost in boosts:
        lines += _code_alters("boost", boost, corner)
        lines += [f"ac dec {AC_POINTS_PER_DECADE} 1meg 10g",
                  "let hre = real(v(xeq.s0_p) - v(xeq.s0_n))",
                  "let him = imag(v(xeq.s0_p) - v(xeq.s0_n))",
                  f"wrdata ac_b{boost}.txt hre him"]
    return lines + [".endc"]


def noise_deck(corner, boosts):
    lines = _equaliser_lines(corner)
    lines[0] = "* Hipvue equaliser: output noise at the summer"
    # KLU breaks .noise, so the solver is named even where Sparse is the default
    lines += ["", ".control", "option sparse", SOURCE_STEPPING]
    for boost in boosts:
        lines += _code_alters("boost", boost, corner)
        lines += [f"noise v(xeq.s0_p, xeq.s0_n) vs_p dec 5 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
                  f"let noise_b{boost} = onoise_total", f"print noise_b{boost}"]
    return lines + [".endc"]


def measure_noise(corner, boosts):
    """Output noise at s0, integrated over NOISE_BAND_HZ, for each boost code asked; NaN for the rest."""
    boosts = sorted(set(boosts))
    figures = spice.parse_figures(deck.run_deck(corner, "blocks_noise", noise_deck(corner, boosts)))
    spice.require(figures, [f"noise_b{b}" for b in boosts])
    return [figures[f"noise_b{b}"] if b in boosts else float("nan") for b in range(8)]


def measure_equaliser(corner, boosts=range(8)):
    """Operating point and the ac response at each CTLE code asked; None at the others."""
    boosts = sorted(set(boosts))
    if not boosts or not set(boosts) <= set(range(8)):
        raise ValueError(f"CTLE codes {boosts} are not among 0 to 7")
    log = deck.run_deck(corner, "blocks_eq", equaliser_deck(corner, boosts),
                        [f"ac_b{boost}.txt" for boost in boosts])
    figures = spice.parse_figures(log)
    spice.require(figures, ["ctle_cm", "summer_cm", "s0_zero", "s1_zero"])
    result = {"ctle_cm_v": figures["ctle_cm"], "summer_cm_v": figures["summer_cm"],
              "summer_offset_v": [figures["s0_zero"], figures["s1_zero"]], "responses": [None] * 8}
    for boost in boosts:
        data = spice.read_wrdata(corner.dir / f"ac_b{boost}.txt")
        result["responses"][boost] = (data["frequency"], data["hre"] + 1j * data["him"])
    return result


# reference DACs alone: thr and both dtrim

def dac_deck(corner):
    lines = deck.preamble(corner, "* Hipvue slicer reference DACs: single-bit and full-scale steps")
    ports = [f"thr{i}" for i in range(7)] + ["thr_neg"] + [f"dtrim{p}_{i}" for p in (0, 1) for i in range(5)]
    lines += ["", "* codes"] + [f"vc_{port} {port} 0 0" for port in ports]
    lines += ["", "* DACs with their wires; the slicers' reference gates draw no dc current",
              "xthr thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg rt_p rt_n vdd 0 thr_dac",
              "xthr_w thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr_neg rt_p rt_n 0 thr_dac_wires",
              "xdt0 dtrim0_0 dtrim0_1 dtrim0_2 dtrim0_3 dtrim0_4 rd0_p rd0_n vdd 0 dtrim_dac",
              "xdt0_w dtrim0_0 dtrim0_1 dtrim0_2 dtrim0_3 dtrim0_4 rd0_p rd0_n 0 dtrim_dac_wires",
              "xdt1 dtrim1_0 dtrim1_1 dtrim1_2 dtrim1_3 dtrim1_4 rd1_p rd1_n vdd 0 dtrim_dac",
              "xdt1_w dtrim1_0 dtrim1_1 dtrim1_2 dtrim1_3 dtrim1_4 rd1_p rd1_n 0 dtrim_dac_wires",
              "", ".control"]
    v = corner.vdd
    steps = [("zero", 0, 0)] + [(f"bit{b}", 1 << b, 1 << b if b < DTRIM_BITS else 0) for b in range(THR_BITS)]
    steps += [("full", 127, 15), ("negative", 127 | 128, 31)]
    for label, thr, dtrim in steps:
        lines += [f"alter vc_thr{b} dc={v * ((thr >> b) & 1):.6g}" for b in range(7)]
        lines += [f"alter vc_thr_neg dc={v * (thr >> 7):.6g}"]
        lines += [f"alter vc_dtrim{p}_{b} dc={v * ((dtrim >> b) & 1):.6g}" for p in (0, 1) for b in range(5)]
        lines += ["op", f"let thr_{label} = v(rt_p) - v(rt_n)", f"print thr_{label}",
                  f"let rd0_{label} = v(rd0_p) - v(rd0_n)", f"print rd0_{label}",
                  f"let rd1_{label} = v(rd1_p) - v(rd1_n)", f"print rd1_{label}"]
    return lines + [".endc"]


def measure_dacs(corner):
    figures = spice.parse_figures(deck.run_deck(corner, "blocks_dac", dac_deck(corner)))
    labels = ["zero", "full", "negative"] + [f"bit{b}" for b in range(THR_BITS)]
    spice.require(figures, [f"{node}_{label}" for node in ("thr", "rd0", "rd1") for label in labels])
    bits, full, negative = _deltas(figures, "thr", THR_BITS)
    if not (-1.1 * full < negative + 2 * figures["thr_zero"] < -0.9 * full):
        raise ValueError(f"thr_neg gives {negative:.4g} V against {full:.4g} V")
    result = {"thr_v": [figures["thr_zero"] + v for v in unsigned_table(bits, full, "thr")], "dtrim_v": []}
    for node in ("rd0", "rd1"):
        bits, full, negative = _deltas(figures, node, DTRIM_BITS)
        result["dtrim_v"].append(sign_magnitude_table(bits, DTRIM_WIDTH, full, negative, f"dtrim of {node}"))
    return result


# summer alone: tap and offset tables, static transfer

def summer_steps():
    """Code and feedback settings of the summer deck, in the order it steps through them.

    Returns [(label, {port: level as a fraction of vdd})]. Every tap code is taken in both
    feedback states; ports left out sit at 0.
    """
    steps = []
    magnitudes = [0] + [1 << b for b in range(TAP_BITS)] + [31]
    for tap, (pos, neg) in (("tap1", ("fo_p", "fo_n")), ("tap2", ("fs_p", "fs_n"))):
        for label, code in [(f"m{m}", m) for m in magnitudes] + [("neg", 63)]:
            for state in (1, 0):
                levels = {f"{tap}_{bit}": (code >> bit) & 1 for bit in range(6)}
                levels.update({pos: state, neg: 1 - state})
                steps.append((f"{tap}_{label}_f{state}", levels))
    ofs_steps = [("zero", 0)] + [(f"bit{b}", 1 << b) for b in range(OFS_BITS)] + [("full", 31), ("negative", 63)]
    for label, code in ofs_steps:
        steps.append((f"ofs_{label}", {f"ofs{bit}": (code >> bit) & 1 for bit in range(6)}))
    return steps


def summer_deck(corner, input_cm):
    """The summer alone: a dc sweep that steps through summer_steps(), then its static transfer.

    Each code and feedback input follows the step index, so each setting starts Newton from
    the last one's solution; 40 separate operating points took three times as long.
    """
    lines = deck.preamble(corner, "* Hipvue dfe summer: tap and offset steps, static transfer")
    ports = [f"tap1_{i}" for i in range(6)] + [f"tap2_{i}" for i in range(6)] + [f"ofs{i}" for i in range(6)]
    steps = summer_steps()
    lines += ["", "* input",
              "vdif dif 0 0", f"bin_p in_p 0 v={input_cm:.6g}+v(dif)/2", f"bin_n in_n 0 v={input_cm:.6g}-v(dif)/2",
              "vsq squelch 0 0", f"vref ref 0 {input_cm:.6g}",
              "", "* codes and feedback, held at each step index", "vstep step 0 0"]
    for port in ["fo_p", "fo_n", "fs_p", "fs_n"] + ports:
        points = []
        for index, (_, levels) in enumerate(steps):
            level = corner.vdd * levels.get(port, 0)
            points += [f"{index - 0.5:g}, {level:.6g}", f"{index + 0.5:g}, {level:.6g}"]
        lines += [f"b_{port} {port} 0 v=pwl(v(step), " + ", ".join(points) + ")"]
    lines += ["", "* summer loaded by its two slicers",
              "xbias iref nbias pbias vdd 0 bias",
              "xsum in_p in_n squelch fo_p fo_n fs_p fs_n " + " ".join(ports) + " out_p out_n nbias vdd 0 dfe_summer",
              "xsum_r in_p in_n fo_p fo_n fs_p fs_n out_p out_n 0 summer_routes",
              "xload_d out_p out_n ref ref 0 qd qdb vdd 0 slicer",
              "xload_e out_p out_n ref ref 0 qe qeb vdd 0 slicer",
              "", ".control", "option noopiter", "set wr_singlescale", "set wr_vecnames",
              f"dc vstep 0 {len(steps) - 1} 1",
              "let sout = v(out_p) - v(out_n)", "wrdata summer_steps.txt sout",
              "dc vdif -0.6 0.6 0.01",
              "let sout = v(out_p) - v(out_n)", "wrdata summer_dc.txt sout", ".endc"]
    return lines


def step_figures(path, steps):
    """{label: summer output} from the stepped sweep, one row a step."""
    sweep = spice.read_wrdata(path)
    index, sout = next(iter(sweep.values())), sweep["sout"]
    if len(index) != len(steps) or np.any(np.abs(index - np.arange(len(steps))) > 1e-6):
        raise ValueError(f"{path.name}: {len(index)} steps where the deck has {len(steps)}")
    return {label: float(value) for (label, _), value in zip(steps, sout)}


def measure_summer(corner, input_cm):
    deck.run_deck(corner, "blocks_summer", summer_deck(corner, input_cm), ["summer_steps.txt", "summer_dc.txt"])
    figures = step_figures(corner.dir / "summer_steps.txt", summer_steps())
    result = {}
    for tap in ("tap1", "tap2"):
        # a tap weight is half the output step between the two feedback states
        def weight(label):
            return (figures[f"{tap}_{label}_f0"] - figures[f"{tap}_{label}_f1"]) / 2 - (
                figures[f"{tap}_m0_f0"] - figures[f"{tap}_m0_f1"]) / 2
        bits = [weight(f"m{1 << b}") for b in range(TAP_BITS)]
        result[f"{tap}_v"] = sign_magnitude_table(bits, 6, weight("m31"), weight("neg"), tap)
    bits, full, negative = _deltas(figures, "ofs", OFS_BITS)
    result["ofs_v"] = sign_magnitude_table(bits, OFS_WIDTH, full, negative, "ofs")
    sweep = spice.read_wrdata(corner.dir / "summer_dc.txt")
    vin = next(iter(sweep.values()))
    result["linear_v"] = model.linear_range(vin, sweep["sout"])
    result["transfer_linear_v"], result["transfer_out_v"] = static_transfer(vin, sweep["sout"])
    return result


def static_transfer(vin, vout):
    """Summer transfer as (linear output, real output), both through zero at zero input."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    offset = np.interp(0.0, vin, vout)
    gain = np.gradient(vout, vin)[int(np.argmin(np.abs(vin)))]
    out = vout - offset
    if gain <= 0 or np.any(np.diff(out) <= 0):
        raise ValueError("the summer's static transfer does not rise over the sweep")
    return [float(v) for v in gain * vin], [float(v) for v in out]


# slicers: offsets from a slow ramp at the pads with the clocks running

class FlipOutsideRamp(ValueError):
    """A slicer never flipped over the ramp, or flipped only at its end."""


def flip_point(levels, decisions):
    """Input level at which a slicer's decisions change from 0 to 1.

    The threshold that the fewest decisions contradict is taken. A StrongARM's decision leans
    on the one before it by a few millivolts, so decisions near the flip can alternate; up to
    a fifth of them may contradict. Levels need not be sorted.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 4:
        raise ValueError("flip point needs matching level and decision records of four or more")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("flip point needs finite levels and decisions of 0 or 1")
    order = np.argsort(levels)
    levels, decisions = levels[order], decisions[order]
    if decisions.min() == decisions.max():
        raise FlipOutsideRamp("the slicer never flipped over the ramp")
    candidates = np.concatenate(([levels[0]], (levels[1:] + levels[:-1]) / 2, [levels[-1]]))
    wrong = [np.sum(decisions[levels < c] == 1) + np.sum(decisions[levels > c] == 0) for c in candidates]
    best = int(np.argmin(wrong))
    if wrong[best] > levels.size / 5:
        raise ValueError(f"the slicer's decisions are not monotonic in its input ({wrong[best]} contradict)")
    if best in (0, len(candidates) - 1):
        raise FlipOutsideRamp("the flip lies at the end of the ramp")
    return float(candidates[best])


def ramp_deck(corner, dc_gain, swing=RAMP_SUMMER_V, half_ui=RAMP_UI):
    """rx_eq with a triangle at the pads and both clocks running, then a squelched stretch.

    Every code stays at zero, so each slicer flips once on the way up and once on the way
    down, at levels that interleave.
    """
    codes = deck.default_codes()
    amplitude = swing / dc_gain
    top = RAMP_START + half_ui * UI
    end = top + half_ui * UI
    stop = end + (2 + SQUELCH_UI) * UI
    v = corner.vdd
    lines = deck.preamble(corner, "* Hipvue slicer offsets: slow ramp at the pads, clocks running")
    lines += deck.equaliser_instance(codes, corner)
    lines = [line for line in lines if not line.startswith(("vck0 ", "vck180 ", "vc_squelch "))]
    lines += [f"vc_squelch squelch 0 pwl(0 0 {end + UI:.6g} 0 {end + UI + 50e-12:.6g} {v:.6g})"]
    period = 2 * UI
    edge = deck.CLOCK_EDGE
    delay = RAMP_START - UI / 2 - edge / 2
    lines += ["", "* half-rate clocks, 50 ohm a side, held as the operating point has them until the ramp",
              f"vck0_src ck0_src 0 pulse(0 {v} {delay:.6g} {edge:.3g} {edge:.3g} {UI - edge:.6g} {period:.6g})",
              f"vck180_src ck180_src 0 pulse({v} 0 {delay:.6g} {edge:.3g} {edge:.3g} {UI - edge:.6g} {period:.6g})",
              "rck0 ck0_src ck0 50", "rck180 ck180_src ck180 50",
              "", "* triangle, 50 ohm a side",
              f"bs_p src_p 0 v={corner.vcm:.6g}+v(ramp)/2", f"bs_n src_n 0 v={corner.vcm:.6g}-v(ramp)/2",
              f"vramp ramp 0 pwl(0 {-amplitude:.6g} {RAMP_START:.6g} {-amplitude:.6g} {top:.6g} {amplitude:.6g} "
              f"{end:.6g} {-amplitude:.6g} {end + UI:.6g} 0)",
              "rs_p src_p pad_p 50", "rs_n src_n pad_n 50"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", SOURCE_STEPPING, RAMP_OPTIONS,
              f"tran {RAMP_STEP:.3g} {stop:.6g} 0 {RAMP_STEP:.3g}",
              "let s0 = v(xeq.s0_p) - v(xeq.s0_n)", "let s1 = v(xeq.s1_p) - v(xeq.s1_n)",
              "wrdata ramp.txt s0 s1 v(ck0) v(ck180) v(d0) v(e0) v(d1) v(e1)", ".endc"]
    return lines, top, end, stop


def slicer_decisions(data, vdd, top, end):
    """Per phase and half: (summer level at each sampling edge, data decisions, error decisions)."""
    t = data["time"]
    result = {}
    for phase, (clock, summer, d, e) in enumerate((("v(ck0)", "s0", "v(d0)", "v(e0)"),
                                                   ("v(ck180)", "s1", "v(d1)", "v(e1)"))):
        edges = measure.crossings(t, data[clock], vdd / 2, "rise")
        edges = edges[(edges > RAMP_START) & (edges < end)]
        if edges.size < 8:
            raise ValueError(f"too few clock edges in the ramp run for phase {phase}")
        level = measure.sample(t, data[summer], edges - SAMPLE_LEAD)
        # the SR latch holds its decision until the next edge
        later = edges + 1.5 * UI
        data_bits = measure.sample(t, data[d], later) > vdd / 2
        error_bits = measure.sample(t, data[e], later) > vdd / 2
        for half, keep in (("rise", edges < top - UI), ("fall", edges > top + UI)):
            result[phase, half] = (level[keep], data_bits[keep].astype(int), error_bits[keep].astype(int))
    return result


def slicer_offsets(decisions):
    """Offsets at the summer output of the data and error slicers, per phase, both halves pooled."""
    data, error = [], []
    for phase in (0, 1):
        levels = np.concatenate([decisions[phase, half][0] for half in ("rise", "fall")])
        data.append(flip_point(levels, np.concatenate([decisions[phase, half][1] for half in ("rise", "fall")])))
        error.append(flip_point(levels, np.concatenate([decisions[phase, half][2] for half in ("rise", "fall")])))
    return data, error


def time_average(t, v, start, stop):
    """Mean of a waveform over [start, stop], weighted by time, so the simulator's steps do not bias it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise ValueError("time_average needs rising times and finite values of the same length")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"time_average: [{start:.4g}, {stop:.4g}] s lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def run_ramp(corner, dc_gain, swing, half_ui, name):
    """One ramp run: the decisions of each phase and half, and the summer outputs in squelch."""
    lines, top, end, stop = ramp_deck(corner, dc_gain, swing, half_ui)
    output = f"{name}.txt"
    lines = [line.replace("wrdata ramp.txt", f"wrdata {output}") for line in lines]
    deck.run_deck(corner, name, lines, [output])
    data = spice.read_wrdata(corner.dir / output)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"ramp run stopped at {data['time'][-1]:.4g} s")
    decisions = slicer_decisions(data, corner.vdd, top, end)
    squelched = [time_average(data["time"], data[summer], end + 4 * UI, stop) for summer in ("s0", "s1")]
    return decisions, squelched


def measure_slicers(corner, dc_gain):
    """Slicer offsets, and the summer outputs in squelch, from a ramp run of rx_eq.

    The first ramp spans RAMP_SUMMER_V either side of zero. A slicer that flips outside it
    sends one more run, RAMP_WIDENING times as wide and as long, so the resolution holds.
    """
    for widening, name in ((1, "blocks_ramp"), (RAMP_WIDENING, "blocks_ramp_wide")):
        decisions, squelched = run_ramp(corner, dc_gain, widening * RAMP_SUMMER_V, widening * RAMP_UI, name)
        try:
            data_offsets, error_offsets = slicer_offsets(decisions)
        except FlipOutsideRamp:
            if widening == RAMP_WIDENING:
                raise
            continue
        return data_offsets, error_offsets, squelched


# deskew: delay and skew of every step, through clk_buf as loaded in the lane

DESKEW_STEPS = 128


def check_deskew(delay_s, skew_s):
    """The deskew's tables as lists, refused when a step is missing, not finite or does not rise."""
    delay = np.asarray(delay_s, dtype=float)
    skew = np.asarray(skew_s, dtype=float)
    if delay.shape != (DESKEW_STEPS,) or skew.shape != (DESKEW_STEPS,):
        raise ValueError(f"the deskew gave {delay.size} delays and {skew.size} skews, not {DESKEW_STEPS} of each")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(skew))):
        raise ValueError("a deskew delay or skew is not finite")
    if delay[0] <= 0:
        raise ValueError(f"the deskew's delay at step 0 is {delay[0]:.4g} s")
    if np.any(np.diff(delay) <= 0):
        first = int(np.argmax(np.diff(delay) <= 0))
        raise ValueError(f"the deskew's delay does not rise from step {first} to {first + 1}")
    return [float(v) for v in delay], [float(v) for v in skew]


def measure_deskew(corner):
    # the deskew cell's own module runs the deck; a missing module fails the bench like a failed run
    from hipvue import deskew
    table = deskew.measure_delays(corner)
    return check_deskew(table["delay_s"], table["skew_s"])


# deserialiser latency: its own deck on spice/deser.spice

DESER_FIRST_EDGE = 0.5e-9
DESER_SLICER_DELAY = 150e-12     # SR output change after its sampling edge, about the lane's
DESER_EDGE = 40e-12
# Three words after the two stale ones. With 40 ps steps and the lane deck's tolerances the run
# took 13 CPU s at tt, and its latency agreed within 6 ps with 20 ps steps at the defaults.
DESER_BITS = 48
DESER_STEP = 40e-12


def subckt_ports(path, name):
    """Port names of a subcircuit in a SPICE file, continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"{path}: no subcircuit {name}")


def slicer_output(bits, parity, vdd):
    """PWL points of one phase's SR output: bit j of that parity from its edge plus the slicer's delay."""
    level = 0.0
    points = [(0.0, 0.0)]
    for j in range(parity, len(bits), 2):
        new = vdd * bits[j]
        if new != level:
            change = DESER_FIRST_EDGE + j * UI + DESER_SLICER_DELAY
            points += [(change - DESER_EDGE / 2, level), (change + DESER_EDGE / 2, new)]
            level = new
    return points


def deser_deck(corner, bits):
    """The deserialiser alone: clocks and slicer outputs from sources through real impedances."""
    ports = subckt_ports(ROOT / "spice" / "deser.spice", "deser")
    v = corner.vdd
    period = 2 * UI
    delay = DESER_FIRST_EDGE - DESER_EDGE / 2
    release = DESER_FIRST_EDGE + (deck.RESET_CYCLES + 0.5) * period
    stop = DESER_FIRST_EDGE + len(bits) * UI
    lines = deck.preamble(corner, "* Hipvue deserialiser: latency from a sampling edge to ck160")
    lines += ["", "* half-rate clocks, 50 ohm a side, with the lane's clock wires",
              f"vck0_src ck0_src 0 pulse(0 {v} {delay:.6g} {DESER_EDGE:.3g} {DESER_EDGE:.3g} {UI - DESER_EDGE:.6g} {period:.6g})",
              f"vck180_src ck180_src 0 pulse({v} 0 {delay:.6g} {DESER_EDGE:.3g} {DESER_EDGE:.3g} {UI - DESER_EDGE:.6g} {period:.6g})",
              "rck0 ck0_src ck0 50", "rck180 ck180_src ck180 50", "xck_w ck0 ck180 0 clk_buf_wires",
              "", "* slicer outputs, 100 ohm each; the error bits are the data bits inverted"]
    for phase in (0, 1):
        points = slicer_output(bits, phase, v)
        lines += deck.behavioural_pwl(f"bd{phase}_src d{phase}_src 0 v", points)
        lines += deck.behavioural_pwl(f"be{phase}_src e{phase}_src 0 v", [(t, v - level) for t, level in points])
        lines += [f"rd{phase} d{phase}_src d{phase} 100", f"re{phase} e{phase}_src e{phase} 100"]
    lines += ["", "* reset released between clock edges after three periods",
              f"vrst rst_src 0 pwl(0 {v} {release:.6g} {v} {release + 50e-12:.6g} 0)", "rrst rst_src rst 100"]
    if "div_rst" in ports:
        lines += ["vdiv_rst div_rst 0 0"]
    # The dividers' dynamic nodes have no dc solution with the clocks stopped, and at ss, -40 C
    # the operating point fails on them, so the run starts from zero as the deser bench does.
    lines += ["", "xdes " + " ".join("0" if port == "vss" else port for port in ports) + " deser",
              "cl160 ck160 0 30f",
              "", deck.LANE_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {DESER_STEP:.3g} {stop:.6g} 0 {DESER_STEP:.3g} uic",
              "wrdata deser.txt v(ck160) " + " ".join(f"v(data{i})" for i in range(8)), ".endc"]
    return lines, release, stop


def word_alignment(edges, words, sent, first_sample):
    """(index of the first word's first bit, latency) of words read at ck160 edges.

    The words must show one unbroken stretch of the sent bits at one alignment, and the latency
    (a word's first sampling edge to its ck160 edge) must be the same for every word.
    """
    edges = np.asarray(edges, dtype=float)
    words = np.asarray(words)
    sent = np.asarray(sent)
    if words.ndim != 2 or words.shape[1] != deck.WORD_BITS or words.shape[0] != edges.size or edges.size < 3:
        raise ValueError(f"word alignment needs three or more words of {deck.WORD_BITS} bits, one an edge")
    received = words.reshape(-1)
    fits = [first for first in range(sent.size - received.size + 1)
            if np.array_equal(received, sent[first:first + received.size])]
    if len(fits) != 1:
        raise ValueError(f"the deserialiser's words fit the sent bits at {len(fits)} alignments, not one")
    sampled = first_sample + (fits[0] + deck.WORD_BITS * np.arange(edges.size)) * UI
    latency = edges - sampled
    if np.ptp(latency) > UI / 2:
        raise ValueError(f"the latency moves by {1e12 * np.ptp(latency):.0f} ps from word to word")
    return fits[0], float(np.median(latency))


def measure_deser_latency(corner):
    bits = np.concatenate([np.zeros(2, dtype=int), prbs.prbs7(prbs.PERIOD)])[:DESER_BITS]
    lines, release, stop = deser_deck(corner, bits)
    deck.run_deck(corner, "blocks_deser", lines, ["deser.txt"])
    data = spice.read_wrdata(corner.dir / "deser.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"deser run stopped at {data['time'][-1]:.4g} s")
    # the first two words after the release still carry stale bits
    edges, words = deck.received_words(data, corner.vdd, settle=release)
    edges, words = edges[2:], words[2:]
    if np.any(words < 0):
        raise ValueError("a deserialiser output was undecided at its ck160 edge")
    return word_alignment(edges, words, bits, DESER_FIRST_EDGE)[1]


def latency_words(latency_s):
    """Whole ck160 words from a word's first sampling edge to its arrival, rounded up."""
    if not (np.isfinite(latency_s) and latency_s > 0):
        raise ValueError(f"deserialiser latency {latency_s!r} s")
    return int(math.ceil(latency_s / (deck.WORD_BITS * UI) - 1e-9))


# the netlists that a run was given

EXTRACTED_MARK = re.compile(r"^\*\s*(\w+),\s*extracted\b", re.IGNORECASE)


def netlist_label(netlist):
    """Which cells of the run's netlist are extracted and which are schematics, for its figures' source."""
    extracted, cells = set(), []
    for line in Path(netlist).read_text().splitlines():
        mark = EXTRACTED_MARK.match(line)
        if mark:
            extracted.add(mark.group(1))
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells.append(words[1])
    if not cells:
        raise ValueError(f"{netlist} holds no subcircuit")
    drawn = [cell for cell in cells if cell in extracted]
    if not drawn:
        return "schematic netlists"
    if len(drawn) == len(cells):
        return "extracted netlists"
    return ", ".join(drawn) + " extracted, every other block schematic"


# all of them

def dc_gain(response):
    """Low-frequency gain of a measured response (its first point)."""
    f, h = response
    return float(abs(h[0]))


def measure_blocks(corner, channels=("cable",), name="", boosts=range(8), noise_boosts=None):
    """Every block measurement at this corner; the ac response at the codes asked and the noise
    at the code each channel takes, or at noise_boosts."""
    eq = measure_equaliser(corner, boosts)
    dacs = measure_dacs(corner)
    summer = measure_summer(corner, eq["ctle_cm_v"])
    # the CTLE holds its DC gain over its codes, so the highest code measured stands for all
    gain = dc_gain(next(r for r in reversed(eq["responses"]) if r is not None))
    data, error, squelched = measure_slicers(corner, gain)
    delay, skew = measure_deskew(corner)
    measured = Blocks(corner=name or os.environ.get("SIGNOFF_CORNER", ""), vcm=corner.vcm,
                    ctle_cm_v=eq["ctle_cm_v"], summer_cm_v=eq["summer_cm_v"], dc_gain=gain,
                    responses=eq["responses"], noise_rms_v=[float("nan")] * 8,
                    summer_offset_v=eq["summer_offset_v"], squelch_offset_v=squelched,
                    ofs_v=[summer["ofs_v"], summer["ofs_v"]], thr_v=dacs["thr_v"], dtrim_v=dacs["dtrim_v"],
                    tap1_v=summer["tap1_v"], tap2_v=summer["tap2_v"], linear_v=summer["linear_v"],
                    transfer_linear_v=summer["transfer_linear_v"], transfer_out_v=summer["transfer_out_v"],
                    data_slicer_offset_v=data, error_slicer_offset_v=error,
                    deskew_delay_s=delay, deskew_skew_s=skew, deser_latency_s=measure_deser_latency(corner))
    if noise_boosts is None:
        noise_boosts = [mode_boost(channel_name) for channel_name in channels]
    measured.noise_rms_v = measure_noise(corner, noise_boosts)
    return measured


# the model's link for one channel

def mode_boost(name):
    """CTLE code of the mode that a channel runs in: the logic's reset value for that mode."""
    return logicbench.CTLE_CODES[logicbench.channel_mode(name)]


def link_params(name, measured, source="", skew_s=0.0, boost=None):
    """LinkParams of a channel at its mode's CTLE code (or at `boost`), from its S21 and the
    block measurements.

    skew_s is the clock source's rise after the data launch, the link's own like its delay.
    Returns (params, info). info holds the CTLE code, the code that the model would pick for
    this corner alone (best_boost, None unless every code was measured), the tap codes that
    zero forcing gives at the eye centre, that centre (the sampling instant after the bit's
    launch with the line's delay taken out), the worst-case main-pair excursion against the
    summer's linear range, and the lock margin.
    """
    boost = mode_boost(name) if boost is None else boost
    if not np.isfinite(measured.noise_rms_v[boost]):
        raise ValueError(f"no noise was measured at boost {boost}, the code that the {name} takes")
    if measured.responses[boost] is None:
        raise ValueError(f"no ac response was measured at boost {boost}, the code that the {name} takes")
    if not np.isfinite(skew_s):
        raise ValueError(f"the link's skew is {skew_s!r}")
    tables = tap_tables(measured)
    codes = [b for b, response in enumerate(measured.responses) if response is not None]
    t, measured_pulses = model.channel_pulses(name, [measured.responses[b] for b in codes])
    pulses = dict(zip(codes, measured_pulses))
    h = pulses[boost]
    choice = model.choose_sampling(t, h, tables["tap1"], tables["tap2"])
    if len(codes) == 8:
        best, _, eyes, peaks = model.choose_boost(t, [pulses[b] for b in range(8)], tables, measured.linear_v)
        excursion = peaks[boost]
    else:
        best, eyes, peaks = None, None, None
        excursion = model.excursion(t, h, choice["t_main"])
    k, c = model.cursors(t, h, choice["t_main"], pre=model.PRE_CURSORS, post=model.POST_CURSORS)
    tap1_code = nearest_signed_code(c[k == 1][0], measured.tap1_v)
    tap2_code = nearest_signed_code(c[k == 2][0], measured.tap2_v)
    tap1, tap2 = measured.tap1_v[tap1_code], measured.tap2_v[tap2_code]
    sample = choice["t_main"] - model.PULSE_LEAD
    pulse_start, pulse = model.pulse_window(t, h, choice["t_main"])
    error_offset = [v - measured.thr_v[0] for v in measured.error_slicer_offset_v]
    params = link.LinkParams(
        cursors=[float(v) for v in c], pre=model.PRE_CURSORS,
        tap1_v=list(measured.tap1_v), tap2_v=list(measured.tap2_v), ofs_v=[list(v) for v in measured.ofs_v],
        thr_v=list(measured.thr_v), dtrim_v=[list(v) for v in measured.dtrim_v],
        summer_offset_v=list(measured.summer_offset_v), squelch_offset_v=list(measured.squelch_offset_v),
        data_slicer_offset_v=list(measured.data_slicer_offset_v), error_slicer_offset_v=error_offset,
        noise_rms_v=float(measured.noise_rms_v[boost]),
        transfer_linear_v=list(measured.transfer_linear_v), transfer_out_v=list(measured.transfer_out_v),
        source=source, boost=int(boost), sample_s=float(sample),
        pulse_v=[float(v) for v in pulse], pulse_t0_s=pulse_start - model.PULSE_LEAD,
        pulse_dt_s=float(t[1] - t[0]), clock_delay_s=list(measured.deskew_delay_s), skew_s=float(skew_s),
        latency_words=latency_words(measured.deser_latency_s))
    info = {"boost": int(boost), "best_boost": best, "eyes_v": eyes, "excursions_v": peaks,
            "excursion_v": excursion,
            "linear_v": measured.linear_v, "tap1_code": tap1_code, "tap2_code": tap2_code,
            "tap1_v": tap1, "tap2_v": tap2,
            "eye_v": choice["eye"], "main_v": float(c[k == 0][0]), "sample_s": sample,
            "lock_margin": model.lock_margin(k, c, prbs.prbs7(prbs.PERIOD), tap1, tap2),
            "pulse": (t, h), "t_main": choice["t_main"]}
    return params, info


# the instant that the logic trained

def sampling_instant(params, step):
    """Sampling instant of bit 0 at a deskew step, after the data launch: the skew plus the step's delay."""
    if isinstance(step, bool) or not isinstance(step, (int, np.integer)) or not 0 <= step < len(params.clock_delay_s):
        raise ValueError(f"deskew step {step!r} is outside 0 to {len(params.clock_delay_s) - 1}")
    return params.skew_s + params.clock_delay_s[step]


def cursors_at(params, instant, centre_s=None):
    """Cursors -pre .. post of the link's pulse with the main one at the copy of `instant`
    nearest the eye centre, so an instant late in the eye still reads its own bit."""
    main = model.main_instant(instant, eye_centre(params) if centre_s is None else centre_s)
    k = np.arange(len(params.cursors)) - params.pre
    return k, model.sampled_pulse(params.pulse_v, params.pulse_t0_s, params.pulse_dt_s, main + k * UI)


def at_instant(params, instant, centre_s=None):
    """The link with its cursors taken at a sampling instant."""
    k, c = cursors_at(params, instant, centre_s)
    fields = asdict(params)
    fields["cursors"] = [float(v) for v in c]
    return link.LinkParams(**fields)


def zero_forcing(params, instant, centre_s=None):
    """Raw tap codes whose measured weights lie nearest to the first two postcursors at an instant."""
    k, c = cursors_at(params, instant, centre_s)
    return nearest_signed_code(c[k == 1][0], params.tap1_v), nearest_signed_code(c[k == 2][0], params.tap2_v)


def tap_errors(params, instant, codes, centre_s=None):
    """LSB between each trained tap and its zero-forcing code at the instant, signed codes compared."""
    forced = zero_forcing(params, instant, centre_s)
    return tuple(abs(link.signed(codes[name], 6) - link.signed(code, 6))
                 for name, code in zip(("tap1", "tap2"), forced))


def eye_centre(params):
    """Middle of the link's worst-case eye opening, with the taps zero-forced there.

    This is where a scan of the error-free steps centres. The instant of the widest vertical
    opening (sample_s) lies earlier in a DFE lane, by 0.24 UI on the flex at tt, because the
    taps take the postcursor that sampling early raises.
    """
    return link.eye_centre_s(params)


def phase_error_ui(params, step, centre_s=None):
    """Distance from the trained instant to the eye centre, in UI, modulo one UI."""
    centre = eye_centre(params) if centre_s is None else centre_s
    return abs(model.ui_offset(sampling_instant(params, step), centre))


def tap_tables(measured):
    """Tap weights of the magnitudes 0 to 31, for the model's zero forcing."""
    # the choice assumes the documented tap sign; the codes then come from the measured tables
    return {"tap1": np.abs(measured.tap1_v[:32]), "tap2": np.abs(measured.tap2_v[:32])}


def nearest_signed_code(value, table):
    """Raw code whose weight in a measured 64-entry tap table is nearest to value."""
    return int(np.argmin(np.abs(np.asarray(table, dtype=float) - value)))


def deck_sampling_instant(name, sample_s):
    """An instant after the data launch in the model, after the launch in the transistor lane,
    whose ladder keeps part of the line's delay."""
    return sample_s + channel.ladder_kept_delay(name)
