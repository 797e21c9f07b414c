"""Margin scan centring on synthetic eyes"""

import os
import sys
from collections import deque
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic" / "tests"))

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import ClockCycles, RisingEdge  # noqa: E402

PIPELINE = 11
CHECK_DELAY = 1


class SyntheticEye:
    """Errors a word on a diamond eye that repeats every codes_per_ui delay codes."""

    def __init__(self, codes_per_ui, centre, width_ui=0.5, ref_centre=32, half_height=10):
        self.codes_per_ui = codes_per_ui
        self.centre = centre
        self.width_ui = width_ui
        self.ref_centre = ref_centre
        self.half_height = half_height

    def errors(self, ref, code):
        phase = (code - self.centre) / self.codes_per_ui
        distance = abs(phase - round(phase))
        half_width = self.width_ui / 2 * (1 - abs(ref - self.ref_centre) / self.half_height)
        if distance < half_width:
            return 0
        return min(16, 1 + int(40 * (distance - half_width)))

    def delay_error(self, code):
        """Distance in codes from code to the nearest copy of the centre."""
        phase = (code - self.centre) / self.codes_per_ui
        return abs(phase - round(phase)) * self.codes_per_ui


async def start(dut):
    """Clock, reset and a word pipeline from the scan codes to the mismatch count."""
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    for name in ("start_centre", "start_scan", "start_point", "abort"):
        getattr(dut, name).value = 0
    dut.start_ref.value = 32
    dut.target_delay.value = 32
    dut.point_ref.value = 32
    dut.point_delay.value = 32
    dut.count_words.value = 2
    dut.point_words.value = 8
    dut.pipeline.value = PIPELINE
    dut.error_limit.value = 0
    dut.mismatches.value = 0
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)


async def drive(dut, eye, cycles_limit):
    """Feed mismatches until done; each word carries the worst of the codes the checker still sees."""
    history = deque([(32, 32)] * (PIPELINE + CHECK_DELAY + 3), maxlen=PIPELINE + CHECK_DELAY + 3)
    for cycle in range(cycles_limit):
        await RisingEdge(dut.clk)
        history.append((int(dut.scan_ref.value), int(dut.scan_delay.value)))
        codes = list(history)[:3]
        dut.mismatches.value = max(eye.errors(ref, code) for ref, code in codes)
        if int(dut.done.value):
            return cycle
    raise AssertionError(f"no result within {cycles_limit} words")


async def centre_one(dut, eye, start_ref=32, target=32, count_words=2):
    dut.start_ref.value = start_ref
    dut.target_delay.value = target
    dut.count_words.value = count_words
    dut.start_centre.value = 1
    await RisingEdge(dut.clk)
    dut.start_centre.value = 0
    words = await drive(dut, eye, 4000)
    return int(dut.result_ref.value), int(dut.result_delay.value), int(dut.found.value), words


@cocotb.test()
async def centre_sweep(dut):
    """Eye centre within one code over a full UI of positions at one delay range."""
    ranges = float(os.environ["SCAN_RANGE_UI"])
    half_height = int(os.environ.get("SCAN_HALF_HEIGHT", "10"))
    codes_per_ui = 64 / ranges
    await start(dut)
    worst_words = 0
    misses = []
    for step in range(16):
        centre = step * codes_per_ui / 16
        eye = SyntheticEye(codes_per_ui, centre, 0.5, 30, half_height)
        ref, delay, found, words = await centre_one(dut, eye)
        worst_words = max(worst_words, words)
        delay_miss = eye.delay_error(delay)
        flags = (int(dut.split.value), int(dut.narrow.value), int(dut.joined.value))
        dut._log.info(f"range {ranges} UI, centre {centre:5.1f}: delay {delay} ({delay_miss:.2f} off), "
                      f"ref {ref}, split/narrow/joined {flags}, {words} words")
        if not found or delay_miss > 1 or abs(ref - 30) > 1:
            misses.append((centre, delay, ref))
    dut._log.info(f"longest centring {worst_words} words")
    assert not misses, f"centres missed: {misses}"
    assert worst_words < 2000


@pytest.mark.parametrize("ranges", [1.0, 1.25, 1.5, 1.75, 2.0])
def test_centre_over_one_ui(ranges):
    from simulate import run
    print(f"centring over a full UI at a delay range of {ranges} UI")
    run("cosfex_margin_scan", "test_margin_scan", Path(__file__).parent,
        env={"SCAN_RANGE_UI": str(ranges), "COCOTB_TEST_FILTER": "centre_sweep"},
        name=f"margin_scan_{ranges}")
