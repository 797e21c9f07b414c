"""Register block: reset values, writes, commands and sequencer ownership"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from simulate import run

RESET = {0x00: 0xC0F5, 0x03: 0x0002, 0x04: 0x3E10, 0x05: 32, 0x06: 8, 0x07: 20, 0x08: 32,
         0x09: 0, 0x0A: 0, 0x0B: 0, 0x0F: 0, 0x10: 8, 0x11: 0x0200, 0x12: 0x080C,
         0x14: 0x0063, 0x15: 0x2020, 0x16: 8}
WRITABLE = {0x03: (0x0073, 0x0051), 0x04: (0x7FFF, 0x4E6B), 0x05: (0x3F, 0x2A), 0x06: (0x3F, 0x3D),
            0x07: (0x3F, 0x11), 0x08: (0x3F, 0x05), 0x09: (0x1F, 0x13), 0x0A: (0x1F, 0x0C),
            0x0B: (0x3F, 0x25), 0x0C: (0x3F, 0x1E), 0x0D: (0x3F, 0x2F), 0x0E: (0x3F, 0x01),
            0x0F: (0x3F, 0x3A), 0x10: (0x3F, 0x07), 0x11: (0x1F3F, 0x0C23), 0x12: (0x1F1F, 0x0A0B),
            0x14: (0x0FFF, 0x0264), 0x15: (0x3F3F, 0x1122), 0x16: (0xFF, 0x40)}


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    for name in ("addr", "wdata", "write", "read", "busy", "update_vref", "update_h1", "update_dlev",
                 "update_delay", "update_cancel", "update_trim", "update_align", "update_latency",
                 "new_vref", "new_h1", "new_dlev", "new_delay", "new_cancel_left", "new_cancel_right",
                 "new_trim", "new_align", "new_reference_lag", "new_pipeline", "new_neighbour_delay",
                 "status", "lags", "bist_errors", "bist_pass", "bist_width", "bist_height", "errors",
                 "scan_result", "train_words"):
        getattr(dut, name).value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def write(dut, address, value):
    dut.addr.value = address
    dut.wdata.value = value
    dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0


async def read(dut, address):
    dut.addr.value = address
    dut.read.value = 1
    await FallingEdge(dut.clk)
    dut.read.value = 0
    return int(dut.rdata.value)


@cocotb.test()
async def reset_and_write(dut):
    """Reset values read back; every writable field holds exactly its bits."""
    await start(dut)
    for address, value in RESET.items():
        assert await read(dut, address) == value, f"reset value at {address:#04x}"
    for address, (mask, value) in WRITABLE.items():
        await write(dut, address, 0xFFFF)
        assert await read(dut, address) == mask, f"field mask at {address:#04x}"
        await write(dut, address, value)
        assert await read(dut, address) == value
    dut._log.info(f"{len(RESET)} reset values and {len(WRITABLE)} writable registers checked")


@cocotb.test()
async def commands_and_ownership(dut):
    """A command is one cycle wide; while busy only the sequencer changes the codes."""
    await start(dut)
    await write(dut, 0x01, 0x0011)
    pulses = (int(dut.cmd_train.value), int(dut.cmd_bist_scan.value))
    await FallingEdge(dut.clk)
    assert pulses == (1, 1) and int(dut.cmd_train.value) == 0

    dut.busy.value = 1
    await write(dut, 0x05, 11)
    assert await read(dut, 0x05) == 32, "a code changed while busy"
    await write(dut, 0x04, 0x2C43)
    assert await read(dut, 0x04) == 0x2C43, "the driver and termination codes are always writable"
    dut.new_vref.value = 44
    dut.update_vref.value = 1
    await FallingEdge(dut.clk)
    dut.update_vref.value = 0
    assert await read(dut, 0x05) == 44
    dut.busy.value = 0

    dut.status.value = 0x5A5A
    dut.train_words.value = 1234
    dut.lags.value = 0xE1
    assert await read(dut, 0x02) == 0x5A5A
    assert await read(dut, 0x1C) == 1234
    assert await read(dut, 0x13) == 0xE1
    assert await read(dut, 0x7F) == 0


@cocotb.test()
async def trained_code_writes(dut):
    """Every write to a trained code, or to DRIVER, while no sequence runs marks a code
    written; other registers and writes while busy do not."""
    await start(dut)
    trained = {0x04, 0x05, 0x06, 0x07, 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D, 0x0E, 0x0F, 0x11, 0x12}
    for busy in (0, 1):
        dut.busy.value = busy
        for address in range(0x20):
            if address == 0x01:
                continue
            dut.addr.value = address
            dut.wdata.value = 0
            dut.write.value = 1
            await Timer(100, unit="ps")
            seen = int(dut.code_written.value)
            await FallingEdge(dut.clk)
            dut.write.value = 0
            wanted = int(address in trained and not busy)
            assert seen == wanted, f"code_written {seen} for a write to {address:#04x}, busy {busy}"
            await FallingEdge(dut.clk)
            assert int(dut.code_written.value) == 0
    dut._log.info(f"{len(trained)} trained-code registers mark a write, the rest and busy writes do not")


def test_regs():
    run("cosfex_regs", "test_regs_unit", Path(__file__).parent)
