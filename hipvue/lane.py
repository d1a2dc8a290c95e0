"""Lane bench: block measurements, codes from the model, then the whole transistor lane."""

import os
import sys
from pathlib import Path

import numpy as np

from hipvue import channel, measure, model, prbs, spice

ROOT = Path(__file__).resolve().parents[1]
UI = model.UI_S
EDGE = 120e-12              # driver edge, 0 to 100%
CLOCK_EDGE = 50e-12
FIRST_BIT = 0.5e-9
RESET_RELEASE = 1.0e-9
PREFIX_MIN = 12             # cursor span of the model eye
MEMORY_SHARE = 0.05         # pulse tail left beyond the prefix, as a share of the main cursor
TAIL_SEEN = 8               # UI of pulse record that must follow the prefix
WORD_BITS = 8
LATENCY_BOUND = 8 * 2 * UI  # sampling of a word's first bit to the ck160 edge that presents it, at most
DRIVER_SIDE_MA = 4.0        # current-mode driver, 100 ohm back termination
IREF_UA = 50.0
STEP = 20e-12               # largest transient step of the block runs

# The lane deck takes 60 ps steps with looser tolerances, checked against 5 ps steps at the
# defaults (doc/failures/lane.rst). Its operating point goes straight to gmin stepping,
# because the plain Newton start always fails on a floating DAC node.
LANE_STEP = 60e-12
LANE_OPTIONS = ".options reltol=3e-3 itl4=30 trtol=14 noopiter"

CODE_PORTS = (
    [f"trim{i}" for i in range(5)] + [f"boost{i}" for i in range(3)] + ["squelch"]
    + [f"tap1_{i}" for i in range(6)] + [f"tap2_{i}" for i in range(6)]
    + [f"ofs0_{i}" for i in range(6)] + [f"ofs1_{i}" for i in range(6)]
    + [f"dtrim0_{i}" for i in range(5)] + [f"dtrim1_{i}" for i in range(5)]
    + [f"thr{i}" for i in range(7)] + ["thr_neg"]
)
CODE_WIDTHS = {"trim": 5, "boost": 3, "tap1": 6, "tap2": 6, "ofs0": 6, "ofs1": 6,
               "dtrim0": 5, "dtrim1": 5, "thr": 7}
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
        except KeyError as missing:
            raise SystemExit(f"lane bench: {missing} is not set (run it through signoff)")


def default_codes():
    return {"trim": 16, "boost": 7, "squelch": 0, "tap1": 0, "tap2": 0, "ofs0": 0, "ofs1": 0,
            "dtrim0": 0, "dtrim1": 0, "thr": 0, "thr_neg": 0}


def signed_code(sign, magnitude, width):
    return (sign << (width - 1)) | magnitude


def code_levels(codes, vdd):
    levels = {}
    for name, value in codes.items():
        if name in CODE_WIDTHS:
            for bit in range(CODE_WIDTHS[name]):
                port = f"{name}{bit}" if name in ("trim", "boost", "thr") else f"{name}_{bit}"
                levels[port] = vdd * ((value >> bit) & 1)
        else:
            levels[name] = vdd * value
    missing = set(CODE_PORTS) - set(levels)
    if missing:
        raise ValueError(f"codes missing for {sorted(missing)}")
    return levels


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
    return code_sources(codes, corner) + [
        "", "* lane",
        "xlane pad_p pad_n ck640_p ck640_n iref rst " + " ".join(CODE_PORTS) + " "
        + " ".join(OUTPUTS) + " vdd 0 rx_lane"]


def equaliser_instance(codes, corner):
    # ck0 low and ck180 high: every slicer rests, with its input capacitance on the summer
    return code_sources(codes, corner) + [
        "", "* equaliser, clocks held",
        "vck0 ck0 0 0", f"vck180 ck180 0 {corner.vdd}",
        "xeq pad_p pad_n ck0 ck180 iref " + " ".join(CODE_PORTS) + " d0 e0 d1 e1 vdd 0 rx_eq"]


def running_clocks(corner, rising_first):
    """640 MHz complementary clocks through 50 ohm, ck_p's first 50% rise at `rising_first`."""
    period = 2 * UI
    delay = rising_first - CLOCK_EDGE / 2
    while delay - period > 0.2e-9:
        delay -= period
    while delay < 0.2e-9:
        delay += period
    width = UI - CLOCK_EDGE
    v = corner.vdd
    return ["", "* clocks",
            f"vck_p ckp_src 0 pulse(0 {v} {delay:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {width:.6g} {period:.6g})",
            f"vck_n ckn_src 0 pulse({v} 0 {delay:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {width:.6g} {period:.6g})",
            "rck_p ckp_src ck640_p 50", "rck_n ckn_src ck640_n 50"]


def bit_waveform(bits, start, ui=UI, edge=EDGE):
    """PWL points of a +1/-1 symbol stream with linear edges centred on the bit boundaries."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    points = [(0.0, symbols[0])]
    for k in range(1, len(symbols)):
        if symbols[k] != symbols[k - 1]:
            boundary = start + k * ui
            points += [(boundary - edge / 2, symbols[k - 1]), (boundary + edge / 2, symbols[k])]
    return points


def driver(corner, points):
    """Current-mode driver: a current steered between the sides into 50 ohm each to vcm."""
    scale = DRIVER_SIDE_MA * 1e-3
    pwl_p = " ".join(f"{t:.6g} {scale * s:.6g}" for t, s in points)
    pwl_n = " ".join(f"{t:.6g} {-scale * s:.6g}" for t, s in points)
    return ["", "* far-end driver", f"vcm drv_cm 0 {corner.vcm}",
            f"idrv_p 0 drv_p pwl({pwl_p})", f"idrv_n 0 drv_n pwl({pwl_n})",
            "rdrv_p drv_p drv_cm 50", "rdrv_n drv_n drv_cm 50",
            "cdrv_p drv_p 0 200f", "cdrv_n drv_n 0 200f"]


def run_deck(corner, name, lines, outputs=()):
    path = corner.dir / f"{name}.sp"
    path.write_text("\n".join(lines + [".end", ""]))
    return spice.run(path, cwd=corner.dir, outputs=outputs)


# receiver response for every boost code

def measure_ac(corner):
    codes = default_codes()
    lines = preamble(corner, "* receiver ac response for each boost code")
    lines += equaliser_instance(codes, corner)
    lines += ["", "* Thevenin source, 50 ohm a side",
              f"vs_p src_p 0 dc {corner.vcm} ac 0.5", f"vs_n src_n 0 dc {corner.vcm} ac 0.5 180",
              "rs_p src_p pad_p 50", "rs_n src_n pad_n 50",
              "", "* the DACs leave a node floating at code 0, so the plain Newton start always fails",
              ".options noopiter",
              "", ".control", "set wr_singlescale", "set wr_vecnames"]
    for boost in range(8):
        for bit in range(3):
            lines.append(f"alter vc_boost{bit} dc={corner.vdd * ((boost >> bit) & 1):.6g}")
        lines += ["ac dec 20 1meg 10g",
                  "let hre = real(v(xeq.s0_p) - v(xeq.s0_n))",
                  "let him = imag(v(xeq.s0_p) - v(xeq.s0_n))",
                  f"wrdata ac_b{boost}.txt hre him"]
    lines += ["op", "let ct_cm = (v(xeq.ct_p) + v(xeq.ct_n)) / 2", "print ct_cm", ".endc"]
    log = run_deck(corner, "ac", lines, [f"ac_b{boost}.txt" for boost in range(8)])
    responses = []
    for boost in range(8):
        data = spice.read_wrdata(corner.dir / f"ac_b{boost}.txt")
        responses.append((data["frequency"], data["hre"] + 1j * data["him"]))
    figures = spice.parse_figures(log)
    spice.require(figures, ["ct_cm"])
    return responses, figures["ct_cm"]


def choose_boost(name, responses, tables):
    """Boost code with the widest worst-case eye on the model channel.

    Only codes whose worst-case summer output stays within the summer's linear range count;
    where none does, the code with the smallest excursion is taken.
    """
    dt = UI / 64
    n = 1 << 14
    removed = channel.bulk_delay(name)
    eyes, peaks = [], []
    for f_measured, h_measured in responses:
        def transfer(f):
            return (channel.s21(name, f) * np.exp(2j * np.pi * f * removed)
                    * model.interpolate_response(f_measured, h_measured, f))
        t, h = model.pulse_response(transfer, dt, n)
        choice = model.choose_sampling(t, h, tables["tap1"], tables["tap2"])
        eyes.append(choice["eye"])
        peaks.append(model.peak_output(t, h, choice, tables))
    within = [code for code in range(len(eyes)) if peaks[code] <= tables["linear_v"]]
    if not within:
        return int(np.argmin(peaks)), eyes, peaks
    best = max(eyes[code] for code in within)
    # ties go to the higher boost, whose lower DC gain leaves more headroom
    return max(code for code in within if eyes[code] >= best - 1e-6), eyes, peaks


# tap weights of one summer

def measure_taps(corner, input_cm):
    lines = preamble(corner, "* dfe summer tap weights and linear range")
    lines += ["", "vdif dif 0 0", f"bin_p in_p 0 v={input_cm:.6g}+v(dif)/2", f"bin_n in_n 0 v={input_cm:.6g}-v(dif)/2",
              "vsq squelch 0 0", "vfo_p fo_p 0 0", "vfo_n fo_n 0 0", "vfs_p fs_p 0 0", "vfs_n fs_n 0 0",
              "vref ref 0 {:.6g}".format(input_cm)]
    ports = [f"tap1_{i}" for i in range(6)] + [f"tap2_{i}" for i in range(6)] + [f"ofs{i}" for i in range(6)]
    lines += [f"vc_{p} {p} 0 0" for p in ports]
    lines += ["xbias iref nbias pbias vdd 0 bias",
              "xsum in_p in_n squelch fo_p fo_n fs_p fs_n " + " ".join(ports) + " out_p out_n nbias vdd 0 dfe_summer",
              "xload_d out_p out_n ref ref 0 qd qdb vdd 0 slicer",
              "xload_e out_p out_n ref ref 0 qe qeb vdd 0 slicer",
              "", ".options noopiter", "", ".control"]
    # a binary DAC: each bit alone, full scale as a check on superposition
    v = corner.vdd
    magnitudes = [1, 2, 4, 8, 16, 31]
    for tap, (pos, neg) in (("tap1", ("vfo_p", "vfo_n")), ("tap2", ("vfs_p", "vfs_n"))):
        for magnitude in [0] + magnitudes:
            for bit in range(5):
                lines.append(f"alter vc_{tap}_{bit} dc={v * ((magnitude >> bit) & 1):.6g}")
            for state in (1, 0):
                lines += [f"alter {pos} dc={v * state:.6g}", f"alter {neg} dc={v * (1 - state):.6g}", "op",
                          f"let {tap}_m{magnitude}_f{state} = v(out_p) - v(out_n)",
                          f"print {tap}_m{magnitude}_f{state}"]
        for bit in range(5):
            lines.append(f"alter vc_{tap}_{bit} dc=0")
    lines += ["set wr_singlescale", "set wr_vecnames", "dc vdif -0.8 0.8 0.01",
              "let sout = v(out_p) - v(out_n)", "wrdata summer_dc.txt sout", ".endc"]
    figures = spice.parse_figures(run_deck(corner, "taps", lines, ["summer_dc.txt"]))
    spice.require(figures, [f"{tap}_m{m}_f{state}" for tap in ("tap1", "tap2")
                            for m in [0] + magnitudes for state in (0, 1)])
    tables = {}
    for tap in ("tap1", "tap2"):
        def weight(m):
            return (figures[f"{tap}_m{m}_f0"] - figures[f"{tap}_m{m}_f1"]) / 2 - (
                figures[f"{tap}_m0_f0"] - figures[f"{tap}_m0_f1"]) / 2
        bits = [weight(1 << i) for i in range(5)]
        table = np.array([sum(w for i, w in enumerate(bits) if (m >> i) & 1) for m in range(32)])
        if min(bits) <= 0:
            raise RuntimeError(f"a bit of {tap} moves the output the wrong way or not at all")
        if abs(table[31] - weight(31)) > 0.1 * weight(31):
            raise RuntimeError(f"{tap} full scale is {weight(31):.4g} V, its bits add up to {table[31]:.4g} V")
        tables[tap] = table
    sweep = spice.read_wrdata(corner.dir / "summer_dc.txt")
    tables["linear_v"] = model.linear_range(next(iter(sweep.values())), sweep["sout"])
    return tables


# pulse through the ladder at the chosen boost

def measure_pulse(corner, name, boost):
    codes = default_codes()
    codes["boost"] = boost
    launch = 3e-9
    bits = np.zeros(48, dtype=int)
    start = launch - 4 * UI
    bits[4] = 1
    stop = start + len(bits) * UI
    lines = preamble(corner, "* pulse response at the summer", with_channel=name)
    lines += equaliser_instance(codes, corner)
    lines += driver(corner, bit_waveform(bits, start))
    lines += ["xch drv_p drv_n pad_p pad_n 0 channel_" + name,
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3g} {stop:.6g}",
              "let s0 = v(xeq.s0_p) - v(xeq.s0_n)",
              "wrdata pulse.txt s0", ".endc"]
    run_deck(corner, "pulse", lines, ["pulse.txt"])
    data = spice.read_wrdata(corner.dir / "pulse.txt")
    t, y = data["time"], data["s0"]
    baseline = np.interp(launch - 0.1e-9, t, y)
    grid = np.arange(launch - UI, stop, UI / 64)
    h = (np.interp(grid, t, y) - baseline) / 2
    return grid - launch, h


# clock path delay

def measure_clock_delay(corner):
    codes = default_codes()
    first = 0.6e-9
    lines = preamble(corner, "* clock buffer delay")
    lines += lane_instance(codes, corner) + running_clocks(corner, first)
    lines += [f"vrst rst 0 {corner.vdd}", "rs_p pad_p pad_n 100",
              f"vpad pad_n 0 {corner.vcm}",
              "", "* Only the clock buffer matters here, so the run starts from zero and skips the",
              "* operating point. The bias lines take about 100 ns to charge that way.",
              LANE_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.3g} {first + 2 * UI + 0.5e-9:.6g} 0 {STEP:.3g} uic",
              "wrdata clock.txt v(ckp_src) v(xlane.ck0) v(xlane.ck180)", ".endc"]
    run_deck(corner, "clock", lines, ["clock.txt"])
    data = spice.read_wrdata(corner.dir / "clock.txt")
    half = corner.vdd / 2
    source = measure.crossings(data["time"], data["v(ckp_src)"], half, "rise")
    arrival = measure.crossings(data["time"], data["v(xlane.ck0)"], half, "rise")
    later = source[source > first + 1.5 * UI]
    if not len(later):
        raise RuntimeError("no steady clock edge in the clock run")
    delays = arrival[arrival > later[0]] - later[0]
    if not len(delays):
        raise RuntimeError("ck0 never rose after the clock source")
    return float(delays[0])


# the whole lane

def prefix_bits(k, c, share=MEMORY_SHARE, least=PREFIX_MIN):
    """Bits of cyclic prefix after which the pulse tail sums to at most `share` of the main cursor.

    A compared bit n then differs from its value in an endless pattern by at most that tail,
    whatever the driver did before the first bit.
    """
    k = np.asarray(k)
    c = np.asarray(c, dtype=float)
    if k.ndim != 1 or k.shape != c.shape or not np.any(k == 0):
        raise ValueError("prefix_bits: cursors need a main cursor and one value per index")
    main = float(c[k == 0][0])
    if main <= 0:
        raise ValueError(f"prefix_bits: main cursor is {main:.4g} V, not positive")
    # the record must run on past the prefix, or a tail that it cuts off would pass for none
    for length in range(least, int(k.max()) - TAIL_SEEN + 1):
        if np.sum(np.abs(c[k > length])) <= share * main:
            return length
    raise ValueError(f"prefix_bits: the pulse tail stays above {share:.0%} of the main cursor "
                     f"until {TAIL_SEEN} UI before the end of the record ({int(k.max())} UI)")


def pulse_tail(t, h, phase):
    """Cursors from two before the main cursor to the end of the pulse record."""
    post = int((t[-1] - phase) / UI)
    return model.cursors(t, h, phase, post=post)


def lane_stop(phase, prefix):
    """End of the lane run: the last compared bit has reached the outputs."""
    last_sample = FIRST_BIT + phase + (prefix + prbs.PERIOD - 1) * UI
    return float(f"{last_sample + LATENCY_BOUND + UI / 2:.6g}")


def idle_lead(points, start=FIRST_BIT, edge=EDGE):
    """Driver at its idle level (no differential current) until the first bit."""
    first = points[0][1]
    return [(0.0, 0.0), (start - edge / 2, 0.0), (start + edge / 2, first)] + [
        point for point in points[1:] if point[0] > start + edge / 2]


def run_lane(corner, name, setup):
    """The whole lane with the setup's codes, sampling phase, clock delay and prefix."""
    codes, phase, prefix = setup["codes"], setup["phase"], setup["prefix"]
    stop = lane_stop(phase, prefix)
    nbits = int(np.ceil((stop - FIRST_BIT) / UI)) + 1
    bits = prbs.cyclic_stream(prefix, max(nbits, prefix + prbs.PERIOD))
    first_sample = FIRST_BIT + phase
    lines = preamble(corner, f"* Hipvue lane over the {name} channel", with_channel=name)
    lines += lane_instance(codes, corner) + running_clocks(corner, first_sample - setup["clock_delay"])
    lines += [f"vrst rst 0 pwl(0 {corner.vdd} {RESET_RELEASE:.6g} {corner.vdd} {RESET_RELEASE + 50e-12:.6g} 0)"]
    lines += driver(corner, idle_lead(bit_waveform(bits, FIRST_BIT)))
    lines += ["xch drv_p drv_n pad_p pad_n 0 channel_" + name,
              "", ".save v(xlane.xeq.s0_p) v(xlane.xeq.s0_n) v(xlane.xeq.s1_p) v(xlane.xeq.s1_n) v(xlane.ck0) v(xlane.ck180) i(vdd) "
              + " ".join(f"v({o})" for o in OUTPUTS),
              LANE_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {LANE_STEP:.3g} {stop:.6g} 0 {LANE_STEP:.3g}",
              "let s0 = v(xlane.xeq.s0_p) - v(xlane.xeq.s0_n)", "let s1 = v(xlane.xeq.s1_p) - v(xlane.xeq.s1_n)",
              "let ck0 = v(xlane.ck0)", "let ck180 = v(xlane.ck180)", "let supply = -i(vdd)",
              "wrdata lane.txt s0 s1 ck0 ck180 supply " + " ".join(f"v({o})" for o in OUTPUTS),
              ".endc"]
    run_deck(corner, "lane", lines, ["lane.txt"])
    data = spice.read_wrdata(corner.dir / "lane.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"lane run stopped at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return bits, data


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


def received_stream(data, vdd, settle):
    return received_words(data, vdd, settle)[1].reshape(-1)


def compare_words(edges, words, sent, window, first_sample, bound=LATENCY_BOUND):
    """Errors over the window of sent bits, at the one word alignment that the run shows.

    Word w holds sent bits n0 + 8w .. n0 + 8w + 7. Every n0 whose latency (from the sampling
    of the first word's first bit at first_sample + n0 UI to its ck160 edge) lies within
    (0, bound] is tried, and the one with the fewest errors in the window is taken.
    """
    edges = np.asarray(edges, dtype=float)
    words = np.asarray(words)
    if words.ndim != 2 or words.shape != (len(edges), WORD_BITS):
        raise ValueError(f"compare_words: {words.shape} word bits for {len(edges)} edges")
    received = words.reshape(-1)
    latest = int(np.floor((edges[0] - first_sample) / UI))
    earliest = int(np.ceil((edges[0] - bound - first_sample) / UI))
    best = None
    for first_index in range(earliest, latest + 1):
        result = measure.stream_errors(received, first_index, sent, window)
        if best is None or result["errors"] < best["errors"]:
            best = dict(result, first_index=first_index)
    if best is None:
        raise RuntimeError("compare_words: no word alignment fits the latency bound")
    sampled = first_sample + (best["first_index"] + WORD_BITS * np.arange(len(edges))) * UI
    best["latency"] = float(np.median(edges - sampled))
    return best


def summer_samples(data, vdd, phase):
    """Sampling instants of both phases with the index of the bit that each decides, from bit 0 on."""
    t = data["time"]
    traces = []
    for clock, summer, parity in (("ck0", "s0", 0), ("ck180", "s1", 1)):
        times = measure.crossings(t, data[clock], vdd / 2, "rise")
        times = times[times > FIRST_BIT + phase - UI / 2]
        index = np.rint((times - FIRST_BIT - phase) / UI).astype(int)
        if np.any(index % 2 != parity):
            raise RuntimeError(f"{clock} edges do not fall on the bits of phase {parity}")
        traces.append((summer, times, index))
    return traces


def agreement_pct(model_value, transistor_value):
    if transistor_value <= 0:
        raise RuntimeError("the transistor eye is closed, so the model cannot be compared with it")
    return 100 * abs(model_value - transistor_value) / transistor_value


def characterise(corner, name):
    """Block measurements at this corner and what the lane run takes from the model.

    The setup holds the codes, the sampling phase (from the first bit's launch at the driver to
    its main cursor at the summer), the model's cursors (k, c) at that phase and the tap weights
    that it subtracts for those codes, the prefix, the summer's linear range and the clock delay.
    """
    responses, ctle_cm = measure_ac(corner)
    tables = measure_taps(corner, ctle_cm)
    boost, _, _ = choose_boost(name, responses, tables)
    t_pulse, h = measure_pulse(corner, name, boost)
    choice = model.choose_sampling(t_pulse, h, tables["tap1"], tables["tap2"])
    codes = default_codes()
    codes["boost"] = boost
    codes["tap1"] = signed_code(*choice["tap1"], 6)
    codes["tap2"] = signed_code(*choice["tap2"], 6)
    return {
        "codes": codes,
        "phase": choice["t_main"],
        "cursors": model.cursors(t_pulse, h, choice["t_main"]),
        "taps_v": (model.tap_weight(*choice["tap1"], tables["tap1"]),
                   model.tap_weight(*choice["tap2"], tables["tap2"])),
        "prefix": prefix_bits(*pulse_tail(t_pulse, h, choice["t_main"])),
        "linear_v": tables["linear_v"],
        "clock_delay": measure_clock_delay(corner),
    }


def evaluate(data, bits, setup, vdd):
    """Figures of one lane run: bits at the demux outputs, eye at the summers, energy, model eye.

    Every figure covers the same bits, one pattern period after the prefix.
    """
    phase, prefix = setup["phase"], setup["prefix"]
    window = (prefix, prefix + prbs.PERIOD)

    # bits at the demux outputs
    edges, words = received_words(data, vdd)
    result = compare_words(edges, words, bits, window, FIRST_BIT + phase)

    # eye at the summer outputs
    traces = []
    for summer, times, index in summer_samples(data, vdd, phase):
        keep = (index >= window[0]) & (index < window[1])
        traces.append((data["time"], data[summer], times[keep], bits[index[keep]]))
    if sum(len(trace[2]) for trace in traces) != prbs.PERIOD:
        raise RuntimeError("the sampling edges do not cover the compared bits")
    height = measure.eye_height(np.concatenate([measure.sample(t, v, s) for t, v, s, _ in traces]),
                                np.concatenate([b for _, _, _, b in traces]))
    width = measure.eye_width_pooled(traces, UI)

    # model eye over the same bits, whose history is the pattern itself
    k, c = setup["cursors"]
    tap1, tap2 = setup["taps_v"]
    pattern = bits[prefix:prefix + prbs.PERIOD]
    history = pattern[np.arange(-int(k.max()), prbs.PERIOD - int(k.min())) % prbs.PERIOD]
    model_eye = model.pattern_eye(k, c, history, tap1, tap2)

    # energy over the same bits
    t_start = FIRST_BIT + phase + window[0] * UI
    t_stop = t_start + prbs.PERIOD * UI
    energy = measure.energy_pj_per_bit(data["time"], data["supply"], vdd, t_start, t_stop, prbs.PERIOD)

    figures = {
        "errors": result["errors"],
        "bits": result["compared"],
        "prefix_bits": prefix,
        "deser_latency_ns": 1e9 * result["latency"],
        "eye_height_mv": 1e3 * height,
        "eye_width_ui": width,
        "energy_pj_bit": energy,
        "model_eye_mv": 1e3 * model_eye,
        "boost_code": setup["codes"]["boost"],
        "summer_linear_mv": 1e3 * setup["linear_v"],
        "tap1_mv": 1e3 * tap1,
        "tap2_mv": 1e3 * tap2,
        "main_cursor_mv": 1e3 * float(c[k == 0][0]),
        "sample_phase_ps": 1e12 * phase,
        "clock_delay_ps": 1e12 * setup["clock_delay"],
        "supply_ma": 1e3 * energy * 1e-12 / (vdd * UI),
    }
    # a closed transistor eye leaves the agreement row without a figure, so it fails
    if height > 0:
        figures["eye_agreement_pct"] = agreement_pct(model_eye, height)
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("cable", "flex"):
        raise SystemExit("usage: python3 -m hipvue.lane cable|flex")
    name = argv[1]
    corner = Corner(os.environ)
    corner.dir.mkdir(parents=True, exist_ok=True)

    setup = characterise(corner, name)
    bits, data = run_lane(corner, name, setup)
    figures = evaluate(data, bits, setup, corner.vdd)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if "eye_agreement_pct" not in figures:
        print("eye agreement not measured: the transistor eye is closed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
