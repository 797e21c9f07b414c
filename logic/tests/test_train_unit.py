"""Sequencer time-outs and flags with stand-in engines"""

from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from simulate import run

PHASE = {"ready": 0, "reset": 1, "trim": 2, "coarse": 3, "lock": 4, "lag": 5, "lms": 6,
         "recentre": 7, "check": 8, "idle": 9, "wake": 10, "refine": 13}
LIMITS = {"reset": 100, "trim": 1200, "coarse": 2000, "lock": 250, "lag": 3500, "lms": 4000,
          "recentre": 3100, "check": 500, "wake": 64, "refine": 1024}
LOCK_WINDOW = 3
INPUTS = ("cmd_train", "cmd_idle", "cmd_wake", "cmd_adapt", "cmd_bist_scan", "cmd_bist_point",
          "cmd_abort", "cmd_clear", "code_written", "fifo_full", "fifo_empty", "match", "match_offset",
          "reference_errors", "trim_done", "scan_done", "scan_found", "lag_done",
          "left_saturated", "right_saturated", "rx_running", "aligned_data")


class Stand:
    """Engines that answer the sequencer; each fault switch stops one of them."""

    def __init__(self, **faults):
        self.faults = faults
        self.phase_words = {}
        self.saturated_until = None


async def engines(dut, stand):
    pipeline = 7
    probe_at = None
    trim_at = scan_at = lag_at = None
    running_at = None
    phase_start = None
    last_phase = None
    word = 0
    while True:
        await FallingEdge(dut.clk)
        word += 1
        phase = int(dut.state.value)
        if phase != last_phase:
            if last_phase is not None:
                stand.phase_words.setdefault(last_phase, []).append(word - phase_start)
            phase_start, last_phase = word, phase

        # receive path: running a few words after the FIFO hold drops
        if int(dut.fifo_hold.value) or stand.faults.get("no_rx") or not int(dut.rx_clock_enable.value):
            running_at = None
            dut.rx_running.value = 0
        else:
            running_at = running_at or word
            dut.rx_running.value = int(word - running_at > 5)

        # probe: zeros until the trims flip, ones a pipeline later
        if int(dut.probe_ones.value):
            probe_at = probe_at or word
            dut.aligned_data.value = 0xFFFF if word - probe_at >= pipeline else 0
        else:
            probe_at = None
            dut.aligned_data.value = 0

        dut.trim_done.value = 0
        if int(dut.trim_start.value):
            trim_at = word
        if trim_at and word - trim_at == 300 and not stand.faults.get("no_trim"):
            dut.trim_done.value = 1

        dut.scan_done.value = 0
        if int(dut.scan_centre.value):
            scan_at = word
        if scan_at and word - scan_at == 400 and not stand.faults.get("no_scan"):
            dut.scan_done.value = 1
            dut.scan_found.value = 1
            dut.scan_ref.value = 30
            dut.scan_delay.value = 24
            dut.scan_top.value = 48

        # frame found at once unless switched off; the check sees errors if asked
        in_frame = phase in (PHASE["lock"], PHASE["check"], PHASE["wake"])
        dut.match.value = int(in_frame and not stand.faults.get("no_match"))
        dut.match_offset.value = 0
        errored = (phase == PHASE["check"] and stand.faults.get("check_errors")
                   or phase == PHASE["wake"] and stand.faults.get("wake_errors")
                   and int(dut.lock_step.value) == LOCK_WINDOW)
        dut.reference_errors.value = 3 if errored else 0

        dut.lag_done.value = 0
        if phase == PHASE["lag"]:
            lag_at = lag_at or word
            if word - lag_at == 600 and not stand.faults.get("no_lag"):
                dut.lag_done.value = 1
        else:
            lag_at = None

        # a gain pinned at full scale, optionally released shortly before the LMS ends
        pinned = stand.faults.get("saturated", False)
        if pinned and phase == PHASE["lms"]:
            release = stand.faults.get("release_before_end")
            in_lms = word - phase_start
            pinned = release is None or in_lms < LIMITS["lms"] - release
        dut.left_saturated.value = int(pinned)


async def start(dut, **faults):
    cocotb.start_soon(Clock(dut.clk, 1, unit="ns").start())
    dut.rst_n.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    for name, value in (("vref", 32), ("delay", 32), ("h1_preset", 8), ("align", 7),
                        ("reference_lag", 2), ("pipeline", 7), ("coarse_count", 2),
                        ("fine_count", 6), ("scan_ref", 0), ("scan_delay", 0), ("scan_top", 0)):
        getattr(dut, name).value = value
    await ClockCycles(dut.clk, 2)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    stand = Stand(**faults)
    cocotb.start_soon(engines(dut, stand))
    await ClockCycles(dut.clk, 30)
    await FallingEdge(dut.clk)
    return stand


async def command(dut, name, limit=20000):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0
    for word in range(limit):
        await FallingEdge(dut.clk)
        if not int(dut.busy.value) and int(dut.state.value) in (PHASE["ready"], PHASE["idle"]):
            return word
    raise AssertionError(f"{name} still running after {limit} words")


def flags(dut):
    return {name: int(getattr(dut, name).value)
            for name in ("trained", "overrange", "check_failed", "timeout", "rx_valid")}


def wake_flags(dut):
    return {name: int(getattr(dut, name).value)
            for name in ("trained", "timeout", "rx_valid", "wake_failed", "train_needed", "in_idle")}


async def pulse(dut, name):
    getattr(dut, name).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, name).value = 0
    await FallingEdge(dut.clk)


@cocotb.test()
async def full_training(dut):
    """With every engine answering, training ends trained, the LMS runs its full count, and the
    levels adapt again for their own count after re-centring."""
    stand = await start(dut)
    words = await command(dut, "cmd_train")
    lms_words = stand.phase_words[PHASE["lms"]][0]
    refine_words = stand.phase_words[PHASE["refine"]][0]
    order = [phase for phase in stand.phase_words]
    dut._log.info(f"training took {words} words, LMS phase {lms_words} words, refine {refine_words}, "
                  f"flags {flags(dut)}")
    assert flags(dut) == {"trained": 1, "overrange": 0, "check_failed": 0, "timeout": 0, "rx_valid": 1}
    assert lms_words == LIMITS["lms"] and refine_words == LIMITS["refine"]
    assert order.index(PHASE["recentre"]) < order.index(PHASE["refine"]) < order.index(PHASE["check"])


@cocotb.test()
async def phase_timeouts(dut):
    """Each phase that waits on an engine gives up when its count expires, with timeout set."""
    for fault, phase in (("no_rx", "reset"), ("no_trim", "trim"), ("no_scan", "coarse"),
                         ("no_match", "lock"), ("no_lag", "lag")):
        stand = await start(dut, **{fault: True})
        words = await command(dut, "cmd_train")
        spent = stand.phase_words[PHASE[phase]][-1]
        dut._log.info(f"{fault}: {phase} phase gave up after {spent} words, flags {flags(dut)}")
        assert flags(dut)["timeout"] == 1 and flags(dut)["trained"] == 0
        assert spent == LIMITS[phase]


@cocotb.test()
async def overrange_at_lms_end(dut):
    """A gain pinned through the end of the LMS phase raises overrange whatever the check says;
    one released 40 updates before the end does not."""
    await start(dut, saturated=True)
    await command(dut, "cmd_train")
    dut._log.info(f"pinned to the end: {flags(dut)}")
    assert flags(dut)["overrange"] == 1 and flags(dut)["trained"] == 1

    await start(dut, saturated=True, release_before_end=40 * 32)
    await command(dut, "cmd_train")
    dut._log.info(f"released before the end: {flags(dut)}")
    assert flags(dut)["overrange"] == 0


@cocotb.test()
async def check_fails(dut):
    """Bit errors in the check set check_failed, not timeout, and leave the lane untrained."""
    await start(dut, check_errors=True)
    await command(dut, "cmd_train")
    dut._log.info(f"errors in the check: {flags(dut)}")
    assert flags(dut) == {"trained": 0, "overrange": 0, "check_failed": 1, "timeout": 0, "rx_valid": 0}


@cocotb.test()
async def idle_and_wake(dut):
    """Idle stops the clock receiver and keeps the status; wake restarts it and finds the frame,
    or gives up after its count with timeout set."""
    stand = await start(dut)
    await command(dut, "cmd_train")
    await command(dut, "cmd_idle")
    assert int(dut.in_idle.value) == 1 and int(dut.rx_clock_enable.value) == 0
    assert int(dut.rx_divider_reset.value) == 1 and int(dut.fifo_hold.value) == 1
    assert flags(dut)["trained"] == 1 and flags(dut)["rx_valid"] == 0
    words = await command(dut, "cmd_wake")
    dut._log.info(f"wake took {words} words, flags {flags(dut)}")
    assert flags(dut)["rx_valid"] == 1 and words < 64

    await command(dut, "cmd_idle")
    stand.faults["no_match"] = True
    await command(dut, "cmd_wake")
    spent = stand.phase_words[PHASE["wake"]][-1]
    dut._log.info(f"wake without a frame gave up after {spent} words, flags {flags(dut)}")
    assert flags(dut)["timeout"] == 1 and flags(dut)["rx_valid"] == 0
    assert spent == LIMITS["wake"]


@cocotb.test()
async def wake_window(dut):
    """rx_valid rises only after the window of error-free words; errors in it report a wake
    failure with rx_valid clear, and the next WAKE clears the report."""
    stand = await start(dut)
    await command(dut, "cmd_train")
    await command(dut, "cmd_idle")
    window_at = None
    dut.cmd_wake.value = 1
    await FallingEdge(dut.clk)
    dut.cmd_wake.value = 0
    for word in range(200):
        await FallingEdge(dut.clk)
        if window_at is None and int(dut.lock_step.value) == LOCK_WINDOW:
            window_at = word
        if int(dut.rx_valid.value):
            break
    dut._log.info(f"window from word {window_at}, rx_valid at word {word}, flags {wake_flags(dut)}")
    assert window_at is not None and word - window_at == 15
    assert wake_flags(dut) == {"trained": 1, "timeout": 0, "rx_valid": 1, "wake_failed": 0,
                               "train_needed": 0, "in_idle": 0}

    await command(dut, "cmd_idle")
    stand.faults["wake_errors"] = True
    words = await command(dut, "cmd_wake")
    dut._log.info(f"wake with errors in its window ended after {words} words, flags {wake_flags(dut)}")
    assert wake_flags(dut)["rx_valid"] == 0 and wake_flags(dut)["wake_failed"] == 1
    assert wake_flags(dut)["trained"] == 1 and wake_flags(dut)["timeout"] == 0 and words < 64

    await command(dut, "cmd_idle")
    stand.faults["wake_errors"] = False
    await command(dut, "cmd_wake")
    dut._log.info(f"next wake: {wake_flags(dut)}")
    assert wake_flags(dut)["rx_valid"] == 1 and wake_flags(dut)["wake_failed"] == 0


@cocotb.test()
async def code_written_in_idle(dut):
    """A code written while trained clears trained; WAKE then reports that training is
    needed and never raises rx_valid, and TRAIN clears the report."""
    await start(dut)
    await command(dut, "cmd_train")
    await command(dut, "cmd_idle")
    await pulse(dut, "code_written")
    dut._log.info(f"after a code write in idle: {wake_flags(dut)}")
    assert wake_flags(dut)["trained"] == 0 and wake_flags(dut)["train_needed"] == 1
    seen_valid = 0
    dut.cmd_wake.value = 1
    await FallingEdge(dut.clk)
    dut.cmd_wake.value = 0
    for _ in range(128):
        await FallingEdge(dut.clk)
        seen_valid |= int(dut.rx_valid.value)
    dut._log.info(f"128 words after WAKE: {wake_flags(dut)}, rx_valid seen {seen_valid}")
    assert seen_valid == 0 and int(dut.state.value) == PHASE["ready"]
    assert wake_flags(dut)["train_needed"] == 1 and int(dut.rx_clock_enable.value) == 1
    await command(dut, "cmd_train")
    dut._log.info(f"after TRAIN: {wake_flags(dut)}")
    assert wake_flags(dut)["trained"] == 1 and wake_flags(dut)["train_needed"] == 0

    # a write with the lane running also clears trained and rx_valid
    await pulse(dut, "code_written")
    assert wake_flags(dut)["trained"] == 0 and wake_flags(dut)["rx_valid"] == 0


@cocotb.test()
async def timeout_cleared_by_commands(dut):
    """STATUS.timeout from a failed wake clears when WAKE or TRAIN is written."""
    stand = await start(dut)
    await command(dut, "cmd_train")
    for name in ("cmd_wake", "cmd_train"):
        await command(dut, "cmd_idle")
        stand.faults["no_match"] = True
        await command(dut, "cmd_wake")
        assert flags(dut)["timeout"] == 1
        stand.faults["no_match"] = False
        await pulse(dut, name)
        dut._log.info(f"{name} after a timed-out wake: {wake_flags(dut)}")
        assert flags(dut)["timeout"] == 0
        if name == "cmd_train":
            await command(dut, "cmd_abort")


def test_train():
    run("cosfex_train", "test_train_unit", Path(__file__).parent)
