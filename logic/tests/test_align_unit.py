"""Aligner at every offset and word delay"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

import numpy as np

from simulate import run

GENERATOR = np.random.default_rng(3)
STREAM = GENERATOR.integers(0, 2, 16 * 80)
ERRORS = GENERATOR.integers(0, 2, 16 * 80)


def word_at(bits, start):
    return int(sum(int(bits[start + index]) << index for index in range(16)))


@cocotb.test()
async def every_position(dut):
    """Position p gives the stream from bit p of the window, the same for data and errors."""
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    dut.position.value = 0
    dut.data_in.value = 0
    dut.error_in.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    starts = []
    for position in range(48):
        dut.position.value = position
        outputs = []
        for k in range(20):
            dut.data_in.value = word_at(STREAM, 16 * k)
            dut.error_in.value = word_at(ERRORS, 16 * k)
            await FallingEdge(dut.clk)
            outputs.append((int(dut.data_out.value), int(dut.error_out.value)))

        # find where output word 10 starts in the input stream
        found = [start for start in range(0, 16 * 18) if word_at(STREAM, start) == outputs[10][0]]
        assert len(found) == 1, f"position {position}: output word not found once in the stream"
        starts.append(found[0])
        for k in range(6, 20):
            assert outputs[k][0] == word_at(STREAM, found[0] + 16 * (k - 10))
            assert outputs[k][1] == word_at(ERRORS, found[0] + 16 * (k - 10))
    dut._log.info(f"output word 10 starts at input bits {starts}")

    # one more bit of lateness for each step of position, over three words
    assert [start - starts[0] for start in starts] == list(range(48))
    assert starts[0] == 16 * 7


def test_align():
    run("cosfex_align", "test_align_unit", Path(__file__).parent)
