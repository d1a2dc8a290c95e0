"""Bit-by-bit lane for training: the analog path as the logic sees it, one ck160 word at a time.

Every voltage is differential at the summer output, where both slicers of a phase look. The
parameters come from block measurements (hipvue.blocks) and the channel model, never from a
transient of the lane.
"""

import json
from collections import deque
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from hipvue import prbs

WORD_BITS = 8
UI_S = 781.25e-12
PHASE_STEPS = 128
WEIGHTS = 1 << np.arange(WORD_BITS)
SETTING_CODES = ("ofs0", "ofs1", "dtrim0", "dtrim1", "thr", "thr_neg", "squelch", "tap1", "tap2")


@dataclass
class LinkParams:
    # pulse at the summer output for a +1 symbol, sampled at t_main + k UI, k = -pre .. post
    cursors: list
    pre: int

    # DAC tables indexed by the raw register code, sign in the top bit
    tap1_v: list                # 64: output drop when the tap 1 feedback bit is 1, rise when it is 0
    tap2_v: list                # 64: the same for tap 2
    ofs_v: list                 # [phase][64]: output shift
    thr_v: list                 # 128: error slicer reference magnitude; thr_neg negates it
    dtrim_v: list               # [phase][32]: shift of the data slicer's decision point

    # offsets, per phase
    summer_offset_v: list       # summer output with zero input, codes at zero, squelch off
    squelch_offset_v: list      # summer output with squelch set
    data_slicer_offset_v: list  # input-referred, so the data slicer decides on s > offset
    error_slicer_offset_v: list

    noise_rms_v: float = 0.0

    # summer compression: output against the output a linear stage would give (both increasing)
    transfer_linear_v: list = field(default_factory=list)
    transfer_out_v: list = field(default_factory=list)

    # termination calibration: replica resistance per trim code, reference, comparator offset
    term_ohm: list = field(default_factory=lambda: [float(r) for r in np.linspace(125.0, 80.0, 32)])
    rref_ohm: float = 100.0
    cal_offset_ohm: float = 0.0

    source: str = ""

    # CTLE code of the channel's mode, at which the cursors were found, and the sampling instant
    # after the bit's launch with the line's delay taken out
    boost: int = 7
    sample_s: float = 0.0

    # Pulse for a +1 bit launched at t = 0, the line's bulk delay taken out, sampled every
    # pulse_dt_s from pulse_t0_s. Bit j is sampled at j UI + skew_s + clock_delay_s[step].
    # Without a pulse the lane samples the fixed cursors above at every step.
    pulse_v: list = field(default_factory=list)
    pulse_t0_s: float = 0.0
    pulse_dt_s: float = 0.0
    clock_delay_s: list = field(default_factory=list)
    skew_s: float = 0.0

    # ck160 words from a decision to its arrival at the logic
    latency_words: int = 0

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


def signed(code, width):
    """Register code (sign in the top bit) as a signed integer."""
    magnitude = code & ((1 << (width - 1)) - 1)
    return -magnitude if code >> (width - 1) & 1 else magnitude


def register(value, width):
    """Signed integer as a register code; the magnitude is clipped to the field."""
    limit = (1 << (width - 1)) - 1
    magnitude = min(abs(int(value)), limit)
    return ((1 << (width - 1)) if value < 0 and magnitude else 0) | magnitude


def check_timing(params):
    """Refuses a pulse or deskew table that the lane cannot sample."""
    if not params.pulse_v:
        return
    pulse = np.asarray(params.pulse_v, dtype=float)
    delay = np.asarray(params.clock_delay_s, dtype=float)
    if pulse.ndim != 1 or len(pulse) < 2 or not np.all(np.isfinite(pulse)):
        raise ValueError("pulse_v must hold at least two finite samples")
    if not params.pulse_dt_s > 0:
        raise ValueError(f"pulse_dt_s {params.pulse_dt_s} is not positive")
    if delay.shape != (PHASE_STEPS,) or not np.all(np.isfinite(delay)):
        raise ValueError(f"clock_delay_s must hold {PHASE_STEPS} finite delays, not {delay.shape}")
    if not np.all(np.diff(delay) > 0):
        raise ValueError("clock_delay_s must rise with every phase step")
    if int(params.latency_words) != params.latency_words or params.latency_words < 0:
        raise ValueError(f"latency_words {params.latency_words} is not a whole count")


def pulse_times(params):
    return params.pulse_t0_s + params.pulse_dt_s * np.arange(len(params.pulse_v))


def sample_pulse(params, instants_s):
    """The pulse at the given instants after the launch, zero outside its span."""
    return np.interp(instants_s, pulse_times(params), params.pulse_v, left=0.0, right=0.0)


def cursor_window(params, margin_s=0.0):
    """First cursor index and count that cover the pulse at every step, margin_s either way.

    Cursor m of the decision at edge j weighs the symbol sent at j - m.
    """
    if not params.pulse_v:
        return -params.pre, len(params.cursors)
    times = pulse_times(params)
    delay = np.asarray(params.clock_delay_s, dtype=float)
    early = params.skew_s + delay[0] - abs(margin_s)
    late = params.skew_s + delay[-1] + abs(margin_s)
    first = int(np.floor((times[0] - late) / UI_S))
    last = int(np.ceil((times[-1] - early) / UI_S))
    return first, last - first + 1


def instants(params):
    """Sampling instant of each phase step after the launch of the bit at edge 0."""
    return params.skew_s + np.asarray(params.clock_delay_s, dtype=float)


def pattern_symbols(pattern):
    if pattern == "prbs7":
        return 2.0 * prbs.prbs7(prbs.PERIOD) - 1.0
    if pattern == "zeros":
        return -np.ones(1)
    if pattern == "ones":
        return np.ones(1)
    raise ValueError(f"unknown pattern {pattern!r}")


class BitLane:
    """The analog lane at the bit level, driven by a pattern source and the logic's codes.

    word(codes) returns (data, err) for one ck160 cycle as 8-bit integers, bit 0 the earliest.
    Even bits are phase 0 (summer 0), odd bits phase 1. The DFE taps act on the lane's own
    data decisions, as the SR latches do. With a pulse the bits are sampled at the instant of
    the phase code's step, and every word reaches the logic latency_words words late.
    """

    def __init__(self, params, pattern="prbs7", seed=1):
        check_timing(params)
        self.p = params
        self.rng = np.random.default_rng(seed)
        self.pattern = pattern
        self.symbols = pattern_symbols(pattern)
        self.period = len(self.symbols)
        self.sent = 0                                 # edges decided so far
        self.decisions = [-1, -1]                     # the last two data decisions as symbols, newest first

        # optional drift of the clock source, and dividers left one phase-1 bit apart
        self.drift_s = 0.0
        self.drift_step_s = 0.0
        self.drift_end_s = 0.0
        self.dividers_apart = False
        self._odd_carry = (0, 0)
        self._edge_cache = np.arange(WORD_BITS)
        self._settings_key = None
        self._settings_value = None

        self.pending = deque([(0, 0)] * int(params.latency_words))
        self.transfer = None
        if params.transfer_linear_v:
            self.transfer = (np.asarray(params.transfer_linear_v, dtype=float),
                             np.asarray(params.transfer_out_v, dtype=float))
        self._build_tables()

    def _build_tables(self, margin_s=0.0):
        p = self.p
        self.first, span = cursor_window(p, margin_s)
        offsets = self.first + np.arange(span)
        # symbol_matrix[k, i] is the symbol that cursor first + i weighs at edge k of the period
        edges = np.arange(self.period)
        self.symbol_matrix = self.symbols[(edges[:, None] - offsets[None, :]) % self.period]
        if p.pulse_v:
            self.offsets_s = offsets * UI_S
            table = sample_pulse(p, instants(p)[:, None] + self.offsets_s[None, :])
        else:
            table = np.asarray(p.cursors, dtype=float)[None, :]
        self.cursor_table = table
        self.line_table = table @ self.symbol_matrix.T       # [step, edge of the period]

    def step(self, codes):
        if not self.p.pulse_v:
            return 0
        return int(codes["phase"])

    def start_drift(self, total_s, words):
        """Moves the clock source by total_s over the next `words` words, then holds it."""
        if words <= 0:
            raise ValueError("a drift needs at least one word")
        self.drift_step_s = total_s / words
        self.drift_end_s = self.drift_s + total_s
        self._build_tables(margin_s=abs(self.drift_end_s) + UI_S)

    def reset_dividers(self):
        self.dividers_apart = False

    def cursors_now(self, step):
        """Cursors at this word's instant, first index self.first."""
        if self.drift_s == 0.0 or not self.p.pulse_v:
            return self.cursor_table[step]
        return sample_pulse(self.p, instants(self.p)[step] + self.drift_s + self.offsets_s)

    def line(self, step, count):
        """Linear summer output of the next `count` edges, before offsets and taps."""
        rows = (self.sent + self._edges(count)) % self.period
        if self.drift_s == 0.0 or not self.p.pulse_v:
            return self.line_table[step, rows]
        return self.symbol_matrix[rows] @ self.cursors_now(step)

    def _compress(self, v):
        if self.transfer is None:
            return v
        return np.interp(v, *self.transfer)

    def _edges(self, count):
        if count != len(self._edge_cache):
            self._edge_cache = np.arange(count)
        return self._edge_cache

    def _settings(self, codes, count):
        """Per-edge offsets and decision points of a set of codes, kept while the codes hold."""
        key = (count,) + tuple(codes[name] for name in SETTING_CODES) + (self.step(codes),)
        if key == self._settings_key:
            return self._settings_value
        p = self.p
        odd = (self._edges(count) % 2).astype(bool)
        ofs = np.where(odd, p.ofs_v[1][codes["ofs1"]], p.ofs_v[0][codes["ofs0"]])
        data_point = (p.data_slicer_offset_v[0] + p.dtrim_v[0][codes["dtrim0"]],
                      p.data_slicer_offset_v[1] + p.dtrim_v[1][codes["dtrim1"]])
        reference = p.thr_v[codes["thr"]] * (-1 if codes["thr_neg"] else 1)
        error_point = np.where(odd, p.error_slicer_offset_v[1], p.error_slicer_offset_v[0]) + reference
        if codes["squelch"]:
            offset = np.where(odd, p.squelch_offset_v[1], p.squelch_offset_v[0]) + ofs
        else:
            offset = np.where(odd, p.summer_offset_v[1], p.summer_offset_v[0]) + ofs
        value = (key[-1], offset, data_point, np.where(odd, data_point[1], data_point[0]), error_point,
                 p.tap1_v[codes["tap1"]], p.tap2_v[codes["tap2"]], bool(codes["squelch"]))
        self._settings_key, self._settings_value = key, value
        return value

    def decide(self, codes, count, noise=True):
        """Summer outputs, data and error decisions (0 or 1) of the next `count` edges."""
        step, offset, data_point, data_points, error_point, w1, w2, squelch = self._settings(codes, count)
        jitter = self.p.noise_rms_v * self.rng.standard_normal(count) if noise else 0.0

        if squelch:
            summed = offset + jitter
            data = (summed > data_points).astype(int)
            for d in data[-2:]:
                self.decisions = [2 * int(d) - 1, self.decisions[0]]
            self.sent += count
            return summed, data, (summed > error_point).astype(int)

        # a tap pair steers its current by the decision, so the output moves by -w or +w
        before = (self._compress(self.line(step, count) + offset) + jitter).tolist()
        d1, d2 = self.decisions
        summed = [0.0] * count
        data = [0] * count
        for i, level in enumerate(before):
            s = level - w1 * d1 - w2 * d2
            d = 1 if s > data_point[i & 1] else 0
            summed[i] = s
            data[i] = d
            d1, d2 = 2 * d - 1, d1
        self.decisions = [d1, d2]
        self.sent += count
        summed = np.array(summed)
        return summed, np.array(data), (summed > error_point).astype(int)

    def word(self, codes):
        _, data, err = self.decide(codes, WORD_BITS)
        if self.dividers_apart:
            # phase 1's demux runs one of its own bits late against phase 0's
            carry = self._odd_carry
            self._odd_carry = (data[7], err[7])
            data[3::2], err[3::2] = data[1:7:2].copy(), err[1:7:2].copy()
            data[1], err[1] = carry
        else:
            self._odd_carry = (data[7], err[7])
        decided = (int(data @ WEIGHTS), int(err @ WEIGHTS))
        if self.drift_s != self.drift_end_s:
            remaining = self.drift_end_s - self.drift_s
            self.drift_s += remaining if abs(remaining) <= abs(self.drift_step_s) else self.drift_step_s
        if not self.pending:
            return decided
        self.pending.append(decided)
        return self.pending.popleft()

    def cal_out(self, trim, swap):
        """Termination comparator: 1 when the replica reads above the reference (inverted by swap).

        The offset belongs to the comparator, so it keeps its sign when the inputs are swapped.
        """
        difference = self.p.term_ohm[trim] - self.p.rref_ohm
        if swap:
            difference = -difference
        return int(difference + self.p.cal_offset_ohm > 0)


def main_offset(params, step):
    """Cursor index of the main cursor at a phase step (0 with the fixed cursors)."""
    if not params.pulse_v:
        return 0
    lane_first, span = cursor_window(params)
    cursors = sample_pulse(params, instants(params)[step] + UI_S * (lane_first + np.arange(span)))
    return lane_first + int(np.argmax(cursors))


def pattern_levels(params, codes, periods=3):
    """Noise-free summer output of each bit over PRBS7 with fixed codes, the first period dropped.

    Returns (bits at the main cursor, summer output); the lane's own decisions drive the taps.
    """
    lane = BitLane(params)
    count = periods * prbs.PERIOD
    levels, _, _ = lane.decide(codes, count, noise=False)
    edges = np.arange(prbs.PERIOD, count)
    symbols = lane.symbols[(edges - main_offset(params, lane.step(codes))) % lane.period]
    return (symbols > 0).astype(int), levels[prbs.PERIOD:]


# eye centre and zero forcing on the pulse, linear and noise-free

def cursors_at(params, instant_s):
    """Pulse samples one UI apart through instant_s, and the index of the largest, the main cursor."""
    times = pulse_times(params)
    first = int(np.floor((times[0] - instant_s) / UI_S))
    last = int(np.ceil((times[-1] - instant_s) / UI_S))
    samples = sample_pulse(params, instant_s + UI_S * np.arange(first, last + 1))
    return samples, int(np.argmax(samples))


def zero_forcing_v(params, instant_s):
    """The first and second postcursors at instant_s, which the taps cancel."""
    samples, main = cursors_at(params, instant_s)
    post = np.append(samples[main + 1:main + 3], [0.0, 0.0])
    return float(post[0]), float(post[1])


def opening_v(params, instant_s, tap1_v, tap2_v):
    """Worst-case eye opening at instant_s over every pattern, with the given tap values."""
    samples, main = cursors_at(params, instant_s)
    residual = np.append(samples, [0.0, 0.0])
    residual[main + 1] -= tap1_v
    residual[main + 2] -= tap2_v
    residual[main] = 0.0
    return float(samples[main] - np.sum(np.abs(residual)))


def eye_centre_s(params, points=301, rounds=8):
    """Middle of the open eye with the taps zero-forced at that middle (a fixed point).

    The search starts at the widest opening with the taps zero-forced at every instant. An eye
    shut at every instant has its widest opening as its centre.
    """
    if not params.pulse_v:
        raise ValueError("the eye centre needs the link's pulse")
    peak = pulse_times(params)[int(np.argmax(params.pulse_v))]
    grid = peak + UI_S * np.linspace(-0.75, 0.75, points)
    ideal = [opening_v(params, t, *zero_forcing_v(params, t)) for t in grid]
    index = int(np.argmax(ideal))
    if ideal[index] <= 0:
        return float(grid[index])
    for _ in range(rounds):
        taps = zero_forcing_v(params, grid[index])
        open_ = np.array([opening_v(params, t, *taps) > 0 for t in grid])
        if not open_[index]:
            break
        low = index
        while low > 0 and open_[low - 1]:
            low -= 1
        high = index
        while high < points - 1 and open_[high + 1]:
            high += 1
        middle = (low + high) // 2
        if middle == index:
            break
        index = middle
    return float(grid[index])


def phase_error_ui(params, step, centre_s=None):
    """Distance of a step's sampling instant from the eye centre, modulo one UI."""
    centre = eye_centre_s(params) if centre_s is None else centre_s
    offset = (instants(params)[step] - centre) / UI_S
    return float(offset - np.round(offset))


def zero_forcing_codes(params, step):
    """Tap codes nearest the postcursors at a step's instant, as raw register codes."""
    post = zero_forcing_v(params, instants(params)[step])
    return tuple(int(np.argmin(np.abs(np.asarray(table) - value)))
                 for table, value in zip((params.tap1_v, params.tap2_v), post))


def with_timing(params, centre_step, delay_s, latency_words, samples_per_ui=64):
    """A copy of a link with a pulse drawn through its cursors and a deskew table.

    The pulse passes through every cursor, is zero one UI before the first and after the last,
    and is a monotone cubic in between, so its peak is the main cursor. The skew puts the eye
    centre at centre_step. For hand-made links, which have no measured pulse.
    """
    from scipy.interpolate import PchipInterpolator

    cursors = np.asarray(params.cursors, dtype=float)
    main_s = (params.pre + 1) * UI_S
    knots = main_s + UI_S * (np.arange(-1, len(cursors) + 1) - params.pre)
    values = np.concatenate([[0.0], cursors, [0.0]])
    dt = UI_S / samples_per_ui
    times = np.arange(0.0, knots[-1] + dt / 2, dt)
    pulse = np.where(times < knots[0], 0.0, PchipInterpolator(knots, values)(np.maximum(times, knots[0])))
    timed = LinkParams(**asdict(params))
    timed.pulse_v = [float(v) for v in pulse]
    timed.pulse_t0_s = 0.0
    timed.pulse_dt_s = dt
    timed.clock_delay_s = [float(d) for d in delay_s]
    timed.latency_words = int(latency_words)
    timed.skew_s = 0.0
    centre = eye_centre_s(timed)
    timed.skew_s = centre - timed.clock_delay_s[centre_step]
    timed.sample_s = centre
    check_timing(timed)
    return timed

