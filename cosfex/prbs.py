"""PRBS7 patterns"""

import numpy as np


def prbs7(count, seed=0x7F):
    """First count bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed.

    The register shifts towards bit 6. Each step feeds back bit 6 xor bit 5
    into bit 0, and that new bit is the bit sent. Seed 0x7F starts
    0000001 0000011 0000101.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError(f"seed must be a non-zero 7-bit integer, not {seed!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")

    bits = np.empty(count, dtype=np.uint8)
    state = int(seed)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits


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
