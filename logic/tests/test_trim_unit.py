"""Trim search on slicers with known offset tables"""

import random
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from simulate import run

PIPELINE = 9
NOISE = 1e-3
SLICERS = ("ehi", "elo", "ohi", "olo", "err")


def offset_table(untrimmed, step_up, step_down, bow=0.0):
    """Offset (V) at each signed code -31..31: positive codes move the trip point up."""
    table = {}
    for code in range(-31, 32):
        step = step_up if code > 0 else step_down
        table[code] = untrimmed + code * step + bow * code * abs(code) / 31
    return table


def signed_code(field):
    magnitude = field & 31
    return magnitude if field >> 5 else -magnitude


def best_code(table):
    return min(table, key=lambda code: abs(table[code]))


async def trim_once(dut, tables, generator):
    """Run one search against the slicer model and return the signed codes it found."""
    history = deque([(0, 0, 0)] * (PIPELINE + 1), maxlen=PIPELINE + 1)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for cycle in range(2000):
        trim = int(dut.trim.value)
        history.append((trim, int(dut.force_hi.value), int(dut.force_lo.value)))
        trim, force_hi, force_lo = history[0]
        codes = [signed_code((trim >> (6 * index)) & 63) for index in range(5)]

        # in cal mode each slicer sees its own threshold: 1 when its offset is below zero
        def decide(index):
            return int(tables[index][codes[index]] + generator.gauss(0, NOISE) < 0)

        data = errors = 0
        for bit in range(16):
            if bit % 2 == 0:
                slicer = 0 if force_hi else 1 if force_lo else generator.randrange(2)
                errors |= decide(4) << bit
            else:
                slicer = 2 if force_hi else 3 if force_lo else generator.randrange(2) + 2
            data |= decide(slicer) << bit
        dut.data_word.value = data
        dut.error_word.value = errors
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            trim = int(dut.trim.value)
            return [signed_code((trim >> (6 * index)) & 63) for index in range(5)], cycle
    raise AssertionError("trim did not finish")


@cocotb.test()
async def converges(dut):
    """Every slicer ends within one code of its smallest residual offset."""
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.pipeline.value = PIPELINE
    dut.initial_trim.value = 0
    dut.data_word.value = 0
    dut.error_word.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    generator = random.Random(11)
    cases = [
        [offset_table(-0.037, 0.0040, 0.0040), offset_table(0.052, 0.0038, 0.0042),
         offset_table(0.0013, 0.0041, 0.0039), offset_table(-0.0905, 0.0040, 0.0036, 0.0004),
         offset_table(0.0211, 0.0044, 0.0037)],
        [offset_table(0.118, 0.0042, 0.0041), offset_table(-0.006, 0.0035, 0.0045),
         offset_table(-0.0638, 0.0039, 0.0043, -0.0003), offset_table(0.0, 0.004, 0.004),
         offset_table(0.0758, 0.0041, 0.0036)],
    ]
    for tables in cases:
        found, words = await trim_once(dut, tables, generator)
        for name, table, code in zip(SLICERS, tables, found):
            best = best_code(table)
            dut._log.info(f"{name}: untrimmed {1e3 * table[0]:+6.1f} mV, code {code:+3d} "
                          f"({1e3 * table[code]:+5.1f} mV), best {best:+3d}")
            assert abs(code - best) <= 1
        dut._log.info(f"five slicers trimmed in {words} words")
        assert words < 1200


@cocotb.test()
async def out_of_range(dut):
    """An offset beyond the range ends at the end of the range, with the sign that reduces it."""
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.abort.value = 0
    dut.pipeline.value = PIPELINE
    dut.initial_trim.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    tables = [offset_table(-0.2, 0.004, 0.004), offset_table(0.2, 0.004, 0.004)] + \
             [offset_table(0.0, 0.004, 0.004)] * 3
    found, _ = await trim_once(dut, tables, random.Random(2))
    assert found[0] == 31 and found[1] == -31


def test_trim():
    run("cosfex_trim", "test_trim_unit", Path(__file__).parent)
