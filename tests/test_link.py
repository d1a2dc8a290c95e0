import numpy as np
import pytest

from benchdecks import link_params as params
from hipvue import link, prbs



def default_codes():
    return {"trim": 16, "boost": 7, "squelch": 0, "tap1": 0, "tap2": 0, "ofs0": 0, "ofs1": 0,
            "dtrim0": 0, "dtrim1": 0, "thr": 0, "thr_neg": 0}


def test_save_and_load_keep_every_field(tmp_path):
    original = params([0.1, 0.02], boost=5, sample_s=1.2e-9, source="test")
    original.save(tmp_path / "link.json")
    loaded = link.LinkParams.load(tmp_path / "link.json")
    assert loaded == original
    assert loaded.boost == 5


def test_old_files_without_the_new_fields_still_load(tmp_path):
    original = params([0.1])
    text = original.__dict__.copy()
    del text["boost"], text["sample_s"]
    loaded = link.LinkParams(**text)
    assert loaded.boost == 7 and loaded.sample_s == 0.0


def test_levels_of_a_clean_channel_are_the_main_cursor():
    sent, levels = link.pattern_levels(params([0.1]), default_codes())
    assert np.allclose(np.abs(levels), 0.1)
    assert np.all((levels > 0) == (sent == 1))
    # the bits come in PRBS7 order
    pattern = prbs.prbs7(prbs.PERIOD)
    start = int(np.argmax([np.array_equal(np.roll(pattern, -i)[:20], sent[:20]) for i in range(prbs.PERIOD)]))
    assert np.array_equal(np.roll(pattern, -start)[:len(sent)], sent[:prbs.PERIOD])


def test_tap_cancels_its_postcursor_with_its_own_sign():
    codes = default_codes()
    codes["tap1"] = 6                      # +30 mV subtracts the last decision
    _, levels = link.pattern_levels(params([0.1, 0.03]), codes)
    assert np.allclose(np.abs(levels), 0.1)
    codes["tap1"] = 32 | 6                 # sign set: adds it, so the postcursor doubles
    _, levels = link.pattern_levels(params([0.1, 0.03]), codes)
    assert np.allclose(sorted(set(np.round(np.abs(levels), 6))), [0.04, 0.16])


def test_precursor_counts_from_the_newest_symbol():
    _, levels = link.pattern_levels(params([0.02, 0.1], pre=1), default_codes())
    assert sorted(set(np.round(np.abs(levels), 6))) == [0.08, 0.12]


def test_compression_follows_the_summer_transfer():
    clipped = params([0.3], transfer_linear_v=[-1.0, -0.1, 0.1, 1.0], transfer_out_v=[-0.1, -0.1, 0.1, 0.1])
    _, levels = link.pattern_levels(clipped, default_codes())
    assert np.allclose(np.abs(levels), 0.1)
    # taps add after the compression, as their currents go straight to the load
    codes = default_codes()
    codes["tap2"] = 4
    _, levels = link.pattern_levels(clipped, codes)
    assert sorted(set(np.round(np.abs(levels), 6))) == [0.08, 0.12]


def test_word_of_static_lines():
    assert link.BitLane(params([0.1]), pattern="ones").word(default_codes()) == (0xFF, 0xFF)
    assert link.BitLane(params([0.1]), pattern="zeros").word(default_codes()) == (0x00, 0x00)


def test_offsets_move_the_decisions():
    codes = default_codes()
    # a data slicer whose decision point sits above the level reads a one as a zero
    high = params([0.1], data_slicer_offset_v=[0.15, 0.0])
    data, _ = link.BitLane(high, pattern="ones").word(codes)
    assert data == 0b10101010
    # the phase's offset DAC lifts the summer back above it
    codes["ofs0"] = 31
    codes["dtrim0"] = 16 | 15
    data, _ = link.BitLane(high, pattern="ones").word(codes)
    assert data == 0xFF


def test_error_slicer_follows_thr_and_its_sign():
    codes = default_codes()
    codes["thr"] = 20                      # 50 mV, below the 100 mV level
    lane_model = link.BitLane(params([0.1]), pattern="ones")
    assert lane_model.word(codes) == (0xFF, 0xFF)
    codes["thr"] = 60                      # 150 mV, above it
    assert lane_model.word(codes) == (0xFF, 0x00)


def test_unknown_pattern_fails():
    with pytest.raises(ValueError):
        link.BitLane(params([0.1]), pattern="prbs9").word(default_codes())


# timing from the pulse and the deskew table

UI = link.UI_S


def timed(pulse_times_v, delay_step=UI / 32, instant0=None, **changes):
    """A link whose pulse is piecewise linear through (time, volts) knots, sampled every UI/8.

    The deskew table rises by delay_step a step, and the skew puts step 0 at instant0.
    """
    knots_t, knots_v = zip(*pulse_times_v)
    dt = UI / 8
    times = np.arange(0.0, knots_t[-1] + dt / 2, dt)
    values = dict(pulse_v=list(np.interp(times, knots_t, knots_v)), pulse_dt_s=dt, pulse_t0_s=0.0,
                  clock_delay_s=[100e-12 + delay_step * n for n in range(128)])
    values.update(changes)
    result = params([0.1], **values)
    result.skew_s = (instant0 if instant0 is not None else 2 * UI) - result.clock_delay_s[0]
    return result


TRIANGLE = [(0.0, 0.0), (UI, 0.0), (2 * UI, 0.2), (3 * UI, 0.0), (6 * UI, 0.0)]


def with_phase(step, **codes):
    values = default_codes()
    values.update(codes)
    values["phase"] = step
    return values


def test_pulse_sampled_at_the_step_instant():
    triangle = timed(TRIANGLE)
    # step 0 samples the peak, so every level is the full 200 mV
    _, levels = link.pattern_levels(triangle, with_phase(0))
    assert np.allclose(np.abs(levels), 0.2)
    # eight steps of UI/32 are a quarter UI late: 150 mV of main and 50 mV of the next symbol
    _, levels = link.pattern_levels(triangle, with_phase(8))
    assert np.allclose(sorted(set(np.round(np.abs(levels), 6))), [0.1, 0.2])
    # a quarter UI early gives the same split with the bit before
    early = timed(TRIANGLE, instant0=2 * UI - UI / 4)
    sent, levels = link.pattern_levels(early, with_phase(0))
    assert np.allclose(sorted(set(np.round(np.abs(levels), 6))), [0.1, 0.2])
    assert np.all((levels > 0) == (sent == 1))


def test_instant_one_ui_later_slips_exactly_one_bit():
    triangle = timed(TRIANGLE)
    codes_early, codes_late = with_phase(10), with_phase(42)      # 32 steps of UI/32 apart
    early = link.BitLane(triangle).decide(codes_early, 40, noise=False)[1]
    late = link.BitLane(triangle).decide(codes_late, 40, noise=False)[1]
    assert np.array_equal(late[:-1], early[1:])
    assert not np.array_equal(late, early)


def test_fixed_cursors_ignore_the_phase():
    fixed = params([0.1, 0.03])
    words = [link.BitLane(fixed).word(dict(default_codes(), phase=code)) for code in (0, 0x55)]
    assert words[0] == words[1]


def test_a_pulse_link_needs_the_phase_code():
    with pytest.raises(KeyError):
        link.BitLane(timed(TRIANGLE)).word(default_codes())


def test_latency_delays_every_word_by_its_count():
    prompt = link.BitLane(timed(TRIANGLE, latency_words=0))
    late = link.BitLane(timed(TRIANGLE, latency_words=3))
    codes = with_phase(0)
    first = [prompt.word(codes) for _ in range(10)]
    second = [late.word(codes) for _ in range(10)]
    assert second[:3] == [(0, 0)] * 3
    assert second[3:] == first[:7]
    assert first[0] != (0, 0)


def stream(lane_model, codes, words):
    bits = []
    for _ in range(words):
        data, _ = lane_model.word(codes)
        bits += [data >> i & 1 for i in range(8)]
    return np.array(bits)


def test_dividers_apart_put_phase_1_one_of_its_bits_late_until_reset():
    codes = with_phase(0)
    aligned_lane = link.BitLane(timed(TRIANGLE))
    aligned = stream(aligned_lane, codes, 6)
    slipped_lane = link.BitLane(timed(TRIANGLE))
    slipped_lane.dividers_apart = True
    slipped = stream(slipped_lane, codes, 6)
    assert np.array_equal(slipped[0::2], aligned[0::2])
    assert np.array_equal(slipped[3::2], aligned[1:-2:2])
    slipped_lane.reset_dividers()
    assert np.array_equal(stream(slipped_lane, codes, 2), stream(aligned_lane, codes, 2))


def test_drift_of_one_ui_slips_one_bit():
    codes = with_phase(0)
    drifting = link.BitLane(timed(TRIANGLE))
    drifting.start_drift(UI, 4)
    stream(drifting, codes, 10)
    assert drifting.drift_s == pytest.approx(UI)
    steady = link.BitLane(timed(TRIANGLE))
    stream(steady, codes, 10)
    later, now = stream(drifting, codes, 4), stream(steady, codes, 4)
    assert np.array_equal(later[:-1], now[1:])
    with pytest.raises(ValueError):
        drifting.start_drift(UI, 0)


@pytest.mark.parametrize("change", [
    {"clock_delay_s": [1e-10 * n for n in range(127)]},              # one step short
    {"clock_delay_s": [1e-10 * n for n in range(127)] + [0.0]},      # falls at the end
    {"clock_delay_s": [1e-10] * 128},                                # flat
    {"pulse_dt_s": 0.0},
    {"latency_words": -1},
    {"pulse_v": [0.1, float("nan")]},
])
def test_garbled_timing_fails(change):
    garbled = timed(TRIANGLE)
    for name, value in change.items():
        setattr(garbled, name, value)
    with pytest.raises(ValueError):
        link.BitLane(garbled)


def test_old_files_without_timing_still_load_and_run(tmp_path):
    text = params([0.1]).__dict__.copy()
    for name in ("pulse_v", "pulse_t0_s", "pulse_dt_s", "clock_delay_s", "skew_s", "latency_words"):
        del text[name]
    loaded = link.LinkParams(**text)
    assert loaded.pulse_v == [] and loaded.latency_words == 0
    assert link.BitLane(loaded, pattern="ones").word(default_codes()) == (0xFF, 0xFF)


def test_eye_centre_of_a_symmetric_pulse_is_its_peak():
    triangle = timed(TRIANGLE)
    assert link.eye_centre_s(triangle) == pytest.approx(2 * UI, abs=UI / 100)
    assert link.phase_error_ui(triangle, 0) == pytest.approx(0.0, abs=0.01)
    assert link.phase_error_ui(triangle, 8) == pytest.approx(0.25, abs=0.01)
    late = timed(TRIANGLE, instant0=2 * UI + UI / 4)
    assert link.phase_error_ui(late, 0) == pytest.approx(0.25, abs=0.01)
    early = timed(TRIANGLE, instant0=2 * UI - UI / 4)
    assert link.phase_error_ui(early, 0) == pytest.approx(-0.25, abs=0.01)
    # modulo one UI
    assert link.phase_error_ui(triangle, 40) == pytest.approx(0.25, abs=0.01)
    with pytest.raises(ValueError):
        link.eye_centre_s(params([0.1]))


def test_eye_centre_is_the_middle_of_its_own_open_eye():
    # a long tail: with the taps zero-forced at the centre, the eye is open equally either side
    tail = timed([(0.0, 0.0), (UI, 0.0), (2 * UI, 0.2), (3 * UI, 0.12), (4 * UI, 0.1), (5 * UI, 0.0)])
    centre = link.eye_centre_s(tail)
    taps = link.zero_forcing_v(tail, centre)
    offsets = np.linspace(-0.7, 0.7, 1401) * UI
    open_ = np.array([link.opening_v(tail, centre + x, *taps) > 0 for x in offsets])
    inside = offsets[open_]
    assert open_[700] and abs(centre - 2 * UI) > UI / 20
    assert inside.min() + inside.max() == pytest.approx(0.0, abs=UI / 100)


def test_zero_forcing_codes_at_the_step():
    knots = [(0.0, 0.0), (UI, 0.0), (2 * UI, 0.1), (3 * UI, 0.03), (4 * UI, 0.02), (5 * UI, 0.0)]
    ramp = timed(knots)
    # 30 and 20 mV in 5 mV steps, positive codes subtract the decision
    assert link.zero_forcing_codes(ramp, 0) == (6, 4)
    assert link.zero_forcing_v(ramp, 2 * UI) == pytest.approx((0.03, 0.02))
    negative = timed([(0.0, 0.0), (UI, 0.0), (2 * UI, 0.1), (3 * UI, -0.02), (4 * UI, 0.01), (5 * UI, 0.0)])
    assert link.zero_forcing_codes(negative, 0) == (32 | 4, 2)


def test_with_timing_passes_through_the_cursors_and_centres_the_eye():
    cursors = params([0.02, 0.2, 0.09, 0.035], pre=1)
    delay = [300e-12 + 20e-12 * n for n in range(128)]
    made = link.with_timing(cursors, 64, delay, 2)
    main = 2 * UI
    assert link.sample_pulse(made, main + UI * np.arange(-1, 3)) == pytest.approx([0.02, 0.2, 0.09, 0.035])
    assert max(made.pulse_v) == pytest.approx(0.2)
    assert link.phase_error_ui(made, 64) == pytest.approx(0.0, abs=1e-9)
    assert made.latency_words == 2 and len(made.clock_delay_s) == 128
