import numpy as np
import pytest

from hipvue.prbs import PERIOD, cyclic_stream, prbs7


def test_period_and_balance():
    bits = prbs7(3 * PERIOD)
    period = bits[:PERIOD]
    assert PERIOD == 127
    assert bits.dtype == np.uint8
    assert set(np.unique(bits)) == {0, 1}
    assert np.array_equal(bits[PERIOD:2 * PERIOD], period)
    assert int(period.sum()) == 64
    # 127 is prime, so any shorter repeat would have to be a cyclic shift
    for shift in range(1, PERIOD):
        assert not np.array_equal(np.roll(period, shift), period)


def test_recurrence_of_x7_x6_1():
    # the reciprocal polynomial x^7 + x + 1 gives x[n] = x[n-1] ^ x[n-7] and fails here
    bits = prbs7(300).astype(int)
    n = np.arange(7, 300)
    assert np.array_equal(bits[n], bits[n - 6] ^ bits[n - 7])


def test_seed_is_the_last_seven_bits_sent():
    # seed bit 0 is the newest bit, so the seed continues the same recurrence
    for seed in (0x7F, 0x01, 0x40, 0x35):
        history = [(seed >> k) & 1 for k in range(6, -1, -1)]
        stream = np.array(history + list(prbs7(40, seed)), dtype=int)
        n = np.arange(7, len(stream))
        assert np.array_equal(stream[n], stream[n - 6] ^ stream[n - 7])


def test_all_ones_seed_by_hand():
    # six zeros while the ones fill bits 5 and 6, then 0 ^ 1
    assert list(prbs7(7)) == [0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("nbits, seed", [(0, 0x7F), (-3, 0x7F), (2.5, 0x7F), (10, 0), (10, 0x80)])
def test_bad_arguments_raise(nbits, seed):
    with pytest.raises(ValueError):
        prbs7(nbits, seed)


def test_cyclic_stream_leads_with_the_end_of_the_period():
    pattern = prbs7(PERIOD)
    stream = cyclic_stream(18, 160)
    assert len(stream) == 160
    assert np.array_equal(stream[:18], pattern[-18:])
    assert np.array_equal(stream[18:18 + PERIOD], pattern)
    assert np.array_equal(stream[18 + PERIOD:], pattern[:160 - 18 - PERIOD])
    # periodic from the first bit: every bit obeys the recurrence with its own history
    assert np.array_equal(stream[7:], stream[1:-6] ^ stream[:-7])


@pytest.mark.parametrize("prefix, nbits", [(-1, 200), (10, 136), (2.0, 200), (True, 200)])
def test_cyclic_stream_rejects_bad_lengths(prefix, nbits):
    with pytest.raises(ValueError):
        cyclic_stream(prefix, nbits)
