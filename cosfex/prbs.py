"""PRBS patterns"""

import numpy as np


def lfsr(count, degree, tap, seed):
    """First count bits of the PRBS of x^degree + x^tap + 1 from a non-zero seed.

    The register shifts towards bit degree-1. Each step feeds back bit degree-1 xor bit tap-1
    into bit 0, and that new bit is the bit sent, so bit k of the stream is bit k-degree xor
    bit k-tap.
    """
    if not (isinstance(degree, int) and isinstance(tap, int) and 0 < tap < degree):
        raise ValueError(f"x^{degree} + x^{tap} + 1 is not a polynomial this generator takes")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < (1 << degree):
        raise ValueError(f"seed must be a non-zero {degree}-bit integer, not {seed!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")

    # run the register for the first degree bits
    bits = np.empty(count, dtype=np.uint8)
    state = int(seed)
    mask = (1 << degree) - 1
    for index in range(min(count, degree)):
        feedback = ((state >> (degree - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
        bits[index] = feedback

    # continue on the recurrence, tap bits at a time
    index = degree
    while index < count:
        end = min(count, index + tap)
        bits[index:end] = bits[index - degree:end - degree] ^ bits[index - tap:end - tap]
        index = end
    return bits


def prbs7(count, seed=0x7F):
    """PRBS7 on x^7 + x^6 + 1. Seed 0x7F starts 0000001 0000011 0000101."""
    return lfsr(count, 7, 6, seed)


def prbs7_reciprocal(count, seed=0x7F):
    """PRBS7 on the reciprocal polynomial x^7 + x + 1, which sends PRBS7 backwards."""
    return lfsr(count, 7, 1, seed)


def prbs9(count, seed=0x1FF):
    """PRBS9 on x^9 + x^5 + 1."""
    return lfsr(count, 9, 5, seed)


def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 on x^31 + x^28 + 1."""
    return lfsr(count, 31, 28, seed)


def pack_words(bits, width=8):
    """Pack bits into words, bit 0 of each word the first bit sent (d0 first)."""
    bits = _bit_array(bits)
    if bits.size % width:
        raise ValueError(f"{bits.size} bits do not fill whole {width}-bit words")
    weights = 1 << np.arange(width, dtype=np.int64)
    return bits.reshape(-1, width).astype(np.int64) @ weights


def unpack_words(words, width=8):
    """Bits of each word in the order sent, bit 0 first."""
    words = np.asarray(words)
    if words.ndim != 1 or not np.issubdtype(words.dtype, np.integer):
        raise ValueError("words must be a 1-D array of integers")
    if np.any(words < 0) or np.any(words >> width):
        raise ValueError(f"words do not fit in {width} bits")
    return ((words[:, None] >> np.arange(width)) & 1).astype(np.uint8).reshape(-1)


def _bit_array(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    return bits.astype(np.uint8)
