import numpy as np
import pytest

from benchdecks import link_params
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


def test_channel_pulse_through_a_flat_receiver_keeps_the_line_dc_gain():
    from hipvue import channel
    f = np.logspace(6, 10.5, 200)
    t, pulses = model.channel_pulses("cable", [(f, np.ones(f.size, dtype=complex))])
    dt = t[1] - t[0]
    dc = abs(channel.s21("cable", [0.0])[0])
    assert pulses[0].sum() * dt == pytest.approx(model.DRIVER_SWING_V * UI * dc, rel=0.01)
    # the delay is taken out, so the pulse peaks within a few UI of its launch
    assert model.PULSE_LEAD < t[np.argmax(pulses[0])] < model.PULSE_LEAD + 4 * UI
    # a receiver of gain 2 doubles it
    _, doubled = model.channel_pulses("cable", [(f, 2 * np.ones(f.size, dtype=complex))])
    assert doubled[0].max() == pytest.approx(2 * pulses[0].max(), rel=1e-6)


def test_cable25_is_the_same_line_at_25_db():
    from hipvue import channel
    assert channel.loss_db("cable25", [640e6])[0] == pytest.approx(25.0, abs=0.01)
    assert channel.LINES["cable25"] is channel.LINES["cable"]
    with pytest.raises(ValueError, match="no ladder"):
        channel.fit_ladder("cable25")


def test_excursion_sums_every_cursor_before_the_taps():
    values = [0.0, 0.01, 0.3, -0.1, 0.04] + [0.0] * 50
    t, h = pulse_with(values)
    assert model.excursion(t, h, 0.0) == pytest.approx(0.45, abs=1e-6)


def test_choose_boost_keeps_to_the_linear_range_and_falls_back_to_the_smallest_excursion():
    table = np.arange(32) * 0.005
    tables = {"tap1": table, "tap2": table}
    wide = pulse_with([0.0, 0.0, 0.3, 0.1, 0.04] + [0.0] * 50)
    narrow = pulse_with([0.0, 0.0, 0.2, 0.02, 0.0] + [0.0] * 50)
    t = wide[0]
    # the wider eye wins when both fit, in either order
    assert model.choose_boost(t, [wide[1], narrow[1]], tables, 1.0)[0] == 0
    assert model.choose_boost(t, [narrow[1], wide[1]], tables, 1.0)[0] == 1
    # the wide pulse swings 0.44, past a range of 0.3, so the narrow one is taken
    assert model.choose_boost(t, [wide[1], narrow[1]], tables, 0.3)[0] == 1
    assert model.choose_boost(t, [narrow[1], wide[1]], tables, 0.3)[0] == 0
    # neither fits: the smaller excursion
    code, _, _, peaks = model.choose_boost(t, [wide[1], narrow[1]], tables, 0.1)
    assert code == 1 and peaks[1] == pytest.approx(0.22, abs=1e-6)


def test_lock_margin_by_hand():
    k = np.array([0, 1, 2])
    c = np.array([0.1, 0.03, 0.02])
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0]
    # tap 1 cancels cursor 1; cursor 2 leaves levels of 0.08 and 0.12, whose median among
    # the ones of this pattern is 0.1
    levels, _ = model.cyclic_levels(k, c, bits, 0.03, 0.0)
    assert set(np.round(np.abs(levels), 6)) == {0.08, 0.12}
    ones = levels[np.array(bits) == 1]
    zeros = -levels[np.array(bits) == 0]
    expected = min(ones.min() / np.median(ones), zeros.min() / np.median(zeros))
    assert model.lock_margin(k, c, bits, 0.03, 0.0) == pytest.approx(expected)
    assert model.lock_margin(k, c, bits, 0.03, 0.02) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.lock_margin(k, c, [1] * 14, 0.03, 0.0)


def link_with(cursors, **changes):
    return link_params(cursors, **changes)


def test_bench_margin_of_a_lane_with_one_untapped_cursor():
    from hipvue import deck, modelbench
    codes = deck.default_codes()
    margin = modelbench.lane_margin(link_with([0.1, 0.0, 0.02]), codes)
    # levels of 0.08 and 0.12; the median of a PRBS7 period's ones is one of them
    assert margin in (pytest.approx(0.08 / 0.12), pytest.approx(0.8))
    codes["tap2"] = 4
    assert modelbench.lane_margin(link_with([0.1, 0.0, 0.02]), codes) == pytest.approx(1.0)


def test_residual_thresholds_of_each_phase():
    from hipvue import deck, modelbench
    params = link_with([0.1], data_slicer_offset_v=[0.004, -0.006], summer_offset_v=[0.001, 0.0])
    codes = deck.default_codes()
    codes.update(ofs0=3, dtrim1=2)
    # phase 0: 4 mV of slicer less 1 mV of summer less 3 mV of ofs; phase 1: -6 mV plus 4 mV of dtrim
    assert modelbench.residual_thresholds(params, codes) == pytest.approx((0.0, -0.002))


def test_cases_come_only_from_a_tt_run(tmp_path):
    from hipvue import modelbench
    for name in modelbench.CHANNELS:
        link_with([0.1], source="model bench at ss_hot").save(tmp_path / f"link_{name}.json")
    with pytest.raises(SystemExit, match="not a tt run"):
        modelbench.write_cases(tmp_path)
    with pytest.raises(FileNotFoundError):
        modelbench.write_cases(tmp_path / "missing")


# the trained sampling instant

def test_ui_offset_folds_into_half_a_ui_either_side():
    assert model.ui_offset(0.25 * UI, 0.0) == pytest.approx(0.25)
    assert model.ui_offset(-0.25 * UI, 0.0) == pytest.approx(-0.25)
    assert model.ui_offset(3.1 * UI, UI) == pytest.approx(0.1)
    assert model.ui_offset(0.9 * UI, 2 * UI) == pytest.approx(-0.1)
    assert model.ui_offset(0.5 * UI, 0.0) == pytest.approx(-0.5)
    assert model.main_instant(5.3 * UI, UI) == pytest.approx(1.3 * UI)
    with pytest.raises(ValueError):
        model.ui_offset(float("nan"), 0.0)


def test_pulse_window_covers_the_cursors_around_its_centre():
    values = [0.0, 0.0, 0.3, 0.1, 0.04] + [0.0] * 50
    t, h = pulse_with(values)
    start, pulse = model.pulse_window(t, h, 0.0)
    dt = t[1] - t[0]
    assert start == pytest.approx(-3 * UI, abs=dt)
    read = model.sampled_pulse(pulse, start, dt, np.array([0.0, UI, 2 * UI]))
    assert read == pytest.approx([0.3, 0.1, 0.04])
    with pytest.raises(ValueError, match="does not cover"):
        model.pulse_window(t, h, 30 * UI)


def test_sampled_pulse_refuses_an_instant_outside_it():
    with pytest.raises(ValueError, match="outside"):
        model.sampled_pulse([0.0, 1.0, 0.0], 0.0, 1e-12, [3e-12])
    with pytest.raises(ValueError):
        model.sampled_pulse([0.0, float("nan")], 0.0, 1e-12, [0.5e-12])
    with pytest.raises(ValueError):
        model.sampled_pulse([0.0, 1.0], 0.0, 0.0, [0.0])
    assert model.sampled_pulse([0.0, 1.0, 0.0], 0.0, 1e-12, [0.5e-12, 1.5e-12]) == pytest.approx([0.5, 0.5])


def test_sweep_puts_the_eye_centre_across_the_ui_and_near_both_ends():
    from hipvue import modelbench
    delay = 300e-12 + 20e-12 * np.arange(128)
    centre = 1.1e-9
    skews = modelbench.sweep_skews(delay, centre)
    assert len(skews) == len(modelbench.SWEEP_FRACTIONS_UI) + 1
    assert all(0 <= s < UI for s in skews)
    for skew, fraction in zip(skews, modelbench.SWEEP_FRACTIONS_UI):
        # the centre's copies lie at the instants skew + delay = centre + m UI
        assert model.ui_offset(skew + delay[0] + fraction * UI, centre) == pytest.approx(0.0, abs=1e-9)
    assert model.ui_offset(skews[-1] + delay[-1] - modelbench.SWEEP_TOP_UI * UI, centre) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError, match="under one UI"):
        modelbench.sweep_skews(300e-12 + 5e-12 * np.arange(128), centre)


def test_deterministic_jitter_adds_the_worst_phase_skew_either_sign():
    from hipvue import modelbench
    host = modelbench.HOST_DJ_PP_S
    assert modelbench.deterministic_jitter([1e-12, -6e-12, 3e-12]) == pytest.approx(host + 6e-12)
    assert modelbench.deterministic_jitter([-1e-12, 6e-12, -3e-12]) == pytest.approx(host + 6e-12)
    for wrong in ([], [1e-12, float("nan")]):
        with pytest.raises(ValueError):
            modelbench.deterministic_jitter(wrong)


def test_trained_figures_of_a_bring_up():
    from test_blocks import timed_link
    from hipvue import modelbench
    params = timed_link()
    result = {"phase_step": 50, "codes": {"tap1": 12, "tap2": 6, "phase": 50}}
    figures = modelbench.trained_figures(params, result, UI)
    assert figures["step"] == 50
    assert figures["phase_error_ui"] == pytest.approx(0.25)
    # zero forcing a quarter UI late gives codes 11 and 5
    assert (figures["tap1_error_lsb"], figures["tap2_error_lsb"]) == (1, 1)
    with pytest.raises(ValueError):
        modelbench.trained_figures(params, dict(result, phase_step=200), UI)


def test_phase_scan_record_needs_every_count():
    from test_blocks import timed_link
    from hipvue import modelbench
    params = timed_link()
    result = {"phase_step": 40, "scan_counts": [0] * 128, "locked": True}
    scan = modelbench.phase_scan(params, result, 1.1 * UI, "model bench at tt")
    assert scan["instant_s"][40] == pytest.approx(params.sample_s) and scan["step"] == 40
    assert scan["centre_s"] == 1.1 * UI and scan["best_s"] == params.sample_s
    with pytest.raises(ValueError):
        modelbench.phase_scan(params, dict(result, scan_counts=[0] * 127), UI, "")
    with pytest.raises(ValueError):
        modelbench.phase_scan(params, dict(result, scan_counts=None), UI, "")


def test_registers_write_the_ctle_code_of_the_channels_mode_only():
    from hipvue import modelbench
    assert modelbench.registers("cable") == {"mode": 1, "lock_k": modelbench.LOCK_K}
    # the long-channel field is bits 6:4, the short-channel field bits 2:0
    assert modelbench.registers("cable", 0)["ctle"] == 0 << 4 | 2
    assert modelbench.registers("flex", 5)["ctle"] == 7 << 4 | 5
    for wrong in (-1, 8):
        with pytest.raises(ValueError):
            modelbench.registers("cable", wrong)
