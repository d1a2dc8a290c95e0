import numpy as np
import pytest

from hipvue import model

UI = model.UI_S


def test_pulse_of_flat_response_has_its_area_and_height():
    f = np.logspace(6, 10.5, 300)
    flat = 2.0 * np.exp(-2j * np.pi * f * 100e-12)
    dt = UI / 64
    t, h = model.pulse_response(lambda x: model.interpolate_response(f, flat, x), dt, 1 << 13)
    assert h.sum() * dt == pytest.approx(model.DRIVER_SWING_V * 2 * UI, rel=1e-3)
    assert h.max() == pytest.approx(0.8, rel=0.02)
    # launched 8 UI in, delayed 100 ps, centred half a UI later
    assert np.sum(t * h) / np.sum(h) == pytest.approx(8 * UI + 100e-12 + UI / 2, abs=2 * dt)


def test_inverted_response_is_refused():
    f = np.logspace(6, 10, 50)
    with pytest.raises(ValueError, match="inverted"):
        model.interpolate_response(f, -np.ones(50, dtype=complex), f)


def test_garbled_response_is_refused():
    f = np.logspace(6, 10, 5)
    with pytest.raises(ValueError):
        model.interpolate_response(f[::-1], np.ones(5, dtype=complex), f)
    with pytest.raises(ValueError):
        model.interpolate_response(f, np.array([1, 1, 0, 1, 1], dtype=complex), f)


def test_interpolation_is_zero_above_the_data():
    f = np.array([1e6, 1e9])
    h = model.interpolate_response(f, np.array([1.0, 0.5], dtype=complex), np.array([0, 5e8, 2e9]))
    assert abs(h[0]) == pytest.approx(1.0)
    assert h[2] == 0


def pulse_with(cursor_values, spacing=UI):
    """A pulse record whose UI-spaced samples from 2 UI before the main are cursor_values."""
    dt = UI / 64
    t = np.arange(-4 * UI, 60 * UI, dt)
    times = np.arange(-2, len(cursor_values) - 2) * spacing
    h = np.interp(t, times, cursor_values, left=0, right=0)
    return t, h


def test_cursors_read_at_ui_spacing():
    values = [0.0, 0.01, 0.3, 0.1, 0.05, 0.02, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    t, h = pulse_with(values)
    k, c = model.cursors(t, h, 0.0)
    assert list(k[:5]) == [-2, -1, 0, 1, 2]
    assert c[k == 0][0] == pytest.approx(0.3)
    assert c[k == 1][0] == pytest.approx(0.1)
    assert c[k == -1][0] == pytest.approx(0.01)
    with pytest.raises(ValueError):
        model.cursors(t, h, 50 * UI)


def test_dfe_eye_subtracts_taps_and_counts_the_rest():
    k = np.array([-1, 0, 1, 2, 3])
    c = np.array([0.01, 0.3, 0.1, 0.05, 0.02])
    assert model.dfe_eye(k, c, 0.1, 0.05) == pytest.approx(2 * (0.3 - 0.01 - 0.02))
    # a tap of the wrong sign doubles that cursor's share
    assert model.dfe_eye(k, c, -0.1, 0.05) == pytest.approx(2 * (0.3 - 0.01 - 0.2 - 0.02))


def test_nearest_code_in_both_signs():
    table = np.arange(32) * 0.005
    assert model.nearest_code(0.0212, table) == (0, 4)
    assert model.nearest_code(-0.0212, table) == (1, 4)
    assert model.nearest_code(0.5, table) == (0, 31)
    assert model.tap_weight(1, 4, table) == pytest.approx(-0.02)
    with pytest.raises(ValueError):
        model.nearest_code(0.01, table[::-1])


def test_pattern_eye_matches_hand_sum():
    k = np.array([0, 1])
    c = np.array([0.3, 0.1])
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    # levels n=1..7: 0.3 s[n] + 0.1 s[n-1]; ones lowest 0.2, zeros highest -0.2
    assert model.pattern_eye(k, c, bits, 0.0, 0.0) == pytest.approx(0.4)
    assert model.pattern_eye(k, c, bits, 0.1, 0.0) == pytest.approx(0.6)
    with pytest.raises(ValueError):
        model.pattern_eye(k, c, np.ones(8, dtype=int), 0.0, 0.0)


def test_choose_sampling_finds_the_peak_and_the_postcursors():
    values = [0.0, 0.0, 0.3, 0.1, 0.04, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    t, h = pulse_with(values)
    table = np.arange(32) * 0.005
    best = model.choose_sampling(t, h, table, table)
    assert best["t_main"] == pytest.approx(0.0, abs=UI / 32)
    assert best["tap1"] == (0, 20)
    assert best["tap2"] == (0, 8)
    assert best["eye"] == pytest.approx(0.6, abs=0.02)


def test_linear_range_of_tanh_in_both_orders():
    v = np.linspace(-0.8, 0.8, 161)
    exact = 0.4 * np.tanh(np.arccosh(1 / np.sqrt(0.9)))
    assert model.linear_range(v, 0.4 * np.tanh(v / 0.4)) == pytest.approx(exact, rel=0.01)
    # a stage that compresses sooner on one side is judged by that side, whichever it is
    lopsided = np.where(v > 0, 0.2 * np.tanh(v / 0.2), 0.4 * np.tanh(v / 0.4))
    assert model.linear_range(v, lopsided) == pytest.approx(exact / 2, rel=0.02)
    assert model.linear_range(v, -lopsided[::-1]) == pytest.approx(exact / 2, rel=0.02)
    # an offset moves the levels, not the range
    assert model.linear_range(v, 0.4 * np.tanh(v / 0.4) + 0.05) == pytest.approx(exact, rel=0.01)


def test_linear_range_refuses_bad_sweeps():
    v = np.linspace(-0.8, 0.8, 161)
    with pytest.raises(ValueError, match="inverts"):
        model.linear_range(v, -v)
    with pytest.raises(ValueError):
        model.linear_range(v[::-1], v)
    with pytest.raises(ValueError):
        model.linear_range(np.linspace(0.1, 0.8, 50), np.linspace(0.1, 0.8, 50))


def test_peak_output_sums_the_residual_cursors():
    values = [0.0, 0.0, 0.3, 0.1, 0.04] + [0.01] * 50
    t, h = pulse_with(values)
    table = np.arange(32) * 0.005
    choice = {"t_main": 0.0, "tap1": (0, 20), "tap2": (0, 8)}
    tables = {"tap1": table, "tap2": table}
    assert model.peak_output(t, h, choice, tables) == pytest.approx(0.3 + 38 * 0.01, abs=1e-6)
    # a tap of the wrong sign adds its weight twice
    choice["tap1"] = (1, 20)
    assert model.peak_output(t, h, choice, tables) == pytest.approx(0.3 + 0.2 + 38 * 0.01, abs=1e-6)
