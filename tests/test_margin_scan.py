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

    def steady(self, ref, code):
        """True where every word has no transition; only the stuck eye below has such points."""
        return False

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
    dut.steady.value = 0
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
        dut.steady.value = int(all(eye.steady(ref, code) for ref, code in codes))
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


@cocotb.test()
async def centre_one_case(dut):
    """One eye given by the environment, centred within one code."""
    ranges = float(os.environ["SCAN_RANGE_UI"])
    eye = SyntheticEye(64 / ranges, float(os.environ["SCAN_CENTRE"]), float(os.environ["SCAN_WIDTH"]),
                       30, int(os.environ["SCAN_HALF_HEIGHT"]))
    await start(dut)
    ref, delay, found, words = await centre_one(dut, eye)
    dut._log.info(f"range {ranges} UI, centre {eye.centre}: delay {delay} "
                  f"({eye.delay_error(delay):.2f} off), ref {ref}, {words} words")
    assert found and eye.delay_error(delay) <= 1 and abs(ref - 30) <= 1


class StuckEye(SyntheticEye):
    """An eye with a one-code pass just past its late edge, as noise gives it, and words of zeros,
    which the checker counts as error-free, at every reference above the eye."""

    def __init__(self, codes_per_ui, centre, blip, **shape):
        super().__init__(codes_per_ui, centre, **shape)
        self.blip = blip

    def errors(self, ref, code):
        if self.steady(ref, code) or code == self.blip and abs(ref - self.ref_centre) <= 3:
            return 0
        return super().errors(ref, code)

    def steady(self, ref, code):
        return ref > self.ref_centre + self.half_height


@cocotb.test()
async def edge_noise_and_stuck_words(dut):
    """A one-code pass beside the eye gives no false codes per UI, and words of zeros above the
    eye pass no point: the eye met on the link model, where both moved the centre to a closed
    delay and the reference to the top of the DAC."""
    await start(dut)
    eye = StuckEye(40, 22.5, blip=30, width_ui=0.3, ref_centre=30, half_height=6)
    ref, delay, found, words = await centre_one(dut, eye)
    dut._log.info(f"eye at 22.5 with a pass at 30: delay {delay}, ref {ref}, found {found}, "
                  f"codes per UI {int(dut.codes_per_ui.value)}, {words} words")
    assert found and eye.delay_error(delay) <= 1 and abs(ref - 30) <= 1


@cocotb.test()
async def half_code_centre(dut):
    """A passing run with an even number of codes centres on the later of its two middle codes."""
    await start(dut)
    for centre, expected in ((20.0, 20), (20.5, 21)):
        eye = SyntheticEye(48, centre, 0.5, 30, 10)
        ref, delay, found, _ = await centre_one(dut, eye, target=20)
        dut._log.info(f"eye centred at {centre}: delay {delay}, ref {ref}")
        assert found and delay == expected and ref == 30


@cocotb.test()
async def closed_eye(dut):
    """An eye that is closed at every point gives no centre."""
    await start(dut)
    eye = SyntheticEye(48, 10, width_ui=0.5, ref_centre=30, half_height=0.5)
    _, _, found, words = await centre_one(dut, eye, start_ref=40)
    dut._log.info(f"closed eye: found {found} after {words} words")
    assert found == 0


@cocotb.test()
async def nearest_copy(dut):
    """With two copies of the eye in range, the one nearer the target delay is taken."""
    await start(dut)
    eye = SyntheticEye(32, 6, width_ui=0.5, ref_centre=30)
    results = []
    for target in (4, 40, 60):
        _, delay, found, _ = await centre_one(dut, eye, target=target)
        results.append(delay)
        nearest = min((6, 38), key=lambda copy: abs(copy - target))
        assert found and abs(delay - nearest) <= 1
    dut._log.info(f"targets 4, 40, 60 give delays {results}")


@cocotb.test()
async def bist_scan(dut):
    """The 2-D scan counts the passing points of a known eye, and its row and column."""
    await start(dut)
    eye = SyntheticEye(40, 20, width_ui=0.5, ref_centre=30, half_height=8)
    expected = sum(eye.errors(ref, code) == 0 for ref in range(64) for code in range(64))
    row = sum(eye.errors(30, code) == 0 for code in range(64))
    column = sum(eye.errors(ref, 20) == 0 for ref in range(64))
    dut.start_ref.value = 30
    dut.target_delay.value = 20
    dut.count_words.value = 1
    dut.start_scan.value = 1
    await RisingEdge(dut.clk)
    dut.start_scan.value = 0
    words = await drive(dut, eye, 40000)
    seen = (int(dut.pass_points.value), int(dut.width.value), int(dut.height.value))
    dut._log.info(f"2-D scan in {words} words: passing points, width, height {seen}, "
                  f"expected {(expected, row, column)}")
    assert seen == (expected, row, column)


@cocotb.test()
async def bist_point(dut):
    """One point counts the mismatches of its dwell words."""
    await start(dut)
    eye = SyntheticEye(40, 20, width_ui=0.5, ref_centre=30, half_height=8)
    for ref, code, dwell in ((30, 20, 8), (30, 36, 8), (50, 20, 20)):
        dut.point_ref.value = ref
        dut.point_delay.value = code
        dut.point_words.value = dwell
        dut.start_point.value = 1
        await RisingEdge(dut.clk)
        dut.start_point.value = 0
        await drive(dut, eye, 1000)
        errors = int(dut.point_errors.value)
        dut._log.info(f"point ({ref}, {code}) over {dwell} words: {errors} errors")
        assert errors == dwell * eye.errors(ref, code)


@pytest.mark.parametrize("ranges,half_height", [(1.0, 10), (1.25, 10), (1.5, 10), (1.75, 10),
                                                (2.0, 10), (1.05, 4), (1.1, 4), (1.15, 4)])
def test_centre_over_one_ui(ranges, half_height):
    from simulate import run
    print(f"centring over a full UI at a delay range of {ranges} UI, eye {2 * half_height} codes high")
    run("cosfex_margin_scan", "test_margin_scan", Path(__file__).parent,
        env={"SCAN_RANGE_UI": str(ranges), "SCAN_HALF_HEIGHT": str(half_height),
             "COCOTB_TEST_FILTER": "centre_sweep"},
        name="margin_scan")


@pytest.mark.xfail(strict=True, reason="a flat eye (8 codes tall) split across the ends of a 1.15 UI "
                   "range has no complete copy at any level, so the ends are joined with the codes "
                   "per UI bounded only by the range; a survey of 4032 eyes over 1 to 2 UI missed "
                   "4 such cases, by up to 1.9 codes")
def test_flat_split_eye_miss():
    from simulate import run
    print("flat eye split across the ends of a 1.15 UI range")
    run("cosfex_margin_scan", "test_margin_scan", Path(__file__).parent,
        env={"SCAN_RANGE_UI": "1.15", "SCAN_HALF_HEIGHT": "4", "SCAN_WIDTH": "0.65",
             "SCAN_CENTRE": str(2 * 64 / 1.15 / 32),
             "COCOTB_TEST_FILTER": "centre_one_case"},
        name="margin_scan_one")


def test_scan_engine_cases():
    from simulate import run
    print("noise beside the eye and words of zeros, closed eye, nearest copy, 2-D scan and single point")
    run("cosfex_margin_scan", "test_margin_scan", Path(__file__).parent,
        env={"COCOTB_TEST_FILTER": "edge_noise_and_stuck_words|half_code_centre|closed_eye|nearest_copy|"
                                   "bist_scan|bist_point"},
        name="margin_scan_cases")
