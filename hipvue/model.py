"""Link model: pulse responses, DFE codes and the peak-distortion eye."""

import numpy as np

UI_S = 781.25e-12
DRIVER_SWING_V = 0.4    # open-circuit differential swing for a bit of +1 or -1


def pulse_spectrum(f, ui=UI_S, edge=120e-12):
    """One-UI pulse of unit height with linear edges of `edge` (0 to 100%), centred on ui/2."""
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * ui / 2)


def interpolate_response(f_measured, h_measured, f):
    """Complex response on a new grid, by dB magnitude and unwrapped phase, zero above the data."""
    f_measured = np.asarray(f_measured, dtype=float)
    h_measured = np.asarray(h_measured, dtype=complex)
    if f_measured.size < 2 or np.any(np.diff(f_measured) <= 0):
        raise ValueError("measured response needs two or more increasing frequencies")
    if not np.all(np.isfinite(h_measured)) or np.any(h_measured == 0):
        raise ValueError("measured response has a zero or non-finite point")

    magnitude_db = 20 * np.log10(np.abs(h_measured))
    phase = np.unwrap(np.angle(h_measured))
    if abs(phase[0]) > np.pi / 2:
        raise ValueError("measured response is inverted at its lowest frequency")

    # held flat in magnitude down to DC, where the phase is zero
    f_ext = np.concatenate(([0.0], f_measured))
    magnitude_ext = np.concatenate(([magnitude_db[0]], magnitude_db))
    phase_ext = np.concatenate(([0.0], phase))
    result = 10 ** (np.interp(f, f_ext, magnitude_ext) / 20) * np.exp(1j * np.interp(f, f_ext, phase_ext))
    result[f > f_measured[-1]] = 0.0
    return result


def pulse_response(transfer, dt, n, ui=UI_S, edge=120e-12, swing=DRIVER_SWING_V, lead=8 * UI_S):
    """Pulse at the receiver for a bit of +1, from a transfer function sampled on rfft bins.

    `transfer` maps an array of frequencies (the rfft bins of n points at dt) to the complex
    response from the driver's open-circuit voltage to the observed node. The pulse is launched
    `lead` into the record, so precursors stay clear of the wrap-around.
    """
    f = np.fft.rfftfreq(n, dt)
    spectrum = swing * pulse_spectrum(f, ui, edge) * transfer(f) * np.exp(-2j * np.pi * f * lead)
    h = np.fft.irfft(spectrum / dt, n)
    return np.arange(n) * dt, h


def cursors(t, h, t_main, ui=UI_S, pre=2, post=12):
    """Cursors h[-pre..post] sampled at t_main + k ui."""
    k = np.arange(-pre, post + 1)
    times = t_main + k * ui
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("cursor window runs past the pulse record")
    return k, np.interp(times, t, h)


def dfe_eye(k, c, tap1, tap2):
    """Worst-case (peak-distortion) eye height with taps tap1 and tap2 subtracted."""
    k = np.asarray(k)
    residual = after_taps(k, c, tap1, tap2)
    main = residual[k == 0][0]
    return 2 * (main - np.sum(np.abs(residual[k != 0])))


def nearest_code(value, table):
    """Sign-and-magnitude code whose tap weight in `table` (weights of magnitudes 0..31) is nearest."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or table.size < 2 or np.any(np.diff(table) < 0):
        raise ValueError("tap table must rise with the code")
    magnitude = int(np.argmin(np.abs(table - abs(value))))
    sign = 1 if value < 0 and magnitude > 0 else 0
    return sign, magnitude


def tap_weight(sign, magnitude, table):
    return (-1 if sign else 1) * float(table[magnitude])


def choose_sampling(t, h, tap1_table, tap2_table, ui=UI_S, step=None):
    """Sampling instant, tap codes and eye from zero forcing over the pulse.

    Each candidate instant within one UI of the pulse peak gets the codes nearest to its first
    two postcursors, and the instant with the widest worst-case eye wins.
    """
    t = np.asarray(t)
    h = np.asarray(h)
    step = step or ui / 64
    peak = t[np.argmax(h)]
    best = None
    for t_main in np.arange(peak - ui / 2, peak + ui / 2, step):
        k, c = cursors(t, h, t_main, ui)
        code1 = nearest_code(c[k == 1][0], tap1_table)
        code2 = nearest_code(c[k == 2][0], tap2_table)
        eye = dfe_eye(k, c, tap_weight(*code1, tap1_table), tap_weight(*code2, tap2_table))
        if best is None or eye > best["eye"]:
            best = {"t_main": t_main, "tap1": code1, "tap2": code2, "eye": eye}
    return best


def after_taps(k, c, tap1, tap2):
    """Cursor weights with the tap 1 and tap 2 weights subtracted from their postcursors."""
    k = np.asarray(k)
    weights = np.asarray(c, dtype=float).copy()
    weights[k == 1] -= tap1
    weights[k == 2] -= tap2
    return weights


def pattern_eye(k, c, bits, tap1, tap2):
    """Eye height over a real bit pattern: smallest sampled one less the largest sampled zero."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    k = np.asarray(k)
    weights = after_taps(k, c, tap1, tap2)
    first = int(k.max())
    last = len(symbols) + int(k.min())
    if last <= first:
        raise ValueError("pattern shorter than the cursor span")
    levels = np.array([sum(w * symbols[n - j] for j, w in zip(k, weights)) for n in range(first, last)])
    decided = np.asarray(bits)[first:last]
    if decided.min() == decided.max():
        raise ValueError("pattern holds only one symbol")
    return levels[decided == 1].min() - levels[decided == 0].max()


def peak_output(t, h, choice, tables, ui=UI_S, post=40):
    """Largest summer output over every pattern: the sum of the cursors' magnitudes after the taps."""
    k, c = cursors(t, h, choice["t_main"], ui, post=post)
    residual = after_taps(k, c, tap_weight(*choice["tap1"], tables["tap1"]),
                          tap_weight(*choice["tap2"], tables["tap2"]))
    return float(np.sum(np.abs(residual)))


def linear_range(vin, vout, compression=0.1):
    """Output swing up to which the incremental gain stays within `compression` of its value at zero.

    The smaller of the two sides counts. A sweep that never compresses gives its largest output.
    """
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.size != vout.size or vin.size < 5 or np.any(np.diff(vin) <= 0):
        raise ValueError("linear range needs an increasing sweep of five or more points")
    if not (vin[0] < 0 < vin[-1]):
        raise ValueError("linear range needs a sweep through zero")
    gain = np.gradient(vout, vin)
    zero = int(np.argmin(np.abs(vin)))
    small_signal = gain[zero]
    if small_signal <= 0:
        raise ValueError("the stage does not amplify, or inverts, around zero")
    offset = np.interp(0.0, vin, vout)
    limit = (1 - compression) * small_signal

    def edge(indices):
        previous = indices[0]
        for i in indices[1:]:
            if gain[i] < limit:
                share = (gain[previous] - limit) / (gain[previous] - gain[i])
                return vout[previous] + share * (vout[i] - vout[previous])
            previous = i
        return vout[indices[-1]]

    positive = edge(list(range(zero, vin.size))) - offset
    negative = offset - edge(list(range(zero, -1, -1)))
    return float(min(positive, negative))


# the model's link, from the channel's S21 and the block measurements

PULSE_DT = UI_S / 64
PULSE_POINTS = 1 << 15
PULSE_LEAD = 8 * UI_S
PRE_CURSORS = 2
POST_CURSORS = 40


def channel_pulses(name, responses, dt=PULSE_DT, n=PULSE_POINTS):
    """Pulse at s0 for each measured receiver response, through the whole line with its delay taken out.

    The channel's S21 between 50 ohm ports times the receiver's response from a 50 ohm
    source's open-circuit voltage is the response from the driver's open-circuit voltage,
    because the line is matched at its far end. Returns (t, [h per response]); the bit is
    launched PULSE_LEAD into the record.
    """
    from hipvue import channel

    f = np.fft.rfftfreq(n, dt)
    line = channel.s21(name, f) * np.exp(2j * np.pi * f * channel.bulk_delay(name))
    pulses = []
    for f_measured, h_measured in responses:
        receiver = interpolate_response(f_measured, h_measured, f)
        t, h = pulse_response(lambda x: line * receiver, dt, n, lead=PULSE_LEAD)
        pulses.append(h)
    return t, pulses


def excursion(t, h, t_main, ui=UI_S):
    """Largest output of the summer's main pair over every pattern: the sum of the cursors' magnitudes.

    The taps steer their currents straight into the load, so the main pair sees the
    cursors before they are subtracted.
    """
    k, c = cursors(t, h, t_main, ui, pre=PRE_CURSORS, post=POST_CURSORS)
    return float(np.sum(np.abs(c)))


def choose_boost(t, pulses, tables, linear_v):
    """CTLE code with the widest worst-case eye among those whose excursion stays in the linear range.

    Where none does, the code with the smallest excursion is taken. Ties go to the higher
    boost, whose lower DC gain leaves more headroom.
    """
    choices, eyes, peaks = [], [], []
    for h in pulses:
        choice = choose_sampling(t, h, tables["tap1"], tables["tap2"])
        choices.append(choice)
        eyes.append(choice["eye"])
        peaks.append(excursion(t, h, choice["t_main"]))
    within = [code for code in range(len(pulses)) if peaks[code] <= linear_v]
    if within:
        best = max(eyes[code] for code in within)
        code = max(code for code in within if eyes[code] >= best - 1e-6)
    else:
        code = int(np.argmin(peaks))
    return code, choices[code], eyes, peaks


def cyclic_levels(k, c, bits, tap1, tap2):
    """Summer output of each bit of a cyclic pattern with ideal decisions fed back, and the bits."""
    symbols = 2 * np.asarray(bits, dtype=float) - 1
    k = np.asarray(k)
    weights = after_taps(k, c, tap1, tap2)
    n = len(symbols)
    levels = np.array([sum(w * symbols[(i - j) % n] for j, w in zip(k, weights)) for i in range(n)])
    return levels, np.asarray(bits)


def lock_margin(k, c, bits, tap1, tap2):
    """Smallest level over the median level, over the ones and zeros of a cyclic pattern.

    The SS-LMS loop settles thr on the median level of the bits that it counts, and the lock
    check then wants every bit beyond k times that, so lock needs a margin above k.
    """
    levels, bits = cyclic_levels(k, c, bits, tap1, tap2)
    if bits.min() == bits.max():
        raise ValueError("pattern holds only one symbol")
    ones, zeros = levels[bits == 1], -levels[bits == 0]
    return float(min(ones.min() / np.median(ones), zeros.min() / np.median(zeros)))


# the trained sampling instant

def ui_offset(instant, centre, ui=UI_S):
    """Distance from centre to instant in UI, folded into [-0.5, 0.5), since every UI holds a copy of the eye."""
    if not (np.isfinite(instant) and np.isfinite(centre)):
        raise ValueError(f"instants must be finite, got {instant!r} and {centre!r}")
    return float((instant - centre) / ui + 0.5) % 1.0 - 0.5


def main_instant(instant, centre, ui=UI_S):
    """The instant moved by whole UI to within half a UI of centre, where the pulse's main cursor is."""
    return centre + ui_offset(instant, centre, ui) * ui


def pulse_window(t, h, centre, pre=PRE_CURSORS, post=POST_CURSORS, ui=UI_S):
    """The pulse from pre + 1 UI before centre to post + 1 UI after it: (first time, samples).

    One UI more each side than the cursor span, so cursors around any main instant within half
    a UI of centre stay inside it.
    """
    t = np.asarray(t, dtype=float)
    h = np.asarray(h, dtype=float)
    keep = (t >= centre - (pre + 1) * ui) & (t <= centre + (post + 1) * ui)
    if t[keep].size < 2 or t[keep][0] > centre - (pre + 0.5) * ui or t[keep][-1] < centre + (post + 0.5) * ui:
        raise ValueError("the pulse record does not cover the cursor span around the centre")
    return float(t[keep][0]), h[keep]


def sampled_pulse(pulse_v, t0, dt, times):
    """Pulse samples pulse_v[i] at t0 + i dt, read at `times` by linear interpolation."""
    pulse_v = np.asarray(pulse_v, dtype=float)
    times = np.asarray(times, dtype=float)
    if pulse_v.ndim != 1 or pulse_v.size < 2 or not np.all(np.isfinite(pulse_v)):
        raise ValueError("the pulse needs two or more finite samples")
    if not (np.isfinite(dt) and dt > 0):
        raise ValueError(f"the pulse's time step is {dt!r}")
    end = t0 + (pulse_v.size - 1) * dt
    if np.any(times < t0 - 1e-6 * dt) or np.any(times > end + 1e-6 * dt):
        raise ValueError(f"instants from {times.min():.4g} to {times.max():.4g} s lie outside the pulse "
                         f"({t0:.4g} to {end:.4g} s)")
    return np.interp(times, t0 + dt * np.arange(pulse_v.size), pulse_v)
