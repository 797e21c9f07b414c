"""PRBS generator against the Python reference"""

from pathlib import Path

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from reference import prbs_bits, words
from simulate import run


async def start(dut, select):
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    dut.select.value = select
    dut.load.value = 0
    dut.enable.value = 1
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def collect(dut, count):
    seen = []
    for _ in range(count):
        await FallingEdge(dut.clk)
        seen.append(int(dut.word.value))
    return seen


@cocotb.test()
async def matches_reference(dut):
    """Each polynomial from reset, and again after a load, gives the reference words."""
    for select, name in ((0, "PRBS7"), (1, "PRBS15"), (2, "PRBS31")):
        await start(dut, select)
        expected = words(prbs_bits(16 * 200, select))
        seen = await collect(dut, 200)
        dut._log.info(f"{name}: first words {[hex(w) for w in seen[:3]]}")
        assert seen == expected, f"{name} differs from the reference"

        # load restarts the pattern after one zero word
        dut.load.value = 1
        await FallingEdge(dut.clk)
        dut.load.value = 0
        assert int(dut.word.value) == 0
        seen = await collect(dut, 50)
        assert seen == expected[:50], f"{name} does not restart on load"


@cocotb.test()
async def enable_holds(dut):
    """A held generator repeats its word and continues where it stopped."""
    await start(dut, 2)
    expected = words(prbs_bits(16 * 40, 2))
    seen = await collect(dut, 10)
    dut.enable.value = 0
    held = await collect(dut, 3)
    dut.enable.value = 1
    seen += await collect(dut, 10)
    assert held == [expected[9]] * 3
    assert seen == expected[:20]


@cocotb.test()
async def prbs7_period(dut):
    """PRBS7 repeats every 127 bits and no sooner."""
    await start(dut, 0)
    bits = []
    for word in await collect(dut, 64):
        bits += [(word >> index) & 1 for index in range(16)]
    assert bits[:127] == bits[127:254]
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_reference_matches_project_prbs7():
    """The test reference agrees with the project's PRBS7 from an all-ones seed."""
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from cosfex.prbs import prbs7
    assert list(prbs_bits(300, 0)) == list(prbs7(300, seed=0x7F))


def test_prbs_gen():
    run("cosfex_prbs_gen", "test_prbs_gen_unit", Path(__file__).parent)
