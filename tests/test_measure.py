import numpy as np
import pytest

from hipvue.measure import (
    compare_prbs,
    stream_errors,
    crossings,
    energy_pj_per_bit,
    eye_height,
    eye_width,
    eye_width_pooled,
    sample,
)
from hipvue.prbs import PERIOD, prbs7

UI = 781.25e-12


# crossings and sample

def trapezoid():
    # rises 0 -> 1 V over 1..2 ns, falls 1 -> 0 V over 4..6 ns
    t = np.array([0, 1, 2, 4, 6, 7]) * 1e-9
    v = np.array([0, 0, 1, 1, 0, 0], dtype=float)
    return t, v


def test_crossings_of_a_trapezoid():
    t, v = trapezoid()
    assert crossings(t, v, 0.25, "rise") == pytest.approx([1.25e-9], abs=1e-15)
    assert crossings(t, v, 0.25, "fall") == pytest.approx([5.5e-9], abs=1e-15)


def test_crossings_of_a_sine():
    t = np.linspace(0, 1e-9, 2001)
    v = 0.3 + np.sin(2 * np.pi * 2e9 * t)
    # sin = -0.3 at 1/2 + asin(0.3)/(2 pi) of a period, and so on
    phase = np.arcsin(-0.3) / (2 * np.pi)
    rises = (np.array([1, 2]) + phase) * 0.5e-9
    falls = (np.array([0.5, 1.5]) - phase) * 0.5e-9
    assert crossings(t, v, 0.0, "rise") == pytest.approx(rises, abs=2e-14)
    assert crossings(t, v, 0.0, "fall") == pytest.approx(falls, abs=2e-14)


def test_crossings_touching_the_level_alternate():
    t = np.arange(5.0)
    v = np.array([0, 1, 2, 1, 0], dtype=float)
    assert list(crossings(t, v, 2.0, "rise")) == [2.0]
    assert list(crossings(t, v, 2.0, "fall")) == [2.0]


@pytest.mark.parametrize(
    "t, v, direction",
    [
        ([0, 1, 2], [0, 1, 0], "up"),
        ([0, 1, 2], [0, 1], "rise"),
        ([0, 2, 1], [0, 1, 0], "rise"),
        ([0], [0], "rise"),
        ([0, 1, 2], [0, np.nan, 0], "fall"),
    ],
)
def test_crossings_bad_input_raises(t, v, direction):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, direction)


def test_sample_interpolates_and_refuses_outside():
    t, v = trapezoid()
    assert sample(t, v, [1.5e-9, 5.0e-9, 0.0]) == pytest.approx([0.5, 0.5, 0.0])
    with pytest.raises(ValueError):
        sample(t, v, [1e-9, 7.1e-9])
    with pytest.raises(ValueError):
        sample(t, v, [-1e-12])
    with pytest.raises(ValueError):
        sample(t, v, [])


# eye height

def test_eye_height_known_value():
    assert eye_height([0.30, 0.50, -0.20, -0.40], [1, 1, 0, 0]) == pytest.approx(0.50)


@pytest.mark.parametrize(
    "samples, bits",
    [
        # worst one and worst zero first
        ([0.30, -0.20, 0.50, -0.40, 0.45], [1, 0, 1, 0, 1]),
        # worst one and worst zero last
        ([0.45, -0.40, 0.50, -0.20, 0.30], [1, 0, 1, 0, 1]),
    ],
)
def test_eye_height_finds_the_worst_in_any_order(samples, bits):
    assert eye_height(samples, bits) == pytest.approx(0.50)


def test_closed_eye_is_negative():
    assert eye_height([0.10, 0.20, 0.15, -0.3], [1, 1, 0, 0]) == pytest.approx(-0.05)


@pytest.mark.parametrize(
    "samples, bits",
    [
        ([0.1, 0.2], [1, 1]),
        ([0.1, 0.2], [0, 0]),
        ([0.1, 0.2, 0.3], [1, 0]),
        ([0.1, 0.2], [1, 2]),
        ([0.1, np.nan], [1, 0]),
        ([], []),
    ],
)
def test_eye_height_bad_input_raises(samples, bits):
    with pytest.raises(ValueError):
        eye_height(samples, bits)


# eye width

def isi_eye(bits, h1=0.5, skew=0.0):
    """Piecewise-linear waveform through x[k] + h1 x[k-1] at each bit centre.

    With h1 = 0.5 the opening at tau UI late is 1 - 2 tau and at tau UI early
    1 - 4 |tau|, so the eye spans -0.25 to +0.5 UI around the centres: 0.75 UI
    wide and 1.0 V high at the centre. `skew` moves the given sampling times
    by that many UI, which moves both edges but keeps the width.
    """
    symbols = 2.0 * bits - 1.0
    levels = symbols + h1 * np.concatenate(([-1.0], symbols[:-1]))
    centres = (np.arange(len(bits)) + 2) * UI
    t = np.concatenate(([0.0], centres, [centres[-1] + 2 * UI]))
    v = np.concatenate(([levels[0]], levels, [levels[-1]]))
    times = centres[2:-2] + skew * UI
    return t, v, times, bits[2:-2]


def test_isi_eye_height_and_width():
    bits = prbs7(PERIOD + 4).astype(int)
    t, v, times, used = isi_eye(bits)
    assert eye_height(sample(t, v, times), used) == pytest.approx(1.0)
    assert eye_width(t, v, times, used, UI) == pytest.approx(0.75, abs=1e-9)


def test_isi_eye_width_with_edges_off_the_grid():
    # edges at -0.35 and +0.40 UI from the given times, between grid offsets
    bits = prbs7(PERIOD + 4).astype(int)
    t, v, times, used = isi_eye(bits, skew=0.1)
    assert eye_width(t, v, times, used, UI) == pytest.approx(0.75, abs=1e-9)
    assert eye_width(t, v, times, used, UI, step=1 / 8) == pytest.approx(0.75, abs=1e-9)


def test_isi_eye_width_scales_with_ui():
    # the same waveform judged with half the UI sees edges twice as far out
    bits = prbs7(PERIOD + 4).astype(int)
    t, v, times, used = isi_eye(bits)
    assert eye_width(t, v, times, used, UI / 2) == pytest.approx(1.0, abs=1e-9)


def test_pooled_eye_is_the_narrower_overlap():
    # alone, one phase spans -0.35..+0.40 UI and the other -0.15..+0.50 UI
    bits = prbs7(PERIOD + 4).astype(int)
    early = isi_eye(bits, skew=0.1)
    late = isi_eye(bits[::-1].copy(), skew=-0.1)
    assert eye_width(*early, UI) == pytest.approx(0.75, abs=1e-9)
    assert eye_width(*late, UI) == pytest.approx(0.65, abs=1e-9)
    for traces in ([early, late], [late, early]):
        assert eye_width_pooled(traces, UI) == pytest.approx(0.55, abs=1e-9)
    with pytest.raises(ValueError):
        eye_width_pooled([], UI)
    with pytest.raises(ValueError):
        eye_width_pooled([early[:3]], UI)


def test_eye_open_everywhere_is_one_ui():
    # flat levels over +-0.6 UI around each time: 65 open offsets are still 1 UI
    bits = np.array([1, 0, 0, 1, 1, 0])
    centres = np.arange(len(bits)) * 2 * UI + UI
    t = np.sort(np.concatenate((centres - 0.6 * UI, centres + 0.6 * UI)))
    v = np.repeat(np.where(bits == 1, 0.2, -0.2), 2)
    assert eye_width(t, v, centres, bits, UI) == pytest.approx(1.0, abs=1e-12)


def test_closed_centre_gives_zero_width():
    bits = prbs7(PERIOD + 4).astype(int)
    t, v, times, used = isi_eye(bits, skew=-0.3)
    assert eye_width(t, v, times, used, UI) == 0.0


def test_eye_width_needs_the_whole_window():
    bits = prbs7(PERIOD + 4).astype(int)
    t, v, times, used = isi_eye(bits)
    with pytest.raises(ValueError):
        eye_width(t, v, times - 4 * UI, used, UI)
    with pytest.raises(ValueError):
        eye_width(t, v, times, used, UI, step=0.3)
    with pytest.raises(ValueError):
        eye_width(t, v, times, used[:-1], UI)


# PRBS comparison

def received_stream(offset, length):
    return prbs7(offset + length).astype(int)[offset:]


def test_clean_stream_finds_its_shift():
    stream = received_stream(offset=40, length=200)
    result = compare_prbs(stream, prbs7(PERIOD), start=10)
    assert result == {"errors": 0, "compared": 127, "shift": 50, "missing": 0}


def test_planted_errors_are_counted():
    stream = received_stream(offset=40, length=200)
    stream[[10, 70, 136]] ^= 1      # inside the window
    stream[[9, 137]] ^= 1           # just outside it
    stream[[20, 21]] = -1           # not read
    result = compare_prbs(stream, prbs7(PERIOD), start=10)
    assert result == {"errors": 5, "compared": 125, "shift": 50, "missing": 2}


def test_short_stream_counts_missing_bits_as_errors():
    stream = received_stream(offset=3, length=100)
    stream[50] ^= 1
    result = compare_prbs(stream, prbs7(PERIOD), start=0)
    assert result == {"errors": 28, "compared": 100, "shift": 3, "missing": 27}
    assert compare_prbs(stream, prbs7(PERIOD), start=500)["errors"] == 127


def test_inverted_stream_is_not_accepted():
    # any other shift of an m-sequence differs in 64 of 127 bits, so the
    # inverse agrees with it in 64 and the best count is 63
    stream = 1 - received_stream(offset=0, length=127)
    assert compare_prbs(stream, prbs7(PERIOD), start=0)["errors"] == 63


@pytest.mark.parametrize(
    "received, pattern, start",
    [
        (np.full(127, 2), prbs7(PERIOD), 0),
        (prbs7(PERIOD).astype(int), prbs7(PERIOD), -1),
        (prbs7(PERIOD).astype(int), prbs7(100), 0),
        (prbs7(PERIOD).astype(int), np.full(127, 3), 0),
    ],
)
def test_compare_bad_input_raises(received, pattern, start):
    with pytest.raises(ValueError):
        compare_prbs(received, pattern, start)


# errors over the compared window

def test_errors_only_inside_the_window():
    sent = prbs7(200).astype(int)
    received = sent[5:].copy()          # received[j] is sent bit j + 5
    received[[20 - 5, 40 - 5]] ^= 1     # sent bits 20 (before the window) and 40 (inside)
    result = stream_errors(received, 5, sent, (30, 157))
    assert result == {"errors": 1, "compared": 127, "missing": 0}
    assert stream_errors(received, 5, sent, (10, 30))["errors"] == 1


def test_window_bits_not_received_are_errors():
    sent = prbs7(200).astype(int)
    received = sent[40:100].copy()
    received[3] = -1
    # bits 30..39 come before the first received bit, 100..156 after the last
    result = stream_errors(received, 40, sent, (30, 157))
    assert result == {"errors": 68, "compared": 59, "missing": 68}


def test_misaligned_stream_shows_errors():
    sent = prbs7(200).astype(int)
    result = stream_errors(sent[6:], 5, sent, (20, 147))
    assert result["errors"] == 64


@pytest.mark.parametrize(
    "received, first, window",
    [
        (np.full(150, 2), 0, (0, 127)),
        (np.zeros((2, 75), dtype=int), 0, (0, 127)),
        (np.zeros(150, dtype=int), 0.5, (0, 127)),
        (np.zeros(150, dtype=int), 0, (100, 90)),
        (np.zeros(150, dtype=int), 0, (0, 201)),
        (np.zeros(150, dtype=int), 0, (-1, 100)),
    ],
)
def test_stream_errors_bad_input_raises(received, first, window):
    with pytest.raises(ValueError):
        stream_errors(received, first, prbs7(200), window)


# energy

def test_constant_current_energy():
    # 10 mA for 100 ns at 1.2 V is 1.2 nJ, over 128 bits 9.375 pJ
    t = np.linspace(0, 200e-9, 401)
    current = np.full_like(t, 10e-3)
    energy = energy_pj_per_bit(t, current, 1.2, 50.3e-9, 150.3e-9, 128)
    assert energy == pytest.approx(9.375, rel=1e-9)


def test_ramp_current_energy_uses_the_window():
    # i = 1e5 A/s * t, so the charge over 20..60 ns is 1e5/2 (60^2 - 20^2) ns^2 = 160 pC
    t = np.linspace(0, 100e-9, 11)
    energy = energy_pj_per_bit(t, 1e5 * t, 1.0, 20e-9, 60e-9, 10)
    assert energy == pytest.approx(16.0, rel=1e-9)


@pytest.mark.parametrize(
    "scale, t_start, t_stop, nbits, vdd",
    [
        (-1.0, 10e-9, 90e-9, 10, 1.2),
        (0.0, 10e-9, 90e-9, 10, 1.2),
        (1.0, -1e-9, 90e-9, 10, 1.2),
        (1.0, 10e-9, 101e-9, 10, 1.2),
        (1.0, 90e-9, 10e-9, 10, 1.2),
        (1.0, 10e-9, 90e-9, 0, 1.2),
        (1.0, 10e-9, 90e-9, 10, 0.0),
    ],
)
def test_energy_bad_input_raises(scale, t_start, t_stop, nbits, vdd):
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(ValueError):
        energy_pj_per_bit(t, scale * np.full_like(t, 5e-3), vdd, t_start, t_stop, nbits)
