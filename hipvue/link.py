"""Bit-by-bit lane for training: the analog path as the logic sees it, one ck160 word at a time.

Every voltage is differential at the summer output, where both slicers of a phase look. The
parameters come from block measurements (hipvue.blocks) and the channel model, never from a
transient of the lane.
"""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from hipvue import prbs

WORD_BITS = 8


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


class BitLane:
    """The analog lane at the bit level, driven by a pattern source and the logic's codes.

    word(codes) returns (data, err) for one ck160 cycle as 8-bit integers, bit 0 the earliest.
    Even bits are phase 0 (summer 0), odd bits phase 1. The DFE taps act on the lane's own
    data decisions, as the SR latches do.
    """

    def __init__(self, params, pattern="prbs7", seed=1):
        self.p = params
        self.rng = np.random.default_rng(seed)
        self.pattern = pattern
        self.cursors = np.asarray(params.cursors, dtype=float)
        self.span = len(self.cursors)
        self.history = np.zeros(self.span)            # symbols, newest first
        self.decisions = [-1, -1]                     # the last two data decisions as symbols, newest first
        self.sent = 0
        self._prbs = prbs.prbs7(prbs.PERIOD)

    def _symbol(self):
        if self.pattern == "prbs7":
            bit = int(self._prbs[self.sent % prbs.PERIOD])
        elif self.pattern == "zeros":
            bit = 0
        elif self.pattern == "ones":
            bit = 1
        else:
            raise ValueError(f"unknown pattern {self.pattern!r}")
        self.sent += 1
        return bit

    def _compress(self, v):
        if not self.p.transfer_linear_v:
            return v
        return float(np.interp(v, self.p.transfer_linear_v, self.p.transfer_out_v))

    def summer(self, phase, codes):
        """Summer output of the bit now at the cursor, before noise."""
        p = self.p
        ofs = p.ofs_v[phase][codes["ofs0" if phase == 0 else "ofs1"]]
        if codes["squelch"]:
            return p.squelch_offset_v[phase] + ofs
        # history[j] is the symbol j bits before the newest; the main cursor is `pre` bits back
        line = float(np.dot(self.cursors, self.history))
        # a tap pair steers its current by the decision, so the output moves by -w or +w
        feedback = p.tap1_v[codes["tap1"]] * self.decisions[0] + p.tap2_v[codes["tap2"]] * self.decisions[1]
        return self._compress(line + p.summer_offset_v[phase] + ofs) - feedback

    def bit(self, phase, codes):
        symbol = 2 * self._symbol() - 1
        self.history = np.roll(self.history, 1)
        self.history[0] = symbol
        s = self.summer(phase, codes) + self.p.noise_rms_v * self.rng.standard_normal()
        dtrim = self.p.dtrim_v[phase][codes["dtrim0" if phase == 0 else "dtrim1"]]
        data = int(s > self.p.data_slicer_offset_v[phase] + dtrim)
        reference = self.p.thr_v[codes["thr"]] * (-1 if codes["thr_neg"] else 1)
        error = int(s > self.p.error_slicer_offset_v[phase] + reference)
        self.decisions = [2 * data - 1, self.decisions[0]]
        return data, error

    def word(self, codes):
        data = err = 0
        for i in range(WORD_BITS):
            d, e = self.bit(i % 2, codes)
            data |= d << i
            err |= e << i
        return data, err

    def cal_out(self, trim, swap):
        """Termination comparator: 1 when the replica reads above the reference (inverted by swap).

        The offset belongs to the comparator, so it keeps its sign when the inputs are swapped.
        """
        difference = self.p.term_ohm[trim] - self.p.rref_ohm
        if swap:
            difference = -difference
        return int(difference + self.p.cal_offset_ohm > 0)


def pattern_levels(params, codes, periods=3):
    """Noise-free summer output of each bit over PRBS7 with fixed codes, the first period dropped.

    Returns (bits sent, summer output); the lane's own decisions drive the taps.
    """
    lane = BitLane(params)
    sent, levels = [], []
    for n in range(periods * prbs.PERIOD):
        phase = n % 2
        symbol = 2 * lane._symbol() - 1
        lane.history = np.roll(lane.history, 1)
        lane.history[0] = symbol
        s = lane.summer(phase, codes)
        dtrim = params.dtrim_v[phase][codes["dtrim0" if phase == 0 else "dtrim1"]]
        lane.decisions = [1 if s > params.data_slicer_offset_v[phase] + dtrim else -1, lane.decisions[0]]
        # the bit now at the main cursor is `pre` symbols back
        if n >= prbs.PERIOD:
            sent.append(int(lane.history[params.pre] > 0))
            levels.append(s)
    return np.array(sent), np.array(levels)
