"""Python references for the logic's unit tests"""

import numpy as np

POLYNOMIALS = {0: (7, 6), 1: (15, 14), 2: (31, 28), 3: (31, 28)}


def prbs_bits(count, select=2):
    """Bits of the pattern from an all-ones history, s[n] = s[n-a] ^ s[n-b]."""
    first, second = POLYNOMIALS[select]
    history = [1] * 31
    bits = []
    for _ in range(count):
        bit = history[-first] ^ history[-second]
        history.append(bit)
        bits.append(bit)
    return np.array(bits, dtype=np.uint8)


def words(bits):
    """16-bit words, bit 0 first."""
    bits = np.asarray(bits).reshape(-1, 16).astype(np.int64)
    return list(bits @ (1 << np.arange(16)))


def bits_of(word):
    return [(int(word) >> index) & 1 for index in range(16)]
