"""A behavioural lane for the logic's top-level tests

Levels are in DAC codes. A sample of bit j is the eye centre plus the main cursor (blended
with the adjacent bit near a bit edge), the first post-cursor, far-end crosstalk from each
neighbour's transition at its lag, less gain_step times the canceller's gain times the same
transition, and noise. Slicers decide 1 when the sample less their threshold exceeds their trimmed offset.
"""

import math

import numpy as np

import cocotb
import cocotb.utils
from cocotb.triggers import RisingEdge, Timer

UI_PS = 62.5


class ToyLane:
    def __init__(self, seed=1, centre=30.0, cursor=20.0, tap=6.0, coupling=(2.0, 2.5),
                 gain_step=0.5, lags=(0, 1), range_ui=1.5, edge_ui=0.3, noise=0.2, offsets=None,
                 trim_step=0.73, channel_ps=1500.0, receive_ps=1000.0, eye_shift_ps=20.0):
        self.random = np.random.default_rng(seed)
        self.centre, self.cursor, self.tap = centre, cursor, tap
        self.coupling, self.lags, self.gain_step = coupling, lags, gain_step
        self.step_ps = range_ui * UI_PS / 64
        self.edge_ui, self.noise = edge_ui, noise
        self.offsets = offsets if offsets is not None else [3.5, -5.2, 1.1, -2.7, 4.4]
        self.trim_step = trim_step
        self.channel_ps, self.receive_ps = channel_ps, receive_ps
        self.eye_shift_ps = eye_shift_ps
        self.tx_bits = []
        self.neighbour_bits = ([], [])
        self.first_arrival = None
        self.tx_words = {}
        self.last_decision = 0

    # slicer offset in codes at a signed trim code
    def offset(self, slicer, field):
        code = (field & 31) * (1 if field >> 5 else -1)
        return self.offsets[slicer] + self.trim_step * code

    def best_trim(self, slicer):
        return min(range(-31, 32), key=lambda code: abs(self.offsets[slicer] + self.trim_step * code))

    def sample(self, time_ps, codes):
        """Analog sample at the slicers at time_ps, or None before the first bit arrives."""
        if self.first_arrival is None:
            return None
        position = (time_ps - self.first_arrival) / UI_PS
        j = math.floor(position)
        if j < 2 or j + 2 >= len(self.tx_bits):
            return None
        frac = position - j
        weight = 0.5 + 0.5 * min(1.0, min(frac, 1 - frac) / self.edge_ui)
        other = j - 1 if frac < 0.5 else j + 1
        level = lambda index: 2 * self.tx_bits[index] - 1
        value = self.centre + self.cursor * (weight * level(j) + (1 - weight) * level(other))
        value += self.tap * level(j - 1)
        for side in range(2):
            bits = self.neighbour_bits[side]
            index = j + self.lags[side]
            if 1 <= index < len(bits):
                transition = bits[index] - bits[index - 1]
                field = codes["cancel"][side]
                gain = -(field & 15) if field & 16 else field & 15
                value += (self.gain_step * gain - self.coupling[side]) * transition
        return value + self.random.normal(0, self.noise)

    def decide(self, time_ps, slot, codes):
        """Data and error decisions of one slot."""
        even = slot % 2 == 0
        hi, lo = (0, 1) if even else (2, 3)
        if codes["cal"]:
            noise = lambda: self.random.normal(0, self.noise)
            use_hi = codes["force_hi"] or not codes["force_lo"] and self.last_decision
            slicer = hi if use_hi else lo
            data = int(noise() > self.offset(slicer, codes["trim"][slicer]))
            error = int(noise() > self.offset(4, codes["trim"][4]))
            self.last_decision = data
            return data, error
        value = self.sample(time_ps, codes)
        if value is None:
            return 0, 0
        use_hi = codes["force_hi"] or not codes["force_lo"] and self.last_decision
        slicer = hi if use_hi else lo
        threshold = codes["thr_hi"] if use_hi else codes["thr_lo"]
        data = int(value - threshold > self.offset(slicer, codes["trim"][slicer]))
        error = int(value - codes["thr_err"] > self.offset(4, codes["trim"][4]))
        self.last_decision = data
        return data, error


def read_codes(dut):
    return {
        "thr_hi": int(dut.thr_hi.value), "thr_lo": int(dut.thr_lo.value),
        "thr_err": int(dut.thr_err.value), "delay": int(dut.delay_code.value),
        "cancel": (int(dut.cancel_left.value), int(dut.cancel_right.value)),
        "trim": [int(getattr(dut, f"trim_{name}").value) for name in ("ehi", "elo", "ohi", "olo", "err")],
        "cal": int(dut.cal.value), "force_hi": int(dut.force_hi.value), "force_lo": int(dut.force_lo.value),
    }


async def transmit(dut, lane):
    """Capture tx_d after each tx_clk2 edge and the neighbour words launched with it."""
    neighbour = (0, 0)
    word_low = 0
    while True:
        await RisingEdge(dut.tx_clk2)
        now = cocotb.utils.get_sim_time("ps")
        middle = round(now) % 1000 == 500
        if middle:
            neighbour = lane.sampled_neighbour
        await Timer(50, unit="ps")
        byte = int(dut.tx_d.value)
        if lane.first_arrival is None and byte:
            lane.first_arrival = now + lane.channel_ps - UI_PS * len(lane.tx_bits)
        lane.tx_bits.extend((byte >> bit) & 1 for bit in range(8))
        for side in range(2):
            half = neighbour[side] & 0xFF if middle else neighbour[side] >> 8
            lane.neighbour_bits[side].extend((half >> bit) & 1 for bit in range(8))
        if middle:
            word_low = byte
        else:
            lane.tx_words[round(now) // 1000 - 1] = word_low | byte << 8


async def neighbours(dut, lane):
    """New neighbour words after every clk edge; the one sampled is kept for the transmitter."""
    generator = np.random.default_rng(99)
    lane.sampled_neighbour = (0, 0)
    while True:
        await RisingEdge(dut.clk)
        lane.sampled_neighbour = (int(dut.left_data.value), int(dut.right_data.value))
        await Timer(100, unit="ps")
        dut.left_data.value = int(generator.integers(0, 1 << 16))
        dut.right_data.value = int(generator.integers(0, 1 << 16))


async def receive(dut, lane, restart_positions):
    """RX word clock that stops in idle and restarts at the next listed position (125 ps steps)."""
    dut.rx_clk2.value = 0
    restarts = iter(restart_positions)
    while True:
        while not (int(dut.rx_clock_enable.value) and not int(dut.rx_divider_reset.value)):
            await Timer(250, unit="ps")
        position = next(restarts, 0)
        await Timer(2000 + 125 * position, unit="ps")
        while int(dut.rx_clock_enable.value) and not int(dut.rx_divider_reset.value):
            edge = cocotb.utils.get_sim_time("ps")
            dut.rx_clk2.value = 1
            await Timer(30, unit="ps")
            codes = read_codes(dut)

            # byte for the next edge, sampled in the word before it
            start = edge + 500 - lane.receive_ps + lane.eye_shift_ps + lane.step_ps * codes["delay"]
            data = errors = 0
            for slot in range(8):
                bit, error = lane.decide(start + UI_PS * slot, slot, codes)
                data |= bit << slot
                if slot % 2 == 0:
                    errors |= error << (slot // 2)
            dut.rx_q.value = data
            dut.rx_e.value = errors
            await Timer(220, unit="ps")
            dut.rx_clk2.value = 0
            await Timer(250, unit="ps")
        dut.rx_clk2.value = 0
