"""PRBS7 tests"""

import numpy as np
import pytest

from cosfex.prbs import pack_words, prbs7, unpack_words


def test_first_bits_from_all_ones():
    # Worked by hand from 1111111: the feedback stays 0 until bits 6 and 5 differ
    expected = "0000001" "0000011" "0000101" "0001111"
    bits = prbs7(len(expected), seed=0x7F)
    assert "".join(map(str, bits)) == expected


def test_period_and_balance():
    bits = prbs7(3 * 127, seed=0x35)
    print(f"PRBS7 from 0x35: {bits[:127].sum()} ones in 127 bits")
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64 and np.count_nonzero(bits[:127] == 0) == 63

    # Check no shorter period and the longest run of ones
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))
    runs = "".join(map(str, bits[:127 + 7])).split("0")
    assert max(map(len, runs)) == 7


def test_seed_sets_phase():
    reference = prbs7(254, seed=0x7F)
    other = prbs7(127, seed=0x01)
    shifts = [shift for shift in range(127) if np.array_equal(reference[shift:shift + 127], other)]
    assert len(shifts) == 1


def test_pack_puts_first_bit_in_bit_zero():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1])
    assert list(pack_words(bits)) == [0x01, 0xC0]
    words = pack_words(prbs7(8 * 20))
    assert np.array_equal(unpack_words(words), prbs7(8 * 20))
    assert list(pack_words(prbs7(16))) == [0x40, 0x30]


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0, True])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError, match="seed"):
        prbs7(10, seed=seed)


def test_bad_bits_raise():
    with pytest.raises(ValueError):
        pack_words([1, 0, 1])
    with pytest.raises(ValueError):
        pack_words([2, 0, 0, 0, 0, 0, 0, 0])
