"""PRBS tests"""

import numpy as np
import pytest

from cosfex.prbs import lfsr, pack_words, prbs7, prbs7_reciprocal, prbs9, prbs31, unpack_words


def as_text(bits):
    return "".join(map(str, bits))


def is_shift(pattern, other, period):
    return any(np.array_equal(np.roll(pattern[:period], shift), other[:period]) for shift in range(period))


def test_first_bits_from_all_ones():
    # Worked by hand from 1111111: the feedback stays 0 until bits 6 and 5 differ
    expected = "0000001" "0000011" "0000101" "0001111"
    bits = prbs7(len(expected), seed=0x7F)
    assert as_text(bits) == expected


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


def test_reciprocal_prbs7_first_bits_and_recurrence():
    # Worked by hand from 1111111 with bit 6 xor bit 0 fed back
    bits = prbs7_reciprocal(400, seed=0x7F)
    print(f"reciprocal PRBS7 starts {as_text(bits[:14])}")
    assert as_text(bits[:8]) == "01010100"
    index = np.arange(7, bits.size)
    assert np.array_equal(bits[index], bits[index - 7] ^ bits[index - 1])
    assert np.array_equal(bits[:127], bits[127:254]) and bits[:127].sum() == 64


def test_reciprocal_prbs7_is_prbs7_backwards_and_no_shift_of_it():
    forward = prbs7(127, seed=0x7F)
    backward = prbs7_reciprocal(127, seed=0x55)
    assert is_shift(forward[::-1], backward, 127)
    assert not is_shift(forward, backward, 127)

    # Check that no shift of one agrees with the other on more than 3/4 of a period
    agreement = max(np.count_nonzero(np.roll(forward, shift) == backward) for shift in range(127))
    print(f"best agreement of PRBS7 with its reciprocal: {agreement} of 127")
    assert agreement < 96


def test_prbs9_first_bits_period_and_runs():
    # Worked by hand from 111111111 with bit 8 xor bit 4 fed back
    bits = prbs9(3 * 511, seed=0x1FF)
    assert as_text(bits[:11]) == "00000111101"
    assert np.array_equal(bits[:511], bits[511:1022])
    assert bits[:511].sum() == 256
    assert all(not np.array_equal(bits[:511], np.roll(bits[:511], shift)) for shift in (1, 7, 73, 255))
    index = np.arange(9, bits.size)
    assert np.array_equal(bits[index], bits[index - 9] ^ bits[index - 5])
    assert max(map(len, as_text(bits[:520]).split("0"))) == 9
    assert max(map(len, as_text(bits[:520]).split("1"))) == 8


def test_prbs31_first_bits_and_recurrence():
    # From all ones, bit 27 is the first to turn zero, after 28 shifts
    bits = prbs31(200_000)
    assert as_text(bits[:31]) == "0" * 28 + "111"
    index = np.arange(31, bits.size)
    assert np.array_equal(bits[index], bits[index - 31] ^ bits[index - 28])
    print(f"PRBS31: {bits.mean():.4f} ones over {bits.size} bits")
    assert abs(bits.mean() - 0.5) < 0.005
    assert not np.array_equal(prbs31(64, seed=1), prbs31(64, seed=2))


def test_block_recurrence_matches_the_register():
    # The generator steps the register only for the first bits: check the rest bit by bit
    state, expected = 0x1A5, []
    for _ in range(300):
        feedback = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | feedback) & 0x1FF
        expected.append(feedback)
    assert list(prbs9(300, seed=0x1A5)) == expected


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


def test_bad_polynomial_and_count_raise():
    with pytest.raises(ValueError):
        lfsr(10, 7, 7, 1)
    with pytest.raises(ValueError):
        lfsr(10, 7, 0, 1)
    with pytest.raises(ValueError, match="count"):
        prbs9(-1)
    with pytest.raises(ValueError, match="seed"):
        prbs9(10, seed=512)


def test_bad_bits_raise():
    with pytest.raises(ValueError):
        pack_words([1, 0, 1])
    with pytest.raises(ValueError):
        pack_words([2, 0, 0, 0, 0, 0, 0, 0])
