import numpy as np
import pytest

from hipvue import lane, prbs

UI = lane.UI
VDD = 1.2


def test_code_levels_bit_order_and_sign():
    codes = lane.default_codes()
    codes["tap1"] = lane.signed_code(1, 5, 6)
    codes["thr"] = 64
    levels = lane.code_levels(codes, VDD)
    assert [levels[f"tap1_{i}"] for i in range(6)] == [VDD, 0, VDD, 0, 0, VDD]
    assert [levels[f"trim{i}"] for i in range(5)] == [0, 0, 0, 0, VDD]
    assert levels["thr6"] == VDD and levels["thr0"] == 0
    del codes["squelch"]
    with pytest.raises(ValueError, match="squelch"):
        lane.code_levels(codes, VDD)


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
    with pytest.raises(RuntimeError, match="phase 0"):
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
    rise = delay + lane.CLOCK_EDGE / 2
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
