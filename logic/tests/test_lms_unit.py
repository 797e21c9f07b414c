"""LMS sign updates on built sequences with a known answer"""

import os
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
import pytest
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from simulate import run

LATENCY = 10

# the lags that the last adapt() saw the engine hold, word by word
HELD_LAGS = []


def word(bits, index):
    return int(np.dot(bits[16 * index:16 * index + 16], 1 << np.arange(16)))


def signed6(value):
    return value - 64 if value & 32 else value


def gain(field):
    return -(field & 15) if field & 16 else field & 15


class Lane:
    """Samples in DAC codes about the reference: ones at level c0 and tap c1, zeros at -level_zero
    with tap tap_zero (the ones' by default), FEXT k times the neighbour transition at its lag,
    less the canceller's gain times the same transition."""

    def __init__(self, seed, level, tap, coupling, lags, odd=False, noise=0.5, words=12000, spread=None,
                 quiet=False, level_zero=None, tap_zero=None):
        generator = np.random.default_rng(seed)
        self.generator = generator
        self.data = generator.integers(0, 2, 16 * words)
        self.neighbours = [generator.integers(0, 2, 16 * words) for _ in range(2)]
        if quiet:
            self.neighbours = [np.zeros(16 * words, dtype=np.int64) for _ in range(2)]
        self.level, self.tap, self.coupling, self.lags = level, tap, coupling, lags
        self.level_zero = level if level_zero is None else level_zero
        self.tap_zero = tap if tap_zero is None else tap_zero
        self.mask = 0xAAAA if odd else 0x5555
        self.noise = noise
        # FEXT of one side at further lags, which the canceller does not reach: {side: {lag: k}}
        self.spread = spread or {}

    def errors(self, index, phase_high, zeros, h1, dlev, dlev_zero, gains):
        threshold = (-dlev_zero if zeros else dlev) + (h1 if phase_high else -h1)
        result = 0
        for bit in range(16):
            if not (self.mask >> bit) & 1:
                continue
            n = 16 * index + bit
            if self.data[n] == zeros:
                continue
            previous = 2 * self.data[n - 1] - 1
            if zeros:
                sample = -self.level_zero + self.tap_zero * previous
            else:
                sample = self.level + self.tap * previous
            for side in range(2):
                lag = self.lags[side]
                stream = self.neighbours[side]
                transition = int(stream[n + lag]) - int(stream[n + lag - 1])
                sample += (gains[side] - self.coupling[side]) * transition
                for other, coupling in self.spread.get(side, {}).items():
                    sample -= coupling * (int(stream[n + other]) - int(stream[n + other - 1]))
            sample += self.generator.normal(0, self.noise)
            result |= int(sample > threshold) << bit
        return result


async def start(dut):
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    for name in ("load", "enable", "lag_search", "adapt_gains", "average", "average_gains", "apply_average"):
        getattr(dut, name).value = 0
    dut.latency.value = LATENCY
    dut.pattern.value = 0
    dut.error.value = 0
    dut.error_mask.value = 0x5555
    dut.left_next.value = 0
    dut.right_next.value = 0
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def adapt(dut, lane, h1, dlev, gains, search_words=3500, lms_words=4000, search=True):
    """Load, search the lags, then adapt everything; return the trace of h1, dlev and gains."""
    dut.h1_initial.value = h1 & 63
    dut.dlev_initial.value = dlev
    dut.left_initial.value = (16 | -gains[0]) if gains[0] < 0 else gains[0]
    dut.right_initial.value = (16 | -gains[1]) if gains[1] < 0 else gains[1]
    dut.error_mask.value = lane.mask
    dut.load.value = 1
    dut.enable.value = 1
    dut.lag_search.value = int(search)
    history = deque(maxlen=LATENCY + 1)
    trace = []
    lags = []
    lag_seen = None
    end = search_words + lms_words
    index = 1
    while index < end:
        index += 1
        outputs = (int(dut.phase_high.value), int(dut.phase_zeros.value), signed6(int(dut.h1.value)),
                   int(dut.dlev.value), int(dut.dlev_zero.value),
                   (gain(int(dut.cancel_left.value)), gain(int(dut.cancel_right.value))))
        history.append(outputs)
        # the pattern is the reference copy, which lines up with the error word before it
        dut.pattern.value = word(lane.data, index - 1)
        dut.error.value = lane.errors(index, *history[0]) if len(history) > LATENCY else 0
        dut.left_next.value = word(lane.neighbours[0], index)
        dut.right_next.value = word(lane.neighbours[1], index)
        await FallingEdge(dut.clk)
        dut.load.value = 0
        if int(dut.lag_done.value):
            lag_seen = (dut.left_lag.value.to_signed(), dut.right_lag.value.to_signed())
            sums = [[int(getattr(dut, f"{side}_lag_sum")[trial].value.to_signed()) for trial in range(9)]
                    for side in ("left", "right")]
            dut._log.info(f"lag search done after {index} words, sums from lag -4 {sums}")
            dut.lag_search.value = 0
            dut.adapt_gains.value = 1
            end = index + lms_words
        elif index == search_words and lag_seen is None and search:
            raise AssertionError(f"no lag found within {search_words} words")
        dut.average.value = int(lag_seen is not None and index >= end - 768)
        dut.average_gains.value = int(lag_seen is not None and index >= end - 2048)
        trace.append((outputs[2], outputs[3], outputs[5]))
        lags.append((dut.left_lag.value.to_signed(), dut.right_lag.value.to_signed()))

    # the codes kept are the averages over the last updates
    dut.enable.value = 0
    dut.adapt_gains.value = 0
    dut.average.value = 0
    dut.average_gains.value = 0
    dut.apply_average.value = 1
    await FallingEdge(dut.clk)
    dut.apply_average.value = 0
    await FallingEdge(dut.clk)
    trace.append((signed6(int(dut.h1.value)), int(dut.dlev.value),
                  (gain(int(dut.cancel_left.value)), gain(int(dut.cancel_right.value)))))
    HELD_LAGS[:] = lags
    return trace, lag_seen


def lag_steps(lags):
    """The lags of one side in the order they were held, repeats removed."""
    steps = []
    for lag in lags:
        if not steps or steps[-1] != lag:
            steps.append(lag)
    return steps


@cocotb.test()
async def converges(dut):
    """h1, dlev and both gains reach the lane's values within one code; lags found."""
    preset = int(os.environ.get("LMS_H1_PRESET", "0"))
    odd = bool(int(os.environ.get("LMS_ODD", "0")))
    await start(dut)
    lane = Lane(7, level=22, tap=7, coupling=(6, 9), lags=(1, -2), odd=odd)
    trace, lags = await adapt(dut, lane, h1=preset, dlev=14, gains=(0, 0))
    h1, dlev, gains = trace[-1]
    dut._log.info(f"h1 from {preset}: {h1} (lane 7), dlev {dlev} (22), gains {gains} (6, 9), lags {lags} (1, -2)")
    for at in (500, 1000, 2000, 3000):
        dut._log.info(f"  after {at} words: h1 {trace[at][0]}, dlev {trace[at][1]}, gains {trace[at][2]}")
    assert lags == (1, -2)
    assert abs(h1 - 7) <= 1 and abs(dlev - 22) <= 1
    assert abs(gains[0] - 6) <= 1 and abs(gains[1] - 9) <= 1
    assert int(dut.left_saturated.value) == 0 and int(dut.right_saturated.value) == 0


@cocotb.test()
async def ones_and_zeros(dut):
    """With a post-cursor of 6 codes among ones and 9 among zeros, h1 settles between them,
    where the data slicers' thresholds want it, and dlev on the ones' level."""
    await start(dut)
    lane = Lane(17, level=22, tap=6, coupling=(4, 5), lags=(0, 1), level_zero=18, tap_zero=9)
    trace, lags = await adapt(dut, lane, h1=0, dlev=14, gains=(0, 0))
    h1, dlev, gains = trace[-1]
    dut._log.info(f"h1 {h1} (ones 6, zeros 9), dlev {dlev} (22), gains {gains} (4, 5), lags {lags}")
    assert h1 in (7, 8) and abs(dlev - 22) <= 1
    assert abs(gains[0] - 4) <= 1 and abs(gains[1] - 5) <= 1


@cocotb.test()
async def saturates(dut):
    """Coupling beyond full scale pins a gain at +15 and flags it; the other stays clear."""
    await start(dut)
    lane = Lane(9, level=22, tap=7, coupling=(24, 9), lags=(0, 1))
    trace, lags = await adapt(dut, lane, h1=7, dlev=22, gains=(0, 0))
    gains = trace[-1][2]
    dut._log.info(f"gains {gains} with the left coupling at 24 codes, lags {lags}")
    # The left gain saturates at lag 0, tries lag 1 or -1, where it saturates the other way,
    # and returns to lag 0
    left_steps = lag_steps(lag[0] for lag in HELD_LAGS)
    dut._log.info(f"left lags held in the LMS: {left_steps}")
    assert left_steps[-3:] in ([0, 1, 0], [0, -1, 0])
    # the left residual of nine codes makes the right gain wander by a code or two
    assert gains[0] == 15 and abs(gains[1] - 9) <= 2
    assert int(dut.left_saturated.value) == 1 and int(dut.right_saturated.value) == 0


@cocotb.test()
async def near_full_scale(dut):
    """A coupling of 1.2 times full scale keeps its gain at +15 through the dither and is
    flagged; one of 0.8 times full scale settles within a code of 12 and is not."""
    await start(dut)
    lane = Lane(11, level=22, tap=7, coupling=(18, 12), lags=(0, 1))
    trace, lags = await adapt(dut, lane, h1=7, dlev=22, gains=(0, 0))
    last = [row[2] for row in trace[-800:-1]]
    dut._log.info(f"gains {trace[-1][2]} at couplings 18 and 12, lags {lags}; over the last 800 words "
                  f"left {min(g[0] for g in last)}..{max(g[0] for g in last)}, "
                  f"right {min(g[1] for g in last)}..{max(g[1] for g in last)}")
    assert trace[-1][2][0] == 15 and abs(trace[-1][2][1] - 12) <= 1
    assert int(dut.left_saturated.value) == 1 and int(dut.right_saturated.value) == 0


@cocotb.test()
async def follows_the_canceller(dut):
    """FEXT that correlates more one bit later than at the canceller's lag, as at the fast
    corner's later sampling phases: the lag kept is the canceller's, and neither gain runs to
    the rail, where a search on the FEXT alone takes the later lag and runs the gain to +15."""
    await start(dut)
    lane = Lane(5, level=22, tap=7, coupling=(4, 6), lags=(0, -1), spread={0: {1: 6}})
    trace, lags = await adapt(dut, lane, h1=7, dlev=22, gains=(0, 0))
    gains = trace[-1][2]
    dut._log.info(f"gains {gains}, lags {lags} (0, -1), left FEXT 4 codes at lag 0 and 6 at lag 1")
    assert lags == (0, -1)
    assert abs(gains[0]) < 14 and abs(gains[1] - 6) <= 1
    assert int(dut.left_saturated.value) == 0 and int(dut.right_saturated.value) == 0


@cocotb.test()
async def gain_with_fext_spread(dut):
    """The same lane: the left gain must end within one code of 10, where the summed-lag rule
    balances. The gain follows the error signs at lag 0 and lag 1 alike, while this canceller
    acts at lag 0 alone, so the residual is (g - 4) at lag 0 and -6 at lag 1. On the transitions
    that the two lags share, the error signs balance only where the two residuals are equal in
    size, at g - 4 = 6. The push towards 10 needs noise beyond g - 4 codes, so the gain wanders
    between 6 and 15 and ends at 7 here. The tallest eye of this lane is at gains -2 to 4."""
    await start(dut)
    lane = Lane(5, level=22, tap=7, coupling=(4, 6), lags=(0, -1), spread={0: {1: 6}})
    trace, lags = await adapt(dut, lane, h1=7, dlev=22, gains=(0, 0))
    gains = trace[-1][2]
    dut._log.info(f"left gain {gains[0]} against 10 from the summed-lag rule, lags {lags}")
    assert abs(gains[0] - 10) <= 1


@cocotb.test()
async def quiet_neighbours(dut):
    """Neighbours that never toggle give nine equal sums, and both lags stay at 0."""
    await start(dut)
    lane = Lane(13, level=22, tap=7, coupling=(6, 9), lags=(2, -3), quiet=True)
    trace, lags = await adapt(dut, lane, h1=7, dlev=22, gains=(0, 0), lms_words=1200)
    dut._log.info(f"quiet neighbours: lags {lags}, gains {trace[-1][2]}")
    assert lags == (0, 0) and trace[-1][2] == (0, 0)


# Monte Carlo of the lag choice: random lags and couplings, and on half the trials more FEXT one
# bit after the canceller's lag, as at a late sampling phase
LAG_TRIALS = 24
LAG_SEED = 200


@cocotb.test()
async def lag_choice_monte_carlo(dut):
    """Over fixed seeds, the search keeps the canceller's lag on every side of every trial."""
    await start(dut)
    draw = np.random.default_rng(LAG_SEED)
    right = 0
    misses = []
    for trial in range(LAG_TRIALS):
        lags = tuple(int(lag) for lag in draw.integers(-3, 4, 2))
        coupling = tuple(float(value) for value in draw.uniform(0.5, 3.0, 2))
        late = draw.uniform(0.0, 1.5) * coupling[0] if trial % 2 else 0.0
        lane = Lane(LAG_SEED + trial, level=22, tap=7, coupling=coupling, lags=lags,
                    spread={0: {lags[0] + 1: late}} if late else None)
        _, found = await adapt(dut, lane, h1=7, dlev=22, gains=(0, 0), lms_words=0)
        hits = sum(a == b for a, b in zip(found, lags))
        right += hits
        if hits < 2:
            misses.append((trial, lags, found))
        dut._log.info(f"trial {trial}: lags {lags}, found {found}, couplings "
                      f"{coupling[0]:.1f}/{coupling[1]:.1f}, left FEXT one bit late {late:.1f}")
    dut._log.info(f"{right} of {2 * LAG_TRIALS} lags found; misses {misses}")
    assert right == 2 * LAG_TRIALS


@cocotb.test()
async def single_signs(dut):
    """Errors always above the 11 level and below the 01 level walk h1 up one code a block pair."""
    await start(dut)
    lane = Lane(3, level=20, tap=40, coupling=(0, 0), lags=(0, 0), noise=0.0)
    trace, _ = await adapt(dut, lane, h1=0, dlev=20, gains=(0, 0), search_words=700, lms_words=0,
                           search=False)
    steps = sorted(set(trace[index][0] for index in range(len(trace))))
    dut._log.info(f"h1 values seen: {steps}")
    assert trace[-1][0] >= 9 and steps == list(range(steps[0], steps[-1] + 1))
    assert all(abs(row[1] - 20) <= 0 for row in trace)


@pytest.mark.parametrize("preset,odd", [(0, 0), (31, 0), (0, 1)])
def test_lms(preset, odd):
    print(f"LMS from an h1 preset of {preset}, error bits on {'odd' if odd else 'even'} positions")
    run("cosfex_lms", "test_lms_unit", Path(__file__).parent,
        env={"LMS_H1_PRESET": str(preset), "LMS_ODD": str(odd), "COCOTB_TEST_FILTER": "converges"})


def test_lms_ones_and_zeros():
    print("post-cursor of 6 codes among ones and 9 among zeros")
    run("cosfex_lms", "test_lms_unit", Path(__file__).parent, env={"COCOTB_TEST_FILTER": "ones_and_zeros"})


def test_lms_saturation_and_signs():
    run("cosfex_lms", "test_lms_unit", Path(__file__).parent,
        env={"COCOTB_TEST_FILTER": "saturates|near_full_scale|single_signs"})


def test_lms_lag_of_the_canceller():
    print("FEXT one bit past the canceller's lag: the search keeps the canceller's lag")
    run("cosfex_lms", "test_lms_unit", Path(__file__).parent,
        env={"COCOTB_TEST_FILTER": "follows_the_canceller|quiet_neighbours"})


@pytest.mark.xfail(strict=True, reason="the summed-lag rule balances the left gain at 10 in this lane, "
                   "but gives it almost no push from 6 up, so it wanders and ends at 7")
def test_lms_gain_with_fext_spread():
    print("FEXT 4 codes at the canceller's lag and 6 one bit later: the gain under the summed-lag rule")
    run("cosfex_lms", "test_lms_unit", Path(__file__).parent,
        env={"COCOTB_TEST_FILTER": "gain_with_fext_spread"})


def test_lms_lag_monte_carlo():
    print(f"lag choice over {LAG_TRIALS} seeded trials")
    run("cosfex_lms", "test_lms_unit", Path(__file__).parent,
        env={"COCOTB_TEST_FILTER": "lag_choice_monte_carlo"})
