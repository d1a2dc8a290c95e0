"""PRBS7 pattern of the lane (x^7 + x^6 + 1)."""

import numpy as np

PERIOD = 127


def prbs7(nbits, seed=0x7F):
    # The register holds the last seven bits sent, newest in bit 0. Each step
    # sends bit 6 xor bit 5 and shifts that bit in at bit 0, so the stream obeys
    # x[n] = x[n-6] ^ x[n-7] and a checker can lock to it from any seven bits.
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)):
        raise ValueError(f"prbs7: nbits must be an integer, got {nbits!r}")
    if nbits < 1:
        raise ValueError(f"prbs7: nbits must be at least 1, got {nbits}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"prbs7: seed must be an integer, got {seed!r}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"prbs7: seed must be a nonzero 7-bit value, got {seed:#x}")

    state = int(seed)
    bits = np.empty(nbits, dtype=np.uint8)
    for n in range(nbits):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def cyclic_stream(prefix, nbits):
    """PRBS7 led by the last `prefix` bits of its period, so the stream is periodic from bit 0.

    Bit `prefix` is the first bit of the period, and stream[n] = pattern[(n - prefix) % 127].
    """
    for name, value in (("prefix", prefix), ("nbits", nbits)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise ValueError(f"cyclic_stream: {name} must be a non-negative integer, got {value!r}")
    if nbits < prefix + PERIOD:
        raise ValueError(f"cyclic_stream: {nbits} bits do not hold the prefix of {prefix} and one period")
    pattern = prbs7(PERIOD)
    return pattern[(np.arange(nbits) - prefix) % PERIOD]
