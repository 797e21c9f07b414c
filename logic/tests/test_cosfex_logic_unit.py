"""Logic top: reset, training, idle and wake against a behavioural lane"""

import os
from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from simulate import run
from toy_lane import ToyLane, neighbours, receive, transmit

STATUS, COMMAND = 0x02, 0x01
TRAIN, IDLE, WAKE = 1, 2, 4
OUTPUTS = ("rdata", "tx_d", "rx_data", "rx_valid", "driver_pd_code", "driver_pu_code",
           "termination_code", "thr_hi", "thr_lo", "thr_err",
           "delay_code", "cancel_left", "cancel_right", "cancel_range", "trim_ehi", "trim_elo", "trim_ohi",
           "trim_olo", "trim_err", "cal", "force_hi", "force_lo", "rx_clock_enable",
           "rx_divider_reset", "trained", "idle", "overrange", "check_failed", "timeout")


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    dut.wdata.value = value
    dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.addr.value = address
    dut.read.value = 1
    await FallingEdge(dut.clk)
    dut.read.value = 0
    return int(dut.rdata.value)


async def start(dut, lane, restarts=()):
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
    cocotb.start_soon(Clock(dut.tx_clk2, 500, unit="ps").start())
    for name in ("addr", "wdata", "write", "read", "rx_q", "rx_e", "left_data", "right_data"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    cocotb.start_soon(transmit(dut, lane))
    cocotb.start_soon(neighbours(dut, lane))
    cocotb.start_soon(receive(dut, lane, list(restarts)))
    await ClockCycles(dut.clk, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 40)


async def wait_idle(dut, limit):
    """Words until the sequence ends, from the busy bit of STATUS."""
    for word in range(limit):
        await FallingEdge(dut.clk)
        if word > 4 and not int(dut.sequencer.busy.value):
            return word
    raise AssertionError(f"sequence still busy after {limit} words")


def latency(lane, dut_words):
    """Words from a TX word to the same word on rx_data, from a list of (cycle, word)."""
    for delay in range(4, 40):
        if all(lane.tx_words.get(cycle - delay) == word for cycle, word in dut_words):
            return delay
    return None


async def rx_words(dut, count):
    seen = []
    for _ in range(count):
        await FallingEdge(dut.clk)
        cycle = round(cocotb.utils.get_sim_time("ps")) // 1000
        if int(dut.rx_valid.value):
            seen.append((cycle, int(dut.rx_data.value)))
    return seen


@cocotb.test()
async def reset_known(dut):
    """Every output is 0 or 1 after reset, before any command."""
    lane = ToyLane()
    await start(dut, lane)
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    dut._log.info(f"outputs after reset: {len(OUTPUTS) - len(unknown)} known, unknown {unknown}")
    assert not unknown


@cocotb.test()
async def range_bit(dut):
    """cancel_range is set for a termination code below 17 in DRIVER and clear from 17 up."""
    lane = ToyLane()
    await start(dut, lane)
    assert int(dut.cancel_range.value) == 1, "the reset termination code 15 is low"
    for code, expected in ((26, 0), (7, 1), (17, 0), (16, 1), (18, 0), (15, 1), (0, 1)):
        await write(dut, 0x04, code << 10 | 16 << 5 | 16)
        await ClockCycles(dut.clk, 2)
        seen = int(dut.cancel_range.value)
        dut._log.info(f"termination code {code}: cancel_range {seen}")
        assert seen == expected and int(dut.termination_code.value) == code


@cocotb.test()
async def train_and_wake(dut):
    """Training reaches error-free aligned data; idle keeps codes; wake from eight positions."""
    # couplings in canceller codes: the right one stays in range, the left may not
    coupling = int(os.environ.get("LANE_COUPLING", "4"))
    lane = ToyLane(coupling=(0.5 * coupling, 2.5))
    positions = [7, 0, 3, 5, 1, 6, 2, 4]
    await start(dut, lane, restarts=[0] + positions)
    await write(dut, COMMAND, TRAIN)
    words = await wait_idle(dut, 20000)
    status = await read(dut, STATUS)
    codes = {name: await read(dut, address) for name, address in
             (("vref", 5), ("h1", 6), ("dlev", 7), ("delay", 8), ("left", 9), ("right", 10),
              ("latency", 0x12), ("lag", 0x13), ("scan", 0x1B), ("words", 0x1C))}
    trims = [await read(dut, address) for address in range(0x0B, 0x10)]
    dut._log.info(f"training took {words} words, status {status:#06x}, codes {codes}, trims {trims}")
    best = [lane.best_trim(slicer) for slicer in range(5)]
    found = [(t & 31) * (1 if t >> 5 else -1) for t in trims]
    dut._log.info(f"trim codes {found}, best {best}")

    if coupling > 15:
        assert int(dut.overrange.value) == 1, "coupling beyond full scale must raise overrange"
        assert codes["left"] == 15 and abs(codes["right"] - 5) <= 1
        return
    assert int(dut.trained.value) == 1 and int(dut.overrange.value) == 0
    assert int(dut.check_failed.value) == 0 and int(dut.timeout.value) == 0
    assert all(abs(f - b) <= 1 for f, b in zip(found, best))
    assert abs(codes["left"] - coupling) <= 1 and abs(codes["right"] - 5) <= 1
    assert abs(codes["h1"] - 6) <= 1 and abs(codes["vref"] - 30) <= 1
    assert words < 20000

    seen = await rx_words(dut, 300)
    trained_latency = latency(lane, seen)
    dut._log.info(f"rx_data follows the TX words {trained_latency} words later")
    assert trained_latency is not None and len(seen) == 300

    for position in positions:
        await write(dut, COMMAND, IDLE)
        await ClockCycles(dut.clk, 5)
        assert int(dut.idle.value) == 1 and int(dut.rx_clock_enable.value) == 0
        await ClockCycles(dut.clk, 100)
        await write(dut, COMMAND, WAKE)
        for wake_words in range(200):
            await FallingEdge(dut.clk)
            if int(dut.rx_valid.value):
                break
        seen = await rx_words(dut, 200)
        dut._log.info(f"restart position {position}: rx_valid after {wake_words + 1} words, "
                      f"latency {latency(lane, seen)}, align {await read(dut, 0x11):#06x}")
        assert wake_words < 64 and int(dut.timeout.value) == 0
        assert latency(lane, seen) == trained_latency


def test_reset_known():
    print("outputs after reset")
    run("cosfex_logic", "test_cosfex_logic_unit", Path(__file__).parent,
        env={"COCOTB_TEST_FILTER": "reset_known|range_bit"}, name="cosfex_logic")


@pytest.mark.parametrize("coupling", [4, 18])
def test_train_and_wake(coupling):
    print(f"training against the behavioural lane, left coupling {coupling} codes")
    run("cosfex_logic", "test_cosfex_logic_unit", Path(__file__).parent,
        env={"LANE_COUPLING": str(coupling), "COCOTB_TEST_FILTER": "train_and_wake"},
        name="cosfex_logic")
