import numpy as np
import pytest

from hipvue import blocks, channel, deck, lane, link, model, prbs

UI = lane.UI
VDD = 1.2


def test_code_levels_bit_order_and_sign():
    codes = deck.default_codes()
    codes["tap1"] = deck.signed_code(1, 5, 6)
    codes["thr"] = 64
    codes["phase"] = 0b1000011
    levels = deck.code_levels(codes, VDD)
    assert [levels[f"phase{i}"] for i in range(7)] == [VDD, VDD, 0, 0, 0, 0, VDD]
    assert deck.CODE_PORTS.index("phase0") == deck.CODE_PORTS.index("thr_neg") + 1
    assert [levels[f"tap1_{i}"] for i in range(6)] == [VDD, 0, VDD, 0, 0, VDD]
    assert [levels[f"trim{i}"] for i in range(5)] == [0, 0, 0, 0, VDD]
    assert levels["thr6"] == VDD and levels["thr0"] == 0
    del codes["squelch"]
    with pytest.raises(ValueError, match="squelch"):
        deck.code_levels(codes, VDD)


def test_bit_waveform_edges_sit_on_the_boundaries():
    points = lane.bit_waveform([0, 1, 1, 0], start=1e-9, ui=UI, edge=100e-12)
    assert points[0] == (0.0, -1.0)
    rise = [(t, v) for t, v in points[1:3]]
    assert rise[0][0] == pytest.approx(1e-9 + UI - 50e-12) and rise[0][1] == -1
    assert rise[1][0] == pytest.approx(1e-9 + UI + 50e-12) and rise[1][1] == 1
    fall = points[3:5]
    assert fall[0][0] == pytest.approx(1e-9 + 3 * UI - 50e-12) and fall[1][1] == -1
    assert len(points) == 5


def word_run(words, period=8 * UI, start=2e-9, fuzzy=None):
    """Synthetic demux outputs: each word is held from half a period before a ck160 rise."""
    t = np.linspace(0, start + (len(words) + 1) * period, 20000)
    ck = np.where(((t - start) % period) < period / 2, VDD, 0.0)
    ck[t < start] = 0.0
    data = {"time": t, "v(ck160)": ck}
    for i in range(8):
        level = np.zeros_like(t)
        for w, word in enumerate(words):
            hold = (t >= start + (w - 0.5) * period) & (t < start + (w + 0.5) * period)
            level[hold] = VDD * word[i]
        data[f"v(data{i})"] = level
    if fuzzy is not None:
        word, bit = fuzzy
        edge = start + word * period
        data[f"v(data{bit})"][np.abs(t - edge) < period / 4] = VDD / 2
    return data


def test_received_stream_reads_words_in_order_after_settling():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0], [1, 1, 1, 1, 0, 0, 0, 0]]
    data = word_run(words)
    stream = lane.received_stream(data, VDD, settle=0.0)
    assert list(stream[:24]) == words[0] + words[1] + words[2]
    # a later settling time drops the first word
    later = lane.received_stream(data, VDD, settle=2e-9 + 0.5 * 8 * UI)
    assert list(later[:16]) == words[1] + words[2]


def test_received_stream_marks_an_undecided_level():
    words = [[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]]
    stream = lane.received_stream(word_run(words, fuzzy=(1, 2)), VDD, settle=0.0)
    assert stream[8 + 2] == -1
    assert list(stream[8:10]) == [0, 1]


def test_received_stream_without_clock_fails():
    data = word_run([[0] * 8])
    data["v(ck160)"] = np.zeros_like(data["time"])
    with pytest.raises(RuntimeError):
        lane.received_stream(data, VDD, settle=0.0)


def clocks(phase, first_edge):
    t = np.linspace(0, 20e-9, 40000)
    ck0 = np.where(((t - first_edge) % (2 * UI)) < UI, VDD, 0.0)
    ck0[t < first_edge] = 0.0
    ck180 = np.where(((t - first_edge - UI) % (2 * UI)) < UI, VDD, 0.0)
    ck180[t < first_edge + UI] = 0.0
    return {"time": t, "ck0": ck0, "ck180": ck180, "s0": t * 0, "s1": t * 0}


def test_summer_samples_give_even_bits_to_phase_zero():
    phase = 2.5e-9
    data = clocks(phase, lane.FIRST_BIT + phase + 2 * UI)
    traces = lane.summer_samples(data, VDD, phase)
    (_, _, index0), (_, _, index1) = traces
    assert index0[0] == 2 and np.all(index0 % 2 == 0)
    assert index1[0] == 3 and np.all(index1 % 2 == 1)


def test_summer_samples_refuse_a_clock_on_the_wrong_bits():
    phase = 2.5e-9
    data = clocks(phase, lane.FIRST_BIT + phase + 3 * UI)
    with pytest.raises(RuntimeError, match="parity 0"):
        lane.summer_samples(data, VDD, phase)


def test_agreement_in_both_orders_and_closed_eye():
    assert lane.agreement_pct(120e-3, 100e-3) == pytest.approx(20)
    assert lane.agreement_pct(80e-3, 100e-3) == pytest.approx(20)
    assert lane.agreement_pct(100e-3, 80e-3) == pytest.approx(25)
    with pytest.raises(RuntimeError):
        lane.agreement_pct(100e-3, 0.0)


def test_running_clocks_put_the_first_rise_where_asked():
    class Corner:
        vdd = VDD
    lines = lane.running_clocks(Corner, 3.0e-9)
    pulse = lines[2].split("pulse(")[1].split()
    delay = float(pulse[2])
    rise = delay + deck.CLOCK_EDGE / 2
    assert (rise - 3.0e-9) % (2 * UI) == pytest.approx(0, abs=1e-15) or \
        (3.0e-9 - rise) % (2 * UI) == pytest.approx(0, abs=1e-15)
    assert 0.2e-9 <= delay < 0.2e-9 + 2 * UI


def presented_words(sent, first_index, latency, count, first_sample=3e-9):
    edges = first_sample + (first_index + 8 * np.arange(count)) * UI + latency
    words = np.array([sent[first_index + 8 * w:first_index + 8 * w + 8] for w in range(count)], dtype=int)
    return edges, words


def test_compare_words_counts_the_pattern_and_not_the_prefix():
    sent = prbs.cyclic_stream(18, 170).astype(int)
    edges, words = presented_words(sent, 3, 10.9e-9, 19)
    flat = words.reshape(-1)
    flat[10 - 3] ^= 1                   # sent bit 10, in the prefix
    result = lane.compare_words(edges, flat.reshape(-1, 8), sent, (18, 145), 3e-9)
    assert result["errors"] == 0 and result["compared"] == 127
    assert result["first_index"] == 3
    assert result["latency"] == pytest.approx(10.9e-9, abs=1e-15)
    flat[60 - 3] ^= 1                   # sent bit 60, in the pattern
    result = lane.compare_words(edges, flat.reshape(-1, 8), sent, (18, 145), 3e-9)
    assert result["errors"] == 1 and result["first_index"] == 3


def test_compare_words_takes_the_latency_of_the_run():
    sent = prbs.cyclic_stream(18, 170).astype(int)
    for latency in (6.2e-9, 11.6e-9):
        edges, words = presented_words(sent, 2, latency, 19)
        result = lane.compare_words(edges, words, sent, (18, 145), 3e-9)
        assert result["errors"] == 0
        assert result["latency"] == pytest.approx(latency, abs=1e-15)
    # a word stream that ends early leaves the last bits missing, and they count
    edges, words = presented_words(sent, 2, 11.6e-9, 16)
    assert lane.compare_words(edges, words, sent, (18, 145), 3e-9)["errors"] == 145 - (2 + 128)
    # a bound shorter than the real latency cannot find the alignment
    edges, words = presented_words(sent, 2, 11.6e-9, 19)
    assert lane.compare_words(edges, words, sent, (18, 145), 3e-9, bound=5e-9)["errors"] > 40


def test_compare_words_refuses_ragged_words():
    sent = prbs.cyclic_stream(18, 170).astype(int)
    edges, words = presented_words(sent, 2, 8e-9, 19)
    with pytest.raises(ValueError):
        lane.compare_words(edges[:-1], words, sent, (18, 145), 3e-9)


def test_prefix_covers_the_pulse_tail():
    # main cursor 100 mV and a tail of 4 mV halving each UI: the tail beyond k sums to 4 * 2**(1-k) mV
    k = np.arange(-2, 41)
    c = np.where(k == 0, 0.1, np.where(k > 0, 0.004 * 0.5 ** (k - 1.0), 0.0))
    assert lane.prefix_bits(k, c, share=0.03, least=1) == 2
    assert lane.prefix_bits(k, c, share=0.05, least=1) == 1
    assert lane.prefix_bits(k, c, share=0.001, least=1) == 7
    assert lane.prefix_bits(k, c, share=0.05, least=12) == 12
    # a slow tail that the record does not see die away
    slow = np.where(k == 0, 0.1, np.where(k > 0, 0.004, 0.0))
    with pytest.raises(ValueError):
        lane.prefix_bits(k, slow, share=0.05)
    with pytest.raises(ValueError):
        lane.prefix_bits(k, -c)


def test_prefix_over_a_pattern_counts_only_the_unsent_symbols():
    # a flat tail of 10 mV out to 20 UI: over an alternating pattern the unsent symbols cancel
    # in pairs, so a compared bit is off by at most one of them (10% of the main cursor)
    k = np.arange(-2, 301)
    c = np.where(k == 0, 0.1, np.where((k > 0) & (k <= 20), 0.01, 0.0))
    alternating = np.array([1, 0])
    assert lane.prefix_bits(k, c, share=0.2, least=1, pattern=alternating) == 1
    assert lane.prefix_bits(k, c, share=0.05, least=1, pattern=alternating) == 20
    assert lane.prefix_bits(k, c, share=0.2, least=1) == 18
    # a lone cursor far out counts with its own size, whatever its sign
    lone = np.where(k == 0, 0.1, np.where(k == 30, -0.008, 0.0))
    assert lane.prefix_bits(k, lone, share=0.05, least=1, pattern=prbs.prbs7(prbs.PERIOD)) == 30
    assert lane.prefix_bits(k, lone, share=0.09, least=1, pattern=prbs.prbs7(prbs.PERIOD)) == 1
    # the record must run past one compared period and the tail seen behind it
    with pytest.raises(ValueError):
        lane.prefix_bits(k[:140], lone[:140], share=0.05, least=1, pattern=prbs.prbs7(prbs.PERIOD))
    with pytest.raises(ValueError):
        lane.prefix_bits(k, c, pattern=np.array([1, 2, 0]))


def test_driver_idles_until_the_first_bit():
    points = lane.idle_lead(lane.bit_waveform([1, 1, 0, 1], start=1e-9, ui=UI, edge=100e-12), 1e-9, 100e-12)
    assert points[:3] == [(0.0, 0.0), (1e-9 - 50e-12, 0.0), (1e-9 + 50e-12, 1.0)]
    assert points[3] == (pytest.approx(1e-9 + 2 * UI - 50e-12), 1.0)
    assert len(points) == 7


def test_lane_stop_leaves_the_last_compared_bit_its_latency():
    stop = lane.lane_stop(2e-9, 18)
    last = lane.FIRST_BIT + 2e-9 + (18 + 126) * UI
    assert stop - last >= lane.LATENCY_BOUND
    assert lane.lane_stop(2e-9, 30) - stop == pytest.approx(12 * UI, rel=1e-5)


# trained codes into the lane

TRAINED = {"trim": 19, "boost": 7, "tap1": 35, "tap2": 2, "ofs0": 33, "ofs1": 4,
           "dtrim0": 17, "dtrim1": 3, "thr": 83, "thr_neg": 1, "squelch": 0, "phase": 113}


def test_trained_codes_keep_the_raw_codes_and_the_default_trim():
    codes = lane.trained_codes(TRAINED, 7)
    assert codes == {"trim": 16, "boost": 7, "squelch": 0, "tap1": 35, "tap2": 2, "ofs0": 33, "ofs1": 4,
                     "dtrim0": 17, "dtrim1": 3, "thr": 83, "thr_neg": 1, "phase": 113}
    levels = deck.code_levels(codes, VDD)
    assert [levels[f"tap1_{i}"] for i in range(6)] == [VDD, VDD, 0, 0, 0, VDD]
    figures = lane.code_figures(codes)
    assert (figures["tap1_signed"], figures["tap2_signed"]) == (-3, 2)
    assert (figures["ofs0_signed"], figures["ofs1_signed"]) == (-1, 4)
    assert (figures["dtrim0_signed"], figures["dtrim1_signed"]) == (-1, 3)
    assert figures["thr_code"] == 83 and "thr_signed" not in figures
    assert figures["trim_code"] == 16


@pytest.mark.parametrize("change", [{"tap1": 64}, {"dtrim0": 32}, {"thr": -1}, {"thr_neg": 2},
                                    {"ofs0": "33"}, {"tap2": True}, {"boost": 6}, {"phase": 128}])
def test_trained_codes_refuse_a_garbled_code(change):
    with pytest.raises(ValueError):
        lane.trained_codes(dict(TRAINED, **change), 7)


def test_trained_codes_refuse_a_missing_code():
    trained = dict(TRAINED)
    del trained["ofs1"]
    with pytest.raises(ValueError, match="ofs1"):
        lane.trained_codes(trained, 7)


# clock skew and the trained instant

def test_run_skews_come_from_the_table_and_spread_over_the_ui():
    assert lane.run_skew("cable", "tt", 0.2) == pytest.approx(0.04 * UI)
    assert lane.run_skew("flex", "ss_hot", 1.0) == pytest.approx(0.96 * UI)
    assert lane.run_skew("cable", "tt", 0.6, seed=2) == pytest.approx(0.78 * UI)
    assert lane.run_skew("cable", "tt", 0.6, seed=3) == pytest.approx(0.11 * UI)
    assert lane.run_skew("cable", "ss_cold", 0.2) == pytest.approx(0.5 * UI)
    shares = sorted(lane.run_skew(name, corner, vcm) / UI for name in ("cable", "flex")
                    for corner in ("tt", "ss_hot", "ff_cold") for vcm in (0.2, 1.0))
    assert all(0 <= share < 1 for share in shares)
    assert np.diff([shares[-1] - 1] + shares) == pytest.approx(np.full(12, 1 / 12), abs=0.01)
    with pytest.raises(ValueError):
        lane.run_skew("cable25", "tt", 0.2)


def test_deck_timing_reads_the_main_cursor_and_the_parity_of_ck0():
    from test_blocks import timed_link
    params = timed_link()
    kept = channel.ladder_kept_delay("cable")
    # step 40 samples the eye centre on bit 0, so ck0 takes the even bits
    assert lane.deck_timing("cable", params, 40) == (pytest.approx(UI + kept), 0)
    # 1.25 UI later: the main cursor of bit 0 is read a quarter UI late by ck180's edge of bit 1
    phase, parity = lane.deck_timing("cable", params, 90)
    assert phase == pytest.approx(1.25 * UI + kept) and parity == 1
    phase, parity = lane.deck_timing("cable", params, 120)
    assert phase == pytest.approx(UI + kept) and parity == 0


def test_clock_source_rises_the_skew_after_bit_0_reaches_the_pads():
    kept = channel.ladder_kept_delay("flex")
    assert lane.clock_source_rise("flex", 0.2 * UI) == pytest.approx(lane.FIRST_BIT + kept + 0.2 * UI)
    for wrong in (-1e-12, UI):
        with pytest.raises(ValueError):
            lane.clock_source_rise("flex", wrong)


def test_trained_step_is_a_step_of_the_deskew():
    assert lane.trained_step({"phase_step": 37, "codes": {"phase": 37}}) == 37
    assert lane.trained_step({"phase_step": 0, "codes": {"phase": 0}}) == 0
    for wrong in (None, -1, 128, 3.0, True):
        with pytest.raises(ValueError):
            lane.trained_step({"phase_step": wrong, "codes": {"phase": 0}})


def test_summer_samples_follow_the_parity_of_ck0():
    phase = 2.5e-9
    data = clocks(phase, lane.FIRST_BIT + phase + 3 * UI)
    (_, _, index0), (_, _, index1) = lane.summer_samples(data, VDD, phase, ck0_parity=1)
    assert index0[0] == 3 and np.all(index0 % 2 == 1) and np.all(index1 % 2 == 0)


def test_trained_instant_figures_with_and_without_the_taps():
    from test_blocks import timed_link
    params = timed_link(post2=0.0)
    trained = lane.trained_codes(dict(TRAINED, tap1=12, tap2=0, ofs0=0, ofs1=0, phase=40), 7)
    figures = lane.trained_instant_figures(params, 40, trained, trained, pattern(), 0)
    centre = blocks.eye_centre(params)
    assert figures["eye_centre_ps"] == pytest.approx(1e12 * centre)
    assert figures["phase_error_ui"] == pytest.approx(abs(model.ui_offset(UI, centre)))
    assert figures["best_instant_ps"] == pytest.approx(1e12 * UI)
    assert (figures["zf_tap1_code"], figures["tap1_error_lsb"]) == (12, 0)
    # 62 mV of postcursor: tap 1 at 60 mV leaves 2 mV of it
    assert figures["model_eye_trained_taps_mv"] == pytest.approx(2e3 * (0.2 - 0.002))
    assert figures["model_eye_no_taps_mv"] == pytest.approx(2e3 * (0.2 - 0.062))
    assert figures["model_eye_mv"] == figures["model_eye_trained_taps_mv"]
    forced = dict(trained, tap1=0)
    figures = lane.trained_instant_figures(params, 50, trained, forced, pattern(), 0)
    assert figures["phase_error_ui"] == pytest.approx(abs(model.ui_offset(1.25 * UI, centre)))
    assert figures["model_eye_mv"] == figures["model_eye_no_taps_mv"]
    main, post = 0.2 * 0.75 + 0.062 * 0.25, 0.062 * 0.75
    assert figures["model_eye_no_taps_mv"] == pytest.approx(2e3 * (main - post - 0.2 * 0.25))


# model eye with the trained codes

def small_link(**changes):
    # main cursor 100 mV and one postcursor of 20 mV; tap tables of magnitude 10 mV per code
    fields = dict(cursors=[0.0, 0.0, 0.1, 0.02, 0.0], pre=2,
                  tap1_v=[0.01 * m for m in range(32)] + [-0.01 * m for m in range(32)],
                  tap2_v=[0.01 * m for m in range(32)] + [-0.01 * m for m in range(32)],
                  ofs_v=[[0.001 * m for m in range(32)] + [-0.001 * m for m in range(32)]] * 2,
                  thr_v=[0.0025 * m for m in range(128)], dtrim_v=[[0.0] * 32] * 2,
                  summer_offset_v=[0.0, 0.0], squelch_offset_v=[0.0, 0.0],
                  data_slicer_offset_v=[0.0, 0.0], error_slicer_offset_v=[0.0, 0.0])
    fields.update(changes)
    return link.LinkParams(**fields)


def pattern():
    return prbs.prbs7(prbs.PERIOD)


def test_model_eye_subtracts_the_trained_taps():
    codes = lane.trained_codes(dict(TRAINED, tap1=0, tap2=0, ofs0=0, ofs1=0), 7)
    assert lane.model_eye(small_link(), codes, pattern(), 0) == pytest.approx(2 * (0.1 - 0.02))
    codes["tap1"] = 2
    assert lane.model_eye(small_link(), codes, pattern(), 0) == pytest.approx(0.2)
    # a tap of the wrong sign doubles the residual
    codes["tap1"] = 34
    assert lane.model_eye(small_link(), codes, pattern(), 0) == pytest.approx(2 * (0.1 - 0.04))


def test_model_eye_takes_each_phase_offset_with_its_code():
    codes = lane.trained_codes(dict(TRAINED, tap1=2, tap2=0, ofs0=0, ofs1=0), 7)
    params = small_link(summer_offset_v=[0.0, 0.012])
    assert lane.model_eye(params, codes, pattern(), 0) == pytest.approx(0.2 - 0.012)
    params = small_link(summer_offset_v=[0.012, 0.0])
    assert lane.model_eye(params, codes, pattern(), 1) == pytest.approx(0.2 - 0.012)
    # ofs1 of -12 mV trims phase 1's offset away, on whichever bits phase 1 decides
    params = small_link(summer_offset_v=[0.0, 0.012])
    codes["ofs1"] = 32 | 12
    assert lane.model_eye(params, codes, pattern(), 0) == pytest.approx(0.2)
    assert lane.model_eye(params, codes, pattern(), 1) == pytest.approx(0.2)
    codes["ofs1"], codes["ofs0"] = 0, 32 | 12
    assert lane.model_eye(params, codes, pattern(), 0) == pytest.approx(0.2 - 0.024)


def test_model_eye_compresses_before_the_taps():
    # a summer of half the linear gain: the line halves, the tap current does not
    codes = lane.trained_codes(dict(TRAINED, tap1=1, tap2=0, ofs0=0, ofs1=0), 7)
    params = small_link(transfer_linear_v=[-1.0, 1.0], transfer_out_v=[-0.5, 0.5])
    assert lane.model_eye(params, codes, pattern(), 0) == pytest.approx(2 * 0.05)
    assert lane.model_eye(small_link(), codes, pattern(), 0) == pytest.approx(2 * (0.1 - 0.01))


def test_model_eye_refuses_garbled_input():
    codes = lane.trained_codes(dict(TRAINED, tap1=2, tap2=0, ofs0=0, ofs1=0), 7)
    with pytest.raises(ValueError):
        lane.model_eye(small_link(), codes, np.zeros(prbs.PERIOD, dtype=int), 0)
    with pytest.raises(ValueError):
        lane.model_eye(small_link(), codes, pattern()[:3], 0)
    with pytest.raises(ValueError):
        lane.model_eye(small_link(), codes, 2 * pattern(), 0)
    del codes["ofs1"]
    with pytest.raises(ValueError, match="ofs1"):
        lane.model_eye(small_link(), codes, pattern(), 0)


# driver and lane deck

def pwl_points(lines):
    """(time, value) pairs back from a behavioural source's continuation lines."""
    text = " ".join(line.lstrip("+ ") for line in lines)
    numbers = [float(x) for x in text.split("pwl(time,")[1].rstrip(")").split(",")]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_driver_steers_the_current_between_the_sides():
    class Corner:
        vcm = 0.2
    points = lane.idle_lead(lane.bit_waveform([0, 1, 1, 0, 1], start=1e-9, ui=UI, edge=100e-12), 1e-9, 100e-12)
    lines = lane.driver(Corner, points)
    plus = [i for i, line in enumerate(lines) if line.startswith("bdrv_p")][0]
    minus = [i for i, line in enumerate(lines) if line.startswith("bdrv_n")][0]
    sent_p = pwl_points(lines[plus:minus])
    sent_n = pwl_points(lines[minus:minus + (minus - plus)])
    scale = lane.DRIVER_SIDE_MA * 1e-3
    assert [t for t, _ in sent_p] == pytest.approx([t for t, _ in points])
    assert [v for _, v in sent_p] == pytest.approx([scale * s for _, s in points])
    assert [v for _, v in sent_n] == pytest.approx([-scale * s for _, s in points])
    # a one leaves drv_p at the low side: the current flows out of drv_p into ground
    assert sent_p[3][1] == pytest.approx(-scale)
    assert "vcm drv_cm 0 0.2" in lines


def test_behavioural_pwl_keeps_every_point_across_continuation_lines():
    points = [(k * 1e-10, (-1) ** k * 1e-3) for k in range(21)]
    lines = deck.behavioural_pwl("bx 0 x i", points, per_line=4)
    assert lines[0] == "bx 0 x i=pwl(time,"
    assert all(line.startswith("+ ") for line in lines[1:]) and len(lines) == 1 + 6
    assert lines[-1].endswith(")") and not lines[-2].endswith(")")
    assert np.allclose(pwl_points(lines), points, rtol=1e-6, atol=0)


class DeckCorner:
    def __init__(self, folder):
        self.dir = folder
        self.header = "header.spice"
        self.netlist = "cells.spice"
        self.vdd = VDD
        self.vcm = 0.2
        self.iref_scale = 1.0


def test_a_lane_deck_that_stalls_twice_fails(monkeypatch, tmp_path):
    decks = []

    def run_deck(corner, name, lines, outputs=()):
        decks.append(name)
        raise ValueError("ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 4.02e-08' on lane.sp")

    monkeypatch.setattr(deck, "run_deck", run_deck)
    setup = {"codes": deck.default_codes(), "phase": 2.5e-9, "prefix": 12, "skew": 207e-12}
    with pytest.raises(ValueError, match="Timestep too small"):
        lane.run_lane(DeckCorner(tmp_path), "cable", setup)
    assert decks == ["lane", "lane_retry"]


def test_lane_deck_drives_the_pads_through_the_channel_once(monkeypatch, tmp_path):
    written = {}

    def run_deck(corner, name, lines, outputs=()):
        written[name] = lines
        raise RuntimeError("stop here")

    monkeypatch.setattr(deck, "run_deck", run_deck)
    setup = {"codes": deck.default_codes(), "phase": 2.5e-9, "prefix": 12, "skew": 207e-12}
    with pytest.raises(RuntimeError, match="stop here"):
        lane.run_lane(DeckCorner(tmp_path), "cable", setup)
    lines = written["lane"]
    assert lines[0].startswith("* Hipvue lane")
    assert sum(line.startswith(".options") for line in lines) == 1 and deck.LANE_OPTIONS in lines
    assert "trtol" not in deck.LANE_OPTIONS and "gminsteps=0" in deck.LANE_OPTIONS
    # the driver sets no breakpoints; the clocks do
    assert not any(line.startswith(("idrv", "vdrv")) for line in lines)
    assert sum(line.startswith("bdrv_") for line in lines) == 2
    assert any(line.startswith("vck_p") and "pulse(" in line for line in lines)
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(lane.lane_stop(2.5e-9, 12), rel=1e-6)


def test_reset_released_after_the_clocks_have_run():
    rising = lane.FIRST_BIT + 2.35e-9
    start = lane.clock_start(rising)
    period = 2 * UI
    assert 0.2e-9 <= start < 0.2e-9 + period
    assert (rising - deck.CLOCK_EDGE / 2 - start) / period == pytest.approx(round((rising - deck.CLOCK_EDGE / 2 - start) / period))
    release = lane.reset_release(rising)
    assert release - start == pytest.approx((deck.RESET_CYCLES + 0.5) * period)
    # three whole periods with rst held, and the release falls half a period from a clock edge
    assert deck.RESET_CYCLES >= 3
    assert ((release - start) / period) % 1 == pytest.approx(0.5)


# lane deck retry

def test_a_stalled_lane_deck_runs_once_more_with_gear(monkeypatch):
    decks = []

    def run_deck(corner, name, lines, outputs=()):
        decks.append((name, list(lines)))
        if len(decks) == 1:
            raise ValueError("ngspice exited with 1 on lane.sp:\ndoAnalyses: TRAN:  Timestep too small; time = 9.97e-08")
        return ""

    monkeypatch.setattr(deck, "run_deck", run_deck)
    assert lane.run_lane_deck(None, ["* lane", deck.LANE_OPTIONS, ".end"]) == 1
    assert decks[1] == ("lane_retry", ["* lane", lane.LANE_OPTIONS_RETRY, ".end"])
    assert "method=gear" in lane.LANE_OPTIONS_RETRY and "gear" not in deck.LANE_OPTIONS


def test_a_lane_deck_that_runs_through_is_run_once(monkeypatch):
    decks = []
    monkeypatch.setattr(deck, "run_deck", lambda corner, name, lines, outputs=(): decks.append(name) or "")
    assert lane.run_lane_deck(None, ["* lane", deck.LANE_OPTIONS, ".end"]) == 0
    assert decks == ["lane"]


def test_a_lane_deck_that_fails_otherwise_is_not_retried(monkeypatch):
    def run_deck(corner, name, lines, outputs=()):
        raise ValueError("ngspice exited with 1 on lane.sp:\nError: unknown subckt: rx_lane")

    monkeypatch.setattr(deck, "run_deck", run_deck)
    with pytest.raises(ValueError, match="unknown subckt"):
        lane.run_lane_deck(None, ["* lane", deck.LANE_OPTIONS, ".end"])


# the comparison of a run with its taps forced to zero

def lane_log(folder, taps_zero, step=40, height=150.0):
    folder.mkdir(parents=True)
    lines = [f"taps_forced_zero = {int(taps_zero)}", f"phase_step = {step}", f"eye_height_mv = {height}",
             "errors = 0", "tap1_signed = " + ("0" if taps_zero else "-7")]
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def test_comparison_puts_the_runs_side_by_side(tmp_path):
    trained = lane_log(tmp_path / "trained", False, height=251.3)
    zero = lane_log(tmp_path / "zero", True, height=180.2)
    lines = lane.comparison(trained, zero)
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    height = next(line for line in lines if line.startswith("eye height"))
    assert height.split()[-2:] == ["251.3", "180.2"]
    tap1 = next(line for line in lines if line.startswith("tap 1 in the lane"))
    assert tap1.split()[-2:] == ["-7", "0"]
    assert next(line for line in lines if line.startswith("eye width")).split()[-2:] == ["none", "none"]


def test_comparison_refuses_runs_that_do_not_match(tmp_path):
    trained = lane_log(tmp_path / "trained", False)
    zero = lane_log(tmp_path / "zero", True)
    with pytest.raises(ValueError, match="first run"):
        lane.comparison(zero, trained)
    with pytest.raises(ValueError, match="different steps"):
        lane.comparison(trained, lane_log(tmp_path / "other", True, step=41))
    with pytest.raises(FileNotFoundError):
        lane.comparison(trained, tmp_path / "missing")


def test_deck_instants_add_the_delay_that_the_ladder_keeps():
    # the cable's ladder keeps 2 UI of line and six sections of 5 ps
    assert blocks.deck_sampling_instant("cable", 1.0e-9) == pytest.approx(1.0e-9 + 2 * UI + 30e-12, abs=1e-15)
    flex = blocks.deck_sampling_instant("flex", 1.0e-9) - 1.0e-9
    assert flex == pytest.approx(channel.bulk_delay("flex"), abs=1e-15) and flex > 2 * UI
    with pytest.raises(ValueError):
        blocks.deck_sampling_instant("nochannel", 1.0e-9)


# routes between the blocks

def subcircuits(path):
    """{name: (ports, [element lines])} of a SPICE file, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def route_load_ff(netlist, routes, cell):
    """Capacitance that the route subcircuits hang on each net of `cell`, in fF."""
    load = {}
    for words in netlist[cell][1]:
        if words[0].lower().startswith("x") and words[-1] in routes:
            ports, elements = routes[words[-1]]
            nodes = dict(zip(ports, words[1:-1]))
            assert len(ports) == len(words) - 2, f"{words[0]}: {len(words) - 2} nodes for {len(ports)} ports"
            for name, plus, minus, value in elements:
                assert name[0].lower() == "c" and value.endswith("f") and nodes[minus] == "vss"
                load[nodes[plus]] = load.get(nodes[plus], 0.0) + float(value[:-1])
    return load


def test_rx_eq_hangs_the_routes_on_the_nets_between_its_blocks():
    root = deck.ROOT / "spice"
    routes = subcircuits(root / "wires" / "routes.spice")
    netlist = subcircuits(root / "rx_lane.spice")
    load = route_load_ff(netlist, routes, "rx_eq")
    # pad_route on each pad; d0 carries the other summer's tap 1 (100 um), its own summer's
    # tap 2 (50 um) and the stub to the demux (30 um)
    expected = {"pad_p": 20, "pad_n": 20, "ct_p": 20, "ct_n": 20, "d0": 35, "d0b": 35, "d1": 35, "d1b": 35,
                "s0_p": 15, "s1_n": 15, "rt_p": 12, "rd0_p": 6, "ck0": 10, "ck180": 10, "e0": 5, "e1b": 5}
    assert {net: load.get(net) for net in expected} == pytest.approx(expected)
    cells = {words[-1] for words in netlist["rx_eq"][1] if words[0].lower().startswith("x")}
    assert not cells & {"dfe_summer_wires", "slicer_wires"}


def test_route_load_refuses_a_route_with_a_missing_node():
    routes = {"pad_route": (["pad", "vss"], [["croute", "pad", "vss", "20f"]])}
    netlist = {"top": ([], [["xr", "pad_p", "pad_route"]])}
    with pytest.raises(AssertionError):
        route_load_ff(netlist, routes, "top")
