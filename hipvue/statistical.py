"""Statistical eye: residual ISI, Gaussian noise and dual-Dirac jitter, and its bathtub."""

from dataclasses import dataclass

import numpy as np
from scipy.special import erfc

from hipvue import model

UI_S = model.UI_S
TARGET_BER = 1e-12
LEVEL_STEP_V = 0.1e-3
TIME_STEP_S = 1e-12


@dataclass
class Jitter:
    """Sampling-clock jitter against the data: random (Gaussian, rms) and deterministic (dual-Dirac, peak to peak)."""
    rj_rms_s: float
    dj_pp_s: float

    def __post_init__(self):
        if not (np.isfinite(self.rj_rms_s) and np.isfinite(self.dj_pp_s)) or self.rj_rms_s < 0 or self.dj_pp_s < 0:
            raise ValueError(f"jitter must be finite and not negative: {self}")


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a 1-D array of finite values")
    return values


def isi_pmf(cursors, step=LEVEL_STEP_V):
    """Distribution of the sum of +c or -c (equally likely) over the cursors, on a grid of `step`.

    A cursor that falls between grid points splits its mass between the two, so the mean and
    each cursor that is a multiple of the step stay exact.
    """
    cursors = _finite(cursors, "cursors")
    if not step > 0:
        raise ValueError("the level step must be positive")
    span = int(np.ceil(np.sum(np.abs(cursors)) / step)) + 2
    pmf = np.zeros(2 * span + 1)
    pmf[span] = 1.0
    for c in cursors:
        shift = abs(c) / step
        whole = int(np.floor(shift))
        part = shift - whole
        moved = np.zeros_like(pmf)
        for direction in (1, -1):
            for offset, weight in ((whole, 1 - part), (whole + 1, part)):
                if weight == 0:
                    continue
                moved += 0.5 * weight * np.roll(pmf, direction * offset)
        pmf = moved
    return (np.arange(pmf.size) - span) * step, pmf


def _below(x, sigma):
    """Probability that a Gaussian of `sigma` about zero falls below -x, element by element."""
    if sigma == 0:
        return (x <= 0).astype(float)
    return 0.5 * erfc(x / (sigma * np.sqrt(2)))


def _rates(main, cursors, sigma, thresholds, step):
    if not np.isfinite(main) or main <= 0:
        raise ValueError(f"main cursor must be positive, got {main}")
    if not np.isfinite(sigma) or sigma < 0:
        raise ValueError(f"noise must be finite and not negative, got {sigma}")
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
    if thresholds.size == 0 or not np.all(np.isfinite(thresholds)):
        raise ValueError("thresholds must be finite, one or more")
    levels, pmf = isi_pmf(cursors, step)
    keep = pmf > 0
    levels, pmf = levels[keep], pmf[keep]
    rates = []
    for theta in thresholds:
        ones = np.sum(pmf * _below(main + levels - theta, sigma))
        zeros = np.sum(pmf * _below(theta - (-main + levels), sigma))
        rates.append(0.5 * (ones + zeros))
    return rates


def bit_error_rate(main, cursors, sigma, threshold, step=LEVEL_STEP_V):
    """Error rate of one slicer deciding s > threshold, for equally likely +1 and -1 symbols.

    s is the main cursor times the symbol, plus the residual ISI of `cursors`, plus Gaussian
    noise of `sigma`. With sigma zero an input exactly at the threshold counts as an error.
    """
    return _rates(main, cursors, sigma, [threshold], step)[0]


def worst_rate(main, cursors, sigma, thresholds, step=LEVEL_STEP_V):
    """Worse of the phases, each with its own threshold."""
    return max(_rates(main, cursors, sigma, thresholds, step))


def with_jitter(tau, rate, jitter):
    """Error rate against sampling instant once the clock carries dual-Dirac and random jitter."""
    tau = _finite(tau, "sampling instants")
    rate = _finite(rate, "error rates")
    if tau.size != rate.size or tau.size < 3:
        raise ValueError("instants and rates must match, three or more")
    step = np.diff(tau)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step[0]:
        raise ValueError("sampling instants must be evenly spaced")
    dt = step[0]
    result = np.zeros_like(rate)
    for shift in (-jitter.dj_pp_s / 2, jitter.dj_pp_s / 2):
        result += 0.5 * np.interp(tau + shift, tau, rate, left=0.5, right=0.5)
    if jitter.rj_rms_s > 0:
        half = int(np.ceil(8 * jitter.rj_rms_s / dt))
        kernel = np.exp(-0.5 * (np.arange(-half, half + 1) * dt / jitter.rj_rms_s) ** 2)
        kernel /= kernel.sum()
        padded = np.concatenate([np.full(half, 0.5), result, np.full(half, 0.5)])
        result = np.convolve(padded, kernel, mode="valid")
    return result


def opening(tau, rate, target=TARGET_BER, centre=None):
    """Width of the span of instants around `centre` (default: the lowest rate) where rate <= target.

    The edges are interpolated in log rate between grid points. Returns 0 where the centre
    itself fails.
    """
    tau = _finite(tau, "sampling instants")
    rate = _finite(rate, "error rates")
    if tau.size != rate.size:
        raise ValueError("instants and rates must match")
    i = int(np.argmin(rate)) if centre is None else int(np.argmin(np.abs(tau - centre)))
    if rate[i] > target:
        return 0.0
    log_rate = np.log10(np.maximum(rate, 1e-300))
    goal = np.log10(target)

    def edge(direction):
        j = i
        while 0 <= j + direction < tau.size and rate[j + direction] <= target:
            j += direction
        if not 0 <= j + direction < tau.size:
            raise ValueError("the eye stays open to the end of the sweep")
        k = j + direction
        share = (goal - log_rate[j]) / (log_rate[k] - log_rate[j])
        return tau[j] + share * (tau[k] - tau[j])

    return edge(1) - edge(-1)


@dataclass
class StatisticalEye:
    """The eye of a DFE lane on a pulse response at the summer output.

    tap1 and tap2 are the weights that the taps subtract from cursors 1 and 2; thresholds
    are the residual offsets of the data slicers of both phases, referred to the summer output.
    """
    t: np.ndarray
    h: np.ndarray
    t_main: float
    tap1: float
    tap2: float
    thresholds: tuple
    noise_rms_v: float
    jitter: Jitter
    ui: float = UI_S

    def rate(self, instant):
        k, c = model.cursors(self.t, self.h, instant, self.ui, post=40)
        residual = c.copy()
        residual[k == 1] -= self.tap1
        residual[k == 2] -= self.tap2
        main = residual[k == 0][0]
        if main <= 0:
            return 0.5
        return min(0.5, worst_rate(main, residual[k != 0], self.noise_rms_v, self.thresholds))

    def bathtub(self, step=TIME_STEP_S, span_ui=1.5):
        tau = self.t_main + np.arange(-span_ui * self.ui / 2, span_ui * self.ui / 2 + step / 2, step)
        plain = np.array([self.rate(instant) for instant in tau])
        return tau, plain, with_jitter(tau, plain, self.jitter)

    def hmargin_ui(self, target=TARGET_BER, step=TIME_STEP_S):
        tau, _, rate = self.bathtub(step)
        return opening(tau, rate, target) / self.ui
