"""PRBS checker: error count and frame offset"""

import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from reference import prbs_bits, words
from simulate import run

STREAM = prbs_bits(16 * 400 + 4000, 2)[4000:]


def word_at(bits, start):
    return int(sum(int(bits[start + index]) << index for index in range(16)))


async def start(dut, select=2):
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    dut.select.value = select
    dut.search.value = 1
    dut.word.value = 0
    dut.reference.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def feed(dut, inputs):
    """Present (word, reference) pairs, one a cycle; return the outputs each produced."""
    outputs = []
    for word, reference in inputs:
        dut.word.value = word
        dut.reference.value = reference
        await FallingEdge(dut.clk)
        outputs.append((int(dut.mismatches.value), int(dut.reference_errors.value),
                        int(dut.match.value), dut.match_offset.value.to_signed()))
    return outputs


@cocotb.test()
async def counts_errors(dut):
    """Clean words give no mismatch; each isolated bit error gives three."""
    await start(dut)
    bits = STREAM.copy()
    flipped = [40 * 16 + 3, 70 * 16 + 9, 120 * 16 + 15, 200 * 16]
    for position in flipped:
        bits[position] ^= 1
    stream = [word_at(bits, 16 * k + 5) for k in range(300)]
    outputs = await feed(dut, [(word, 0) for word in stream])
    counts = [out[0] for out in outputs]
    dut._log.info(f"mismatches after the first two words: {sum(counts[3:])} for {len(flipped)} bit errors")
    assert sum(counts[3:30]) == 0
    assert sum(counts[3:]) == 3 * len(flipped)


@cocotb.test()
async def counts_garbled(dut):
    """Words that are not the pattern give about half their bits as mismatches."""
    await start(dut)
    generator = random.Random(5)
    outputs = await feed(dut, [(generator.getrandbits(16), generator.getrandbits(16)) for _ in range(200)])
    total = sum(out[0] for out in outputs[3:])
    matches = sum(out[2] for out in outputs[6:])
    dut._log.info(f"random words: {total} mismatches in {16 * 197} bits, {matches} frame matches in 194 words")

    # 64 candidates of 16 bits match a random word with a chance of 0.1%
    assert 0.4 * 16 * 197 < total < 0.6 * 16 * 197
    assert matches <= 2


@cocotb.test()
async def finds_offset(dut):
    """A stream moved by s bits against the reference locks at offset -s, for s in -31..32."""
    await start(dut)
    for shift in range(-31, 33):
        inputs = [(word_at(STREAM, 16 * k + 48 + shift), word_at(STREAM, 16 * (k - 1) + 48))
                  for k in range(1, 12)]
        outputs = await feed(dut, inputs)
        match, offset = outputs[-1][2], outputs[-1][3]
        assert match == 1 and offset == -shift, f"shift {shift}: match {match}, offset {offset}"
        expected = word_at(STREAM, 16 * 10 + 48 + shift) ^ word_at(STREAM, 16 * 10 + 48)
        assert outputs[-1][1] == bin(expected).count("1")
    dut._log.info("offsets -32..31 found")

    # a stream 33 bits late is outside the window, and no search gives no match
    inputs = [(word_at(STREAM, 16 * k + 48 - 33), word_at(STREAM, 16 * (k - 1) + 48)) for k in range(1, 12)]
    assert (await feed(dut, inputs))[-1][2] == 0
    dut.search.value = 0
    inputs = [(word_at(STREAM, 16 * k + 48), word_at(STREAM, 16 * (k - 1) + 48)) for k in range(1, 12)]
    assert (await feed(dut, inputs))[-1][2] == 0
    dut._log.info("no match 33 bits away or without a search")


@cocotb.test()
async def prbs7_and_15(dut):
    """The two shorter polynomials are checked as well."""
    for select in (0, 1):
        await start(dut, select)
        bits = prbs_bits(16 * 100, select)
        bits[16 * 50 + 7] ^= 1
        outputs = await feed(dut, [(word_at(bits, 16 * k + 3), 0) for k in range(95)])
        assert sum(out[0] for out in outputs[3:]) == 3


def test_prbs_check():
    run("cosfex_prbs_check", "test_prbs_check_unit", Path(__file__).parent)
