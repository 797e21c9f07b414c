"""TX gearbox byte order and phase"""

import os
from pathlib import Path

import cocotb
import cocotb.utils
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

from simulate import run


@cocotb.test()
async def bytes_in_order(dut):
    """Low byte then high byte of every word, whichever clock edge lands first."""
    skew = int(os.environ.get("TX_SKEW_PS", "0"))
    cocotb.start_soon(Clock(dut.tx_clk2, 500, unit="ps").start())
    await Timer(1000 + skew, unit="ps")
    cocotb.start_soon(Clock(dut.clk, 1000, unit="ps").start())
    dut.rst_n.value = 0
    dut.word.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1

    # a clk-domain register presents word k after clk edge k
    presented = {}

    async def source():
        index = 1
        while True:
            await RisingEdge(dut.clk)
            await Timer(20, unit="ps")
            word = (index * 0x0101 + 0x1000 * (index & 7)) & 0xFFFF
            dut.word.value = word
            presented[word] = cocotb.utils.get_sim_time("ps")
            index += 1

    cocotb.start_soon(source())
    seen = []
    for _ in range(80):
        await RisingEdge(dut.tx_clk2)
        edge = cocotb.utils.get_sim_time("ps")
        await Timer(100, unit="ps")
        seen.append((int(dut.tx_d.value), edge))
    words = [(index * 0x0101 + 0x1000 * (index & 7)) & 0xFFFF for index in range(1, 60)]
    stream = [byte for word in words for byte in (word & 0xFF, word >> 8)]
    first = next(index for index in range(len(seen)) if seen[index][0] == stream[0])
    assert [byte for byte, _ in seen[first:first + 60]] == stream[:60]

    # each low byte leaves on the tx_clk2 edge in the middle of the cycle that presents its word
    lags = [seen[first + 2 * k][1] - presented[words[k]] for k in range(25)]
    dut._log.info(f"skew {skew} ps: low bytes leave {sorted(set(lags))} ps after their word")
    assert all(400 < lag < 600 for lag in lags)


@pytest.mark.parametrize("skew", [0, -40, 40])
def test_tx_gearbox(skew):
    print(f"clk edge {skew} ps against tx_clk2")
    run("cosfex_tx_gearbox", "test_tx_gearbox_unit", Path(__file__).parent,
        env={"TX_SKEW_PS": str(skew)}, name=f"tx_gearbox_{skew}")
