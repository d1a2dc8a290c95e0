"""The two channels: RLGC line models and their fitted ngspice ladders."""

import argparse
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.optimize import least_squares, nnls

ROOT = Path(__file__).resolve().parent.parent

# link
UI_S = 781.25e-12
F_NYQUIST_HZ = 640e6
Z0_OHM = 50.0

# cable: 28 AWG foamed-PE twinax, one conductor of the pair per side
CABLE_DELAY_S_PER_M = 4.085e-9
CABLE_RDC_OHM_PER_M = 0.213
CABLE_RSKIN_OHM_PER_M_SQRTHZ = 3.40e-4
CABLE_TAN_DELTA = 3.0e-4
CABLE_LENGTH_M = 19.154
CABLE25_LENGTH_M = 31.923     # the same twinax, 25 dB at 640 MHz; the model alone runs it

# flex: 100 um by 12 um copper on polyimide, microstrip pair
FLEX_DELAY_S_PER_M = 5.48e-9
FLEX_RDC_OHM_PER_M = 14.4
FLEX_RSKIN_OHM_PER_M_SQRTHZ = 3.65e-3
FLEX_TAN_DELTA = 6.0e-3
FLEX_LENGTH_M = 0.4095

# flex connector and the flex landing at the receiver board, per side
FLEX_CONNECTOR_F = 1.0e-12
FLEX_CONNECTOR_TO_END_M = 0.10
FLEX_LANDING_F = 0.5e-12

# spice ladders
LADDER_CABLE_SECTIONS = 6
LADDER_CABLE_TLINE_S = 2 * UI_S
LADDER_FLEX_SECTIONS = (3, 1)
LADDER_SECTION_DELAY_S = 5e-12
LADDER_POLES_HZ = (2e6, 1e7, 5e7, 2.5e8, 1.25e9, 6.25e9, 3e10)

CHANNELS = ("cable", "flex")           # written as ladders for the transistor lane
MODEL_CHANNELS = CHANNELS + ("cable25",)


@dataclass
class Line:
    """One side of a pair, a 50 ohm line to ground (odd mode), per metre.

        Z(f) = R(f) + j 2 pi f (L + Lint(f))     R(f) = Rdc + Rskin sqrt(f)
                                                 Lint(f) = Rskin sqrt(f) / (2 pi f)
        Y(f) = G(f) + j 2 pi f C(f)              G(f) = 2 pi f C(f) tan(delta)

    S21 of one side between 50 ohm ports is the pair's SDD21. The internal inductance of
    the skin layer, whose reactance equals its resistance, keeps the line causal.
    """
    delay_s_per_m: float
    rdc_ohm_per_m: float
    rskin_ohm_per_m_sqrthz: float
    tan_delta: float

    @property
    def inductance_h_per_m(self):
        return Z0_OHM * self.delay_s_per_m

    @property
    def capacitance_f_per_m(self):
        return self.delay_s_per_m / Z0_OHM

    def resistance(self, f):
        return self.rdc_ohm_per_m + self.rskin_ohm_per_m_sqrthz * np.sqrt(f)

    def internal_inductance(self, f):
        return self.rskin_ohm_per_m_sqrthz * np.sqrt(f) / (2 * np.pi * f)

    def shunt_admittance(self, f):
        """Constant loss angle: G = 2 pi f C(f) tan(delta) at every frequency.

        C(f) is the nominal C at 640 MHz and falls by 2 delta / pi per neper of frequency
        (Kramers-Kronig), so G follows f to within 0.9 % a decade on the flex. With a
        constant C the dielectric would put an acausal precursor into the pulse.
        """
        delta = np.arctan(self.tan_delta)
        w = 2 * np.pi * f
        return (1j * w * self.capacitance_f_per_m / np.cos(delta)
                * (1j * f / F_NYQUIST_HZ) ** (-2 * delta / np.pi))

    def conductance(self, f):
        return self.shunt_admittance(f).real

    def capacitance(self, f):
        return self.shunt_admittance(f).imag / (2 * np.pi * f)

    def series_impedance(self, f):
        w = 2 * np.pi * f
        return self.resistance(f) + 1j * w * (self.inductance_h_per_m + self.internal_inductance(f))


LINES = {
    "cable": Line(CABLE_DELAY_S_PER_M, CABLE_RDC_OHM_PER_M, CABLE_RSKIN_OHM_PER_M_SQRTHZ,
                  CABLE_TAN_DELTA),
    "flex": Line(FLEX_DELAY_S_PER_M, FLEX_RDC_OHM_PER_M, FLEX_RSKIN_OHM_PER_M_SQRTHZ,
                 FLEX_TAN_DELTA),
}
LINES["cable25"] = LINES["cable"]


def _check_channel(channel):
    if channel not in MODEL_CHANNELS:
        raise ValueError(f"unknown channel {channel!r}, expected one of {MODEL_CHANNELS}")


def _check_ladder(channel):
    if channel not in CHANNELS:
        raise ValueError(f"channel {channel!r} has no ladder; the model alone runs it")


def _frequencies(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be a non-empty 1-D array of finite values >= 0")
    # The skin terms are singular at DC, where the line is only its resistance, so we
    # evaluate the DC point a millihertz above zero.
    return np.where(f == 0, 1e-3, f)


def _media(line, f):
    freq = rf.Frequency.from_f(f, unit="hz")
    return rf.media.DistributedCircuit(
        freq, z0_port=Z0_OHM,
        R=line.resistance(f),
        L=line.inductance_h_per_m + line.internal_inductance(f),
        G=line.conductance(f),
        C=line.capacitance(f))


def segments(channel):
    """Pieces of each side in order from the driver: ("line", metres) or ("shunt", farads)."""
    _check_channel(channel)
    if channel != "flex":
        return [("line", length_m(channel))]
    return [("line", FLEX_LENGTH_M - FLEX_CONNECTOR_TO_END_M),
            ("shunt", FLEX_CONNECTOR_F),
            ("line", FLEX_CONNECTOR_TO_END_M),
            ("shunt", FLEX_LANDING_F)]


def network(channel, f, connector=True):
    """skrf two-port of one side, 50 ohm ports."""
    _check_channel(channel)
    f = _frequencies(f)
    media = _media(LINES[channel], f)
    parts = []
    for kind, value in segments(channel):
        if kind == "line":
            parts.append(media.line(value, unit="m"))
        elif connector:
            parts.append(media.shunt_capacitor(value))
    return rf.network.cascade_list(parts)


def s21(channel, f, connector=True):
    """Complex SDD21 at the frequencies f (Hz)."""
    return network(channel, f, connector).s[:, 1, 0]


def loss_db(channel, f):
    return -20 * np.log10(np.abs(s21(channel, f)))


def length_m(channel):
    _check_channel(channel)
    return {"cable": CABLE_LENGTH_M, "cable25": CABLE25_LENGTH_M, "flex": FLEX_LENGTH_M}[channel]


def bulk_delay(channel):
    """Propagation delay of the whole line at its high-frequency (LC) velocity, seconds."""
    return length_m(channel) * LINES[channel].delay_s_per_m


# pulse response

def pulse_spectrum(f, ui=UI_S, rise_s=0.0):
    """Spectrum of a unit pulse one UI wide at half height, starting at t=0, with linear edges."""
    shape = ui * np.sinc(f * ui) * np.sinc(f * rise_s)
    return shape * np.exp(-1j * np.pi * f * (ui + rise_s))


def pulse_response(channel, ui=UI_S, samples_per_ui=32, n_ui=None, remove_delay=False,
                   rise_s=0.0, lead_ui=8, transfer=None):
    """Response (t, h) of the channel between matched loads to a one-UI pulse of amplitude 1.

    The pulse starts at t=0 and the record starts lead_ui earlier. With remove_delay the
    bulk delay is taken out of S21 first. transfer(f) may replace the channel's S21
    (channel=None then), e.g. for a fitted ladder.
    """
    if samples_per_ui < 4 or int(samples_per_ui) != samples_per_ui:
        raise ValueError("samples_per_ui must be an integer of at least 4")
    delay = 0.0
    if transfer is None:
        _check_channel(channel)
        delay = 0.0 if remove_delay else bulk_delay(channel)
        transfer = lambda f: s21(channel, f) * (
            np.exp(2j * np.pi * f * bulk_delay(channel)) if remove_delay else 1.0)
    if n_ui is None:
        n_ui = int(np.ceil(delay / ui)) + lead_ui + 128
    n = int(2 ** np.ceil(np.log2(n_ui * samples_per_ui)))
    dt = ui / samples_per_ui
    f = np.fft.rfftfreq(n, dt)
    lead = lead_ui * ui
    spectrum = transfer(f) * pulse_spectrum(f, ui, rise_s) * np.exp(-2j * np.pi * f * lead) / dt
    # the Nyquist bin must be real for a real signal
    spectrum[-1] = spectrum[-1].real
    h = np.fft.irfft(spectrum, n)
    t = np.arange(n) * dt - lead
    return t, h


def cursors(t, h, ui=UI_S, pre=1, post=8):
    """UI-spaced samples of a pulse response around its peak, as (t_main, values).

    values[pre] is the main cursor, found as the peak of a parabola through the three
    samples around the largest one. Other cursors are interpolated linearly.
    """
    t = np.asarray(t, dtype=float)
    h = np.asarray(h, dtype=float)
    if t.ndim != 1 or t.shape != h.shape or t.size < 8:
        raise ValueError("t and h must be 1-D arrays of the same length, at least 8 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(h))):
        raise ValueError("t and h must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase")
    i = int(np.argmax(h))
    if h[i] <= 0 or i == 0 or i == h.size - 1:
        raise ValueError("no positive peak inside the record")
    y0, y1, y2 = h[i - 1], h[i], h[i + 1]
    curvature = y0 - 2 * y1 + y2
    shift = 0.0 if curvature == 0 else 0.5 * (y0 - y2) / curvature
    step = t[i + 1] - t[i] if shift > 0 else t[i] - t[i - 1]
    t_main = t[i] + shift * step
    main = y1 - 0.25 * (y0 - y2) * shift
    times = t_main + ui * np.arange(-pre, post + 1)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("record too short for the requested cursors")
    values = np.interp(times, t, h)
    values[pre] = main
    return t_main, values


def echo(t, h, t_reference, h_reference, ui=UI_S, start_ui=0.75, stop_ui=2.0):
    """Largest deviation of a pulse from a reference pulse, both aligned on their main cursor.

    Returns (delay, size): the delay after the main cursor in UI and the deviation as a
    fraction of the main cursor, searched from start_ui to stop_ui. With the flex and the
    flex without its connector and landing, this isolates the connector's echo.
    """
    t_main, values = cursors(t, h, ui, pre=0, post=0)
    t_ref_main, ref_values = cursors(t_reference, h_reference, ui, pre=0, post=0)
    times = np.asarray(t, dtype=float)
    window = (times >= t_main + start_ui * ui) & (times <= t_main + stop_ui * ui)
    if not np.any(window):
        raise ValueError("the search window holds no sample")
    if times[window][-1] - t_main + t_ref_main > np.max(t_reference):
        raise ValueError("reference record too short for the search window")
    reference = np.interp(times[window] - t_main + t_ref_main, t_reference, h_reference)
    deviation = np.asarray(h, dtype=float)[window] / values[0] - reference / ref_values[0]
    k = int(np.argmax(np.abs(deviation)))
    return (times[window][k] - t_main) / ui, deviation[k]


# fitted spice ladders

@dataclass
class Section:
    """One T-section of a ladder side: half the series arm, the shunt arm to vss, the other half."""
    resistance_ohm: float
    inductance_h: float
    capacitance_f: float
    skin: list            # (R, L) pairs, each R parallel L, in series
    dielectric: list      # (R, C) pairs, each R series C, to vss

    def series_impedance(self, f):
        jw = 2j * np.pi * f
        z = self.resistance_ohm + jw * self.inductance_h
        for r, l in self.skin:
            z = z + r * jw * l / (r + jw * l)
        return z

    def shunt_admittance(self, f):
        jw = 2j * np.pi * f
        y = jw * self.capacitance_f
        for r, c in self.dielectric:
            y = y + jw * c / (1 + jw * r * c)
        return y


@dataclass
class LadderLine:
    """N identical sections followed by a lossless T line, standing for one line segment."""
    sections: int
    section: Section
    tline_s: float
    removed_delay_s: float = 0.0


def balanced_section(skin_r, length, sections, line):
    """A section whose shunt arm is the dual of its series arm (Y = Z / Z0^2).

    With the delay taken out, a section is far too short for series loss alone to stay
    matched, so the loss is split evenly: skin branches R parallel L in series, and their
    duals, Z0^2/R in series with L/Z0^2, to vss. The DC resistance has no dual, because
    a DC conductance to vss would load the common mode.
    """
    skin = [(r, r / (2 * np.pi * p)) for r, p in zip(skin_r, LADDER_POLES_HZ)]
    return Section(resistance_ohm=line.rdc_ohm_per_m * length / sections,
                   inductance_h=Z0_OHM * LADDER_SECTION_DELAY_S,
                   capacitance_f=LADDER_SECTION_DELAY_S / Z0_OHM,
                   skin=skin,
                   dielectric=[(Z0_OHM ** 2 / r, l / Z0_OHM ** 2) for r, l in skin])


def _abcd_series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def _abcd_shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def _abcd_tline(f, delay_s):
    theta = 2 * np.pi * f * delay_s
    return np.array([[np.cos(theta), 1j * Z0_OHM * np.sin(theta)],
                     [1j * np.sin(theta) / Z0_OHM, np.cos(theta)]])


def _chain(*matrices):
    out = matrices[0]
    for m in matrices[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def _abcd_ladder_line(line, f):
    half = _abcd_series(line.section.series_impedance(f) / 2)
    section = _chain(half, _abcd_shunt(line.section.shunt_admittance(f)), half)
    out = section
    for _ in range(line.sections - 1):
        out = _chain(out, section)
    return _chain(out, _abcd_tline(f, line.tline_s))


def _s_from_abcd(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    den = a + b / Z0_OHM + c * Z0_OHM + d
    return (a + b / Z0_OHM - c * Z0_OHM - d) / den, 2 / den, (-a + b / Z0_OHM - c * Z0_OHM + d) / den


def fit_line(line, length, sections, f_max_hz, tline_s=None):
    """Fit a balanced ladder to the model line of the given length, with the delay taken out.

    The skin branch resistances start from a least-squares fit of half the line's
    frequency-dependent loss impedance, (Rskin sqrt(f) (1 + j) + G Z0^2) / 2 per metre,
    and are then refined so that the ladder's S21 matches the model's. The refinement
    works on a linear grid weighted by the pulse spectrum, which is the pulse response
    error in the least-squares sense, plus a log grid in dB for the low-frequency loss
    that sets the pulse tail. With tline_s=None the T line carries the rest of the
    line's delay (real geometry).
    """
    share = length / sections
    f = np.logspace(5, np.log10(f_max_hz), 200)
    target = share * 0.5 * (line.rskin_ohm_per_m_sqrthz * np.sqrt(f) * (1 + 1j)
                            + line.conductance(f) * Z0_OHM ** 2)
    x = 1j * f[:, None] / np.asarray(LADDER_POLES_HZ)[None, :]
    columns = x / (1 + x) / np.abs(target)[:, None]
    start, _ = nnls(np.vstack([columns.real, columns.imag]),
                    np.concatenate([(target / np.abs(target)).real, (target / np.abs(target)).imag]))
    start = np.maximum(start, 1e-3 * share)

    bulk = length * line.delay_s_per_m
    kept = sections * LADDER_SECTION_DELAY_S
    f_lin = np.arange(5e6, f_max_hz, 5e6)
    f_log = np.logspace(5, np.log10(f_max_hz), 80)
    target_lin = (_media(line, f_lin).line(length, unit="m").s[:, 1, 0]
                  * np.exp(2j * np.pi * f_lin * (bulk - kept)))
    target_log = np.abs(_media(line, f_log).line(length, unit="m").s[:, 1, 0])
    weight_lin = np.abs(pulse_spectrum(f_lin)) / UI_S

    def ladder(x, f):
        section = balanced_section(np.exp(x[:-1]), length, sections, line)
        return _s_from_abcd(_abcd_ladder_line(LadderLine(sections, section, 0.0), f))[1]

    def residual(x):
        shift = np.exp(-2j * np.pi * f_lin * x[-1] * 1e-12)
        error = (ladder(x, f_lin) * shift - target_lin) * weight_lin
        db = 20 * np.log10(np.abs(ladder(x, f_log)) / target_log)
        return np.concatenate([error.real, error.imag, 0.01 * db])

    result = least_squares(residual, np.concatenate([np.log(start), [0.0]]), max_nfev=200)
    section = balanced_section(np.exp(result.x[:-1]), length, sections, line)
    shift = result.x[-1] * 1e-12
    tline = bulk - kept + shift if tline_s is None else tline_s
    return LadderLine(sections, section, tline, removed_delay_s=bulk - kept + shift - tline)


def fit_ladder(channel):
    """Ladder lines of one side, in the order of segments(channel)."""
    _check_ladder(channel)
    line = LINES[channel]
    if channel == "cable":
        return [fit_line(line, CABLE_LENGTH_M, LADDER_CABLE_SECTIONS, 10e9, LADDER_CABLE_TLINE_S)]
    lengths = [value for kind, value in segments(channel) if kind == "line"]
    return [fit_line(line, length, n, 20e9) for length, n in zip(lengths, LADDER_FLEX_SECTIONS)]


def ladder_parts(channel, design):
    """The ladder of one side in order: LadderLine or ("shunt", farads)."""
    parts = []
    lines = iter(design)
    for kind, value in segments(channel):
        parts.append(next(lines) if kind == "line" else (kind, value))
    return parts


def ladder_s(channel, f, design):
    """(S11, S21, S22) of the ladder from its element values (the ngspice ac run checks it)."""
    f = _frequencies(f)
    matrices = []
    for part in ladder_parts(channel, design):
        if isinstance(part, LadderLine):
            matrices.append(_abcd_ladder_line(part, f))
        else:
            matrices.append(_abcd_shunt(2j * np.pi * f * part[1]))
    return _s_from_abcd(_chain(*matrices))


def removed_delay(design):
    return sum(part.removed_delay_s for part in design)


# spice writer

def _value(x):
    return f"{x:.6g}"


def _series_arm_cards(section, tag, node, scale):
    """Series arm from node, scaled (1 or 1/2); returns its cards and its far node."""
    cards = [f"r{tag} {node} {tag}r {_value(section.resistance_ohm * scale)}",
             f"l{tag} {tag}r {tag}s0 {_value(section.inductance_h * scale)}"]
    for j, (r, l) in enumerate(section.skin, start=1):
        cards.append(f"r{tag}s{j} {tag}s{j - 1} {tag}s{j} {_value(r * scale)}")
        cards.append(f"l{tag}s{j} {tag}s{j - 1} {tag}s{j} {_value(l * scale)}")
    return cards, f"{tag}s{len(section.skin)}"


def _shunt_arm_cards(section, tag, node):
    cards = [f"c{tag} {node} vss {_value(section.capacitance_f)}"]
    for j, (r, c) in enumerate(section.dielectric, start=1):
        cards.append(f"r{tag}d{j} {node} {tag}d{j} {_value(r)}")
        cards.append(f"c{tag}d{j} {tag}d{j} vss {_value(c)}")
    return cards


def _ladder_line_cards(line, side, index, node_in, node_out):
    """Cards of one ladder line on one side, from node_in to node_out.

    Neighbouring half series arms of the T-sections are merged into one full arm.
    """
    s = line.section
    cards = []
    node = node_in
    for k in range(line.sections + 1):
        tag = f"{side}{index}_{k}"
        scale = 0.5 if k in (0, line.sections) else 1.0
        arm, node = _series_arm_cards(s, tag, node, scale)
        cards += arm
        if k < line.sections:
            cards += _shunt_arm_cards(s, tag, node)
    cards.append(f"t{side}{index} {node} vss {node_out} vss z0={_value(Z0_OHM)} "
                 f"td={_value(line.tline_s)} rel=10")
    return cards


def spice_subckt(channel, design=None):
    """Text of the ngspice subcircuit channel_<channel> with the fitted ladder."""
    design = design or fit_ladder(channel)
    parts = ladder_parts(channel, design)
    shunts = [p for p in parts if not isinstance(p, LadderLine)]
    names = ["cconn", "cland"][:len(shunts)]
    header = [
        "* Generated by `python3 -m hipvue.channel --write spice` from hipvue/channel.py; do not edit.",
        f"* {channel}: {loss_db(channel, [F_NYQUIST_HZ])[0]:.2f} dB at 640 MHz and "
        f"{bulk_delay(channel) * 1e9:.3f} ns in the model, "
        f"{removed_delay(design) * 1e9:.3f} ns of that delay taken out here",
    ]
    params = " ".join(f"{n}={_value(p[1])}" for n, p in zip(names, shunts))
    cards = [f".subckt channel_{channel} inp inn outp outn vss" + (f" params: {params}" if params else "")]
    for side in "pn":
        node = f"in{side}"
        line_index = 0
        shunt_index = 0
        for i, part in enumerate(parts):
            last = i == len(parts) - 1
            if isinstance(part, LadderLine):
                line_index += 1
                follows_shunt = i + 1 < len(parts) and not isinstance(parts[i + 1], LadderLine)
                out = f"out{side}" if last or (follows_shunt and i + 1 == len(parts) - 1) else f"{side}j{line_index}"
                cards.append(f"* side {side}, line {line_index}")
                cards += _ladder_line_cards(part, side, line_index, node, out)
                node = out
            else:
                name = names[shunt_index]
                shunt_index += 1
                cards.append(f"c{side}{name} {node} vss {{{name}}}")
    cards.append(f".ends channel_{channel}")
    return "\n".join(header + [""] + cards) + "\n"


def write_spice(folder=ROOT / "spice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for channel in CHANNELS:
        path = folder / f"channel_{channel}.spice"
        path.write_text(spice_subckt(channel))
        paths.append(path)
    return paths


# ngspice runs of the written ladders

def _bench(channel, params, analysis, spice_folder):
    path = Path(spice_folder) / f"channel_{channel}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python3 -m hipvue.channel --write spice")
    extra = " ".join(f"{k}={v}" for k, v in (params or {}).items())
    return "\n".join([
        f"channel_{channel} between 50 ohm source and load",
        f".include {path}",
        *analysis[0],
        "rsp sp inp 50",
        "rsn sn inn 50",
        "rlp outp 0 50",
        "rln outn 0 50",
        f"xch inp inn outp outn 0 channel_{channel} {extra}",
        ".control",
        "set num_threads=1",
        *analysis[1],
        "let h = v(outp) - v(outn)",
        "wrdata out.txt h",
        ".endc",
        ".end",
        ""])


def _run_ngspice(deck):
    with tempfile.TemporaryDirectory(prefix="channel_") as folder:
        (Path(folder) / "bench.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                             text=True)
        out = Path(folder) / "out.txt"
        # ngspice skips a card it cannot read with only a warning, so that counts as a failure
        complaint = re.search(r"error|not a valid|ignored", run.stdout + run.stderr, re.I)
        if run.returncode != 0 or complaint or not out.is_file():
            raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        return np.loadtxt(out, ndmin=2)


def spice_pulse(channel, ui=UI_S, rise_s=10e-12, n_ui=30, step_s=1e-12, params=None,
                spice_folder=ROOT / "spice"):
    """ngspice transient of the written ladder driven by a one-UI pulse, as (t, h).

    Each side's source is 1 V behind 50 ohm, so h is the differential output for a
    pulse of amplitude 1 into a matched load, and t is taken from the pulse's foot.
    """
    start = 1e-9
    sources = [f"vp sp 0 pulse(0 1 {start} {rise_s} {rise_s} {ui - rise_s} 1)",
               f"vn sn 0 pulse(0 -1 {start} {rise_s} {rise_s} {ui - rise_s} 1)"]
    stop = start + ladder_kept_delay(channel) + n_ui * ui
    data = _run_ngspice(_bench(channel, params, (sources, [f"tran {step_s} {stop} 0 {step_s}"]),
                               spice_folder))
    return data[:, 0] - start, data[:, 1]


def spice_ac(channel, f_start=10e6, f_stop=2e9, points=200, params=None,
             spice_folder=ROOT / "spice"):
    """ngspice ac of the written ladder, as (f, SDD21)."""
    sources = ["vp sp 0 dc 0 ac 1", "vn sn 0 dc 0 ac 1 180"]
    data = _run_ngspice(_bench(channel, params,
                               (sources, [f"ac lin {points} {f_start} {f_stop}"]), spice_folder))
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def ladder_kept_delay(channel):
    """Delay that the written ladder keeps, from the model and the ladder settings."""
    _check_ladder(channel)
    if channel == "cable":
        return LADDER_CABLE_TLINE_S + LADDER_CABLE_SECTIONS * LADDER_SECTION_DELAY_S
    return bulk_delay(channel)


# plot

def plot_loss(path=ROOT / "doc" / "channel_loss.png"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 2e9, 400)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    for channel, colour in zip(CHANNELS, ("tab:blue", "tab:orange")):
        axes.plot(f / 1e9, -loss_db(channel, f), color=colour, label=f"{channel}, model")
        f_spice, h = spice_ac(channel, 10e6, 2e9, 40)
        axes.plot(f_spice / 1e9, 20 * np.log10(np.abs(h)), "o", color=colour, markersize=3,
                  markerfacecolor="none", label=f"{channel}, fitted ladder (ngspice ac)")
    axes.axvline(F_NYQUIST_HZ / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.text(F_NYQUIST_HZ / 1e9 + 0.02, -2, "640 MHz", color="grey", fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_xlim(0, 2)
    axes.set_title("Channel loss from the model (lines) and the fitted ladder (markers)",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hipvue.channel")
    parser.add_argument("--write", choices=["spice"], help="write spice/channel_*.spice")
    parser.add_argument("--plot", metavar="PNG", nargs="?", const=str(ROOT / "doc" / "channel_loss.png"),
                        help="plot |SDD21| of the model and the ladder (ngspice ac)")
    args = parser.parse_args(argv)
    if not args.write and not args.plot:
        parser.error("nothing to do: give --write spice or --plot")
    if args.write:
        for path in write_spice():
            print(f"wrote {path.relative_to(ROOT)}")
    if args.plot:
        plot_loss(args.plot)
        print(f"wrote {args.plot}")


if __name__ == "__main__":
    main()
