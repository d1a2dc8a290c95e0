"""Lane bench: blocks at the corner, codes trained by the logic on the model, then the whole transistor lane."""

import argparse
import json
import os
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from hipvue import blocks, channel, deck, link, logicbench, measure, model, modelbench, prbs, spice, termination

UI = model.UI_S
EDGE = 120e-12              # driver edge, 0 to 100%
FIRST_BIT = 2.5e-9
PREFIX_MIN = 12             # cursor span of the model eye
MEMORY_SHARE = 0.05         # pulse tail left beyond the prefix, as a share of the main cursor
TAIL_SEEN = 8               # UI of pulse record that must follow the prefix
LATENCY_BOUND = 8 * 2 * UI  # sampling of a word's first bit to the ck160 edge that presents it, at most
DRIVER_SIDE_MA = 4.0        # current-mode driver, 100 ohm back termination
DRIVER_SIDE_OHM = 50.0

# Clock skew of each run (the clock source's rise after the data launch), as a share of the UI.
# The twelve corner runs sit a twelfth of a UI apart, the channels interleaved, and a mismatch
# sample moves by a third of a UI from seed to seed. The model's link carries the skew as it
# carries the line's delay, and the logic is never told it: it finds its instant with the deskew.
LANE_SKEW_UI = {
    ("cable", "tt", 0.2): 0.04, ("cable", "tt", 1.0): 0.54,
    ("cable", "ss_hot", 0.2): 0.21, ("cable", "ss_hot", 1.0): 0.71,
    ("cable", "ff_cold", 0.2): 0.38, ("cable", "ff_cold", 1.0): 0.88,
    ("flex", "tt", 0.2): 0.29, ("flex", "tt", 1.0): 0.79,
    ("flex", "ss_hot", 0.2): 0.46, ("flex", "ss_hot", 1.0): 0.96,
    ("flex", "ff_cold", 0.2): 0.13, ("flex", "ff_cold", 1.0): 0.63,
}
SAMPLE_SKEW_UI = 0.12
SKEW_UI_PER_SEED = 0.33
OTHER_SKEW_UI = 0.5

# The flex at ss_hot and 1.0 V lifts the pad about 30 mV over the 1.14 V supply, and there one
# deck stalled on the ESD diode to vdd (time step too small at 100 ns). The same deck ran
# through with gear integration, so a deck that stalls runs once more that way.
LANE_OPTIONS_RETRY = deck.LANE_OPTIONS + " method=gear"


def clock_start(rising_first):
    """Start of the first clock edge, whole periods before `rising_first` and at least 0.2 ns in."""
    period = 2 * UI
    delay = rising_first - deck.CLOCK_EDGE / 2
    while delay - period > 0.2e-9:
        delay -= period
    while delay < 0.2e-9:
        delay += period
    return delay


def reset_release(rising_first):
    """rst falls between clock edges once the clocks have run RESET_CYCLES periods."""
    return clock_start(rising_first) + (deck.RESET_CYCLES + 0.5) * 2 * UI


def running_clocks(corner, rising_first):
    """640 MHz complementary clocks through 50 ohm, ck_p's first 50% rise at `rising_first`."""
    period = 2 * UI
    delay = clock_start(rising_first)
    width = UI - deck.CLOCK_EDGE
    v = corner.vdd
    return ["", "* clocks",
            f"vck_p ckp_src 0 pulse(0 {v} {delay:.6g} {deck.CLOCK_EDGE:.3g} {deck.CLOCK_EDGE:.3g} {width:.6g} {period:.6g})",
            f"vck_n ckn_src 0 pulse({v} 0 {delay:.6g} {deck.CLOCK_EDGE:.3g} {deck.CLOCK_EDGE:.3g} {width:.6g} {period:.6g})",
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
    """Current-mode driver: a current steered between the sides into 50 ohm each to vcm.

    The current is a behavioural source of time, so its corners set no breakpoints. After
    each breakpoint ngspice restarts at a tenth of the last step, and the driver's corners
    cost the lane deck a tenth of its iterations. The channel ladder smooths them anyway.
    """
    scale = DRIVER_SIDE_MA * 1e-3
    return ["", "* far-end driver", f"vcm drv_cm 0 {corner.vcm}",
            *deck.behavioural_pwl("bdrv_p 0 drv_p i", [(t, scale * s) for t, s in points]),
            *deck.behavioural_pwl("bdrv_n 0 drv_n i", [(t, -scale * s) for t, s in points]),
            f"rdrv_p drv_p drv_cm {DRIVER_SIDE_OHM:g}", f"rdrv_n drv_n drv_cm {DRIVER_SIDE_OHM:g}",
            "cdrv_p drv_p 0 200f", "cdrv_n drv_n 0 200f"]


# the whole lane

def prefix_bits(k, c, share=MEMORY_SHARE, least=PREFIX_MIN, pattern=None):
    """Bits of cyclic prefix after which no compared bit is more than `share` of the main cursor
    away from its level in an endless pattern.

    Without a pattern, the bound is the tail's magnitude summed beyond the prefix, which holds
    for every pattern. With a pattern, the compared bits are one period of it after the prefix,
    and each one's deviation is the tail times the symbols that the idle driver did not send.
    A long skin-effect tail of small cursors nearly cancels over a PRBS7 period, so only that
    sum shows what the lane misses.
    """
    k = np.asarray(k)
    c = np.asarray(c, dtype=float)
    if k.ndim != 1 or k.shape != c.shape or not np.any(k == 0):
        raise ValueError("prefix_bits: cursors need a main cursor and one value per index")
    main = float(c[k == 0][0])
    if main <= 0:
        raise ValueError(f"prefix_bits: main cursor is {main:.4g} V, not positive")

    # the record must run on past the compared bits, or a tail that it cuts off would pass for none
    if pattern is None:
        compared, deviation = 1, lambda length: np.sum(np.abs(c[k > length]))
    else:
        symbols = 2 * np.asarray(pattern, dtype=float) - 1
        if symbols.ndim != 1 or symbols.size < 2 or not np.all(np.abs(symbols) == 1):
            raise ValueError("prefix_bits: the pattern must hold 0 and 1 only")
        compared = symbols.size

        def deviation(length):
            n = np.arange(length, length + compared)[:, None]
            unsent = k[None, :] > n
            history = symbols[(n - k[None, :] - length) % compared]
            return np.max(np.abs(np.sum(np.where(unsent, c[None, :] * history, 0.0), axis=1)))

    for length in range(least, int(k.max()) - TAIL_SEEN - compared + 2):
        if deviation(length) <= share * main:
            return length
    raise ValueError(f"prefix_bits: the unsent tail stays above {share:.0%} of the main cursor "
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
    """The whole lane with the setup's codes, clock skew and prefix."""
    codes, phase, prefix = setup["codes"], setup["phase"], setup["prefix"]
    stop = lane_stop(phase, prefix)
    nbits = int(np.ceil((stop - FIRST_BIT) / UI)) + 1
    bits = prbs.cyclic_stream(prefix, max(nbits, prefix + prbs.PERIOD))
    lines = deck.preamble(corner, f"* Hipvue lane over the {name} channel", with_channel=name)
    rising = clock_source_rise(name, setup["skew"])
    release = reset_release(rising)
    lines += deck.lane_instance(codes, corner) + running_clocks(corner, rising)
    lines += [f"vrst rst 0 pwl(0 {corner.vdd} {release:.6g} {corner.vdd} {release + 50e-12:.6g} 0)"]
    lines += driver(corner, idle_lead(bit_waveform(bits, FIRST_BIT)))
    lines += ["xch drv_p drv_n pad_p pad_n 0 channel_" + name,
              "", ".save v(xlane.xeq.s0_p) v(xlane.xeq.s0_n) v(xlane.xeq.s1_p) v(xlane.xeq.s1_n) v(xlane.ck0) v(xlane.ck180) i(vdd) "
              + " ".join(f"v({o})" for o in deck.OUTPUTS),
              deck.LANE_OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {deck.LANE_STEP:.3g} {stop:.6g} 0 {deck.LANE_STEP:.3g}",
              "let s0 = v(xlane.xeq.s0_p) - v(xlane.xeq.s0_n)", "let s1 = v(xlane.xeq.s1_p) - v(xlane.xeq.s1_n)",
              "let ck0 = v(xlane.ck0)", "let ck180 = v(xlane.ck180)", "let supply = -i(vdd)",
              "wrdata lane.txt s0 s1 ck0 ck180 supply " + " ".join(f"v({o})" for o in deck.OUTPUTS),
              ".endc"]
    setup["deck_retries"] = run_lane_deck(corner, lines)
    data = spice.read_wrdata(corner.dir / "lane.txt")
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"lane run stopped at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return bits, data


def run_lane_deck(corner, lines):
    """Runs the lane deck, and once more with gear integration if its time step collapsed."""
    try:
        deck.run_deck(corner, "lane", lines, ["lane.txt"])
        return 0
    except ValueError as failure:
        if "timestep too small" not in str(failure).lower():
            raise
    print("the lane deck stopped on a time step too small; it runs again with gear integration")
    retry = [LANE_OPTIONS_RETRY if line == deck.LANE_OPTIONS else line for line in lines]
    if retry == lines:
        raise ValueError("the lane deck holds no LANE_OPTIONS line to change")
    deck.run_deck(corner, "lane_retry", retry, ["lane.txt"])
    return 1


def received_stream(data, vdd, settle):
    return deck.received_words(data, vdd, settle)[1].reshape(-1)


def compare_words(edges, words, sent, window, first_sample, bound=LATENCY_BOUND):
    """Errors over the window of sent bits, at the one word alignment that the run shows.

    Word w holds sent bits n0 + 8w .. n0 + 8w + 7. Every n0 whose latency (from the sampling
    of the first word's first bit at first_sample + n0 UI to its ck160 edge) lies within
    (0, bound] is tried, and the one with the fewest errors in the window is taken.
    """
    edges = np.asarray(edges, dtype=float)
    words = np.asarray(words)
    if words.ndim != 2 or words.shape != (len(edges), deck.WORD_BITS):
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
    sampled = first_sample + (best["first_index"] + deck.WORD_BITS * np.arange(len(edges))) * UI
    best["latency"] = float(np.median(edges - sampled))
    return best


def summer_samples(data, vdd, phase, ck0_parity=0):
    """Sampling instants of both phases with the index of the bit that each decides, from bit 0 on.

    phase is the instant after the launch of bit 0 at which its main cursor is sampled, and ck0
    decides the bits whose index has the parity ck0_parity.
    """
    t = data["time"]
    traces = []
    for clock, summer, parity in (("ck0", "s0", ck0_parity), ("ck180", "s1", 1 - ck0_parity)):
        times = measure.crossings(t, data[clock], vdd / 2, "rise")
        times = times[times > FIRST_BIT + phase - UI / 2]
        index = np.rint((times - FIRST_BIT - phase) / UI).astype(int)
        if np.any(index % 2 != parity):
            raise RuntimeError(f"{clock} edges do not fall on the bits of parity {parity}")
        traces.append((summer, times, index))
    return traces


def agreement_pct(model_value, transistor_value):
    if transistor_value <= 0:
        raise RuntimeError("the transistor eye is closed, so the model cannot be compared with it")
    return 100 * abs(model_value - transistor_value) / transistor_value


# codes and sampling instant from the model and the logic

def trained_codes(trained, boost):
    """Lane codes from a training run's raw register codes.

    The logic's termination calibration ran on the model's stand-in replica, so its trim does
    not reach the transistors (see termination_trim). The boost that the logic drove must be the
    CTLE code of the channel's mode, at which the model's link was made.
    """
    codes = deck.default_codes()
    for name in ("boost", "tap1", "tap2", "ofs0", "ofs1", "dtrim0", "dtrim1", "thr", "thr_neg", "phase"):
        if name not in trained:
            raise ValueError(f"trained codes hold no {name}")
        value = trained[name]
        width = deck.CODE_WIDTHS.get(name, 1)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 1 << width:
            raise ValueError(f"trained {name} is {value!r}, not a {width}-bit code")
        codes[name] = int(value)
    if codes["boost"] != boost:
        raise ValueError(f"the logic drove boost {codes['boost']}, the mode's code is {boost}")
    return codes


def termination_trim(corner, folder):
    """Trim code that the logic's calibration finds against term_cal on transistors, at the
    lane's own corner and seed, with the termination bench's decks."""
    return termination.calibrate(corner, folder)["trim"]


def code_figures(codes):
    """Raw codes and, for the sign-and-magnitude ones, their signed values."""
    figures = {}
    for name in ("boost", "tap1", "tap2", "ofs0", "ofs1", "dtrim0", "dtrim1", "thr", "thr_neg", "trim", "phase"):
        figures[f"{name}_code"] = codes[name]
        if name in deck.SIGNED_CODES:
            figures[f"{name}_signed"] = link.signed(codes[name], deck.CODE_WIDTHS[name])
    return figures


def run_skew(name, corner_name, vcm, seed=None):
    """The clock skew of a run in seconds, from the table above; any other run takes half a UI."""
    if name not in ("cable", "flex"):
        raise ValueError(f"no skew for the channel {name!r}")
    if seed is not None:
        share = (SAMPLE_SKEW_UI + SKEW_UI_PER_SEED * seed) % 1.0
    else:
        share = LANE_SKEW_UI.get((name, corner_name, round(vcm, 3)), OTHER_SKEW_UI)
    return float(round(share, 6) * UI)


def deck_timing(name, params, step):
    """(instant of bit 0's main cursor after its launch in the deck, parity of the bits that ck0 decides).

    The step's instant lies whole UI away from the copy near the eye centre where bit 0's main
    cursor is read; an odd count of UI moves ck0 onto the odd bits.
    """
    instant = blocks.sampling_instant(params, step)
    main = model.main_instant(instant, blocks.eye_centre(params))
    shift = int(round((instant - main) / UI))
    if main <= 0:
        raise ValueError(f"bit 0's main cursor would be sampled {main:.4g} s after its launch")
    return blocks.deck_sampling_instant(name, main), shift % 2


def clock_source_rise(name, skew):
    """A rise of the clock source in the deck: the skew after bit 0's launch at the pads."""
    if not 0 <= skew < UI:
        raise ValueError(f"clock skew {skew!r} s is outside [0, 1 UI)")
    return FIRST_BIT + channel.ladder_kept_delay(name) + skew


def model_levels(params, codes, pattern, first_phase):
    """Summer output of each bit of a cyclic pattern in the model, with the codes and correct decisions.

    The pattern repeats, so bit j has pattern[j - k] at cursor k. Bit j goes to phase
    (first_phase + j) % 2.
    """
    cursors = np.asarray(params.cursors, dtype=float)
    k = np.arange(len(cursors)) - params.pre
    symbols = 2 * np.asarray(pattern, dtype=float) - 1
    n = len(symbols)
    if n <= k.max() or not np.all(np.isin(pattern, (0, 1))):
        raise ValueError("the model eye needs a pattern of 0 and 1 longer than the cursor span")
    missing = {"tap1", "tap2", "ofs0", "ofs1"} - set(codes)
    if missing:
        raise ValueError(f"codes missing for {sorted(missing)}")
    tap1 = params.tap1_v[codes["tap1"]]
    tap2 = params.tap2_v[codes["tap2"]]
    index = np.arange(n)
    line = np.array([np.dot(cursors, symbols[(j - k) % n]) for j in index])
    phase = (first_phase + index) % 2
    offset = np.array([params.summer_offset_v[p] + params.ofs_v[p][codes[("ofs0", "ofs1")[p]]] for p in phase])
    before = line + offset
    if params.transfer_linear_v:
        before = np.interp(before, params.transfer_linear_v, params.transfer_out_v)
    return before - tap1 * symbols[index - 1] - tap2 * symbols[index - 2]


def model_eye(params, codes, pattern, first_phase):
    levels = model_levels(params, codes, pattern, first_phase)
    pattern = np.asarray(pattern)
    if pattern.min() == pattern.max():
        raise ValueError("the pattern holds only one symbol")
    return float(levels[pattern == 1].min() - levels[pattern == 0].max())


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_record(corner, name, environ=os.environ):
    record = (f"lane bench (python3 -m hipvue.lane {name}) at {environ.get('SIGNOFF_CORNER', 'unknown corner')}, "
              f"vcm {corner.vcm:g} V, {blocks.netlist_label(corner.netlist)}")
    if environ.get("SIGNOFF_SEED"):
        record += f", mismatch seed {environ['SIGNOFF_SEED']}"
    return record


def seed(environ=os.environ):
    text = environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else None


def characterise(corner, name, taps_zero=False, ctle=None):
    """Blocks at this corner, common mode and seed, the model's link at the run's skew, and
    training on the logic.

    The setup holds the trained codes (the taps at zero when taps_zero is set), the trained
    step and the deck's timing from it, the model's link and choices, the prefix from the
    model's pulse, the training result and the CPU time of each step. With ctle set, the
    bench writes that code into the CTLE register for the channel's mode before training.
    """
    cpu = {}
    start = cpu_seconds()
    skew = run_skew(name, corner.name, corner.vcm, seed())
    boost = blocks.mode_boost(name) if ctle is None else ctle
    measured = blocks.measure_blocks(corner, channels=(name,), boosts=(boost,), noise_boosts=(boost,))
    params, info = blocks.link_params(name, measured, run_record(corner, name), skew_s=skew, boost=boost)
    params.save(corner.dir / f"link_{name}.json")
    cpu["blocks"] = cpu_seconds() - start

    start = cpu_seconds()
    folder = corner.dir / f"train_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    result = modelbench.train(params, folder, name, ctle)
    (corner.dir / f"train_{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    if result["mode"] != logicbench.channel_mode(name):
        raise RuntimeError(f"the logic trained the {name} in the {result['mode']}-channel mode")
    cpu["training"] = cpu_seconds() - start

    start = cpu_seconds()
    codes = trained_codes(result["codes"], info["boost"])
    step = trained_step(result)
    trained = dict(codes)
    if taps_zero:
        codes.update(tap1=0, tap2=0)
    codes["trim"] = termination_trim(corner, corner.dir / "termination")
    cpu["termination"] = cpu_seconds() - start

    phase, parity = deck_timing(name, params, step)
    t, h = info["pulse"]
    return {
        "codes": codes,
        "trained_codes": trained,
        "taps_zero": taps_zero,
        "ctle": ctle,
        "step": step,
        "skew": skew,
        "phase": phase,
        "ck0_parity": parity,
        "prefix": prefix_bits(*pulse_tail(t, h, info["t_main"]), pattern=prbs.prbs7(prbs.PERIOD)),
        "linear_v": measured.linear_v,
        "deser_latency": measured.deser_latency_s,
        "params": params,
        "info": info,
        "training": result,
        "cpu": cpu,
    }


def trained_step(result):
    """The deskew step at the end of training, as the logic bench decoded the phase code driven."""
    step = result.get("phase_step")
    if isinstance(step, bool) or not isinstance(step, (int, np.integer)) or not 0 <= step < blocks.DESKEW_STEPS:
        raise ValueError(f"trained phase step {step!r}")
    return int(step)


def trained_instant_figures(params, step, trained, codes, pattern, first_phase):
    """The trained instant against the eye centre, the taps against zero forcing there, and the
    model's eye at that instant with the trained taps, with the taps at zero and with the deck's codes."""
    instant = blocks.sampling_instant(params, step)
    centre = blocks.eye_centre(params)
    there = blocks.at_instant(params, instant, centre)
    zf1, zf2 = blocks.zero_forcing(params, instant, centre)
    tap1_error, tap2_error = blocks.tap_errors(params, instant, trained, centre)
    no_taps = dict(trained, tap1=0, tap2=0)
    return {
        "phase_step": step,
        "trained_instant_ps": 1e12 * instant,
        "eye_centre_ps": 1e12 * centre,
        "best_instant_ps": 1e12 * params.sample_s,
        "phase_error_ui": blocks.phase_error_ui(params, step, centre),
        "zf_tap1_code": zf1,
        "zf_tap2_code": zf2,
        "tap1_error_lsb": tap1_error,
        "tap2_error_lsb": tap2_error,
        "model_eye_mv": 1e3 * model_eye(there, codes, pattern, first_phase),
        "model_eye_trained_taps_mv": 1e3 * model_eye(there, trained, pattern, first_phase),
        "model_eye_no_taps_mv": 1e3 * model_eye(there, no_taps, pattern, first_phase),
    }


def evaluate(data, bits, setup, vdd):
    """Figures of one lane run: bits at the demux outputs, eye at the summers, energy, model eye.

    Every figure covers the same bits, one pattern period after the prefix.
    """
    phase, prefix, codes = setup["phase"], setup["prefix"], setup["codes"]
    params, info = setup["params"], setup["info"]
    parity = setup["ck0_parity"]
    window = (prefix, prefix + prbs.PERIOD)

    # bits at the demux outputs
    edges, words = deck.received_words(data, vdd)
    result = compare_words(edges, words, bits, window, FIRST_BIT + phase)

    # eye at the summer outputs
    traces = []
    for summer, times, index in summer_samples(data, vdd, phase, parity):
        keep = (index >= window[0]) & (index < window[1])
        traces.append((data["time"], data[summer], times[keep], bits[index[keep]]))
    if sum(len(trace[2]) for trace in traces) != prbs.PERIOD:
        raise RuntimeError("the sampling edges do not cover the compared bits")
    height = measure.eye_height(np.concatenate([measure.sample(t, v, s) for t, v, s, _ in traces]),
                                np.concatenate([b for _, _, _, b in traces]))
    width = measure.eye_width_pooled(traces, UI)

    # model over the same bits, whose history is the pattern itself, at the trained instant
    pattern = bits[window[0]:window[1]]
    instant = trained_instant_figures(params, setup["step"], setup["trained_codes"], codes, pattern,
                                      (window[0] - parity) % 2)
    model_height = instant["model_eye_mv"] / 1e3

    # energy over the same bits
    t_start = FIRST_BIT + phase + window[0] * UI
    t_stop = t_start + prbs.PERIOD * UI
    energy = measure.energy_pj_per_bit(data["time"], data["supply"], vdd, t_start, t_stop, prbs.PERIOD)

    training = setup["training"]
    figures = {
        "errors": result["errors"],
        "bits": result["compared"],
        "prefix_bits": prefix,
        "deser_latency_ns": 1e9 * result["latency"],
        "deser_block_latency_ns": 1e9 * setup["deser_latency"],
        "eye_height_mv": 1e3 * height,
        "eye_width_ui": width,
        "energy_pj_bit": energy,
        "supply_ma": 1e3 * energy * 1e-12 / (vdd * UI),
        "driver_mvppd": 1e3 * 2 * DRIVER_SIDE_MA * 1e-3 * DRIVER_SIDE_OHM,
        "locked": int(bool(training["locked"])),
        # a lane that never locked shows the time simulated
        "lock_time_us": (training["lock_time_us"] if training["locked"]
                         else training["cycles"] * modelbench.CK160_US),
        "cal_fail": int(bool(training["cal_fail"])),
        "saturated_codes": len(training["saturated"]),
        "taps_forced_zero": int(bool(setup["taps_zero"])),
        "ctle_written": int(setup["ctle"] is not None),
    }
    figures["mode"] = logicbench.MODES[training["mode"]]
    figures.update(code_figures(codes))
    figures.update({
        "trained_tap1_signed": link.signed(setup["trained_codes"]["tap1"], 6),
        "trained_tap2_signed": link.signed(setup["trained_codes"]["tap2"], 6),
        "skew_ps": 1e12 * setup["skew"],
        "skew_ui": setup["skew"] / UI,
        "deskew_delay_ps": 1e12 * params.clock_delay_s[setup["step"]],
        "sample_phase_ps": 1e12 * phase,
        "ck0_parity": parity,
    })
    figures.update(instant)
    figures.update({
        "zf_centre_tap1_code": info["tap1_code"],
        "zf_centre_tap2_code": info["tap2_code"],
        "tap1_mv": 1e3 * params.tap1_v[codes["tap1"]],
        "tap2_mv": 1e3 * params.tap2_v[codes["tap2"]],
        "main_cursor_mv": 1e3 * info["main_v"],
        "excursion_mv": 1e3 * info["excursion_v"],
        "summer_linear_mv": 1e3 * setup["linear_v"],
        "lock_margin": info["lock_margin"],
        "noise_mv": 1e3 * params.noise_rms_v,
    })
    # a closed transistor eye leaves the agreement row without a figure, so it fails
    if height > 0:
        figures["eye_agreement_pct"] = agreement_pct(model_height, height)
    return figures


COMPARED = (
    ("boost_code", "CTLE code", "{:.0f}"),
    ("locked", "locked in training (M)", "{:.0f}"),
    ("errors", "errors in 127 bits (T)", "{:.0f}"),
    ("eye_height_mv", "eye height at the summer output (T, mV)", "{:.1f}"),
    ("eye_width_ui", "eye width (T, UI)", "{:.2f}"),
    ("model_eye_mv", "model eye with the lane's taps (M, mV)", "{:.1f}"),
    ("eye_agreement_pct", "agreement, model against transistors (%)", "{:.1f}"),
    ("tap1_signed", "tap 1 in the lane (signed code)", "{:.0f}"),
    ("tap2_signed", "tap 2 in the lane (signed code)", "{:.0f}"),
    ("zf_tap1_code", "tap 1 by zero forcing at the trained instant (raw code)", "{:.0f}"),
    ("zf_tap2_code", "tap 2 by zero forcing at the trained instant (raw code)", "{:.0f}"),
    ("phase_step", "trained step", "{:.0f}"),
    ("phase_error_ui", "trained instant from the model's eye centre (UI)", "{:.3f}"),
    ("skew_ps", "clock skew (ps)", "{:.1f}"),
    ("lane_cpu_s", "CPU of the run (s)", "{:.0f}"),
)


def comparison(trained_dir, zero_dir):
    """An RST table of a lane run with its trained taps beside the same run with the taps forced to zero."""
    runs = []
    for folder in (trained_dir, zero_dir):
        log = Path(folder) / "command.log"
        if not log.is_file():
            raise FileNotFoundError(f"{log}: the lane run left no log")
        runs.append(spice.parse_figures(log.read_text()))
    spice.require(runs[0], ["taps_forced_zero", "phase_step", "eye_height_mv"])
    spice.require(runs[1], ["taps_forced_zero", "phase_step", "eye_height_mv"])
    if runs[0]["taps_forced_zero"] != 0 or runs[1]["taps_forced_zero"] != 1:
        raise ValueError("the first run must keep its trained taps and the second force them to zero")
    if runs[0]["phase_step"] != runs[1]["phase_step"]:
        raise ValueError("the two runs trained different steps, so they sample at different instants")
    rows = [(label, *(form.format(run[key]) if key in run else "none" for run in runs))
            for key, label, form in COMPARED]
    widths = [max(len(row[i]) for row in rows + [("Figure", "Trained taps", "Taps at zero")]) for i in range(3)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(("Figure", "Trained taps", "Taps at zero"), widths)),
             rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def main(argv):
    if len(argv) == 4 and argv[1] == "--compare":
        print("\n".join(comparison(argv[2], argv[3])))
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m hipvue.lane",
                                     epilog="or: python3 -m hipvue.lane --compare TRAINED_RUN TAPS_ZERO_RUN")
    parser.add_argument("channel", choices=["cable", "flex"])
    parser.add_argument("--taps-zero", action="store_true",
                        help="run the transistor lane with both taps at zero, every other code as trained")
    parser.add_argument("--ctle", type=int, choices=range(8), metavar="CODE",
                        help="write this CTLE code for the channel's mode before training, in place of its reset value")
    args = parser.parse_args(argv[1:])
    name = args.channel
    corner = deck.Corner(os.environ)
    corner.dir.mkdir(parents=True, exist_ok=True)

    setup = characterise(corner, name, args.taps_zero, args.ctle)
    start = cpu_seconds()
    bits, data = run_lane(corner, name, setup)
    setup["cpu"]["deck"] = cpu_seconds() - start
    figures = evaluate(data, bits, setup, corner.vdd)
    figures["deck_retries"] = setup["deck_retries"]
    for step, seconds in setup["cpu"].items():
        figures[f"{step}_cpu_s"] = seconds
    figures["lane_cpu_s"] = cpu_seconds()

    training = setup["training"]
    if not training["locked"]:
        print(f"training did not lock in {figures['lock_time_us']:.1f} us "
              f"(timeout {int(bool(training['timeout']))}, saturated {training['saturated'] or 'none'}); "
              "the lane runs on the final codes")
    print(f"clock source {figures['skew_ps']:.1f} ps ({figures['skew_ui']:.3f} UI) after the data launch, from the "
          f"bench's fixed table and never told to the logic; the logic trained step "
          f"{setup['step']}, {figures['phase_error_ui']:.3f} UI from the model's eye centre")
    print(f"codes from training on the model at {corner.vcm:g} V common mode in the {training['mode']}-channel "
          f"mode (CTLE code {setup['codes']['boost']}); trim {setup['codes']['trim']} "
          f"from the logic's calibration against term_cal; the driver gives {figures['driver_mvppd']:.0f} "
          "mVppd into 100 ohm")
    if args.ctle is not None:
        print(f"CTLE code {args.ctle} written for the {training['mode']}-channel mode in place of its reset value")
    if setup["taps_zero"]:
        print("both taps forced to zero in the transistor lane (trained tap 1 "
              f"{figures['trained_tap1_signed']}, tap 2 {figures['trained_tap2_signed']}); "
              "model_eye_mv is the model with the taps at zero")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if "eye_agreement_pct" not in figures:
        print("eye agreement not measured: the transistor eye is closed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
