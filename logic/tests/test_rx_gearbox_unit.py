"""RX gearbox FIFO across the clock crossing"""

import os
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from simulate import run


def byte_of(index):
    return (index * 37 + 11) & 0xFF


def error_of(index):
    return (index * 5 + 3) & 0xF


async def rx_source(dut, state):
    """Bytes from a counter on every rx_clk2 edge, changed just after the edge."""
    while True:
        await RisingEdge(dut.rx_clk2)
        await Timer(30, unit="ps")
        dut.rx_q.value = byte_of(state["index"])
        dut.rx_e.value = error_of(state["index"])
        state["index"] += 1


def decode(word):
    """Byte indices that a word holds, or None if the bytes are not two successive ones."""
    low, high = word & 0xFF, word >> 8
    for index in range(4096):
        if byte_of(index) == low and byte_of(index + 1) == high:
            return index
    return None


async def start(dut, phase_ps, period_fs):
    """Clocks with rx_clk2 phase_ps after clk, reset, then release the FIFO."""
    tasks = [cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())]
    dut.rst_n.value = 0
    dut.hold.value = 1
    dut.slip_hold.value = 0
    dut.slip_skip.value = 0
    dut.rx_q.value = 0
    dut.rx_e.value = 0
    if phase_ps:
        await Timer(phase_ps, unit="ps")
    tasks.append(cocotb.start_soon(Clock(dut.rx_clk2, period_fs, unit="fs").start()))
    state = {"index": 0}
    tasks.append(cocotb.start_soon(rx_source(dut, state)))
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.hold.value = 0
    return tasks


async def stop(tasks):
    for task in tasks:
        task.cancel()
    await Timer(3, unit="ns")


async def read_words(dut, count, slips=None):
    words, flags = [], 0
    for cycle in range(count):
        if slips and cycle in slips:
            setattr(getattr(dut, slips[cycle]), "value", 1)
        await FallingEdge(dut.clk)
        dut.slip_hold.value = 0
        dut.slip_skip.value = 0
        if int(dut.running.value):
            words.append((int(dut.word.value), int(dut.error_word.value)))
        flags |= int(dut.full_error.value) | int(dut.empty_error.value) << 1
    return words, flags


def check_continuous(words, log):
    first = decode(words[2][0])
    assert first is not None, "a word mixes bytes of different words"
    for offset, (word, errors) in enumerate(words[2:]):
        index = first + 2 * offset
        assert word == byte_of(index) | byte_of(index + 1) << 8, f"word {offset} lost or mixed"
        expected = 0
        for bit in range(4):
            expected |= ((error_of(index) >> bit) & 1) << (2 * bit)
            expected |= ((error_of(index + 1) >> bit) & 1) << (8 + 2 * bit)
        assert errors == expected, f"error bits of word {offset} misplaced"
    return first


@cocotb.test()
async def crossing(dut):
    """No word lost or mixed at sixteen RX phases and this frequency, and no FIFO flag."""
    period = int(os.environ["RX_PERIOD_FS"])
    lags = []
    for phase in range(0, 1000, 63):
        tasks = await start(dut, phase, period)
        words, flags = await read_words(dut, 2000)
        first = check_continuous(words, dut._log)
        lags.append(first)
        dut._log.info(f"phase {phase} ps, period {period} fs: {len(words)} words continuous "
                      f"from byte {first}, flags {flags}")
        assert flags == 0
        assert len(words) > 1980
        await stop(tasks)
    assert max(lags) - min(lags) <= 2, "the read start moved by more than one word"


@cocotb.test()
async def slips_and_restart(dut):
    """A hold slip repeats one word, a skip slip drops one, and a restart refills the FIFO."""
    tasks = await start(dut, 130, 500000)
    words, _ = await read_words(dut, 40, slips={20: "slip_hold", 30: "slip_skip"})
    indices = [decode(word) for word, _ in words[2:]]
    steps = [later - earlier for earlier, later in zip(indices, indices[1:])]
    dut._log.info(f"byte steps between words: {steps}")
    assert sorted(steps) == [0] + [2] * (len(steps) - 2) + [4]
    assert steps.index(0) < steps.index(4)

    dut.hold.value = 1
    await ClockCycles(dut.clk, 4)
    assert int(dut.running.value) == 0
    dut.hold.value = 0
    words, flags = await read_words(dut, 200)
    check_continuous(words, dut._log)
    assert flags == 0
    await stop(tasks)


@cocotb.test()
async def offset_raises_flag(dut):
    """A 1% frequency offset runs the FIFO out of margin, and a flag is raised."""
    await start(dut, 0, 505000)
    _, flags = await read_words(dut, 2000)
    dut._log.info(f"flags with the RX clock 1% slow: {flags}")
    assert flags & 2


@pytest.mark.parametrize("period", [500000, 500150, 499850])
def test_rx_gearbox(period):
    print(f"RX clock period {period} fs at sixteen phases")
    run("cosfex_rx_gearbox", "test_rx_gearbox_unit", Path(__file__).parent,
        env={"RX_PERIOD_FS": str(period), "COCOTB_TEST_FILTER": "crossing"},
        name="rx_gearbox", precision="1fs")


def test_rx_gearbox_slips():
    run("cosfex_rx_gearbox", "test_rx_gearbox_unit", Path(__file__).parent,
        env={"COCOTB_TEST_FILTER": "slips_and_restart|offset_raises_flag"},
        name="rx_gearbox", precision="1fs")
