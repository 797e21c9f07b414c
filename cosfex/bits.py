"""Bit comparison after latency search"""

from dataclasses import dataclass

import numpy as np


class BitError(ValueError):
    """The bit streams cannot be compared without ambiguity."""


@dataclass(frozen=True)
class Comparison:
    """Result of compare. Received bit k was sent as bit k + latency."""

    latency: int
    bits_compared: int
    bit_errors: int
    error_positions: np.ndarray


def compare(sent, received, latencies, min_bits):
    """Find the latency that best aligns received with sent, and count errors.

    Received bit k is compared with sent bit k + latency for every candidate
    latency (any integers, in any order), so sent must hold
    len(received) + max(latencies) bits. Every received bit is compared at
    every candidate. The candidate with fewest errors wins. A tie among
    error-free candidates (a periodic pattern) returns the smallest latency,
    and a tie with errors is refused. error_positions index received.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    candidates = np.unique(np.asarray(list(latencies)))
    if candidates.size == 0 or not np.issubdtype(candidates.dtype, np.integer):
        raise BitError("latencies must be a non-empty set of integers")
    if received.size < min_bits:
        raise BitError(f"only {received.size} received bits, at least {min_bits} are needed")
    if candidates[0] < 0:
        raise BitError(f"latency {candidates[0]} is negative")
    if sent.size < received.size + candidates[-1]:
        raise BitError(f"{sent.size} sent bits cannot cover {received.size} received bits "
                       f"at latency {candidates[-1]}")

    # Count errors at each candidate
    errors = np.array([np.count_nonzero(sent[latency:latency + received.size] != received)
                       for latency in candidates])
    best = np.flatnonzero(errors == errors.min())
    if best.size > 1 and errors.min() > 0:
        raise BitError(f"latencies {', '.join(map(str, candidates[best]))} tie "
                       f"at {errors.min()} errors")

    latency = int(candidates[best[0]])
    positions = np.flatnonzero(sent[latency:latency + received.size] != received)
    return Comparison(latency=latency, bits_compared=int(received.size),
                      bit_errors=int(positions.size), error_positions=positions)


def fewest_errors(sent, received, latencies):
    """Fewest errors of received against sent over the latencies, and the first latency that gives them.

    Unlike compare, a tie is no error here: this scores how well a stream fits, as when a
    neighbour's stream is held against the received bits.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    candidates = np.unique(np.asarray(list(latencies)))
    if candidates.size == 0 or not np.issubdtype(candidates.dtype, np.integer) or candidates[0] < 0:
        raise BitError("latencies must be a non-empty set of non-negative integers")
    if sent.size < received.size + candidates[-1]:
        raise BitError(f"{sent.size} sent bits cannot cover {received.size} received bits "
                       f"at latency {candidates[-1]}")
    errors = np.array([np.count_nonzero(sent[latency:latency + received.size] != received)
                       for latency in candidates])
    best = int(np.argmin(errors))
    return int(errors[best]), int(candidates[best])


def words_to_bits(words, width=8):
    """Bit stream from deserialiser words, one word a row, q0 (first bit) in column 0."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != width:
        raise BitError(f"words must be an array of shape (count, {width}), not {words.shape}")
    return _bits(words.reshape(-1), "words")


def _bits(bits, label):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise BitError(f"{label} must be a non-empty 1-D array of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise BitError(f"{label} holds values other than 0 and 1")
    return bits.astype(np.uint8)
