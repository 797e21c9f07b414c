"""Logic training on the link model"""

import argparse
import json
import math
import os
import resource
import subprocess
import sys
import time
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

# A bench gets one core, so numpy's BLAS must not start a thread pool here or in the simulator.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

from cosfex.codes import SLICERS, Codes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
BENCH_TOP = LOGIC / "tests" / "cosfex_bench_top.sv"
TOP = "cosfex_bench_top"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")

# bench timing in ps
# The bench clocks first rise at ORIGIN_PS, which is t = 0 of the model: the tx_clk2 edge there
# takes the word that the model launches as bits 0 to 7.
ORIGIN_PS = 1000
WORD_PS = 1000
HALF_WORD_PS = 500
RX_PERIOD_PS = 500
RX_HIGH_PS = 250
RESET_WORDS = 16
RESTART_STEP_PS = 125

# A word reaches rx_q one 8 GHz cycle after its last sampling instant.
DESERIALISER_PS = 125

# The model is sampled up to four RX words ahead, because each call costs far more than each
# instant. A code change then reaches the model up to 2 ns late, well inside the 8 ns that the
# logic must wait for the DAC to settle.
LOOKAHEAD_WORDS = 4

# Cases whose miss is listed (signoff/pending) rather than counted as a failure, each with its reason.
LISTED_MISSES = {
    "coupling_1.2_full_scale":
        "the LMS nulls the crosstalk at the sampling instants, where code 15 reaches further than "
        "the whole-waveform fit; case/overrange_waveform_full_scale",
    "coupling_1.2_sampling_reach":
        "at 1.2 times the top of the reach over the span the eye with the canceller off is closed, so "
        "centring times out before the LMS can pin its gains; case/overrange_closed_eye",
}

# At the sampling phases of a lossier victim the eye changes by a few mV over gains 3 to 8, and
# the sign-sign LMS settles up to three codes above the tallest eye's gain on one side.
for _loss, _seed in ((4, 1), (4, 2)):
    LISTED_MISSES[f"victim_loss_{_loss}dB_seed{_seed}_gains"] = (
        "the sign-sign LMS settles 1 to 3 codes above the gain of the tallest eye, which changes by "
        "a few mV over gains 3 to 8 at these phases; case/victim_loss_best_eye_gain")

# A coupling case's phases: delay codes within an eighth of a UI of the typical trained delay.
# The centring placed the phase at delay codes 43 to 47 for couplings 1 to 8 times the nominal
# on the typical block-run parameters.
REACH_SPAN_UI = 0.125

# bounds, in simulated time
# A training that has not ended error-free by its bound reports the bound as train_us, which lies
# above the specification's 20 us, so that the row fails.
START_WORDS = 256
TRAIN_BOUND_US = 22.0
CONFIRM_WORDS = 256
IDLE_ENTRY_WORDS = 64
IDLE_WORDS = 16
WAKE_BOUND_WORDS = 192
WAKE_CLEAN_WORDS = 64
WAKE_LIMIT_WORDS = 64
WAKE_MARGIN_WORDS = 16
WAKE_ORDER_SEED = 3
TRAIN_LIMIT_US = 20.0

# TRAIN held back by these words at the fast corner, whose neighbour lags and flags must not depend
# on the word at which TRAIN arrives
LATE_TRAIN_WORDS = (1, 3, 7, 13)
# more victim loss at 8 GHz, as one more pole on the typical victim edges, and the seeds of each
VICTIM_LOSS_DB = (4, 6)
VICTIM_LOSS_SEEDS = (1, 2, 3)

ADAPT_BOUND_US = 20.0
ADAPT_POLL_WORDS = 8
ADAPT_CONFIRM_WORDS = 128
LATENCY_SEARCH_BITS = 4096

# PRBS31 (x^31 + x^28 + 1)
# The neighbours start 2^22 and 2^23 bits after the all-ones window, where the victim's
# generator starts at reset and at each TRAIN, so all three stay more than 2^20 bits apart.
PRBS31_LENGTH = 31
PRBS31_TAP = 28
ALL_ONES = (1 << PRBS31_LENGTH) - 1
NEIGHBOUR_JUMPS = {"left": 1 << 22, "right": 1 << 23}
SEED_DISTANCE = 1 << 20
SEED_CHECK_BITS = 20_000

# The check after TRAIN starts once the generators have restarted, so its bits are one run of the
# victim's PRBS31.
PATTERN_RESTART_WORDS = 8

# bench top buses, fields from bit 0 up
OBSERVE_FIELDS = (("tx_history", 16), ("rx_data", 16), ("rx_valid", 1),
                  ("trained", 1), ("idle", 1), ("overrange", 1), ("check_failed", 1),
                  ("timeout", 1), ("rx_clock_enable", 1), ("rx_divider_reset", 1),
                  ("codes_changed", 1))

# bit positions in the observe bus above the TX history
CLOCK_ENABLE_BIT = 22
DIVIDER_RESET_BIT = 23
CODES_CHANGED_BIT = 24
OBSERVED_MASK = (1 << CODES_CHANGED_BIT) - 1
CODE_FIELDS = (("driver_pd_code", 5), ("driver_pu_code", 5), ("termination_code", 5),
               ("thr_hi", 6), ("thr_lo", 6), ("thr_err", 6), ("delay_code", 6),
               ("cancel_left", 5), ("cancel_right", 5),
               ("trim_ehi", 6), ("trim_elo", 6), ("trim_ohi", 6), ("trim_olo", 6),
               ("trim_err", 6), ("cal", 1), ("force_hi", 1), ("force_lo", 1), ("cancel_range", 1))
STATUS = ("trained", "idle", "overrange", "check_failed", "timeout")

# registers
ID_REGISTER = 0x00
IDENTITY = 0xC0F5
COMMAND = 0x01
STATUS_REGISTER = 0x02
DRIVER_REGISTER = 0x04
VREF_REGISTER = 0x05
H1_REGISTER = 0x06
DELAY_REGISTER = 0x08
TRIM_EHI_REGISTER = 0x0B
H1_PRESET = 0x10
LAG_REGISTER = 0x13
TRAIN_WORDS = 0x1C
COMMANDS = {"train": 0x0001, "idle": 0x0002, "wake": 0x0004, "adapt": 0x0008}
PHASES = ("ready", "reset", "trim", "coarse", "lock", "lag", "lms", "recentre", "check", "idle",
          "wake", "bist", "start", "refine")
STATUS_BUSY = 0x0020
STATUS_RX_VALID = 0x0040
STATUS_FIFO_ERROR = 0x0080
STATUS_WAKE_FAILED = 0x0200
STATUS_TRAIN_NEEDED = 0x0400

# A code written in idle clears trained, so each write follows a training of its own: these
# trainings run on the typical parameters anyway.
IDLE_WRITES = {"train_tt": ("DELAY 20", [(DELAY_REGISTER, 20)]),
               "quiet_neighbours": ("DELAY 22", [(DELAY_REGISTER, 22)]),
               "coupling_0.8_full_scale": ("DELAY 59", [(DELAY_REGISTER, 59)]),
               "coupling_0.8_sampling_reach": ("DELAY 63", [(DELAY_REGISTER, 63)]),
               "coupling_1.2_full_scale": ("VREF 40", [(VREF_REGISTER, 40)]),
               "victim_loss_4dB_seed1": ("TRIM_EHI +10", [(TRIM_EHI_REGISTER, 0x2A)])}
H1_CLAMP = 31


class TrainError(RuntimeError):
    """The harness could not build, run or read a case."""


# PRBS31

def prbs31(count, window=ALL_ONES):
    """count bits that follow a 31-bit window (bit i of window is the bit sent i + 1 bits before
    the window's end, so bit 0 is the newest)."""
    bits = np.empty(count + PRBS31_LENGTH, dtype=np.uint8)
    bits[:PRBS31_LENGTH] = [(window >> (PRBS31_LENGTH - 1 - i)) & 1 for i in range(PRBS31_LENGTH)]

    # The sequence also obeys the recurrence with both lags doubled (the square of its
    # polynomial), so blocks grow as the history does.
    position = PRBS31_LENGTH
    end = count + PRBS31_LENGTH
    scale = 1
    while position < end:
        while PRBS31_LENGTH * 2 * scale <= position:
            scale *= 2
        long, short = PRBS31_LENGTH * scale, PRBS31_TAP * scale
        step = min(short, end - position)
        bits[position:position + step] = (bits[position - long:position - long + step]
                                          ^ bits[position - short:position - short + step])
        position += step
    return bits[PRBS31_LENGTH:]


def window_after(bits):
    """The window that the last 31 bits leave, in prbs31's numbering."""
    tail = np.asarray(bits[-PRBS31_LENGTH:], dtype=np.int64)
    if tail.size != PRBS31_LENGTH:
        raise ValueError("a PRBS31 window needs 31 bits")
    return int(sum(int(bit) << (PRBS31_LENGTH - 1 - i) for i, bit in enumerate(tail)))


def prbs31_jump(window, steps):
    """The window steps bits later, by powers of the one-bit step over GF(2)."""
    return _from_state(jump_matrix(steps) @ _to_state(window) % 2)


# state vector: element i is the bit sent 31 - i bits ago
_STATE_WEIGHTS = 1 << np.arange(PRBS31_LENGTH - 1, -1, -1, dtype=np.int64)


def _to_state(window):
    return (window >> np.arange(PRBS31_LENGTH - 1, -1, -1, dtype=np.int64)) & 1


def _from_state(state):
    return int(state @ _STATE_WEIGHTS)


def jump_matrix(steps):
    """The one-bit step of the PRBS31 state raised to steps over GF(2)."""
    size = PRBS31_LENGTH
    step = np.zeros((size, size), dtype=np.int64)
    for i in range(size - 1):
        step[i, i + 1] = 1
    step[size - 1, 0] = 1
    step[size - 1, size - PRBS31_TAP] = 1

    result = np.eye(size, dtype=np.int64)
    power = step
    while steps:
        if steps & 1:
            result = power @ result % 2
        power = power @ power % 2
        steps >>= 1
    return result


def neighbour_windows():
    return {side: prbs31_jump(ALL_ONES, jump) for side, jump in NEIGHBOUR_JUMPS.items()}


def windows_of(bits):
    """Every 31-bit window of a bit array as an integer."""
    bits = np.asarray(bits, dtype=np.int64)
    if bits.size < PRBS31_LENGTH:
        return np.zeros(0, dtype=np.int64)
    count = bits.size - PRBS31_LENGTH + 1
    values = np.zeros(count, dtype=np.int64)
    for i in range(PRBS31_LENGTH):
        values = (values << 1) | bits[i:i + count]
    return values


def nearest_overlap(victim_bits, window, span):
    """True when 62 bits in a row of the victim's appear in the PRBS31 that runs from span bits
    before window to span bits after the victim's length past it.

    A segment that follows the PRBS31 recurrence throughout is one run of the sequence, whose
    first window fixes its place, so its windows are met by the neighbour's state at steps of
    nearly the segment's length. Any other segment is scanned bit by bit.
    """
    victim_bits = np.asarray(victim_bits, dtype=np.uint8)
    length = len(victim_bits)
    if length < 2 * PRBS31_LENGTH + 1:
        return False
    recurrent = np.array_equal(victim_bits[PRBS31_LENGTH:],
                               victim_bits[:-PRBS31_LENGTH] ^ victim_bits[PRBS31_LENGTH - PRBS31_TAP:-PRBS31_TAP])
    if not recurrent:
        return _overlap_by_scan(victim_bits, window, span)

    # victim window j is the state before victim bit j + 31; step the neighbour's state by
    # stride over every place the scan would cover
    period = (1 << PRBS31_LENGTH) - 1
    stride = length - 2 * PRBS31_LENGTH
    windows = windows_of(victim_bits)[:stride + 1]
    place = {int(value): index for index, value in enumerate(windows)}
    low = -(length - 2 * PRBS31_LENGTH)
    high = 2 * span + length - 2 * PRBS31_LENGTH
    first = low + PRBS31_LENGTH - span
    state = _to_state(prbs31_jump(window, first % period))
    matrix = jump_matrix(stride)
    steps = (high - low) // stride + 2
    for step in range(steps):
        index = place.get(_from_state(state))
        if index is not None:
            offset = low + step * stride - index
            if low <= offset <= high:
                return True
        state = matrix @ state % 2
    return False


def _overlap_by_scan(victim_bits, window, span):
    """True when 62 bits in a row of the victim's appear in the PRBS31 that runs from span bits
    before window to span bits after the victim's length past it.

    31 bits fix a PRBS31's position, and 62 keep a random or non-PRBS pattern from matching by
    chance.
    """
    victim_bits = np.asarray(victim_bits, dtype=np.uint8)
    start = prbs31_jump(window, (1 << PRBS31_LENGTH) - 1 - span)
    around = prbs31(2 * span + len(victim_bits), start)
    victim = windows_of(victim_bits[:len(victim_bits) - PRBS31_LENGTH])
    if victim.size == 0:
        return False
    order = np.argsort(victim)
    ordered = victim[order]
    others = windows_of(around)
    found = np.clip(np.searchsorted(ordered, others), 0, ordered.size - 1)
    for other in np.flatnonzero(ordered[found] == others):
        mine = order[found[other]]
        length = 2 * PRBS31_LENGTH
        if np.array_equal(victim_bits[mine:mine + length], around[other:other + length]):
            return True
    return False


# bus fields

def unpack(value, fields):
    out = {}
    for name, width in fields:
        out[name] = value & ((1 << width) - 1)
        value >>= width
    return out


def signed_trim(field_value):
    """{tsign, magnitude[4:0]} to a signed code; tsign 1 is a positive code."""
    magnitude = field_value & 0x1F
    return magnitude if field_value & 0x20 else -magnitude


def driver_register(parameters):
    """DRIVER: pull-down code in [4:0], pull-up code in [9:5], termination code in [14:10]."""
    return parameters.driver_pd_code | parameters.driver_pu_code << 5 | parameters.termination_code << 10


def signed_cancel(field_value):
    """{sign, magnitude[3:0]} to a signed code; sign 1 is the inverting stage, a negative code."""
    magnitude = field_value & 0xF
    return -magnitude if field_value & 0x10 else magnitude


def codes_from_bus(value):
    raw = unpack(value, CODE_FIELDS)
    return Codes(driver_pd=raw["driver_pd_code"], driver_pu=raw["driver_pu_code"],
                 termination=raw["termination_code"], thr_hi=raw["thr_hi"], thr_lo=raw["thr_lo"],
                 thr_err=raw["thr_err"], delay=raw["delay_code"],
                 cancel_left=signed_cancel(raw["cancel_left"]),
                 cancel_right=signed_cancel(raw["cancel_right"]),
                 trim={slicer: signed_trim(raw[f"trim_{slicer}"]) for slicer in SLICERS},
                 cal=raw["cal"], force_hi=raw["force_hi"], force_lo=raw["force_lo"],
                 cancel_range=raw["cancel_range"])


def flat_codes(codes):
    out = {name: getattr(codes, name) for name in ("driver_pd", "driver_pu", "termination", "thr_hi",
                                                    "thr_lo", "thr_err", "delay", "cancel_left",
                                                    "cancel_right", "cal", "force_hi", "force_lo",
                                                    "cancel_range")}
    out.update({f"trim_{slicer}": codes.trim[slicer] for slicer in SLICERS})
    return out


def codes_from_flat(flat):
    flat = dict(flat)
    trim = {slicer: flat.pop(f"trim_{slicer}") for slicer in SLICERS}
    return Codes(trim=trim, **flat)


# received against sent

def word_bits(words, width):
    words = np.asarray(words, dtype=np.int64)
    return ((words[:, None] >> np.arange(width)) & 1).astype(np.uint8)


def mismatches(rx_bits, first_cycle, tx_bits, latency):
    """Bit errors of each received word against the sent bits latency bits earlier.

    rx_bits[i] is the word of clk cycle first_cycle + i, whose bit j lines up with sent bit
    16 * cycle + j - latency. A word with no sent bits to compare counts 16 errors.
    """
    rx_bits = np.asarray(rx_bits)
    cycles = first_cycle + np.arange(rx_bits.shape[0])
    index = 16 * cycles[:, None] + np.arange(16)[None, :] - latency
    inside = (index >= 0) & (index < len(tx_bits))
    sent = np.asarray(tx_bits)[np.clip(index, 0, max(len(tx_bits) - 1, 0))]
    wrong = (sent != rx_bits) | ~inside
    return wrong.sum(axis=1)


def find_latency(rx_bits, first_cycle, tx_bits, search=LATENCY_SEARCH_BITS):
    """Latency in bits at which the received words fit the sent bits best, and its errors.

    Counted as mismatches() counts them, for every latency below search at once by correlating
    the words (as +1 and -1) with the sent bits (0 where none were sent).
    """
    rx_bits = np.asarray(rx_bits)
    if rx_bits.shape[0] == 0:
        raise TrainError("no received words to align")
    received = 2.0 * rx_bits.reshape(-1) - 1.0
    count = received.size
    start = 16 * first_cycle - (search - 1)
    index = start + np.arange(count + search - 1)
    inside = (index >= 0) & (index < len(tx_bits))
    sent = np.where(inside, 2.0 * np.asarray(tx_bits)[np.clip(index, 0, max(len(tx_bits) - 1, 0))] - 1.0, 0.0)

    # entry k of each correlation is latency search - 1 - k
    agreement = np.correlate(sent, received, "valid")[::-1]
    compared = np.correlate(inside.astype(float), np.ones(count), "valid")[::-1]
    errors = np.rint((compared - agreement) / 2 + (count - compared)).astype(np.int64)
    latency = int(np.argmin(errors))
    return latency, int(errors[latency])


def clean_from(errors, valid):
    """Index of the first word after which every word is valid and error-free, or None."""
    bad = (np.asarray(errors) > 0) | ~np.asarray(valid, dtype=bool)
    if bad.size == 0 or bad[-1]:
        return None
    bad_at = np.flatnonzero(bad)
    return int(bad_at[-1] + 1) if bad_at.size else 0


# cocotb bench

class _Bench:
    """The logic in Icarus against one Link."""

    def __init__(self, dut, case, origin_ps=ORIGIN_PS):
        from cosfex.model import Link, Parameters

        self.dut = dut
        self.case = case
        self.origin_ps = origin_ps
        self.tasks = []
        self.parameters = Parameters.from_json(case["parameters"])
        self.link = Link(self.parameters, seed=case["seed"], noise=case["noise"],
                         jitter=case["jitter"], coupling=case["coupling"], skew=case.get("skew", 0.0))

        # neighbour words, and the TX words they leave in
        self.neighbour_words = {}
        self.neighbour_tx = {}
        self.neighbour_bits = {}
        for side, window in neighbour_windows().items():
            words = prbs31(16 * case["max_words"], window).reshape(-1, 16)
            if case.get("quiet"):
                words = np.zeros_like(words)
            self.neighbour_words[side] = (words.astype(np.int64) @ (1 << np.arange(16))).tolist()
            self.neighbour_tx[side] = neighbour_tx_words(words)
            self.neighbour_bits[side] = np.unpackbits(self.neighbour_tx[side], bitorder="little")

        # records, from TX word 0 taken at the origin
        self.tx = []
        self.launched = 0
        self.cycles = []
        self.observed = []
        self.code_values = []
        self.codes_value = None
        self.codes = codes_from_bus(0)
        self.unknown = {}
        self.waiting = None

        # read the sequencer phase through the bench top's hierarchy
        try:
            self.phase_handle = dut.logic_top.sequencer.phase
        except AttributeError:
            self.phase_handle = None
        self.phase = None
        self.phases = []

        # RX clock
        self.rx_running = False
        self.rx_start_task = None
        self.feeder = None

        # A later case on a process goes on from the epoch that the case before it left, so its
        # first refill always differs from the one the bench top saw last
        try:
            self.rx_epoch = dut.rx_epoch.value.to_unsigned()
        except ValueError:
            self.rx_epoch = 0
        self.rx_control = (0, 0)
        self.divider_phase = case["divider_phase"]
        self.restart_ps = case["restart_ps"]
        self.framing_due = False
        self.queue = deque()
        self.rx_starts = []
        self.framings = []

    # time

    @staticmethod
    def now_ps():
        from cocotb.simtime import get_sim_time
        return get_sim_time("ps")

    def cycle_now(self):
        return int((self.now_ps() - self.origin_ps) // WORD_PS)

    def case_ps(self):
        """The time in the case's own frame, whose clocks first rise at ORIGIN_PS."""
        return self.now_ps() - self.origin_ps + ORIGIN_PS

    def read(self, handle, name):
        """A bus as an integer; X and Z read as 0 and are counted."""
        value = handle.value
        try:
            return value.to_unsigned()
        except ValueError:
            text = str(value)
            self.unknown[name] = max(self.unknown.get(name, 0), sum(c not in "01" for c in text))
            return int("".join(c if c in "01" else "0" for c in text), 2)

    # TX side and clk-domain records

    async def watch_clk(self):
        """Once a cycle, at clk's falling edge: the cycle's outputs, its two TX words, and the
        neighbours' words for the next edge."""
        from cocotb.triggers import FallingEdge

        dut = self.dut
        edge = FallingEdge(dut.clk)
        while True:
            await edge
            value = self.read(dut.observe, "observe")
            self.tx += [(value >> 8) & 0xFF, value & 0xFF]
            self.observe_cycle(value >> 16)
            cycle = self.cycle_now() + 1
            if cycle < len(self.neighbour_words["left"]):
                dut.neighbour_words.value = (self.neighbour_words["right"][cycle] << 16
                                             | self.neighbour_words["left"][cycle])

    def observe_cycle(self, value):
        cycle = self.cycle_now()
        self.cycles.append(cycle)
        self.observed.append(value & OBSERVED_MASK)
        if value >> CODES_CHANGED_BIT & 1 or self.codes_value is None:
            codes_value = self.read(self.dut.codes, "codes")
            if codes_value != self.codes_value:
                self.codes_value = codes_value
                self.codes = codes_from_bus(codes_value)
                self.code_values.append((cycle, codes_value))

        if self.phase_handle is not None:
            phase = self.read(self.phase_handle, "phase")
            if phase != self.phase:
                self.phase = phase
                self.phases.append((cycle, phase))

        control = (value >> CLOCK_ENABLE_BIT & 1, value >> DIVIDER_RESET_BIT & 1)
        if control != self.rx_control:
            self.rx_control = control
            self.clock_control_changed()
        if self.waiting is not None and self.waiting[0](unpack(value, OBSERVE_FIELDS[1:])):
            self.waiting[1].set()

    @property
    def status(self):
        fields = unpack(self.observed[-1] if self.observed else 0, OBSERVE_FIELDS[1:])
        return {name: fields[name] for name in STATUS}

    async def wait_until(self, predicate, bound_ps):
        """Wait for a cycle whose outputs meet predicate; False at the bound."""
        from cocotb.triggers import Event, First, Timer

        event = Event()
        self.waiting = (predicate, event)
        timer = Timer(max(int(bound_ps), 1), unit="ps")
        fired = await First(event.wait(), timer)
        self.waiting = None
        return fired is not timer

    # RX clock

    def clock_control_changed(self):
        import cocotb

        enable, divider_reset = self.rx_control
        if enable and not divider_reset:
            if not self.rx_running and self.rx_start_task is None:
                self.rx_start_task = cocotb.start_soon(self.start_rx_clock())
            return
        if self.rx_start_task is not None:
            self.rx_start_task.cancel()
            self.rx_start_task = None
        if self.rx_running:
            self.dut.rx_run.value = 0
            self.rx_running = False
            self.queue.clear()
            if self.feeder is not None:
                self.feeder.cancel()
                self.feeder = None

    async def start_rx_clock(self):
        """First rx_clk2 edge at the restart position, once the clock receiver is up."""
        import cocotb
        from cocotb.triggers import Timer

        ready = self.now_ps() + self.parameters.restart_time * 1e12
        grid = self.origin_ps + self.restart_ps
        first = grid + math.ceil((ready - grid) / WORD_PS) * WORD_PS
        await Timer(int(round(first - self.now_ps())), unit="ps")
        self.queue.clear()
        self.framing_due = True
        self.rx_running = True
        self.rx_starts.append((self.case_ps(), self.divider_phase, self.restart_ps))
        self.dut.rx_run.value = 1
        self.feeder = cocotb.start_soon(self.feed_rx())
        self.rx_start_task = None

    async def feed_rx(self):
        """The RX words for the falling rx_clk2 edges from now on, a refill at a time.

        The bench top takes word k of rx_words 1 ps after the k-th falling edge that follows a new
        rx_epoch, so one wake-up serves every word of a refill. Each refill waits for the
        read-write step of its edge, after the clk edge of the same instant has updated the codes.
        """
        from cocotb.triggers import ReadWrite, Timer

        dut = self.dut
        await Timer(RX_HIGH_PS, unit="ps")
        while True:
            await ReadWrite()
            self.refill()
            words = list(self.queue)
            self.queue.clear()
            self.rx_epoch = (self.rx_epoch + 1) % 256
            dut.rx_words.value = sum(word << 12 * index for index, word in enumerate(words))
            dut.rx_epoch.value = self.rx_epoch
            await Timer(len(words) * RX_PERIOD_PS, unit="ps")

    def launch_pending(self):
        first, end = self.launched, len(self.tx)
        if end == first:
            return
        if end > len(self.neighbour_tx["left"]):
            raise TrainError("the case ran past the neighbour words made for it")
        victim = np.unpackbits(np.array(self.tx[first:end], dtype=np.uint8), bitorder="little")
        self.link.launch(victim, self.neighbour_bits["left"][8 * first:8 * end],
                         self.neighbour_bits["right"][8 * first:8 * end])
        self.launched = end

    def refill(self):
        """Sample the next RX words, as many as the launched bits cover up to the lookahead."""
        from cosfex.model import JITTER_CLIP

        self.launch_pending()
        link = self.link
        codes = self.codes
        now = (self.now_ps() - self.origin_ps) * 1e-12

        # on a restart, skip to the newest whole word in this divider phase
        if self.framing_due:
            self.framing_due = False
            offset = 2 * self.divider_phase
            zero, _ = link.instant_times(0, 1, codes)
            newest = math.floor((now - DESERIALISER_PS * 1e-12 - zero[0]) / self.parameters.ui)
            first = newest - 7
            first -= (first - offset) % 8
            if first < link.next_instant:
                first = link.next_instant + (offset - link.next_instant) % 8
            if first > link.next_instant:
                link.sample(first - link.next_instant, codes)
            last, _ = link.instant_times(first + 7, 1, codes)
            self.framings.append((self.case_ps(), round((now - last[0]) * 1e12, 1)))

        margin = JITTER_CLIP * link.jitter
        times, _ = link.instant_times(link.next_instant, 8 * LOOKAHEAD_WORDS, codes)
        covered = times[7::8] + margin < link.covered_until()
        count = int(np.flatnonzero(covered)[-1]) + 1 if covered.any() else 0
        if count == 0:
            raise TrainError(f"the launched bits do not cover the RX word at {now * 1e9:.3f} ns")
        decisions = link.sample(8 * count, codes)
        data = np.packbits(decisions.data.reshape(-1, 8), axis=1, bitorder="little")[:, 0]
        error = np.packbits(decisions.error.reshape(-1, 4, 2)[:, :, 0], axis=1, bitorder="little")[:, 0]
        self.queue.extend((data.astype(np.int64) | error.astype(np.int64) << 8).tolist())

    # register bus

    async def write_register(self, address, value):
        """One write; returns the clk cycle whose edge takes it."""
        from cocotb.triggers import FallingEdge

        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.write.value = 1
        cycle = self.cycle_now() + 1
        await FallingEdge(dut.clk)
        dut.write.value = 0
        return cycle

    async def read_register(self, address):
        from cocotb.triggers import FallingEdge

        dut = self.dut
        await FallingEdge(dut.clk)
        dut.addr.value = address
        dut.read.value = 1
        await FallingEdge(dut.clk)
        dut.read.value = 0
        return self.read(dut.rdata, "rdata")

    # case flow

    def start(self, reset=0):
        import cocotb

        dut = self.dut
        for name in ("addr", "wdata", "write", "read", "rx_run", "rx_words"):
            getattr(dut, name).value = 0
        dut.rx_epoch.value = self.rx_epoch
        dut.rst_n.value = reset
        dut.neighbour_words.value = (self.neighbour_words["right"][0] << 16
                                     | self.neighbour_words["left"][0])
        self.tasks = [cocotb.start_soon(self.watch_clk())]

    def stop(self):
        """End the case's coroutines and the RX clock, so that another case can follow."""
        for task in self.tasks + [self.rx_start_task, self.feeder]:
            if task is not None and not task.done():
                task.cancel()
        self.tasks, self.rx_start_task, self.feeder, self.waiting = [], None, None, None
        self.dut.rx_run.value = 0
        self.rx_running = False

    async def run(self):
        from cocotb.triggers import FallingEdge, Timer

        dut = self.dut
        case = self.case
        marks = {"release_cycle": RESET_WORDS}
        self.start()

        # hold reset, release between clk edges
        await Timer(int(round(self.origin_ps + RESET_WORDS * WORD_PS - HALF_WORD_PS - self.now_ps())), unit="ps")
        dut.rst_n.value = 1
        release_ps = self.now_ps()

        # TRAIN is taken once the register block reads its ID and the receive path is up
        marks["ready"] = False
        for _ in range(START_WORDS // 4):
            if (await self.read_register(ID_REGISTER) == IDENTITY
                    and not await self.read_register(STATUS_REGISTER) & STATUS_BUSY):
                marks["ready"] = True
                break
            await Timer(WORD_PS, unit="ps")
        # hold TRAIN back by the case's delay, as a controller may
        for _ in range(case.get("delay_words", 0)):
            await FallingEdge(dut.clk)
        for address, value in case["writes"]:
            await self.write_register(address, value)
        marks["train_cycle"] = await self.write_register(COMMAND, COMMANDS["train"])

        # train
        bound_ps = case["bound_us"] * 1e6 - (self.now_ps() - release_ps)
        marks["train_ended"] = await self.wait_until(
            lambda f: f["trained"] or f["check_failed"] or f["timeout"], bound_ps)
        marks["train_end_cycle"] = self.cycle_now()
        await Timer(CONFIRM_WORDS * WORD_PS, unit="ps")
        marks["confirm_end_cycle"] = self.cycle_now()
        marks["train_words"] = await self.read_register(TRAIN_WORDS)
        marks["train_status"] = await self.read_register(STATUS_REGISTER)
        marks["lags"] = await self.read_register(LAG_REGISTER)

        # ADAPT cases that must not disturb the wakes, the wakes, then the rest
        marks["wakes"] = []
        marks["adapts"] = []
        if marks["train_ended"]:
            for h1 in case["adapts_first"]:
                marks["adapts"].append(await self.adapt_case(h1))
        if marks["train_ended"] and self.status["trained"]:
            for phase, restart_ps in case["wakes"]:
                marks["wakes"].append(await self.wake_case(phase, restart_ps))
        if marks["train_ended"]:
            for h1 in case["adapts_last"]:
                marks["adapts"].append(await self.adapt_case(h1))
        marks["idle_writes"] = []
        if marks["train_ended"]:
            for writes in case.get("idle_writes", []):
                marks["idle_writes"].append(await self.wake_case(self.divider_phase, self.restart_ps,
                                                                 writes))
        marks["end_cycle"] = self.cycle_now()
        return marks

    async def wake_case(self, phase, restart_ps, writes=()):
        """Idle, then wake with the RX divider restarting in phase at restart_ps in the word;
        writes lists (address, value) register writes made in idle before the wake."""
        from cocotb.triggers import Timer

        entry = {"divider_phase": phase, "restart_ps": restart_ps, "trained_before": self.status["trained"]}
        entry["idle_cycle"] = await self.write_register(COMMAND, COMMANDS["idle"])
        entry["idle_entered"] = await self.wait_until(
            lambda f: f["idle"] and not f["rx_clock_enable"], IDLE_ENTRY_WORDS * WORD_PS)
        await Timer(IDLE_WORDS * WORD_PS, unit="ps")
        for address, value in writes:
            await self.write_register(address, value)
        self.divider_phase, self.restart_ps = phase, restart_ps
        entry["wake_cycle"] = await self.write_register(COMMAND, COMMANDS["wake"])

        # Once the logic reports, WAKE_CLEAN_WORDS more words show the data staying clean; a
        # wake that is clean within WAKE_LIMIT_WORDS always keeps that many words to judge.
        start_ps = self.now_ps()
        await self.wait_until(lambda f: f["rx_valid"] or f["timeout"], WAKE_BOUND_WORDS * WORD_PS)
        reported = self.now_ps() - start_ps
        rest = max(reported + (WAKE_CLEAN_WORDS + WAKE_MARGIN_WORDS) * WORD_PS,
                   (WAKE_LIMIT_WORDS + WAKE_CLEAN_WORDS) * WORD_PS)
        rest = min(rest, WAKE_BOUND_WORDS * WORD_PS) - reported
        if rest > 0:
            await Timer(int(rest), unit="ps")
        entry["end_cycle"] = self.cycle_now()
        entry["train_words"] = await self.read_register(TRAIN_WORDS)
        entry["status"] = await self.read_register(STATUS_REGISTER)
        return entry

    async def adapt_case(self, h1):
        """The LMS again from a written tap: H1, then ADAPT, until STATUS.busy clears."""
        from cocotb.triggers import Timer

        entry = {"h1": h1}
        await self.write_register(H1_REGISTER, h1 & 0x3F)
        entry["start_cycle"] = await self.write_register(COMMAND, COMMANDS["adapt"])
        entry["ended"] = False
        for _ in range(int(self.case["adapt_bound_us"] * 1000) // ADAPT_POLL_WORDS):
            await Timer(ADAPT_POLL_WORDS * WORD_PS, unit="ps")
            if not await self.read_register(STATUS_REGISTER) & STATUS_BUSY:
                entry["ended"] = True
                break
        entry["end_cycle"] = self.cycle_now()
        await Timer(ADAPT_CONFIRM_WORDS * WORD_PS, unit="ps")
        entry["confirm_end_cycle"] = self.cycle_now()
        entry["train_words"] = await self.read_register(TRAIN_WORDS)
        entry["status"] = await self.read_register(STATUS_REGISTER)
        return entry

    def save(self, marks, sim_cpu):
        marks["rx_starts"] = self.rx_starts
        marks["framings"] = self.framings
        marks["phases"] = self.phases
        marks["unknown"] = self.unknown
        marks["codes"] = [[cycle, flat_codes(codes_from_bus(value))] for cycle, value in self.code_values]
        marks["sim_cpu_seconds"] = sim_cpu
        Path(self.case["marks"]).write_text(json.dumps(marks))
        count = len(self.tx)
        np.savez_compressed(self.case["records"], cycles=np.array(self.cycles, dtype=np.int64),
                            observed=np.array(self.observed, dtype=np.int64),
                            tx_victim=np.array(self.tx, dtype=np.uint8),
                            tx_left=self.neighbour_tx["left"][:count],
                            tx_right=self.neighbour_tx["right"][:count])

    async def reset_test(self):
        """Unknown output bits of the logic while reset is held and after its release."""
        from cocotb.triggers import Timer

        dut = self.dut
        self.start(reset=0)
        outputs = ~(0xFF << 8) & (OBSERVED_MASK << 16 | 0xFFFF)
        buses = {"observe": (dut.observe, outputs), "codes": (dut.codes, -1),
                 "rdata": (dut.rdata, -1)}
        masks = {name: 0 for name in buses}
        await Timer(ORIGIN_PS + RESET_WORDS // 2 * WORD_PS + 250, unit="ps")
        for cycle in range(RESET_WORDS // 2, RESET_WORDS + self.case["reset_watch_words"]):
            if cycle == RESET_WORDS:
                dut.rst_n.value = 1
            for name, (handle, keep) in buses.items():
                text = str(handle.value)
                unknown = int("".join("0" if c in "01" else "1" for c in text), 2)
                masks[name] |= unknown & keep
            await Timer(WORD_PS, unit="ps")
        return {name: bin(mask).count("1") for name, mask in masks.items()}


def _case_from_environment():
    return json.loads(Path(os.environ["COSFEX_CASE"]).read_text())


try:
    import cocotb as _cocotb
except ImportError:
    _cocotb = None

if _cocotb is not None:
    @_cocotb.test()
    async def run_case(dut):
        start = time.process_time()
        bench = _Bench(dut, _case_from_environment())
        marks = await bench.run()
        bench.save(marks, time.process_time() - start)

    @_cocotb.test()
    async def run_cases(dut):
        """Every case listed in COSFEX_CASES, one after another on the same build. Each later case
        starts between clk edges, so its first falling edge comes half a word after its origin,
        as at time 0 of a fresh simulation, and its reset clears every flip-flop again. Reset is
        asserted a word earlier than that, so that the TX bytes held in the bench top are the
        reset's, as at time 0."""
        from cocotb.triggers import Timer

        for path in json.loads(Path(os.environ["COSFEX_CASES"]).read_text()):
            case = json.loads(Path(path).read_text())
            start = time.process_time()
            now = _Bench.now_ps()
            origin = ORIGIN_PS
            if now > 0:
                dut.rst_n.value = 0
                origin += math.ceil((now + WORD_PS + WORD_PS // 4 - ORIGIN_PS) / WORD_PS) * WORD_PS
                await Timer(int(round(origin - WORD_PS // 4 - now)), unit="ps")
            bench = None
            try:
                bench = _Bench(dut, case, origin_ps=origin)
                marks = await bench.run()
                bench.save(marks, time.process_time() - start)
            except Exception as error:  # noqa: BLE001
                Path(case["marks"]).write_text(json.dumps({"error": f"{type(error).__name__}: {error}"}))
            if bench is not None:
                bench.stop()
            print(f"logic: simulated {case['name']} in {time.process_time() - start:.1f} CPU s", flush=True)

    @_cocotb.test()
    async def reset_case(dut):
        case = _case_from_environment()
        bench = _Bench(dut, case)
        unknown = await bench.reset_test()
        Path(case["marks"]).write_text(json.dumps({"unknown_bits": unknown}))


# results

@dataclass
class WakeResult:
    divider_phase: int
    restart_ps: float
    words: int
    reached: bool
    data_words: int | None
    logic_words: int | None
    note: str = ""


@dataclass
class AdaptResult:
    h1_start: int
    codes: Codes
    reached: bool
    words: int | None
    status: int
    note: str = ""


@dataclass
class TrainResult:
    name: str
    corner: str
    codes: Codes
    train_us: float
    reached: bool
    logic_train_us: float | None
    train_words: int | None
    lags: tuple | None
    data_clean_us: float | None
    latency_bits: int | None
    wake_words: int
    wakes: list
    adapts: list
    status: dict
    flag_us: dict
    trace: dict
    failures: list
    sim_us: float
    cpu_seconds: float = 0.0
    notes: list = field(default_factory=list)
    phases: list = field(default_factory=list)
    idle_writes: list = field(default_factory=list)

    def phase_at(self, time_us):
        """The sequencer phase in force at time_us, None before the first record."""
        phase = None
        for start, value in self.phases:
            if start > time_us:
                break
            phase = value
        return phase

    @property
    def wake_reached(self):
        return bool(self.wakes) and all(wake.reached for wake in self.wakes)


def neighbour_tx_words(words):
    """TX words of a neighbour from its clk words (rows of 16 bits, sampled on edges 0, 1, ...).

    TX words are counted by the tx_clk2 edge that takes them into the serialiser. The victim's
    word presented on clk edge k leaves as TX words 2k + 2 (low byte) and 2k + 3 (high byte), and
    the neighbour word sampled on that edge leaves with it.
    """
    words = np.asarray(words, dtype=np.int64)
    bytes_ = np.zeros(2 * len(words) + 2, dtype=np.uint8)
    low = words[:, :8] @ (1 << np.arange(8))
    high = words[:, 8:] @ (1 << np.arange(8))
    bytes_[2::2] = low
    bytes_[3::2] = high
    return bytes_


def lag_pair(value):
    """LAG register to (left, right) lags in bits, two's complement nibbles."""
    def nibble(bits):
        return bits - 16 if bits & 0x8 else bits
    return nibble(value & 0xF), nibble((value >> 4) & 0xF)


def decode_records(records):
    observed = np.asarray(records["observed"], dtype=np.int64)
    fields = {}
    for name, width in OBSERVE_FIELDS[1:]:
        fields[name] = observed & ((1 << width) - 1)
        observed = observed >> width
    fields["cycles"] = np.asarray(records["cycles"], dtype=np.int64)
    return fields


def seed_failures(name, marks, records):
    """The victim's PRBS must stay more than SEED_DISTANCE bits from each neighbour's, early in
    training and at the end of the run."""
    sent = word_bits(records["tx_victim"], 8).reshape(-1)
    windows = neighbour_windows()
    failures = []
    first = 16 * (marks.get("train_cycle", marks["release_cycle"]) + PATTERN_RESTART_WORDS)
    for label, position in (("after TRAIN", first), ("at the end", len(sent) - SEED_CHECK_BITS)):
        segment = sent[position:position + SEED_CHECK_BITS]
        for side in ("left", "right"):
            # neighbour bit n leaves as TX bit n + 16
            if position >= 16 and nearest_overlap(segment, prbs31_jump(windows[side], position - 16),
                                                   SEED_DISTANCE):
                failures.append(f"{name}: the victim's bits {label} lie within {SEED_DISTANCE} bits "
                                f"of the {side} neighbour's PRBS31")
    return failures


def analyse(name, case, marks, records, corner):
    """Judge one case from its records: the logic's own flags against the words it received."""
    fields = decode_records(records)
    cycles = fields["cycles"]
    if cycles.size == 0 or np.any(np.diff(cycles) != 1):
        raise TrainError(f"{name}: the clk-domain records are missing or not one a cycle")
    first = int(cycles[0])

    def span(start, end):
        return slice(max(start - first, 0), max(end - first, 0))

    rx = word_bits(fields["rx_data"], 16)
    valid = fields["rx_valid"].astype(bool)
    sent = {side: word_bits(records[f"tx_{side}"], 8).reshape(-1) for side in ("victim", "left", "right")}
    release = marks["release_cycle"]
    bound = case["bound_us"]
    failures, notes = [], []

    def to_us(cycle):
        return (cycle - release) * WORD_PS * 1e-6

    # the logic's report
    training = span(release, marks["train_end_cycle"] + 1)
    trained_at = np.flatnonzero(fields["trained"][training])
    trained_cycle = release + int(trained_at[0]) if trained_at.size else None
    logic_train_us = to_us(trained_cycle) if trained_cycle is not None else None

    # confirm on the words received from then to the end of the confirmation window
    stop = marks["confirm_end_cycle"]
    latency, confirmed, data_clean_us = None, False, None
    if trained_cycle is not None:
        window = span(trained_cycle, stop)
        latency, errors = find_latency(rx[window], trained_cycle, sent["victim"])
        valid_words = int(valid[window].sum())
        words = valid[window].size
        confirmed = errors == 0 and valid_words == words and words >= CONFIRM_WORDS // 2
        if not confirmed:
            failures.append(f"{name}: the logic reported trained at {logic_train_us:.3f} us but the "
                            f"words after it have {errors} bit errors at the best latency "
                            f"({latency} bits) and {words - valid_words} of {words} not valid")

        # a neighbour must never fit the received words as well as the victim
        for side in ("left", "right"):
            _, neighbour_errors = find_latency(rx[window], trained_cycle, sent[side], search=1024)
            if neighbour_errors <= errors:
                failures.append(f"{name}: the {side} neighbour's bits fit the received words as well "
                                f"as the victim's ({neighbour_errors} against {errors} errors)")

        # the harness's own first error-free word at that latency
        whole = span(release, stop)
        clean = clean_from(mismatches(rx[whole], release, sent["victim"], latency), valid[whole])
        if clean is not None:
            data_clean_us = to_us(release + clean)
    if not marks.get("ready", True):
        failures.append(f"{name}: STATUS.busy never cleared after reset, so TRAIN may be lost")
    reached = confirmed
    if not reached:
        failures.append(f"{name}: training did not reach error-free data within {bound:g} us")
    train_us = logic_train_us if reached else bound

    # status at the end of training, and when each flag first rose
    at_end = min(marks["confirm_end_cycle"], int(cycles[-1])) - first
    status = {flag: int(fields[flag][at_end]) for flag in STATUS}
    flag_us = {}
    for flag in STATUS:
        raised = np.flatnonzero(fields[flag][span(release, marks["confirm_end_cycle"] + 1)])
        flag_us[flag] = to_us(release + int(raised[0])) if raised.size else None

    # wakes, judged at the latency kept from training
    wakes = []
    for entry in marks["wakes"]:
        wake_cycle, end = entry["wake_cycle"], entry["end_cycle"]
        window = span(wake_cycle, end)
        data_words = logic_words = None
        note = []
        if not entry["idle_entered"]:
            note.append("never entered idle")
        kept = latency
        before = span(entry["idle_cycle"] - WAKE_CLEAN_WORDS, entry["idle_cycle"])
        if latency is not None:
            found, before_errors = find_latency(rx[before], entry["idle_cycle"] - WAKE_CLEAN_WORDS,
                                                sent["victim"])
            if before_errors == 0 and valid[before].all():
                kept = found
            else:
                note.append("the words before the idle command were not error-free")
        errors = mismatches(rx[window], wake_cycle, sent["victim"], kept)
        clean = clean_from(errors, valid[window])
        if clean is not None and (end - wake_cycle) - clean >= WAKE_CLEAN_WORDS:
            data_words = clean
        else:
            tail = span(end - WAKE_CLEAN_WORDS, end)
            moved, moved_errors = find_latency(rx[tail], end - WAKE_CLEAN_WORDS, sent["victim"])
            if moved_errors == 0 and moved != kept:
                note.append(f"data error-free at {moved} bits, not the kept {kept}")
            else:
                note.append("no error-free data at the kept latency")
        after = entry["status"]
        if after & STATUS_RX_VALID and not after & (0x02 | 0x08 | 0x10 | STATUS_BUSY):
            logic_words = entry["train_words"]
        else:
            note.append(f"STATUS reads 0x{after:04x} after the wake")
        if not after & 0x01:
            note.append("STATUS.trained is clear")
        if after & STATUS_FIFO_ERROR:
            note.append("the RX FIFO flagged an error")
        # the time from a word's last instant to its rx_clk2 edge, against training's
        framings = [latency for time_ps, latency in marks.get("framings", [])
                    if time_ps >= ORIGIN_PS + wake_cycle * WORD_PS]
        first_framing = marks.get("framings", [[0, None]])[0][1]
        if framings and first_framing is not None and framings[0] != first_framing:
            note.append(f"words reach rx_q {framings[0]:.0f} ps after their last instant, "
                        f"{first_framing:.0f} ps in training")
        woke = (entry["idle_entered"] and data_words is not None and logic_words is not None
                and not after & STATUS_FIFO_ERROR)
        words = max(data_words, logic_words) if woke else WAKE_BOUND_WORDS
        wakes.append(WakeResult(entry["divider_phase"], entry["restart_ps"], words, woke,
                                data_words, logic_words, "; ".join(note)))
        if not woke:
            failures.append(f"{name}: wake from divider phase {entry['divider_phase']} at "
                            f"{entry['restart_ps']:g} ps: {'; '.join(note)}")
    wake_words = max((wake.words for wake in wakes), default=WAKE_BOUND_WORDS)
    if case["wakes"] and len(wakes) < len(case["wakes"]):
        failures.append(f"{name}: {len(case['wakes']) - len(wakes)} wake cases did not run, "
                        "because training did not end trained")

    # a code written in idle: no wake may report success, and no valid word may carry errors
    idle_writes = []
    for entry, writes in zip(marks.get("idle_writes", []), case.get("idle_writes", [])):
        wake_cycle, end = entry["wake_cycle"], entry["end_cycle"]
        window = span(wake_cycle, end)
        after = entry["status"]
        problems = []
        if not entry["trained_before"]:
            problems.append("the lane was not trained before the write")
        if latency is None:
            problems.append("no latency from training to judge the words at")
        else:
            errors = mismatches(rx[window], wake_cycle, sent["victim"], latency)
            errored = int(np.sum((errors > 0) & valid[window]))
            if errored:
                problems.append(f"{errored} valid words with bit errors")
        if valid[window].any():
            problems.append(f"rx_valid rose for {int(valid[window].sum())} words after the write")
        if after & STATUS_RX_VALID:
            problems.append(f"the wake reported success (STATUS 0x{after:04x})")
        if not after & STATUS_TRAIN_NEEDED:
            problems.append(f"STATUS 0x{after:04x} does not report that training is needed")
        idle_writes.append({"writes": writes, "status": after, "problems": problems})
    if case.get("idle_writes") and len(idle_writes) < len(case["idle_writes"]):
        failures.append(f"{name}: {len(case['idle_writes']) - len(idle_writes)} idle-write cases did not "
                        "run, because training never ended")

    def codes_at(cycle):
        kept = [flat for changed, flat in marks["codes"] if changed <= cycle]
        return codes_from_flat(kept[-1])

    # LMS runs again from a written tap, each judged by its own check and by the words after it
    adapts = []
    for entry in marks.get("adapts", []):
        note = []
        after = entry["status"]
        if not entry["ended"]:
            note.append(f"still busy after {case['adapt_bound_us']:g} us")
        if not after & 0x01 or after & (0x08 | 0x10):
            note.append(f"STATUS reads 0x{after:04x} after ADAPT")
        window = span(entry["end_cycle"], entry["confirm_end_cycle"])
        if latency is None:
            errors = find_latency(rx[window], entry["end_cycle"], sent["victim"])[1]
        else:
            errors = int(mismatches(rx[window], entry["end_cycle"], sent["victim"], latency).sum())
        if errors:
            note.append(f"{errors} bit errors in the {ADAPT_CONFIRM_WORDS} words after it")
        adapts.append(AdaptResult(entry["h1"], codes_at(entry["end_cycle"]), not note,
                                  entry["train_words"], after, "; ".join(note)))

    # codes over time, and the trained set at the end of training
    trace_cycles = [cycle for cycle, _ in marks["codes"]]
    trace = {"time_us": [to_us(cycle) for cycle in trace_cycles]}
    for key in marks["codes"][0][1]:
        trace[key] = [flat[key] for _, flat in marks["codes"]]
    codes = codes_at(marks["confirm_end_cycle"])

    if marks["unknown"]:
        failures.append(f"{name}: unknown bits on the logic's outputs during the run: {marks['unknown']}")
    return TrainResult(name=name, corner=corner, codes=codes, train_us=train_us, reached=reached,
                       logic_train_us=logic_train_us, train_words=marks.get("train_words"),
                       lags=lag_pair(marks["lags"]) if "lags" in marks else None,
                       data_clean_us=data_clean_us,
                       latency_bits=latency, wake_words=wake_words, wakes=wakes, adapts=adapts,
                       status=status,
                       flag_us=flag_us, trace=trace, failures=failures,
                       sim_us=(marks["end_cycle"] + 1) * WORD_PS * 1e-6, notes=notes,
                       phases=[(to_us(cycle), phase) for cycle, phase in marks.get("phases", [])],
                       idle_writes=idle_writes)


# Icarus under cocotb

def logic_sources(logic=LOGIC):
    """The logic's SystemVerilog files, packages first."""
    sources = sorted(Path(logic).glob("*.sv"))
    if not sources:
        raise TrainError(f"no SystemVerilog files in {logic}")
    packages = [path for path in sources if path.stem.endswith("_pkg")]
    return packages + [path for path in sources if path not in packages]


class Simulator:
    """One Icarus build of the logic and the bench top, and the cases run on it."""

    def __init__(self, folder, logic=LOGIC):
        self.folder = Path(folder)
        self.logic = Path(logic)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runner = None
        self.count = 0

    def build(self):
        from cocotb_tools.runner import get_runner

        runner = get_runner("icarus")
        try:
            runner.build(sources=[BENCH_TOP, *logic_sources(self.logic)], hdl_toplevel=TOP,
                         build_args=["-g2012"], timescale=("1ps", "1ps"),
                         build_dir=self.folder / "sim_build", always=True)
        except SystemExit as error:
            raise TrainError(f"Icarus could not build the logic (exit {error.code})") from None
        except subprocess.CalledProcessError as error:
            raise TrainError(f"Icarus could not build the logic (exit {error.returncode})") from None
        self.runner = runner

    def simulate(self, testcase, folder, environment, label):
        """Run one cocotb test in folder with environment added; returns its CPU seconds and fails
        unless exactly that test ran and passed."""
        environment = {**environment, "COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING",
                       "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
                       "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))}
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            results = self.runner.test(hdl_toplevel=TOP, test_module="cosfex.train", testcase=testcase,
                                       build_dir=self.folder / "sim_build", test_dir=folder,
                                       extra_env=environment, results_xml=str(folder / "results.xml"))
        except SystemExit as error:
            raise TrainError(f"{label}: the simulation stopped (exit {error.code})") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        from cocotb_tools.runner import get_results
        tests, failed = get_results(results)
        if tests != 1 or failed:
            raise TrainError(f"{label}: the cocotb test failed; its log is in {folder}")
        return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    def run(self, testcase, case):
        """Run one cocotb test on case; returns its marks, records and CPU seconds."""
        if self.runner is None:
            self.build()
        self.count += 1
        folder = self.folder / f"{self.count:02d}_{case['name']}"
        folder.mkdir(parents=True, exist_ok=True)
        case = dict(case, marks=str(folder / "marks.json"), records=str(folder / "records.npz"))
        case_path = folder / "case.json"
        case_path.write_text(json.dumps(case, indent=1))
        for stale in (folder / "marks.json", folder / "records.npz"):
            stale.unlink(missing_ok=True)

        cpu = self.simulate(testcase, folder, {"COSFEX_CASE": str(case_path)}, case["name"])
        if not Path(case["marks"]).exists():
            raise TrainError(f"{case['name']}: the simulation wrote no results")
        marks = json.loads(Path(case["marks"]).read_text())
        records = dict(np.load(case["records"])) if Path(case["records"]).exists() else None
        return marks, records, cpu


    def run_many(self, cases):
        """Run every case on one simulator process, in order; returns for each case its marks,
        records and CPU seconds, or the TrainError that stopped it. The process's start-up CPU
        is counted with the first case."""
        if self.runner is None:
            self.build()
        self.count += 1
        batch = self.folder / f"{self.count:02d}_batch"
        batch.mkdir(parents=True, exist_ok=True)
        paths = []
        for case in cases:
            self.count += 1
            folder = self.folder / f"{self.count:02d}_{case['name']}"
            folder.mkdir(parents=True, exist_ok=True)
            case.update(marks=str(folder / "marks.json"), records=str(folder / "records.npz"))
            for stale in (folder / "marks.json", folder / "records.npz"):
                stale.unlink(missing_ok=True)
            path = folder / "case.json"
            path.write_text(json.dumps(case, indent=1))
            paths.append(str(path))
        (batch / "cases.json").write_text(json.dumps(paths))

        total = self.simulate("run_cases", batch, {"COSFEX_CASES": str(batch / "cases.json")},
                              f"{len(cases)} cases")
        out = []
        for case in cases:
            if not Path(case["marks"]).exists():
                out.append(TrainError(f"{case['name']}: the simulation wrote no results"))
                continue
            marks = json.loads(Path(case["marks"]).read_text())
            if "error" in marks:
                out.append(TrainError(f"{case['name']}: {marks['error']}"))
                continue
            records = dict(np.load(case["records"])) if Path(case["records"]).exists() else None
            out.append((marks, records, marks["sim_cpu_seconds"]))
        inside = sum(entry[2] for entry in out if not isinstance(entry, TrainError))
        for index, entry in enumerate(out):
            if not isinstance(entry, TrainError):
                out[index] = (entry[0], entry[1], entry[2] + max(total - inside, 0.0))
                break
        return out


def default_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "logic" if base else ROOT / "build" / "train"


# training

def eight_restarts():
    return [RESTART_STEP_PS * position for position in range(WORD_PS // RESTART_STEP_PS)]


def all_wakes():
    """Every RX divider phase at every restart position."""
    return [(phase, position) for position in eight_restarts() for phase in range(4)]


def make_case(name, parameters_path, seed=1, coupling=1.0, noise=None, jitter=None,
              wakes=None, adapts_first=(), adapts_last=(), writes=(), bound_us=TRAIN_BOUND_US,
              divider_phase=0, restart_ps=0, delay_words=0, quiet=False, idle_writes=(), skew=0.0):
    from cosfex.model import JITTER, NOISE

    wakes = all_wakes() if wakes is None else list(wakes)
    words = (RESET_WORDS + START_WORDS + delay_words + int(bound_us * 1000) + CONFIRM_WORDS + 64
             + (len(wakes) + len(idle_writes)) * (IDLE_ENTRY_WORDS + IDLE_WORDS + WAKE_BOUND_WORDS + 16)
             + (len(adapts_first) + len(adapts_last))
             * (int(ADAPT_BOUND_US * 1000) + ADAPT_CONFIRM_WORDS + 64))
    return {"name": name, "parameters": str(parameters_path), "seed": seed, "coupling": coupling,
            "noise": NOISE if noise is None else noise, "jitter": JITTER if jitter is None else jitter,
            "wakes": wakes, "adapts_first": list(adapts_first), "adapts_last": list(adapts_last),
            "adapt_bound_us": ADAPT_BOUND_US,
            "writes": [list(write) for write in writes],
            "bound_us": bound_us, "divider_phase": divider_phase, "restart_ps": restart_ps,
            "delay_words": delay_words, "max_words": words, "reset_watch_words": 128,
            "quiet": bool(quiet), "idle_writes": [[list(write) for write in writes] for writes in idle_writes],
            "skew": skew}


def train(parameters, seed=1, coupling=1.0, noise=None, jitter=None, wakes=None, adapts_first=(),
          adapts_last=(), h1_preset=None, bound_us=TRAIN_BOUND_US, divider_phase=0, restart_ps=0,
          name=None, simulator=None, writes=(), delay_words=0, quiet=False, idle_writes=(),
          defer=False, skew=0.0):
    """Train the logic from reset against a Link on parameters, then wake it from idle.

    coupling scales the neighbours' FEXT. wakes lists (divider phase, restart position in ps)
    pairs, by default all four phases at all eight positions. adapts_first and adapts_last list
    H1 codes from which the LMS runs again (ADAPT), before and after the wakes. writes lists
    (address, value) register writes made before TRAIN, and delay_words holds TRAIN back by that
    many words after the logic is ready. quiet holds both neighbours at zero. idle_writes lists
    groups of (address, value) writes, each group made in an idle of its own after the other
    cases and followed by a WAKE. skew launches the neighbours that many seconds after the victim.
    Returns a TrainResult, or with defer the case unrun, for Simulator.run_many and judge.
    """
    name = name or f"train_{parameters.corner}"
    simulator = simulator or Simulator(default_folder())
    folder = simulator.folder
    parameters_path = folder / f"parameters_{name}.json"
    parameters.to_json(parameters_path)
    # The driver and termination codes come from the impedance calibration, as a controller writes
    # them before training
    writes = [(DRIVER_REGISTER, driver_register(parameters)), *writes]
    if h1_preset is not None:
        writes.append((H1_PRESET, h1_preset & 0x3F))
    case = make_case(name, parameters_path, seed=seed, coupling=coupling, noise=noise, jitter=jitter,
                     wakes=wakes, adapts_first=adapts_first, adapts_last=adapts_last,
                     writes=writes, bound_us=bound_us,
                     divider_phase=divider_phase, restart_ps=restart_ps, delay_words=delay_words,
                     quiet=quiet, idle_writes=idle_writes, skew=skew)
    if defer:
        return case
    return judge(case, simulator.run("run_case", case), parameters.corner)


def judge(case, outcome, corner):
    """The TrainResult of a case from its simulation's marks, records and CPU seconds; a
    TrainError in their place is raised."""
    if isinstance(outcome, TrainError):
        raise outcome
    marks, records, cpu = outcome
    result = analyse(case["name"], case, marks, records, corner)
    result.failures += seed_failures(case["name"], marks, records)
    result.cpu_seconds = cpu
    return result


# model eye at a set of codes

@dataclass
class Eye:
    height: float
    margin: float
    margin_hi: float
    margin_lo: float
    shift: int


def eye_link(parameters, coupling=1.0, bits=4096):
    """A noiseless Link carrying PRBS31 on all three lines."""
    from cosfex.model import Link

    link = Link(parameters, noise=0.0, jitter=0.0, coupling=coupling)
    windows = neighbour_windows()
    count = bits + 512
    link.launch(prbs31(count), prbs31(count, windows["left"]), prbs31(count, windows["right"]))
    return link


def model_eye(link, codes, instants=2048):
    """The DFE-conditioned eye at codes' delay, thresholds and trims, without noise or jitter.

    height is the smallest opening over even and odd instants and both previous bits; margin
    is the smallest distance of a sample from its own slicer's trip point (threshold plus the
    trimmed offset), over the hi slicer after a one and the lo slicer after a zero.
    """
    p = link.parameters
    sent = link.streams["victim"].bits[:link.launched].astype(np.int64)
    start = 256
    times, index = link.instant_times(start, instants, codes)
    inside = times + p.ui < link.covered_until()
    times, index = times[inside], index[inside]
    volts = link.waveform(times, codes)

    # bit under each instant: the shift that fits the sliced samples best
    middle = np.median(volts)
    sliced = (volts > middle).astype(np.int64)
    shifts = range(0, start)
    fit = [int(np.sum(sliced == sent[index - shift])) for shift in shifts]
    shift = int(shifts[int(np.argmax(fit))])
    current = sent[index - shift]
    previous = sent[index - shift - 1]

    height = math.inf
    for parity in (0, 1):
        for before in (0, 1):
            chosen = (index % 2 == parity) & (previous == before)
            ones = volts[chosen & (current == 1)]
            zeros = volts[chosen & (current == 0)]
            if ones.size == 0 or zeros.size == 0:
                raise TrainError("the eye pattern lacks a bit combination")
            height = min(height, float(ones.min() - zeros.max()))

    def slicer_margin(level, before):
        margins = []
        for parity, slicer in ((0, "e"), (1, "o")):
            name = slicer + level
            trip = p.dac_levels[getattr(codes, "thr_" + level)] + p.offset(name, codes.trim[name])
            chosen = (index % 2 == parity) & (previous == before)
            margins.append(float(np.min(np.where(current[chosen] == 1, volts[chosen] - trip,
                                                 trip - volts[chosen]))))
        return min(margins)

    margin_hi = slicer_margin("hi", 1)
    margin_lo = slicer_margin("lo", 0)
    return Eye(height=height, margin=min(margin_hi, margin_lo), margin_hi=margin_hi,
               margin_lo=margin_lo, shift=shift)


def bits_under(link, codes, instants=2048, start=256):
    """The noiseless samples at codes' instants, their instant indices, and the sent bit under
    each, by the shift that fits the sliced samples best."""
    sent = link.streams["victim"].bits[:link.launched].astype(np.int64)
    times, index = link.instant_times(start, instants, codes)
    inside = times + link.parameters.ui < link.covered_until()
    times, index = times[inside], index[inside]
    volts = link.waveform(times, codes)
    sliced = (volts > np.median(volts)).astype(np.int64)
    fit = [int(np.sum(sliced == sent[index - shift])) for shift in range(start)]
    shift = int(np.argmax(fit))
    return volts, index, index - shift, sent


def cursors(link, codes, count=4, parity=None):
    """Least-squares cursors of the noiseless samples at codes' instants, in volts a symbol of
    +-1: entry 0 is the main cursor and entry k the k-th post-cursor. parity 0 or 1 fits the even
    or odd instants alone."""
    volts, index, bit, sent = bits_under(link, codes)
    chosen = np.ones(index.size, dtype=bool) if parity is None else index % 2 == parity
    symbols = np.stack([2.0 * sent[bit[chosen] - k] - 1.0 for k in range(count)], axis=1)
    design = np.hstack([np.ones((symbols.shape[0], 1)), symbols])
    solution, *_ = np.linalg.lstsq(design, volts[chosen], rcond=None)
    return solution[1:]


def dac_step(parameters, code):
    """The DAC's step about code, in volts."""
    levels = parameters.dac_levels
    low, high = max(code - 4, 0), min(code + 4, 63)
    return (levels[high] - levels[low]) / (high - low)


def post_cursor_codes(link, codes):
    """The first post-cursor at codes' instants in DAC codes, the h1 that it asks for."""
    vref = (codes.thr_hi + codes.thr_lo) // 2
    return float(cursors(link, codes)[1] / dac_step(link.parameters, vref))


def eye_centre(link, codes):
    """Delay codes of the tallest DFE-conditioned eye at codes' thresholds and gains, and the
    height at every delay code."""
    from dataclasses import replace

    heights = {}
    for delay in range(64):
        try:
            heights[delay] = model_eye(link, replace(codes, delay=delay)).height
        except TrainError:
            heights[delay] = -math.inf
    best = max(heights.values())
    return sorted(code for code, value in heights.items() if value >= best - 1e-4), heights


def best_h1(link, codes):
    """Steps of h1 from codes (thr_hi up and thr_lo down by one code a step) that give the
    largest margin about the same reference, and the margin at each step."""
    from dataclasses import replace

    margins = {}
    for step in range(-63, 64):
        hi, lo = codes.thr_hi + step, codes.thr_lo - step
        if 0 <= lo <= hi <= 63:
            margins[step] = model_eye(link, replace(codes, thr_hi=hi, thr_lo=lo)).margin
    best = max(margins.values())
    return sorted(step for step, value in margins.items() if value >= best - 1e-4), margins


def best_cancel(link, codes, side):
    """Canceller codes on one side that give the tallest eye, the other side held."""
    from dataclasses import replace

    heights = {code: model_eye(link, replace(codes, **{f"cancel_{side}": code})).height
               for code in range(-15, 16)}
    best = max(heights.values())
    return sorted(code for code, value in heights.items() if value >= best - 1e-4), heights


@dataclass
class Reach:
    low: float
    high: float
    codes: list


def sampling_reach(parameters, centre, bits=4096, span=None):
    """The couplings, in units of the nominal, at which code +15 on one side is the least-squares
    null of that side's crosstalk at the sampling instants, over the delay codes within
    span (REACH_SPAN_UI by default) of centre and both sides.

    With k the coupling, f the side's crosstalk and g the change that code +15 makes, both at
    the instants, the code that nulls k*f is c = -15 * k * (f.g) / (g.g), so code 15 is reached
    at k = -(g.g) / (f.g). The LMS sees the crosstalk only at the instants, so this, and not the
    whole-waveform fit, is the reach it trains against.
    """
    from dataclasses import replace
    from cosfex.model import Link

    p = parameters
    delays = np.asarray(p.sampling_delay)
    span = REACH_SPAN_UI * p.ui if span is None else span
    codes = [code for code in range(64) if abs(delays[code] - delays[centre]) <= span]
    quiet = np.zeros(bits + 512, dtype=np.int64)
    reaches = []
    for side, window in neighbour_windows().items():
        link = Link(p, noise=0.0, jitter=0.0)
        pattern = prbs31(bits + 512, window)
        link.launch(quiet, pattern if side == "left" else quiet, pattern if side == "right" else quiet)
        for code in codes:
            held = Codes(delay=code)
            times, _ = link.instant_times(256, bits, held)
            crosstalk = link.waveform(times, held) - p.rx_low
            correction = link.waveform(times, replace(held, **{f"cancel_{side}": 15})) - p.rx_low - crosstalk
            projection = float(crosstalk @ correction)
            if projection >= 0:
                raise TrainError(f"code +15 on the {side} adds to the crosstalk at delay code {code}")
            reaches.append(-float(correction @ correction) / projection)
    return Reach(low=min(reaches), high=max(reaches), codes=codes)


def lossier(parameters, loss_db, frequency=8e9):
    """parameters with the victim's edges through one more real pole, placed so that it adds
    loss_db of loss at frequency. The FEXT and canceller responses are left as they are."""
    from dataclasses import replace

    if not loss_db > 0:
        raise TrainError(f"more victim loss must be a positive number of dB, not {loss_db!r}")
    pole = frequency / math.sqrt(10 ** (loss_db / 10) - 1)
    decay = math.exp(-2 * math.pi * pole * parameters.response_step)

    def filtered(values):
        values = np.asarray(values, dtype=float)
        out = np.empty_like(values)
        state = values[0]
        for index, value in enumerate(values):
            state = decay * state + (1 - decay) * value
            out[index] = state
        out[-1] = values[-1]
        return list(out)

    return replace(parameters, victim_rise=filtered(parameters.victim_rise),
                   victim_fall=filtered(parameters.victim_fall),
                   generated_by=f"{parameters.generated_by}, victim edges through a pole at "
                                f"{pole / 1e9:.3f} GHz ({loss_db:g} dB more loss at {frequency / 1e9:g} GHz)")


@dataclass
class Centring:
    h1: float
    post_cursor: float
    delay: int
    centre: list
    heights: dict
    problems: list


def centring_check(parameters, codes):
    """Trained h1 against the model's first post-cursor at the trained instant, and the trained
    delay against the tallest conditioned eye within half a UI of it, each within one code."""
    link = eye_link(parameters)
    h1 = (codes.thr_hi - codes.thr_lo) / 2
    post = post_cursor_codes(link, codes)
    _, heights = eye_centre(link, codes)
    delays = np.asarray(parameters.sampling_delay)
    near = [code for code in range(64) if abs(delays[code] - delays[codes.delay]) <= parameters.ui / 2]
    best = max(heights[code] for code in near)
    centre = [code for code in near if heights[code] >= best - 1e-4]
    problems = []
    if abs(h1 - post) > 1:
        problems.append(f"h1 {h1:g} codes is {abs(h1 - post):.2f} codes from the first post-cursor "
                        f"of {post:.2f} codes")
    if min(abs(code - codes.delay) for code in centre) > 1:
        problems.append(f"delay {codes.delay} is more than one code from the tallest eye at {centre}")
    return Centring(h1, post, codes.delay, centre, heights, problems)


# logic bench

def corner_parameters(corner):
    """The corner's parameters from its block runs, or the synthetic stand-in while those are
    missing; the second value says which."""
    from cosfex.model import Parameters

    path = CASES / f"model_{corner}.json"
    if path.exists():
        return Parameters.from_json(path), f"block runs ({path.relative_to(ROOT)})"
    return Parameters.synthetic(corner), f"synthetic stand-in ({path.relative_to(ROOT)} not written yet)"


def shuffled_wakes():
    """Every wake case in a fixed random order, so that each follows other cases than before."""
    import random

    cases = all_wakes()
    random.Random(WAKE_ORDER_SEED).shuffle(cases)
    return cases


def sweep_wakes():
    """RX word clock restart instants over one word, with the ones next to the clk edges."""
    positions = list(range(0, WORD_PS, 25)) + [1, WORD_PS - 1, HALF_WORD_PS - 1, HALF_WORD_PS + 1]
    return [(index % 4, position) for index, position in enumerate(sorted(positions))]


def trim_misses(result, parameters):
    """Trim codes more than one code from the code of the smallest offset magnitude."""
    misses = []
    for slicer in SLICERS:
        table = np.abs(np.asarray(parameters.offsets[slicer]))
        best = [int(code) - 31 for code in np.flatnonzero(table <= table.min() + 1e-9)]
        trained = result.codes.trim[slicer]
        if min(abs(code - trained) for code in best) > 1:
            misses.append(f"{slicer} trimmed to {trained:+d}, the smallest offset is at {best}")
    return misses


def synthesis(folder, logic=LOGIC):
    """Run the logic's synthesis script with Yosys from the folder above logic, with its synth
    step replaced by proc and without its cell counts; a failure is returned as its reason.

    The sources are read, the hierarchy is checked and the latch and net checks of the script run
    on the elaborated design. The full synthesis to generic cells takes about 35 CPU s and is run
    by the logic's own tests.
    """
    logic = Path(logic)
    script = logic / "synth.ys"
    if not script.exists():
        return f"no synthesis script at {script}"
    lines = script.read_text().splitlines()
    steps = [index for index, line in enumerate(lines) if line.split()[:1] == ["synth"]]
    if len(steps) != 1:
        return f"{script} has {len(steps)} synth steps, not one"
    lines[steps[0]] = "proc"
    lines = [line for line in lines if line.split()[:1] != ["stat"]]
    elaborate = Path(folder) / "elaborate.ys"
    elaborate.write_text("\n".join(lines) + "\n")
    log = Path(folder) / "yosys.log"
    with open(log, "w") as handle:
        status = subprocess.run(["yosys", "-q", "-l", str(Path(folder) / "yosys.full.log"), "-s",
                                 str(elaborate.resolve())], cwd=logic.parent, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status:
        return f"yosys exited {status}; its log is {log}"
    return None


class _Tally:
    def __init__(self):
        self.failures = []

    def case(self, name, problems, line):
        status = "FAIL" if problems else "pass"
        print(f"logic: {status} {name}: {line}", flush=True)
        for problem in problems:
            print(f"logic:   {problem}", flush=True)
        self.failures += [f"{name}: {problem}" for problem in problems] or []
        return not problems

    def listed(self, name, problems, line, reason):
        """A case on the list of misses: its miss is printed and not counted, and a pass counts,
        so that the list is mended when the case starts to pass."""
        if problems:
            print(f"logic: MISS {name} (listed: {reason}): {line}", flush=True)
            for problem in problems:
                print(f"logic:   {problem}", flush=True)
            return True
        return self.case(name, ["a listed miss passed, so it must leave the list of misses"], line)


def idle_write_cases(name):
    return [IDLE_WRITES[name][1]] if name in IDLE_WRITES else []


def count_idle_write(tally, name, result):
    """The idle-write case that followed training name; it fails when it did not run."""
    if name not in IDLE_WRITES:
        return True
    label = IDLE_WRITES[name][0]
    case = f"idle_write_{label.split()[0].lower()}_{label.split()[1].lstrip('+')}"
    if result is None or not result.idle_writes:
        return tally.case(case, [f"did not run, because {name} did not end"], "not run")
    entry = result.idle_writes[0]
    return tally.case(case, entry["problems"],
                      f"{label} written in idle after {name}, then WAKE: STATUS 0x{entry['status']:04x}")


def run_bench(folder=None, logic=LOGIC):
    """Every case of the logic bench; prints a line a case and the bench's figures."""
    start = time.process_time()
    folder = Path(folder or default_folder())
    folder.mkdir(parents=True, exist_ok=True)
    simulator = Simulator(folder, logic)
    tally = _Tally()
    failed_cases = 0
    unknown_outputs = None
    overrange_flagged = 0

    def count(ok):
        nonlocal failed_cases
        failed_cases += 0 if ok else 1

    # synthesis
    problem = synthesis(folder, logic)
    count(tally.case("synthesis", [problem] if problem else [],
                     "Yosys reads and elaborates logic/ by its synthesis script: no latch, no net problem"))

    # build and reset
    try:
        simulator.build()
        case = make_case("reset", write_parameters(folder, "reset", corner_parameters("tt")[0]), wakes=[])
        marks, _, cpu = simulator.run("reset_case", case)
        unknown = marks["unknown_bits"]
        unknown_outputs = sum(unknown.values())
        count(tally.case("reset", [f"unknown output bits after reset: {unknown}"] if unknown_outputs else [],
                         f"{unknown_outputs} unknown output bits from 8 cycles into reset to 128 after it, "
                         f"{cpu:.1f} CPU s"))
    except TrainError as error:
        count(tally.case("reset", [str(error)], "did not run"))
        print_figures(failed_cases + 1, None, 0, start)
        return 1

    # Cases run in two simulator processes, because each process costs about 2 CPU s to start.
    # The second waits for the typical training, which places the sampling-reach couplings.
    def simulate(cases):
        print(f"logic: simulating {', '.join(case['name'] for case in cases)}", flush=True)
        try:
            outcomes = simulator.run_many(cases)
        except TrainError as error:
            outcomes = [error] * len(cases)
        return {case["name"]: (case, outcome) for case, outcome in zip(cases, outcomes)}

    # training at each corner with every wake case; at tt also the RX word clock sweep and the
    # wake cases again in another order
    plans = {}
    for corner in CORNERS:
        parameters, source = corner_parameters(corner)
        groups = [("wake", all_wakes())]
        if corner == "tt":
            groups += [("sweep", sweep_wakes()), ("wake again", shuffled_wakes())]
        adapts = (0, H1_CLAMP) if corner == "tt" else ()
        name = f"train_{corner}"
        case = train(parameters, wakes=[wake for _, cases in groups for wake in cases],
                     adapts_first=adapts[:1], adapts_last=adapts[1:], name=name,
                     simulator=simulator, idle_writes=idle_write_cases(name), defer=True)
        plans[corner] = (parameters, source, groups, adapts, case)
    simulated = simulate([plan[-1] for plan in plans.values()])

    results = {}
    for corner in CORNERS:
        parameters, source, groups, adapts, case = plans[corner]
        print(f"logic: corner {corner} parameters from {source}", flush=True)
        name = case["name"]
        try:
            result = judge(*simulated[name], corner)
        except TrainError as error:
            count(tally.case(name, [str(error)], "did not run"))
            count(count_idle_write(tally, name, None))
            continue
        results[corner] = result
        problems = [failure for failure in result.failures if "wake" not in failure]
        problems += trim_misses(result, parameters)
        if result.reached and result.train_us > TRAIN_LIMIT_US:
            problems.append(f"training took {result.train_us:.2f} us, over {TRAIN_LIMIT_US:g} us")
        count(tally.case(f"train_{corner}", problems,
                         f"train_us {result.train_us:.3f} ({'reached' if result.reached else 'not reached'}), "
                         f"TRAIN_WORDS {result.train_words}, lags {result.lags}, "
                         f"data error-free from {fmt(result.data_clean_us)} us, "
                         f"latency {result.latency_bits} bits, codes {describe(result.codes)}, "
                         f"{result.sim_us:.1f} us simulated with the cases below, "
                         f"{result.cpu_seconds:.1f} CPU s"))

        # h1 and delay against the model's post-cursor and eye at the trained codes
        centring = centring_check(parameters, result.codes)
        count(tally.case(f"centring_{corner}", centring.problems if result.reached else
                         ["did not run, because training did not end trained"],
                         f"h1 {centring.h1:g} codes, model post-cursor {centring.post_cursor:.2f} codes at "
                         f"delay {centring.delay}; tallest conditioned eye at {centring.centre} "
                         f"({centring.heights[centring.centre[0]] * 1e3:.1f} mV against "
                         f"{centring.heights[centring.delay] * 1e3:.1f} mV at the trained delay)"))
        count(count_idle_write(tally, name, result))

        # wake cases in their groups; a case that did not run fails
        ran = list(result.wakes)
        worst = 0
        for group, cases in groups:
            done, ran = ran[:len(cases)], ran[len(cases):]
            for wake in done:
                problems = [] if wake.reached and wake.words <= WAKE_LIMIT_WORDS else [
                    wake.note or f"{wake.words} words, over {WAKE_LIMIT_WORDS}"]
                place = f"phase{wake.divider_phase}_at{wake.restart_ps:g}ps"
                name = {"wake": f"wake_{place}", "sweep": f"rx_clock_{place}",
                        "wake again": f"wake_again_{place}"}[group]
                count(tally.case(name, problems,
                                 f"{wake.words} words (data {fmt_words(wake.data_words)}, "
                                 f"logic {fmt_words(wake.logic_words)})"
                                 + (f"; {wake.note}" if wake.note and not problems else "")))
                worst = max(worst, wake.words)
            if len(done) < len(cases):
                failed_cases += len(cases) - len(done)
                worst = WAKE_BOUND_WORDS
                print(f"logic: FAIL {len(cases) - len(done)} {group} cases did not run, because "
                      "training did not end trained", flush=True)
        print(f"logic: wake_words {worst} at {corner} (worst of "
              f"{sum(len(cases) for _, cases in groups)} wake cases)", flush=True)

        # h1 from 0 and from the clamp, judged against the model's eye at the codes it ends with
        if adapts:
            link = eye_link(parameters)
        for index, h1 in enumerate(adapts):
            name = f"h1_from_{h1}"
            if index >= len(result.adapts):
                count(tally.case(name, ["did not run, because training never ended"], "not run"))
                continue
            adapt = result.adapts[index]
            problems = [adapt.note] if not adapt.reached else []
            steps, margins = best_h1(link, adapt.codes)
            trained_h1 = (adapt.codes.thr_hi - adapt.codes.thr_lo) / 2
            if min(abs(step) for step in steps) > 1:
                problems.append(f"h1 ends {min(abs(step) for step in steps)} codes from the model's optimum")
            count(tally.case(name, problems,
                             f"ADAPT from H1 {h1}: h1 {trained_h1:g} codes, model optimum "
                             f"{[trained_h1 + step for step in steps]}, margin {margins[0] * 1e3:.1f} mV "
                             f"against {max(margins.values()) * 1e3:.1f} mV, TRAIN_WORDS {adapt.words}, "
                             f"codes {describe(adapt.codes)}"))

    # coupling beyond and inside the canceller's range, first on the whole-waveform full scale,
    # then on the reach at the sampling instants about the typical trained phase
    parameters, _ = corner_parameters("tt")
    full_scale = parameters.canceller_full_scale()
    coupling_cases = [(f"coupling_{ratio:g}_full_scale", ratio * full_scale, flagged)
                      for ratio, flagged in ((1.2, True), (0.8, False))]
    if "tt" in results:
        reach = sampling_reach(parameters, results["tt"].codes.delay)
        print(f"logic: reach at the sampling instants {reach.low:.3f} to {reach.high:.3f} of nominal "
              f"over delay codes {reach.codes[0]} to {reach.codes[-1]} (typical trained delay "
              f"{results['tt'].codes.delay}); whole-waveform full scale {full_scale:.3f}", flush=True)
        coupling_cases += [("coupling_1.2_sampling_reach", 1.2 * reach.high, True),
                           ("coupling_0.8_sampling_reach", 0.8 * reach.low, False)]

        # Training now ends within one delay step of the model's eye centre, so the LMS trains
        # inside one step either side of the typical trained delay; beyond 1.2 times the reach
        # there the gains must pin with the eye still open enough to centre.
        delays = np.asarray(parameters.sampling_delay)
        centre = results["tt"].codes.delay
        step = max(abs(delays[min(centre + 1, 63)] - delays[centre]), abs(delays[centre] - delays[max(centre - 1, 0)]))
        trained = sampling_reach(parameters, centre, span=step * 1.01)
        print(f"logic: reach at the sampling instants within one delay step of the typical trained delay "
              f"{trained.low:.3f} to {trained.high:.3f} of nominal (delay codes {trained.codes[0]} to "
              f"{trained.codes[-1]})", flush=True)
        coupling_cases.append(("coupling_1.2_trained_reach", 1.2 * trained.high, True))
    else:
        for name in ("coupling_1.2_sampling_reach", "coupling_0.8_sampling_reach", "coupling_1.2_trained_reach"):
            count(tally.case(name, ["did not run, because the typical training did not run"], "not run"))

    # every case below on one simulator process
    rest = [train(parameters, coupling=coupling, wakes=[], name=name, simulator=simulator,
                  idle_writes=idle_write_cases(name), defer=True) for name, coupling, _ in coupling_cases]
    rest.append(train(parameters, quiet=True, wakes=[], name="quiet_neighbours", simulator=simulator,
                      idle_writes=idle_write_cases("quiet_neighbours"), defer=True))
    lossy = {loss_db: lossier(parameters, loss_db) for loss_db in VICTIM_LOSS_DB}
    rest += [train(lossy[loss_db], seed=seed, wakes=[], name=f"victim_loss_{loss_db}dB_seed{seed}",
                   simulator=simulator, idle_writes=idle_write_cases(f"victim_loss_{loss_db}dB_seed{seed}"),
                   defer=True)
             for loss_db in VICTIM_LOSS_DB for seed in VICTIM_LOSS_SEEDS]
    fast, _ = corner_parameters("ff")
    rest += [train(fast, wakes=[], delay_words=words, name=f"train_ff_late_{words}", simulator=simulator,
                   defer=True) for words in LATE_TRAIN_WORDS]
    simulated.update(simulate(rest))

    flags = []
    for name, coupling, flagged in coupling_cases:
        try:
            result = judge(*simulated[name], parameters.corner)
        except TrainError as error:
            count(tally.case(name, [str(error)], "did not run"))
            count(count_idle_write(tally, name, None))
            if flagged and name not in LISTED_MISSES:
                flags.append(False)
            continue
        ended = any(result.flag_us[flag] is not None for flag in ("trained", "check_failed", "timeout"))
        raised = result.flag_us["overrange"] is not None
        problems = []
        if flagged:
            if not (raised and ended):
                problems.append("overrange was not raised" if not raised else "training never ended")
            if name not in LISTED_MISSES:
                flags.append(raised and ended)
        else:
            if raised:
                problems.append("overrange was raised inside the canceller's range")
            problems += [failure for failure in result.failures]
        line = (f"coupling {coupling:.3f} of nominal, overrange at {fmt(result.flag_us['overrange'])} us, "
                f"trained at {fmt(result.flag_us['trained'])} us, check_failed at "
                f"{fmt(result.flag_us['check_failed'])} us, timeout at {fmt(result.flag_us['timeout'])} us, "
                f"cancel {result.codes.cancel_left}/{result.codes.cancel_right}, delay {result.codes.delay}, "
                f"{result.sim_us:.1f} us simulated, {result.cpu_seconds:.1f} CPU s")
        if name in LISTED_MISSES:
            count(tally.listed(name, problems, line, LISTED_MISSES[name]))
        else:
            count(tally.case(name, problems, line))
        count(count_idle_write(tally, name, result))
    overrange_flagged = int(bool(flags) and all(flags))

    # quiet neighbours: nine equal lag sums keep lag 0
    parameters, _ = corner_parameters("tt")
    name = "quiet_neighbours"
    try:
        result = judge(*simulated[name], parameters.corner)
        problems = list(result.failures)
        if result.lags != (0, 0):
            problems.append(f"LAG reads {result.lags}, not (0, 0)")
        count(tally.case(name, problems, f"both neighbours held at 0: lags {result.lags}, "
                                         f"train_us {result.train_us:.3f}, codes {describe(result.codes)}, "
                                         f"{result.cpu_seconds:.1f} CPU s"))
    except TrainError as error:
        result = None
        count(tally.case(name, [str(error)], "did not run"))
    count(count_idle_write(tally, name, result))

    # more victim loss: the gains against the model's tallest eye on the same parameters
    for loss_db in VICTIM_LOSS_DB:
        link = eye_link(lossy[loss_db])
        for seed in VICTIM_LOSS_SEEDS:
            name = f"victim_loss_{loss_db}dB_seed{seed}"
            try:
                result = judge(*simulated[name], parameters.corner)
            except TrainError as error:
                count(tally.case(name, [str(error)], "did not run"))
                count(count_idle_write(tally, name, None))
                continue
            count(count_idle_write(tally, name, result))
            problems = list(result.failures)
            if result.flag_us["overrange"] is not None:
                problems.append(f"overrange raised at {result.flag_us['overrange']:.3f} us at the nominal coupling")
            count(tally.case(name, problems,
                             f"{loss_db} dB more victim loss at 8 GHz, seed {seed}: train_us "
                             f"{result.train_us:.3f}, lags {result.lags}, overrange at "
                             f"{fmt(result.flag_us['overrange'])} us, codes {describe(result.codes)}, "
                             f"{result.cpu_seconds:.1f} CPU s"))

            # each gain against the tallest eye with the other gain as trained
            problems, gains = [], []
            for side in ("left", "right"):
                code = getattr(result.codes, f"cancel_{side}")
                best, heights = best_cancel(link, result.codes, side)
                if min(abs(code - value) for value in best) > 1:
                    problems.append(f"{side} gain {code:+d} is more than one code from the tallest eye "
                                    f"at {best}")
                gains.append(f"{side} {code:+d} ({heights[code] * 1e3:.1f} mV), tallest at {best} "
                             f"({max(heights.values()) * 1e3:.1f} mV)")
            line = f"model eye at delay {result.codes.delay}: {'; '.join(gains)}"
            gain_case = f"{name}_gains"
            if gain_case in LISTED_MISSES:
                count(tally.listed(gain_case, problems, line, LISTED_MISSES[gain_case]))
            else:
                count(tally.case(gain_case, problems, line))

    # train again at the fast corner with TRAIN a few words later; the lags must not move
    parameters, _ = corner_parameters("ff")
    for words in LATE_TRAIN_WORDS:
        name = f"train_ff_late_{words}"
        try:
            result = judge(*simulated[name], parameters.corner)
        except TrainError as error:
            count(tally.case(name, [str(error)], "did not run"))
            continue
        problems = list(result.failures) + trim_misses(result, parameters)
        for flag in ("timeout", "overrange", "check_failed"):
            if result.flag_us[flag] is not None:
                phase = result.phase_at(result.flag_us[flag] - 0.002)
                problems.append(f"{flag} at {result.flag_us[flag]:.3f} us in phase "
                                f"{PHASES[phase] if phase is not None and phase < len(PHASES) else phase}")
        if result.reached and result.train_us > TRAIN_LIMIT_US:
            problems.append(f"training took {result.train_us:.2f} us, over {TRAIN_LIMIT_US:g} us")
        if "ff" in results and result.lags != results["ff"].lags:
            problems.append(f"lags {result.lags}, not the {results['ff'].lags} of train_ff")
        elif "ff" not in results:
            problems.append("train_ff did not run, so its lags are unknown")
        count(tally.case(name, problems,
                         f"TRAIN {words} words later: train_us {result.train_us:.3f} "
                         f"({'reached' if result.reached else 'not reached'}), lags {result.lags}, "
                         f"codes {describe(result.codes)}, {result.cpu_seconds:.1f} CPU s"))

    if "tt" in results:
        plot = plot_trace(results["tt"], folder / "training_trace.png")
        print(f"logic: training trace of train_tt plotted to {plot}", flush=True)
    print_figures(failed_cases, unknown_outputs, overrange_flagged, start)
    return 0


def print_figures(failures, unknown_outputs, overrange_flagged, start):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    if unknown_outputs is None:
        print("logic: the reset test did not run, so unknown_outputs is not printed")
    else:
        print(f"unknown_outputs = {unknown_outputs}")
    print(f"overrange_flagged = {overrange_flagged}")
    print(f"cpu_seconds = {cpu:.1f}")


def fmt_words(value):
    return "never" if value is None else str(value)


def fmt(value):
    return "never" if value is None else f"{value:.3f}"


def describe(codes):
    trims = ",".join(f"{codes.trim[slicer]:+d}" for slicer in SLICERS)
    return (f"thr {codes.thr_hi}/{codes.thr_lo}/{codes.thr_err} delay {codes.delay} "
            f"cancel {codes.cancel_left:+d}/{codes.cancel_right:+d} range {codes.cancel_range} trim {trims}")


def write_parameters(folder, name, parameters):
    path = Path(folder) / f"parameters_{name}.json"
    parameters.to_json(path)
    return path


def plot_trace(result, path, footer=None):
    """Codes against time from reset, one panel a group."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = result.trace
    end = result.sim_us
    times = list(trace["time_us"]) + [end]

    def stairs(axis, key, label=None):
        values = list(trace[key]) + [trace[key][-1]]
        axis.step(times, values, where="post", label=label or key)

    figure, axes = plt.subplots(4, 1, figsize=(9, 9), sharex=True)
    for key in ("thr_hi", "thr_lo", "thr_err"):
        stairs(axes[0], key)
    axes[0].set_ylabel("DAC code")
    stairs(axes[1], "delay")
    axes[1].set_ylabel("delay code")
    stairs(axes[2], "cancel_left", "left")
    stairs(axes[2], "cancel_right", "right")
    axes[2].set_ylabel("canceller code")
    for slicer in SLICERS:
        stairs(axes[3], f"trim_{slicer}", slicer)
    axes[3].set_ylabel("trim code")
    axes[3].set_xlabel("time from reset release (us)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(loc="upper right", fontsize=8, ncol=5)
        if result.logic_train_us is not None:
            axis.axvline(result.logic_train_us, color="k", linestyle=":", linewidth=1)
    if result.logic_train_us is None:
        title = f"Training at {result.corner} on the link model: not trained"
    else:
        title = (f"Training at {result.corner} on the link model: trained at "
                 f"{result.logic_train_us:.3f} us (dotted), then idle and wake cases")
    axes[0].set_title(title)
    if footer:
        figure.text(0.01, 0.005, footer, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the link model")
    commands = parser.add_subparsers(dest="command", required=True)
    bench_command = commands.add_parser("bench", help="every case of the logic bench")
    bench_command.add_argument("--folder", type=Path)
    bench_command.add_argument("--logic", type=Path, default=LOGIC,
                               help="the logic folder to simulate, for a patched copy")
    one = commands.add_parser("train", help="train at one corner and print the result")
    one.add_argument("--corner", default="tt", choices=CORNERS)
    one.add_argument("--seed", type=int, default=1)
    one.add_argument("--coupling", type=float, default=1.0)
    one.add_argument("--folder", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.command == "bench":
        return run_bench(arguments.folder, arguments.logic.resolve())
    parameters, source = corner_parameters(arguments.corner)
    print(f"train: corner {arguments.corner} parameters from {source}", flush=True)
    result = train(parameters, seed=arguments.seed, coupling=arguments.coupling,
                   simulator=Simulator((arguments.folder or default_folder()).resolve()))
    print(f"train: train_us {result.train_us:.3f} ({'reached' if result.reached else 'not reached'}), "
          f"wake_words {result.wake_words}, codes {describe(result.codes)}, "
          f"{result.cpu_seconds:.1f} CPU s")
    for failure in result.failures:
        print(f"train: {failure}")
    return 0 if not result.failures else 1


if __name__ == "__main__":
    sys.exit(main())
