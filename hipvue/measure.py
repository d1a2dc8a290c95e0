"""Eye, bit error and energy measurements on simulated lane waveforms."""

import math

import numpy as np

from hipvue.prbs import PERIOD


def _real(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("waveform: t and v must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"waveform: t has {len(t)} points and v has {len(v)}")
    if len(t) < 2:
        raise ValueError(f"waveform: needs at least 2 points, got {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform: t or v holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("waveform: t must not decrease")
    if t[-1] <= t[0]:
        raise ValueError("waveform: t spans no time")
    return t, v


def crossings(t, v, level, direction):
    """Times at which v crosses level, linearly interpolated.

    A point exactly on the level counts as above it, so rising and falling
    crossings alternate.
    """
    t, v = _waveform(t, v)
    level = _real(level, "crossings: level")
    above = v >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"crossings: direction must be 'rise' or 'fall', got {direction!r}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, times):
    """Linear interpolation of v at times, all of which must lie within t."""
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("sample: no sampling times")
    if not np.all(np.isfinite(times)):
        raise ValueError("sample: a sampling time is not finite")
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        first = times[outside].flat[0]
        raise ValueError(
            f"sample: {int(outside.sum())} times outside the waveform "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s, first {first:.6g} s"
        )
    return np.interp(times, t, v)


def _bits(bits, name="bits"):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} must hold only 0 and 1")
    return bits.astype(np.int8)


def eye_height(samples, bits):
    """Smallest sample of a 1 less the largest sample of a 0.

    A closed eye gives a negative height, which is returned as it is.
    """
    samples = np.asarray(samples, dtype=float)
    bits = _bits(bits)
    if samples.ndim != 1:
        raise ValueError("eye_height: samples must be one-dimensional")
    if len(samples) != len(bits):
        raise ValueError(f"eye_height: {len(samples)} samples for {len(bits)} bits")
    if not np.all(np.isfinite(samples)):
        raise ValueError("eye_height: a sample is not finite")
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError(
            f"eye_height: needs both classes, got {ones.size} ones and {zeros.size} zeros"
        )
    return float(ones.min() - zeros.max())


def eye_width(t, v, times, bits, ui, step=1 / 64):
    """Width in UI of the open span of sampling offsets around the given times.

    The opening is the eye height with every sampling time moved by tau UI,
    for tau from -0.5 to +0.5 in `step`. Each edge of the open run around
    tau = 0 is placed where the opening crosses zero, interpolated linearly
    between the last open and the first closed offset. A run that is still
    open at +-0.5 UI ends there, so the width never exceeds 1 UI.
    """
    return eye_width_pooled([(t, v, times, bits)], ui, step)


def eye_width_pooled(traces, ui, step=1 / 64):
    """eye_width over several waveforms judged as one eye.

    traces is a list of (t, v, times, bits), for example one for each clock
    phase with its own summer output. At every offset the eye height is taken
    over the samples of all traces together.
    """
    checked = []
    for number, trace in enumerate(traces):
        if len(trace) != 4:
            raise ValueError(f"eye_width: trace {number} must be (t, v, times, bits)")
        t, v = _waveform(trace[0], trace[1])
        times = np.asarray(trace[2], dtype=float)
        bits = _bits(trace[3])
        if times.ndim != 1 or len(times) != len(bits):
            raise ValueError(
                f"eye_width: trace {number} has {times.size} sampling times for {len(bits)} bits"
            )
        checked.append((t, v, times, bits))
    if not checked:
        raise ValueError("eye_width: no traces")
    ui = _real(ui, "eye_width: ui")
    step = _real(step, "eye_width: step")
    if ui <= 0:
        raise ValueError(f"eye_width: ui must be positive, got {ui}")
    if not 0 < step <= 0.5:
        raise ValueError(f"eye_width: step must lie in (0, 0.5] UI, got {step}")
    half = 0.5 / step
    if abs(half - round(half)) > 1e-9:
        raise ValueError(f"eye_width: step {step} must divide 0.5 UI exactly")
    half = int(round(half))

    bits = np.concatenate([trace[3] for trace in checked])
    offsets = np.arange(-half, half + 1) * step
    opening = np.array([
        eye_height(
            np.concatenate([sample(t, v, times + tau * ui) for t, v, times, _ in checked]),
            bits,
        )
        for tau in offsets
    ])
    centre = half
    if opening[centre] <= 0:
        return 0.0

    right = centre
    while right < 2 * half and opening[right + 1] > 0:
        right += 1
    left = centre
    while left > 0 and opening[left - 1] > 0:
        left -= 1

    def edge(inside, outside):
        if not 0 <= outside <= 2 * half:
            return offsets[inside]
        a, b = opening[inside], opening[outside]
        return offsets[inside] + (offsets[outside] - offsets[inside]) * a / (a - b)

    return float(edge(right, right + 1) - edge(left, left - 1))


def compare_prbs(received, pattern, start):
    """Errors in one pattern period of received bits, at the best cyclic shift.

    Compares received[start:start + 127] with every cyclic shift of the
    pattern. At shift s, received[start + k] is compared with
    pattern[(k + s) % 127]. A bit past the end of received, or read as -1,
    is counted as an error. No polarity inversion is tried. Ties between
    shifts go to the smallest shift.
    """
    received = np.asarray(received)
    pattern = np.asarray(pattern)
    if received.ndim != 1:
        raise ValueError("compare_prbs: received must be one-dimensional")
    if not np.all((received == 0) | (received == 1) | (received == -1)):
        raise ValueError("compare_prbs: received must hold only 0, 1 and -1")
    pattern = _bits(pattern, "compare_prbs: pattern")
    length = len(pattern)
    if length != PERIOD:
        raise ValueError(
            f"compare_prbs: pattern must be one PRBS7 period of {PERIOD} bits, got {length}"
        )
    if isinstance(start, bool) or not isinstance(start, (int, np.integer)) or start < 0:
        raise ValueError(f"compare_prbs: start must be a non-negative integer, got {start!r}")

    window = np.full(length, -1, dtype=np.int8)
    taken = received[start:start + length].astype(np.int8)
    window[:len(taken)] = taken
    valid = window >= 0
    missing = int(length - valid.sum())

    # row s holds the pattern moved left by s bits
    index = (np.arange(length)[None, :] + np.arange(length)[:, None]) % length
    shifted = pattern[index]
    mismatches = ((shifted != window[None, :]) & valid[None, :]).sum(axis=1)
    shift = int(np.argmin(mismatches))
    return {
        "errors": int(mismatches[shift]) + missing,
        "compared": int(valid.sum()),
        "shift": shift,
        "missing": missing,
    }


def stream_errors(received, first_index, sent, window):
    """Errors over the sent bits window[0] <= n < window[1], against received bits.

    received[j] is the receiver's decision on sent bit first_index + j, or -1
    where it was undecided. Bits outside the window are not compared. A bit of
    the window that was not received, or was undecided, counts as an error.
    """
    received = np.asarray(received)
    if received.ndim != 1:
        raise ValueError("stream_errors: received must be one-dimensional")
    if not np.all((received == 0) | (received == 1) | (received == -1)):
        raise ValueError("stream_errors: received must hold only 0, 1 and -1")
    sent = _bits(sent, "stream_errors: sent")
    for name, value in (("first_index", first_index), ("window start", window[0]), ("window end", window[1])):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"stream_errors: {name} must be an integer, got {value!r}")
    low, high = int(window[0]), int(window[1])
    if not 0 <= low < high <= len(sent):
        raise ValueError(f"stream_errors: window [{low}, {high}) does not lie within {len(sent)} sent bits")

    index = np.arange(low, high)
    position = index - int(first_index)
    inside = (position >= 0) & (position < len(received))
    got = np.full(len(index), -1, dtype=np.int8)
    got[inside] = received[position[inside]]
    decided = got >= 0
    wrong = int(np.sum(decided & (got != sent[index])))
    missing = int(np.sum(~decided))
    return {"errors": wrong + missing, "compared": int(decided.sum()), "missing": missing}


def energy_pj_per_bit(t, current_drawn, vdd, t_start, t_stop, nbits):
    """Supply energy per bit in pJ over [t_start, t_stop].

    current_drawn is positive when the supply delivers current. ngspice gives
    i(vsource) negative in that case, so the caller negates it.
    """
    t, current = _waveform(t, current_drawn)
    vdd = _real(vdd, "energy: vdd")
    t_start = _real(t_start, "energy: t_start")
    t_stop = _real(t_stop, "energy: t_stop")
    if vdd <= 0:
        raise ValueError(f"energy: vdd must be positive, got {vdd}")
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)) or nbits < 1:
        raise ValueError(f"energy: nbits must be a positive integer, got {nbits!r}")
    if t_start >= t_stop:
        raise ValueError(f"energy: window [{t_start}, {t_stop}] is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"energy: window [{t_start:.6g}, {t_stop:.6g}] s lies outside the data "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s"
        )

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(
        ([np.interp(t_start, t, current)], current[inside], [np.interp(t_stop, t, current)])
    )
    charge = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    if charge <= 0:
        raise ValueError(
            f"energy: charge drawn is {charge:.4g} C, not positive; "
            "check the sign of the supply current"
        )
    return charge * vdd / int(nbits) * 1e12
