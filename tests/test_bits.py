"""Bit comparison tests"""

import numpy as np
import pytest

from cosfex.bits import BitError, compare, fewest_errors, words_to_bits
from cosfex.prbs import prbs7


def test_flipped_bit_found_at_its_place():
    sent = prbs7(600, seed=0x5A)
    received = sent[40:40 + 400].copy()
    received[123] ^= 1
    result = compare(sent, received, range(0, 80), min_bits=100)
    print(f"latency {result.latency}, {result.bit_errors} error at {result.error_positions}")
    assert result.latency == 40
    assert result.bits_compared == 400
    assert result.bit_errors == 1
    assert list(result.error_positions) == [123]


@pytest.mark.parametrize("latency", [13, 21, 1])
def test_latency_off_word_boundary(latency):
    sent = prbs7(400, seed=0x11)
    result = compare(sent, sent[latency:latency + 200], range(0, 64), min_bits=100)
    assert result.latency == latency and result.bit_errors == 0


@pytest.mark.parametrize("order", [(10, 30), (30, 10)])
def test_unequal_errors_resolved_in_either_order(order):
    sent = prbs7(400, seed=0x2C)
    received = sent[30:30 + 200].copy()
    received[[5, 77]] ^= 1
    errors_at_10 = np.count_nonzero(sent[10:210] != received)
    assert errors_at_10 > 2
    result = compare(sent, received, order, min_bits=100)
    assert result.latency == 30 and result.bit_errors == 2
    assert list(result.error_positions) == [5, 77]

    # Make latency 10 the better one
    received = sent[10:10 + 200].copy()
    received[150] ^= 1
    result = compare(sent, received, order, min_bits=100)
    assert result.latency == 10 and result.bit_errors == 1


def test_tie_with_errors_raises():
    sent = np.array([0, 1] * 100)
    received = sent[:50].copy()
    received[7] ^= 1
    with pytest.raises(BitError, match="tie"):
        compare(sent, received, [0, 2], min_bits=10)


def test_error_free_period_returns_smallest():
    sent = prbs7(600)
    result = compare(sent, sent[20:220], range(0, 300), min_bits=100)
    assert result.latency == 20 and result.bit_errors == 0


@pytest.mark.parametrize("received", [[], [0, 1, 2, 0], [0.5, 1, 0, 1], [[0, 1], [1, 0]],
                                      [0, np.nan, 1, 0]])
def test_garbled_received_raises(received):
    with pytest.raises(BitError):
        compare(prbs7(100), np.array(received), range(0, 4), min_bits=1)


def test_meaningless_cases_raise():
    sent = prbs7(300)
    with pytest.raises(BitError, match="at least 100"):
        compare(sent, sent[:99], range(0, 4), min_bits=100)
    with pytest.raises(BitError, match="cannot cover"):
        compare(sent, sent[:200], range(0, 120), min_bits=100)
    with pytest.raises(BitError, match="negative"):
        compare(sent, sent[:200], range(-3, 4), min_bits=100)
    with pytest.raises(BitError):
        compare(sent, sent[:200], [], min_bits=100)


def test_words_to_bits_q0_first():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]])
    assert list(words_to_bits(words)) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]
    with pytest.raises(BitError):
        words_to_bits(np.ones((2, 7)))
    with pytest.raises(BitError):
        words_to_bits(np.full((2, 8), 2))


@pytest.mark.parametrize("order", [(10, 30), (30, 10)])
def test_fewest_errors_scores_either_order(order):
    sent = prbs7(400, seed=0x2C)
    received = sent[30:30 + 200].copy()
    received[[5, 77, 120]] ^= 1
    assert fewest_errors(sent, received, order) == (3, 30)


def test_fewest_errors_takes_ties_and_refuses_garbage():
    sent = np.array([0, 1] * 100)
    received = sent[:50].copy()
    received[7] ^= 1
    assert fewest_errors(sent, received, [2, 0]) == (1, 0)
    with pytest.raises(BitError):
        fewest_errors(sent, received, [])
    with pytest.raises(BitError):
        fewest_errors(sent, received, [-1, 0])
    with pytest.raises(BitError):
        fewest_errors(sent, received, [180])
    with pytest.raises(BitError):
        fewest_errors(sent, np.array([0, 2, 1]), [0])
