"""Block runs for the link model"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cosfex import lane as lanebench
from cosfex import mismatch
from cosfex.codes import Codes, cancel_range_for
from cosfex.model import EDGES, SIDES, UI, load_filter, lowpass
from cosfex.raw import crossings, read_raw
from cosfex.spice import ROOT, Corner, run

LANE_SEED = 11

# model response grid, from the start of a bit
RESPONSE_START = -20e-12
RESPONSE_STEP = 1e-12
RESPONSE_LENGTH = 600e-12
AC_LENGTH = 600e-12
TAPER = 100e-12

# edge runs: each event settles for WINDOW before the next one
WINDOW = 10 * UI
MAX_STEP = 2e-12
GRID = 0.25e-12
QUIET = 260e-12
SLICER_CLOCK_OHM = 100.0
SLICER_CLOCK_EDGE = 12e-12
SLICER_CLOCK_DELAY = 20e-12
THRESHOLD_OHM = 1200.0
THRESHOLD_CAP = 300e-15

# clock run: the operating point holds the clock path in idle, enable low and WCK parked, which
# is where any idle long against the receiver bias's 2.8 ns time constant leaves it. WCK and the
# enable return on the bench clock grid, and the clock counts as started within CLOCK_SETTLED,
# about one delay step at ss, of the phase it settles to.
CLOCK_START = 250e-12
CLOCK_RUN = 4e-9
ENABLE_EDGE = 10e-12
ENABLE_OHM = 200.0
CLOCK_STEP = 4e-12
CLOCK_SETTLED = 2e-12

# rx_in may move by no more than this over the clock period before an event, or the window is too
# short for the receiver
DRIFT_LIMIT = 2e-3

# victim bits, counted from the first bit of the first word
VICTIM_RISE_BIT = 4
VICTIM_FALL_BIT = VICTIM_RISE_BIT + 10

# neighbour edges in the FEXT run, the first one a quiet stretch after the operating point
FEXT_START = 0.3e-9
FEXT_ORDER = ("left_rise", "right_rise", "left_fall", "right_fall")

# The FEXT run then holds the slicer clocks, so that no kickback blurs the load fit, and sends a
# four-bit victim pulse from its driver at each code of LOAD_CODES on both sides in turn. The
# first pulse only gives the code-0 reference the same history as the others.
LOAD_CODES = (0, 0, 4, 12)
LOAD_SEGMENT = 625e-12
LOAD_RISE = 100e-12
LOAD_FALL = 350e-12
LOAD_FIT_START = 50e-12
CODE_EDGE = 10e-12

# cell ports the decks wire by position
PORTS = {
    "transmitter": "d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b reset enable pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad tx_clk2 vdd vss",
    "driver": "data enable pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd vss",
    "termination": "pad t0 t1 t2 t3 t4 vdd vss",
    "fext_canceller": "left right sum lsign l0 l1 l2 l3 rsign r0 r1 r2 r3 range vdd vss",
    "slicer": "in thr clk cal tsign t0 t1 t2 t3 t4 q qb vdd vss",
    "dfe_select": "eh ehb el elb oh ohb ol olb ck ckb force_hi force_lo even odd vdd vss",
    "clock_receiver": "wck wckb enable ck ckb vdd vss",
    "delay_line": "ck ckb d0 d1 d2 d3 d4 d5 ckd ckdb vdd vss",
    "clock_buffer": "ck ckb cko ckob vdd vss",
}


class BlockError(RuntimeError):
    """A block run gave no usable parameter."""


@dataclass
class Edges:
    """The victim's edge responses and launch, from the victim run."""

    tx_launch: float
    pulse_skew: float
    drift: dict
    rx_low: float
    swing: float
    rise: np.ndarray
    fall: np.ndarray
    kickback_mv: float
    cpu_seconds: float


@dataclass
class Crosstalk:
    """Each neighbour's FEXT edge responses at rx_in, and the canceller's load on rx_in, from the
    FEXT run."""

    responses: dict
    drift: dict
    rx_pole: float
    cancel_load: dict
    cpu_seconds: float


# netlist checks

def check_ports(root=ROOT):
    """Fail when a cell's ports differ from those the decks wire, rather than mis-wire it."""
    for cell, ports in PORTS.items():
        text = (root / "analog" / f"{cell}.sp").read_text()
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", text, re.M)
        if not match:
            raise BlockError(f"analog/{cell}.sp has no subcircuit {cell}")
        found = " ".join((match[1] + match[2].replace("\n+", " ")).split())
        found = " ".join(word for word in found.split() if "=" not in word)
        if found != ports:
            raise BlockError(f"{cell} ports are now '{found}', the block runs wire '{ports}'")


def input_network(root=ROOT):
    """R_s and the rx_in wire load, as the receiver has them."""
    text = (root / "analog" / "receiver.sp").read_text()
    lines = [line for line in text.splitlines() if re.match(r"^(Rs|Cw_rx_in)\s", line)]
    if len(lines) != 2:
        raise BlockError("analog/receiver.sp no longer holds one Rs and one Cw_rx_in line")
    return [re.sub(r"\bpad\b", "pad_rx", line) for line in lines]


# deck parts

def supplies(vdd, names, ramp=True):
    level = f"PWL(0 0 {lanebench.SUPPLY_RAMP * 1e12:.0f}p {vdd})" if ramp else f"{vdd}"
    return [f"V{name} v{name} 0 {level}" for name in names] + ["Vss vss 0 0"]


def neighbour_sources(vdd, events):
    """Bench neighbours through 40 ohm with the lane's edges, far ends to the supply."""
    lines = []
    for side in SIDES:
        points = [(0.0, 0.0)]
        rise, fall = events.get(f"{side}_rise"), events.get(f"{side}_fall")
        if rise is not None:
            points += [(rise, 0.0), (rise + lanebench.LINE_EDGE, vdd)]
        if fall is not None:
            points += [(fall, vdd), (fall + lanebench.LINE_EDGE, 0.0)]
        lines.append(lanebench.pwl_source(side, f"{side}_near", points, lanebench.LINE_OHM, breakpoints=False))
        lines.append(f"R{side}_far {side}_far vnb {lanebench.LINE_OHM}")
    return lines


def receiver_load(vdd, termination, stop, cancel=(0, 0), steps=(), clock_stop=None):
    """Termination at its code, R_s, canceller at its codes, and the five slicers with the dummy
    error slicer on rx_in.

    Every slicer threshold sits at VDD, above any rx_in level, so no slicer ever changes its
    decision. Its kickback then only depends on the rx_in level and repeats with the slicer clock,
    and the extraction removes it. Since the decisions never change, dfe_select is left out.
    steps lists (time, left code, right code) changes after the start, and the slicer clocks
    hold their level from clock_stop on.
    """
    lines = [*termination_core("pad_rx", termination, vdd, "vrx"), *input_network()]
    names = []
    for side, (prefix, code) in enumerate(zip(("l", "r"), cancel)):
        for index, name in enumerate((f"{prefix}sign", f"{prefix}0", f"{prefix}1", f"{prefix}2", f"{prefix}3")):
            level = code_bit(code, index)
            points = [(0.0, level * vdd)]
            for moment, *codes in steps:
                if code_bit(codes[side], index) != level:
                    points += [(moment, level * vdd), (moment + CODE_EDGE, (1 - level) * vdd)]
                    level = 1 - level
            if len(points) == 1:
                lines.append(f"Vcancel_{name} c_{name} 0 {points[0][1]}")
            else:
                points.append((points[-1][0] + lanebench.HOLD, points[-1][1]))
                text = ", ".join(f"{moment * 1e12:.3f}p,{volts:.4f}" for moment, volts in points)
                lines.append(f"Bcancel_{name} c_{name} 0 V=pwl(time, {text})")
            names.append(f"c_{name}")
    lines.append(f"Vcancel_range c_range 0 {vdd if cancel_range_for(termination) else 0}")
    lines.append("Xcanceller left_far right_far rx_in " + " ".join(names) + " c_range vrx vss fext_canceller")

    # slicer clocks and thresholds
    for name, inverted in (("cko", False), ("ckob", True)):
        lines.append(lanebench.clock_source(name, name, vdd, SLICER_CLOCK_DELAY, lanebench.CLOCK,
                                            SLICER_CLOCK_EDGE, SLICER_CLOCK_OHM, inverted=inverted,
                                            stop=clock_stop or stop))
    lines += [f"Vthr thr_src 0 {vdd}", f"Rthr thr_src thr {THRESHOLD_OHM}", f"Cthr thr 0 {THRESHOLD_CAP}",
              "Vcal cal 0 0"]

    # slicer cores at trim code 0, at the levels of their decoder, the dummy on ckob loaded as err is
    held = lanebench.decoded("slicer_codes", dict.fromkeys(("cal", "tsign", "t0", "t1", "t2", "t3", "t4"), 0))
    lines += [f"Vs_{node} s_{node} 0 {vdd if level else 0}" for node, level in held.items()]
    core = lanebench.cells()["slicer_core"].ports
    decoded = " ".join(f"s_{node}" for node in core if node in held)
    outputs = {"ehi": "eh ehb", "elo": "el elb", "ohi": "oh ohb", "olo": "ol olb", "err": "er erb"}
    for slicer in mismatch.LANE_SLICERS:
        clock = "cko" if slicer.startswith("e") else "ckob"
        lines.append(f"X{slicer} rx_in thr {clock} cal {decoded} {outputs[slicer]} vrx vss slicer_core")
    lines.append(f"X{lanebench.DUMMY} rx_in thr ckob cal {decoded} dm dmb vrx vss slicer_core")
    lines += [f"Cw_{node} {node} vss {{1e-15*cap_scale*wire_scale}}" for node in ("er", "erb", "dm", "dmb")]
    lines.append(f".ic v(thr)={vdd}")
    return lines


def code_bit(code, index):
    """Sign (index 0) or magnitude bit index - 1 of a canceller code."""
    return int(code < 0) if index == 0 else (abs(code) >> (index - 1)) & 1


def termination_core(pad, code, vdd, supply):
    """The termination's legs at a code, their gates as DC sources at the levels of its decoder."""
    nodes = lanebench.lane_nodes(Codes(termination=code))
    gates = ("tgb", "tg0", "tg1", "tg2", "tg3", "tg4")
    lines = [f"V{gate} {gate} 0 {vdd if nodes[gate] else 0}" for gate in gates]
    return lines + [f"Xtermination {pad} {' '.join(gates)} {supply} vss termination_core"]


def run_control(name, stop, saved, ramp=True, kept=None):
    """Seeded slicer mismatch, then a transient from zero volts under a supply ramp, or from the
    operating point. kept names the slicer devices that the deck holds when its slicers are
    slicer_core instances; without it they are whole slicer cells."""
    path = ROOT / "analog" / "slicer.sp"
    draws = mismatch.draw(path, LANE_SEED, slicers=(*mismatch.LANE_SLICERS, "dummy"))
    if kept is not None:
        draws = {slicer: {suffix: value for suffix, value in values.items() if suffix in kept}
                 for slicer, values in draws.items()}
    alters = [line.replace("@n.top.", "@n.")
              for line in mismatch.alter_lines(draws, "top", path=None if kept is not None else path)]

    # A 1 Gohm shunt on every node, as in the lane deck
    return [".option klu rshunt=1e9", ".save " + " ".join(saved), ".control", *alters,
            f"tran {MAX_STEP * 1e12:.1f}p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p" + (" uic" if ramp else ""),
            f"write {name}.raw {' '.join(saved)}", "quit", ".endc", ".end"]


def header(corner, title):
    return [f"* {title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT / 'channel' / 'channel.sp'}"]


# victim run

def victim_bits():
    bits = np.zeros(8 * math.ceil((VICTIM_FALL_BIT + 11) / 8), dtype=np.uint8)
    bits[VICTIM_RISE_BIT:VICTIM_FALL_BIT] = 1
    return bits


def driver_sources(vdd, codes):
    """DC sources of the driver's segment enables at its pull-up and pull-down codes, at the levels
    that driver_codes gives them."""
    nodes = lanebench.lane_nodes(Codes(driver_pd=codes["driver_pd_code"], driver_pu=codes["driver_pu_code"],
                                       termination=codes["termination_code"]))
    return [f"V{node} {node} 0 {vdd if nodes[node] else 0}" for node in lanebench.DRIVER_ENABLES]


DRIVER_ENABLES = " ".join(lanebench.DRIVER_ENABLES)


def victim_deck(corner, codes, launch_guess):
    """Transmitter and termination at their calibrated codes, channel and receiver load, one
    isolated pulse."""
    vdd = corner.vdd
    lines = header(corner, "Cosfex victim edges") + [f".include {ROOT / 'analog' / 'transmitter.sp'}"]
    lines += supplies(vdd, ("tx", "rx", "nb"))
    stop = lanebench.FIRST_WORD + launch_guess + VICTIM_FALL_BIT * UI + WINDOW

    # transmit clocks, reset and words as the lane bench gives them
    for name, inverted in (("ck8", False), ("ck8b", True)):
        lines.append(lanebench.clock_source(name, name, vdd, 0.0, lanebench.CLOCK, lanebench.CLOCK_EDGE,
                                            lanebench.CLOCK_OHM, inverted=inverted, stop=stop))
    reset = [(0.0, vdd), (lanebench.RESET_END, vdd), (lanebench.RESET_END + lanebench.CLOCK_EDGE, 0.0)]
    lines.append(lanebench.pwl_source("txreset", "txreset", reset, lanebench.DATA_OHM, breakpoints=False))
    words = victim_bits().reshape(-1, 8)
    for index in range(8):
        points = lanebench.pwl_bits(words[:, index], lanebench.FIRST_WORD, lanebench.WORD,
                                    lanebench.DATA_EDGE, 0.0, vdd)
        lines.append(lanebench.pwl_source(f"d{index}", f"d{index}", points, lanebench.DATA_OHM,
                                          breakpoints=False))
    lines += driver_sources(vdd, codes)

    lines += neighbour_sources(vdd, {})
    lines.append(f"Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b txreset {DRIVER_ENABLES} pad_tx tx_clk2 vtx vss "
                 "transmitter_core")
    lines.append("Xchannel left_near pad_tx right_near left_far pad_rx right_far vss channel")
    lines += receiver_load(vdd, codes["termination_code"], stop)

    saved = ["v(pad_tx)", "v(pad_rx)", "v(rx_in)"]
    return "\n".join(lines + run_control("victim", stop, saved, kept=lanebench.core_devices())) + "\n", stop


def measure_victim(corner, codes, launch_guess=0.55e-9, report=print):
    check_ports()
    text, stop = victim_deck(corner, codes, launch_guess)
    done = run(corner.sub("victim"), "victim", text, raw="victim.raw", report=report)
    time, vectors = read_raw(done.raw, ["v(pad_tx)", "v(rx_in)"])
    if time[-1] < stop * 0.999:
        raise BlockError(f"the victim run stopped at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    edges = victim_edges(time, vectors["v(pad_tx)"], vectors["v(rx_in)"])
    plot_victim(done.folder / "victim.png", time, vectors, edges)
    check_drift("victim", edges["drift"], report)
    return Edges(**{**edges, "cpu_seconds": done.cpu_seconds})


def victim_edges(time, pad, rx_in):
    """TX launch from the pad crossings, and kickback-free edge responses at rx_in."""
    grid = np.arange(time[0], time[-1], GRID)
    pad_grid = np.interp(grid, time, pad)
    volts = np.interp(grid, time, rx_in)

    # launch: the pad's middle crossing of each edge, taken back to bit 0
    first = lanebench.FIRST_WORD
    after = pad_grid[grid > first]
    middle = (np.percentile(after, 5) + np.percentile(after, 95)) / 2
    rise_times = crossings(time, pad, middle, "rising")
    fall_times = crossings(time, pad, middle, "falling")

    # the serialiser's power-up bits fall before the pulse
    rise_times = rise_times[rise_times > first]
    fall_times = fall_times[fall_times > (rise_times[0] if rise_times.size else grid[-1])]
    if rise_times.size != 1 or fall_times.size != 1:
        raise BlockError(f"the TX pad shows {rise_times.size} rising edges after the first word and "
                         f"{fall_times.size} falling edges after that, not one of each")
    tx_launch = ((rise_times[0] - VICTIM_RISE_BIT * UI) + (fall_times[0] - VICTIM_FALL_BIT * UI)) / 2
    skew = (rise_times[0] - VICTIM_RISE_BIT * UI) - (fall_times[0] - VICTIM_FALL_BIT * UI)
    if abs(skew) > UI / 2:
        raise BlockError(f"the rising and falling pad edges disagree on the launch by {skew * 1e12:.1f} ps")

    # responses with the slicers' kickback taken out
    rise_at = tx_launch + VICTIM_RISE_BIT * UI
    fall_at = tx_launch + VICTIM_FALL_BIT * UI
    low_kick = kickback(grid, volts, rise_at + RESPONSE_START - QUIET, rise_at + RESPONSE_START)
    high_kick = kickback(grid, volts, fall_at + RESPONSE_START - QUIET, fall_at + RESPONSE_START)
    end_kick = kickback(grid, volts, grid[-1] - QUIET, grid[-1])
    rx_low = _mean(grid, volts - low_kick(grid), rise_at + RESPONSE_START - QUIET, rise_at + RESPONSE_START)
    rx_high = _mean(grid, volts - high_kick(grid), fall_at + RESPONSE_START - QUIET, fall_at + RESPONSE_START)
    swing = rx_high - rx_low
    if swing < 0.05:
        raise BlockError(f"rx_in swings {swing * 1e3:.1f} mV between the victim's levels")
    rise = response(grid, volts, rise_at, low_kick, high_kick, rx_low, rx_high, RESPONSE_LENGTH)
    fall = response(grid, volts, fall_at, high_kick, end_kick, rx_high, rx_low, RESPONSE_LENGTH)
    rise, fall = settle(rise, swing), settle(fall, -swing)
    kick = max(np.ptp(low_kick.profile), np.ptp(high_kick.profile)) * 1e3
    drifts = {"rise": drift(grid, volts, low_kick, rise_at), "fall": drift(grid, volts, high_kick, fall_at)}
    return {"tx_launch": float(tx_launch), "pulse_skew": float(skew), "drift": drifts, "rx_low": float(rx_low), "swing": float(swing),
            "rise": rise, "fall": fall, "kickback_mv": float(kick)}


def check_drift(run_name, drifts, report):
    """Refuse responses cut from a level that was still moving before its event."""
    for name, value in drifts.items():
        report(f"{run_name}: rx_in moved {value * 1e3:+.2f} mV in the quiet stretch before {name}")
    worst = max(drifts, key=lambda name: abs(drifts[name]))
    if abs(drifts[worst]) > DRIFT_LIMIT:
        raise BlockError(f"rx_in was still moving by {drifts[worst] * 1e3:+.1f} mV before {worst} in the "
                         f"{run_name} run, more than {DRIFT_LIMIT * 1e3:.0f} mV: the receiver does not "
                         "settle within the edge window")


def drift(grid, volts, kick, origin):
    """Change of the kickback-free level over the slicer clock period before an event, in volts.

    The quiet stretch as a whole may still hold the last of the previous event's own response,
    which its table keeps, so only its end is judged.
    """
    stop = origin + RESPONSE_START
    clean = volts - kick(grid)
    half = lanebench.CLOCK / 2
    return _mean(grid, clean, stop - half, stop) - _mean(grid, clean, stop - 2 * half, stop - half)


def _mean(grid, values, start, stop):
    chosen = (grid >= start) & (grid < stop)
    if np.count_nonzero(chosen) < 10:
        raise BlockError(f"no waveform between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(values[chosen].mean())


# kickback

class Kickback:
    """The slicers' kickback at rx_in: a zero-mean profile that repeats with the slicer clock."""

    def __init__(self, profile):
        self.profile = profile

    def __call__(self, times):
        bins = self.profile.size
        phase = np.round(((times - SLICER_CLOCK_DELAY) % lanebench.CLOCK) / lanebench.CLOCK * bins)
        return self.profile[phase.astype(np.int64) % bins]


def kickback(grid, volts, start, stop):
    """Fold a quiet stretch on the slicer clock period after removing its slow part.

    The slow part is the one-period moving average, which holds no trace of anything that repeats
    with that period, so what is left is the kickback alone.
    """
    period = lanebench.CLOCK
    chosen = (grid >= start - period / 2) & (grid < stop + period / 2)
    if (stop - start) < 2 * period or np.count_nonzero(chosen) < 4:
        raise BlockError("a kickback stretch must hold two slicer clock periods of waveform")
    values = volts[chosen]
    width = int(round(period / GRID))
    average = np.convolve(values, np.ones(width) / width, mode="same")
    inside = slice(width // 2, values.size - width // 2)
    residue = (values - average)[inside]
    times = grid[chosen][inside]
    bins = width
    phase = np.round(((times - SLICER_CLOCK_DELAY) % period) / period * bins).astype(np.int64) % bins
    counts = np.bincount(phase, minlength=bins)
    if np.any(counts == 0):
        raise BlockError("the kickback stretch leaves a clock phase unsampled")
    profile = np.bincount(phase, residue, minlength=bins) / counts
    return Kickback(profile - profile.mean())


def response(grid, volts, origin, before, after, start_level, end_level, length):
    """rx_in change after an edge at origin, with the kickback blended from one level to the other.

    The change is taken from the level just before the response grid starts, so that a slow
    tail left by the event before does not shift the whole table.
    """
    times = origin + RESPONSE_START + RESPONSE_STEP * np.arange(int(round(length / RESPONSE_STEP)) + 1)
    raw = np.interp(times, grid, volts)
    progress = np.clip((raw - before(times) - start_level) / (end_level - start_level), 0.0, 1.0)
    clean = raw - (1 - progress) * before(times) - progress * after(times)
    lead = origin + RESPONSE_START - np.arange(1, 31) * RESPONSE_STEP
    base = float(np.mean(np.interp(lead, grid, volts) - before(lead)))
    return clean - base


def settle(table, final):
    """Bend the last TAPER of a response onto its settled value, so superposition cannot drift."""
    table = np.asarray(table, dtype=float).copy()
    count = int(round(TAPER / RESPONSE_STEP))
    ramp = 0.5 - 0.5 * np.cos(np.linspace(0.0, np.pi, count))
    table[-count:] += (final - table[-1]) * ramp
    table[-1] = final
    return table


# FEXT run

def fext_events():
    return {name: FEXT_START + index * WINDOW for index, name in enumerate(FEXT_ORDER)}


def fext_deck(corner, codes, cancel=(0, 0)):
    """The quiet victim's driver, channel and receiver load, each neighbour edge on its own."""
    vdd = corner.vdd
    # Without the serialiser's latches and divider the operating point solves, so the run starts
    # settled and the first neighbour edge can come early.
    lines = header(corner, "Cosfex FEXT edges") + supplies(vdd, ("tx", "rx", "nb"), ramp=False)
    events = fext_events()
    segments = load_segments()
    stop = segments[-1] + LOAD_SEGMENT
    lines += neighbour_sources(vdd, events)

    # the victim's driver holds its line low, then sends a pulse at each load code
    points = [(0.0, 0.0)]
    for start in segments:
        for moment, level in ((start + LOAD_RISE, vdd), (start + LOAD_FALL, 0.0)):
            points += [(moment, vdd - level), (moment + lanebench.DATA_EDGE, level)]
    lines.append(lanebench.pwl_source("serial", "serial", points, lanebench.DATA_OHM, breakpoints=False))
    lines += driver_sources(vdd, codes)
    lines.append(f"Xdriver serial {DRIVER_ENABLES} pad_tx vtx vss driver_core")
    lines.append("Cw_serial serial vss {1e-15*cap_scale*wire_scale}")
    lines.append("Xchannel left_near pad_tx right_near left_far pad_rx right_far vss channel")
    steps = [(start, code, code) for start, code in zip(segments, LOAD_CODES)]
    lines += receiver_load(vdd, codes["termination_code"], stop, cancel, steps=steps, clock_stop=segments[0])

    saved = ["v(pad_rx)", "v(rx_in)", "v(left_far)", "v(right_far)"]
    return "\n".join(lines + run_control("fext", stop, saved, ramp=False, kept=lanebench.core_devices())) + "\n", stop


def measure_fext(corner, codes, report=print, cancel=(0, 0), folder="fext"):
    check_ports()
    text, stop = fext_deck(corner, codes, cancel)
    done = run(corner.sub(folder), "fext", text, raw="fext.raw", report=report)
    time, vectors = read_raw(done.raw, ["v(pad_rx)", "v(rx_in)", "v(left_far)", "v(right_far)"])
    if time[-1] < stop * 0.999:
        raise BlockError(f"the FEXT run stopped at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    responses, drifts = fext_responses(time, vectors["v(rx_in)"])
    plot_fext(done.folder / "fext.png", time, vectors, responses)
    check_drift("fext", drifts, report)
    load = canceller_load(time, vectors["v(pad_rx)"], vectors["v(rx_in)"])
    report(f"fext: rx_in pole {load['rx_pole'] * 1e12:.2f} ps at code 0, "
           + ", ".join(f"code {code} on both sides adds {value * 1e12:.2f} ps ({error * 1e3:.2f} mV rms)"
                       for code, (value, error) in load["fits"].items()))
    return Crosstalk(responses=responses, drift=drifts, rx_pole=load["rx_pole"], cancel_load=load["table"],
                     cpu_seconds=done.cpu_seconds)


def load_segments():
    """Start of each load segment of the FEXT run, one for each of LOAD_CODES."""
    start = fext_events()[FEXT_ORDER[-1]] + WINDOW
    return [start + index * LOAD_SEGMENT for index in range(len(LOAD_CODES))]


def canceller_load(time, pad, rx_in):
    """rx_in's time constant at code 0 and each canceller code's load on it, from the load segments.

    The pole is the one that best takes pad_rx to rx_in over the code-0 pulse. Each other code's
    load is the one that best takes the code-0 pulse at rx_in to its own, through the model's
    load_filter, with a straight baseline for the tails of earlier events. Both sides carry the
    same code, and each side is given half, so a code's load on one side is half the load
    fitted at that code on both, interpolated linearly in its magnitude. Above the largest code
    measured the last slope continues.
    """
    segments = load_segments()
    count = int(round((LOAD_SEGMENT - LOAD_FIT_START) / GRID))
    windows = [start + LOAD_FIT_START + GRID * np.arange(count) for start in segments]
    pad_0 = np.interp(windows[1], time, pad)
    rx_0 = np.interp(windows[1], time, rx_in)
    if np.ptp(rx_0) < 0.05:
        raise BlockError(f"rx_in moves {np.ptp(rx_0) * 1e3:.1f} mV in the code-0 load segment, not a victim pulse")
    ramp = np.linspace(-1.0, 1.0, count)

    def residue(target, fitted):
        design = np.column_stack([np.ones(count), ramp])
        rest = target - fitted
        rest = rest - design @ np.linalg.lstsq(design, rest, rcond=None)[0]
        return float(np.sqrt(np.mean(rest ** 2)))

    pole = golden(lambda tau: residue(rx_0, lowpass(pad_0, tau, GRID)), 0.5e-12, 60e-12)
    fits = {}
    for code, window in zip(LOAD_CODES[2:], windows[2:]):
        rx_code = np.interp(window, time, rx_in)
        value = golden(lambda extra: residue(rx_code, load_filter(rx_0, pole, extra, GRID)), 0.0, 80e-12)
        fits[code] = (value, residue(rx_code, load_filter(rx_0, pole, value, GRID)))
    codes = np.array([0, *fits])
    loads = np.array([0.0, *(value for value, _ in fits.values())]) / 2
    if np.any(np.diff(loads) <= 0):
        raise BlockError(f"the canceller's load on rx_in does not grow with its code: {loads * 1e12} ps")
    magnitude = np.abs(np.arange(-15, 16))
    slope = (loads[-1] - loads[-2]) / (codes[-1] - codes[-2])
    values = np.where(magnitude <= codes[-1], np.interp(magnitude, codes, loads),
                      loads[-1] + slope * (magnitude - codes[-1]))
    return {"rx_pole": pole, "fits": fits, "table": {side: [float(value) for value in values] for side in SIDES}}


def golden(function, low, high, rounds=40):
    """The argument in [low, high] at which function is least, by golden-section search."""
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(rounds):
        inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
        if function(inner_low) < function(inner_high):
            high = inner_high
        else:
            low = inner_low
    return (low + high) / 2


def fext_responses(time, rx_in):
    grid = np.arange(time[0], time[-1], GRID)
    volts = np.interp(grid, time, rx_in)
    events = fext_events()
    responses = {side: {} for side in SIDES}
    drifts = {}
    for name, origin in events.items():
        side, edge = name.split("_")
        quiet = kickback(grid, volts, origin + RESPONSE_START - QUIET, origin + RESPONSE_START)
        drifts[name] = drift(grid, volts, quiet, origin)
        level = _mean(grid, volts - quiet(grid), origin + RESPONSE_START - QUIET, origin + RESPONSE_START)
        table = response(grid, volts, origin, quiet, quiet, level, level + 1.0, AC_LENGTH)
        responses[side][edge] = settle(table, 0.0)
    return responses, drifts


# clock path start-up

def wck_start(vdd, stop):
    """WCK and WCKB push-pull through 40 ohm, parked with both lines high, and the receiver's
    enable, low in idle. Both return at CLOCK_START on the bench clock grid.

    Parked high, the operating point is the one that solved before the termination had its tap;
    parked low, it failed at tt on the WCK source node. No current flows in either state. The
    sources carry no breakpoints, so their corners do not cut the time step.
    """
    lines = []
    for name, inverted in (("wck", False), ("wckb", True)):
        low, high = (vdd, 0.0) if inverted else (0.0, vdd)
        points = lanebench.clock_points(CLOCK_START, lanebench.CLOCK, lanebench.WCK_EDGE, low, high, stop)
        points = [(moment, vdd if moment <= CLOCK_START else level) for moment, level in points]
        lines.append(lanebench.pwl_source(name, f"{name}_near", points, lanebench.LINE_OHM, breakpoints=False))

    # the enable rises with the first WCK edge, as the logic raises it on a wake
    enable = [(0.0, 0.0), (CLOCK_START, 0.0), (CLOCK_START + ENABLE_EDGE, vdd)]
    lines.append(lanebench.pwl_source("enable", "enable", enable, ENABLE_OHM, breakpoints=False))
    lines.append("Cw_enable enable vss {1e-15*cap_scale*wire_scale}")
    return lines


def clock_deck(corner, code, stop):
    """WCK pair, clock receiver, delay line and clock buffer into the slicers and dfe_select,
    restarted from idle at CLOCK_START."""
    vdd = corner.vdd
    lines = header(corner, "Cosfex clock path start-up") + ["Vck vck 0 {vdd}", "Vrx vrx 0 {vdd}",
                                                              "Vss vss 0 0"]
    lines += wck_start(vdd, stop)
    lines.append("Xwck wck_near wckb_near wck_far wckb_far vss wck_pair")
    lines += [f"Vdl{bit} dl{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
    lines += ["Xclock_receiver wck_far wckb_far enable ckr ckrb vck vss clock_receiver",
              "Xdelay_line ckr ckrb dl0 dl1 dl2 dl3 dl4 dl5 ckd ckdb vck vss delay_line",
              "Xclock_buffer ckd ckdb cko ckob vck vss clock_buffer"]

    # slicer and dfe_select clock pins with the slicers at rest below their thresholds
    lines += [f"Vin rx_in 0 {0.6 * vdd}", f"Vthr thr 0 {0.75 * vdd}", "Vcal cal 0 0", "Vforce force 0 0",
              "Vtrim trim 0 0"]
    outputs = {"ehi": "eh ehb", "elo": "el elb", "ohi": "oh ohb", "olo": "ol olb", "err": "er erb"}
    for slicer in mismatch.LANE_SLICERS:
        clock = "cko" if slicer.startswith("e") else "ckob"
        lines.append(f"X{slicer} rx_in thr {clock} cal trim trim trim trim trim trim {outputs[slicer]} "
                     "vrx vss slicer")
    lines.append("Xdummy rx_in thr ckob cal trim trim trim trim trim trim dm dmb vrx vss slicer")
    lines.append("Xdfe eh ehb el elb oh ohb ol olb cko ckob force force even odd vrx vss dfe_select")
    lines += [f"Cw_{node} {node} vss {{1e-15*cap_scale*wire_scale}}"
              for node in ("even", "odd", "er", "erb", "dm", "dmb")]

    saved = ["v(cko)", "v(ckob)", "v(wck_far)", "v(wckb_far)"]
    control = [".option klu rshunt=1e12", ".save " + " ".join(saved), ".control",
               f"tran {CLOCK_STEP * 1e12:.1f}p {stop * 1e12:.1f}p 0 {CLOCK_STEP * 1e12:.1f}p",
               f"write clock.raw {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def measure_clock(corner, code=32, report=print):
    """Duty cycle, odd-phase skew and restart time of the clock path from idle."""
    check_ports()
    stop = CLOCK_START + CLOCK_RUN
    done = run(corner.sub("clock"), "clock", clock_deck(corner, code, stop), raw="clock.raw", report=report)
    time, vectors = read_raw(done.raw, ["v(cko)", "v(ckob)", "v(wck_far)"])
    if time[-1] < stop * 0.999:
        raise BlockError(f"the clock run stopped at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    found = clock_start(time, vectors["v(cko)"], vectors["v(ckob)"], corner.vdd)
    plot_clock(done.folder / "clock.png", time, vectors, found)
    return {**found, "cpu_seconds": done.cpu_seconds}


def clock_start(time, cko, ckob, vdd, tolerance=CLOCK_SETTLED, start=CLOCK_START):
    """Start-up time, duty cycle and odd skew from the slicer clocks after WCK starts.

    The AC-coupled receiver's bias keeps pulling the phase for a while after the edges come
    back, so the edges' phase is fitted as a settling exponential and the clock counts as
    started from the first edge within tolerance of the phase it settles to. The last edge of
    the run must be that close too, so the fit never extrapolates far. WCK starts at start.
    """
    rising = crossings(time, cko, vdd / 2, "rising")
    falling = crossings(time, cko, vdd / 2, "falling")
    odd = crossings(time, ckob, vdd / 2, "rising")
    rising = rising[rising > start]
    period = lanebench.CLOCK
    if rising.size < 8 or np.any(np.abs(np.diff(rising[-7:]) - period) > 0.05 * period):
        raise BlockError(f"cko does not run at the WCK period by the end of the run "
                         f"({rising.size} rising edges after WCK starts)")

    # phase of each edge against the bench clock, from the first edge near the final phase
    phase = np.unwrap((rising - start) % period / period * 2 * np.pi) / (2 * np.pi) * period
    phase -= np.round((phase - phase[-1]) / period) * period
    running = np.flatnonzero(np.abs(phase - phase[-1]) < 2 * tolerance)
    first_running = running[0] if running.size else rising.size - 1
    if np.any(np.diff(running) != 1):
        first_running = running[np.flatnonzero(np.diff(running) != 1)[-1] + 1]
    settled, fit_error = settling_fit(rising[first_running:], phase[first_running:])
    if abs(phase[-1] - settled) > tolerance or fit_error > 0.25e-12:
        raise BlockError(f"cko has not settled by the end of the run: last edge "
                         f"{(phase[-1] - settled) * 1e12:+.2f} ps from the fitted phase, fit error "
                         f"{fit_error * 1e12:.2f} ps rms")
    wrong = np.flatnonzero(np.abs(phase - settled) > tolerance)
    first = wrong[-1] + 1 if wrong.size else 0
    restart = float(rising[first] - start)

    return {"restart_time": restart, **clock_shape(time, cko, ckob, vdd), "clock_phase": float(settled)}


def clock_shape(time, cko, ckob, vdd):
    """Duty cycle of cko and the skew of ckob's rising edge from half a period after cko's, over
    the last six whole periods."""
    period = lanebench.CLOCK
    rising = crossings(time, cko, vdd / 2, "rising")
    falling = crossings(time, cko, vdd / 2, "falling")
    odd = crossings(time, ckob, vdd / 2, "rising")
    last = rising[-7:-1]
    if last.size < 6 or np.any(np.abs(np.diff(rising[-7:]) - period) > 0.05 * period):
        raise BlockError("cko does not run at the WCK period over the last six periods")
    highs = np.array([falling[falling > edge][0] - edge for edge in last])
    skews = np.array([odd[odd > edge][0] - edge - period / 2 for edge in last])
    return {"duty_cycle": float(np.mean(highs) / period), "odd_skew": float(np.mean(skews))}


def settling_fit(times, phase):
    """Final value of phase(t) = final - step * exp(-t / tau), and the fit's rms error.

    tau is searched on a grid and final and step are then a linear least-squares fit.
    """
    if times.size < 4:
        raise BlockError("too few running cko edges to fit their settling")
    elapsed = times - times[0]
    best = None
    for tau in np.geomspace(20e-12, 20e-9, 120):
        design = np.column_stack([np.ones(times.size), -np.exp(-elapsed / tau)])
        solution, *_ = np.linalg.lstsq(design, phase, rcond=None)
        error = float(np.sqrt(np.mean((design @ solution - phase) ** 2)))
        if best is None or error < best[1]:
            best = (float(solution[0]), error)
    return best


# delay sweep

# The whole cko and ckob load (six slicers with the dummy, dfe_select, deserialiser and divider)
# as the capacitance (F) that crosses VDD/2 with it, at each process corner (python3 -m
# cosfex.blocks --run pins). It moves by a fifth between the corners.
PIN_LOAD = {"tt": (7.38e-15, 7.16e-15), "ss": (6.41e-15, 6.27e-15), "ff": (8.82e-15, 8.78e-15)}

# The sweep starts as the clock start-up run, from the clock path in idle with the code at
# START_CODE. The codes then step from the end of that run, each change 10 ps into a WCK period,
# 60 to 80 ps before a falling edge reaches the line, as in the delay-line bench. The receiver's
# bias still moves the first codes by up to 0.25 ps at ss.
START_CODE = 32
SWEEP_FIRST = CLOCK_START + CLOCK_RUN + 10e-12
SWEEP_EDGE = 5e-12
SWEEP_HOPS = 8

# the sweep ends on START_CODE, two periods for its timing and seven whole periods for its shape
SWEEP_TAIL = 9


def pin_charge_deck(corner):
    """The clock buffer from bench edges into the whole slicer clock load, each group through an
    ammeter, from a supply ramp because the divider's operating point does not solve."""
    lines = header(corner, "Cosfex clock pin charge") + [
        f"Vck vck 0 PWL(0 0 {lanebench.SUPPLY_RAMP * 1e12:.0f}p {corner.vdd})", "Vss vss 0 0"]
    for name, inverted in (("ckd", False), ("ckdb", True)):
        lines.append(lanebench.clock_source(name, name, corner.vdd, 520e-12, lanebench.CLOCK,
                                            SLICER_CLOCK_EDGE, SLICER_CLOCK_OHM, inverted=inverted))
    lines += ["Xclock_buffer ckd ckdb cko ckob vck vss clock_buffer",
              "Vdata data 0 {0.75*vdd}", "Rdata data rx_in {150*res_scale}",
              *[f"Vthr_{name} thr_{name} 0 {{vdd*{level}/128}}" for name, level in (("hi", 101), ("lo", 91), ("err", 116))],
              "Vlow low 0 0", f"Vreset reset_src 0 PWL(0 {corner.vdd} 500p {corner.vdd} 510p 0)",
              "Rreset reset_src reset 200"]
    for pin in ("cko", "ckob"):
        lines += [f"Vpin_{pin}_{group} {pin} {pin}_{group} 0" for group in ("slicers", "dfe", "divider")]
    lines.append("Vpin_cko_deserialiser cko cko_deserialiser 0")
    for slicer in mismatch.LANE_SLICERS:
        pin = "cko_slicers" if slicer.startswith("e") else "ckob_slicers"
        threshold = {"ehi": "thr_hi", "ohi": "thr_hi", "elo": "thr_lo", "olo": "thr_lo", "err": "thr_err"}[slicer]
        lines.append(f"X{slicer} rx_in {threshold} {pin} low low low low low low low {slicer}_q {slicer}_qb "
                     "vck vss slicer")
    lines.append("Xdummy rx_in thr_err ckob_slicers low low low low low low low dummy_q dummy_qb vck vss slicer")
    lines += ["Xdfe ehi_q ehi_qb elo_q elo_qb ohi_q ohi_qb olo_q olo_qb cko_dfe ckob_dfe low low even odd "
              "vck vss dfe_select",
              "Xdeserialiser even odd err_q cko_deserialiser ck4 ck2 q0 q1 q2 q3 q4 q5 q6 q7 e0 e1 e2 e3 "
              "vck vss deserialiser",
              "Xdivider cko_divider ckob_divider reset ck4 ck4b ck2 ck2b vck vss clock_divider"]
    saved = ["v(cko)", "v(ckob)"] + [f"i(vpin_{pin}_{group})" for pin, group in PIN_GROUPS]
    lines += [".option klu", ".save " + " ".join(saved), ".control",
              f"tran 1p 2020p 0 {MAX_STEP * 1e12:.1f}p uic", f"write pins.raw {' '.join(saved)}", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


PIN_GROUPS = (("cko", "slicers"), ("cko", "dfe"), ("cko", "deserialiser"), ("cko", "divider"),
              ("ckob", "slicers"), ("ckob", "dfe"), ("ckob", "divider"))


def pin_charge(corner, report=print):
    """Clock pin load of cko and ckob as capacitance (F): the charge that each rising edge draws
    from 5% of VDD up to its VDD/2 crossing, over that swing, so that a capacitor of that size
    crosses VDD/2 when the real load does."""
    done = run(corner.sub("pins"), "pins", pin_charge_deck(corner), raw="pins.raw", report=report)
    names = ["v(cko)", "v(ckob)"] + [f"i(vpin_{pin}_{group})" for pin, group in PIN_GROUPS]
    time, vectors = read_raw(done.raw, names)
    step = 0.05e-12
    grid = np.arange(1.2e-9, 2.0e-9, step)
    loads = {}
    for pin in ("cko", "ckob"):
        rises = crossings(time, vectors[f"v({pin})"], corner.vdd / 2, "rising")
        rises = rises[(rises > grid[0] + 30e-12) & (rises < grid[-1])]
        if rises.size < 4:
            raise BlockError(f"{pin} has {rises.size} rising edges in the pin charge run")
        current = sum(np.interp(grid, time, vectors[f"i(vpin_{pin}_{group})"])
                      for name, group in PIN_GROUPS if name == pin)
        volts = np.interp(grid, time, vectors[f"v({pin})"])
        values = []
        for rise in rises:
            low = np.flatnonzero((grid < rise) & (volts < 0.05 * corner.vdd))
            if not low.size:
                raise BlockError(f"{pin} never falls below 5% of VDD before its edge at {rise * 1e9:.3f} ns")
            chosen = (grid >= grid[low[-1]]) & (grid <= rise)
            values.append(np.trapezoid(current[chosen], dx=step) / (corner.vdd / 2 - volts[low[-1]]))
        loads[pin] = float(np.mean(values))
    return loads


def sweep_schedule():
    """The codes that the sweep sets, in order, the time each one is set, and the WCK periods
    that each waits before the rising edge that times it.

    Bits 0 and 1 load only stages 1 to 3 and bit 2 only stages 7 to 10, so the shift that bits 0
    and 1 add does not depend on bit 2. The sweep sets the five codes of each setting of bits 3 to
    5 whose bits 2 to 0 are 000, 001, 011, 010 and 100, and the other 24 codes are built from them
    (within 0.12 ps of a sweep of all 64 codes at tt). A change of bits 0 and 1 alone comes two
    periods after the last, when the rising edge being timed has left stages 1 to 3, and a change
    of bit 2 three periods after, as every code does in the delay-line bench. A change of bits 3
    to 5 is timed one period later, because at ss the line does not reach the rails at the
    highest codes and the first edges still carry the previous code's load (code 60 read 0.35 ps
    later on its first edge than on its second and third).
    """
    lower = (0b000, 0b001, 0b011, 0b010, 0b100)
    codes = []
    for index, upper in enumerate(index ^ (index >> 1) for index in range(8)):
        codes += [upper << 3 | bits for bits in (lower if index % 2 == 0 else lower[::-1])]
    waits = [int((before ^ after) >= 8) for before, after in zip([START_CODE, *codes], codes)]
    times = [SWEEP_FIRST]
    for index, (before, after) in enumerate(zip(codes, codes[1:])):
        times.append(times[-1] + ((2 if (before ^ after) < 4 else 3) + waits[index]) * lanebench.CLOCK)
    return codes, times, waits


def fill_codes(measured):
    """Every code's delay from the swept ones: bits 1 and 0 add what they add with bit 2 clear."""
    delays = np.full(64, np.nan)
    for code, value in measured.items():
        delays[code] = value
    for code in range(64):
        if code & 4 and code & 3:
            delays[code] = measured[code & ~4] + measured[code & ~3] - measured[code & ~7]
    if np.any(np.isnan(delays)):
        raise BlockError("the delay sweep left codes without a delay")
    return delays


def sweep_deck(corner):
    """WCK pair, clock receiver, delay line and clock buffer into the clock pin charge: the
    restart from idle at START_CODE, then the delay code through the swept codes."""
    vdd = corner.vdd
    if corner.process not in PIN_LOAD:
        raise BlockError(f"no clock pin charge for process corner {corner.process}")
    cko_load, ckob_load = PIN_LOAD[corner.process]
    codes, times, _ = sweep_schedule()
    lines = header(corner, "Cosfex delay sweep") + ["Vck vck 0 {vdd}", "Vss vss 0 0"]
    stop = times[-1] + SWEEP_TAIL * lanebench.CLOCK
    lines += wck_start(vdd, stop)
    lines.append("Xwck wck_near wckb_near wck wckb vss wck_pair")

    # code bits, each from a bench source straight onto its wire load
    for bit in range(6):
        level = (START_CODE >> bit) & 1
        points = [(0.0, level * vdd)]
        for code, moment in zip(codes, times):
            if (code >> bit) & 1 != level:
                points += [(moment, level * vdd), (moment + SWEEP_EDGE, (1 - level) * vdd)]
                level = 1 - level
        points.append((points[-1][0] + lanebench.HOLD, points[-1][1]))
        text = ", ".join(f"{moment * 1e12:.3f}p,{volts:.4f}" for moment, volts in points)
        lines += [f"Bdl{bit} dl{bit} 0 V=pwl(time, {text})", f"Cw_dl{bit} dl{bit} vss {{1e-15*cap_scale*wire_scale}}"]
    lines += ["Xclock_receiver wck wckb enable ckr ckrb vck vss clock_receiver",
              "Xdelay_line ckr ckrb dl0 dl1 dl2 dl3 dl4 dl5 ckd ckdb vck vss delay_line",
              "Xclock_buffer ckd ckdb cko ckob vck vss clock_buffer",
              f"Cload cko vss {cko_load:.4g}", f"Cloadb ckob vss {ckob_load:.4g}"]

    saved = ["v(xwck.xp.n4)", "v(wck)", "v(ckr)", "v(xdelay_line.s3a)", "v(xdelay_line.s7a)", "v(ckd)",
             "v(cko)", "v(ckob)"]
    # A 1 Tohm shunt on every node lets source stepping find the operating point, which gmin
    # stepping missed at tt once the receiver had its header and footer.
    control = [".option klu rshunt=1e12", ".save " + " ".join(saved), ".control",
               f"tran 1p {stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p",
               f"write sweep.raw {' '.join(saved)}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", stop


def sweep_delays(time, vectors, vdd):
    """Sampling delay of every code, the WCK source edge to the cko rising crossing.

    Each code is timed from the receiver output to cko in hops through the line, each shorter
    than a period, on the rising edge after the first falling edge that follows its change and
    its wait. The
    source to receiver delay is timed the same way on the last SWEEP_HOPS source edges.
    """
    half = vdd / 2
    edges = {name: (crossings(time, vectors[name], half, "rising"), crossings(time, vectors[name], half, "falling"))
             for name in ("v(ckr)", "v(xdelay_line.s3a)", "v(xdelay_line.s7a)", "v(ckd)", "v(cko)")}

    def after(name, moment, sense="rising"):
        found = edges[name][0 if sense == "rising" else 1]
        found = found[found > moment]
        if not found.size:
            raise BlockError(f"{name} has no {sense} crossing after {moment * 1e9:.3f} ns in the delay sweep")
        return found[0]

    codes, times, waits = sweep_schedule()
    measured = {}
    for code, moment, wait in zip(codes, times, waits):
        rise = after("v(ckr)", after("v(ckr)", moment + 40e-12 + wait * lanebench.CLOCK, "falling"))
        hop = rise
        for name in ("v(xdelay_line.s3a)", "v(xdelay_line.s7a)", "v(ckd)", "v(cko)"):
            hop = after(name, hop)
        measured[code] = hop - rise
    line = fill_codes(measured)

    # source to receiver on late edges, through the middle and far end of the WCK line, whose
    # swing is centred on the termination's tap at VDD/2
    pad_middle = 0.5 * vdd
    middle = crossings(time, vectors["v(xwck.xp.n4)"], pad_middle, "rising")
    far = crossings(time, vectors["v(wck)"], pad_middle, "rising")
    period = lanebench.CLOCK
    last = int((times[-1] - CLOCK_START) // period)
    hops = []
    for index in range(last - SWEEP_HOPS, last):
        source = CLOCK_START + index * period
        mid = middle[middle > source][0]
        end = far[far > mid][0]
        hops.append(after("v(ckr)", end) - source)
    hops = np.array(hops)
    if np.ptp(hops) > 0.2e-12:
        raise BlockError(f"the WCK to receiver delay still moves by {np.ptp(hops) * 1e12:.2f} ps over the last "
                         f"{SWEEP_HOPS} periods of the delay sweep")
    return float(hops.mean()) + line, float(hops.mean())


def delay_sweep(corner, report=print):
    check_ports()
    text, stop = sweep_deck(corner)
    done = run(corner.sub("sweep"), "sweep", text, raw="sweep.raw", report=report)
    names = ["v(xwck.xp.n4)", "v(wck)", "v(ckr)", "v(xdelay_line.s3a)", "v(xdelay_line.s7a)",
             "v(ckd)", "v(cko)", "v(ckob)"]
    time, vectors = read_raw(done.raw, names)
    if time[-1] < stop * 0.999:
        raise BlockError(f"the delay sweep stopped at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    delays, receiver = sweep_delays(time, vectors, corner.vdd)
    plot_sweep(done.folder / "sweep.png", time, vectors, delays)
    start = time <= CLOCK_START + CLOCK_RUN
    found = clock_start(time[start], vectors["v(cko)"][start], vectors["v(ckob)"][start], corner.vdd)

    # The receiver bias is still settling when the sweep starts at ss, so the duty cycle and skew
    # come from the end of the run, back at START_CODE.
    found.update(clock_shape(time, vectors["v(cko)"], vectors["v(ckob)"], corner.vdd))
    plot_clock(done.folder / "clock.png", time[start], {"v(wck_far)": vectors["v(wck)"][start],
                                                         "v(cko)": vectors["v(cko)"][start],
                                                         "v(ckob)": vectors["v(ckob)"][start]}, found)
    return {"delays": delays, "receiver": receiver, "clock": found, "cpu_seconds": done.cpu_seconds}


# block benches and runs of other blocks

def run_deck_bench(corner, name, figures, optional=(), report=print):
    """Run benches/name.sp as signoff would, with the corner's models and cells, and read figures.

    The deck's own model and cell includes are dropped, as signoff drops them.
    """
    path = ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise BlockError(f"{path.relative_to(ROOT)} does not exist yet")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockError(f"{path.relative_to(ROOT)} has no title line")
    kept = [line for line in lines[1:]
            if not re.match(r"^\s*\.(include|lib)\b.*(analog/|7nm_|\.pm\b)", line, re.I)]

    # the deck names its other files from the project's root
    kept = [re.sub(r"^(\s*\.include\s+)(?![/\"'])(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}", line,
                   flags=re.I) for line in kept]
    text = "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}", *kept]) + "\n"
    done = run(corner.sub(name), name, text, report=report)
    return done.measures(figures, optional), done.cpu_seconds, done.log


CALIBRATED_CODES = ("driver_pd_code", "driver_pu_code", "termination_code")


def driver_calibration(corner, report=print):
    """Calibrated pull-down, pull-up and termination codes and the impedances at them, from the
    driver bench."""
    values, seconds, _ = run_deck_bench(corner, "driver", [*CALIBRATED_CODES, "pulldown_ohm", "pullup_ohm",
                                                           "termination_ohm"], report=report)
    for name in CALIBRATED_CODES:
        code = values[name]
        # code 0 would leave the termination off and the driver on its base legs alone
        if code != int(code) or not 1 <= code <= 31:
            raise BlockError(f"the driver bench chose {name} {code}")
    report(f"driver: pull-down {values['pulldown_ohm']:.2f} ohm at code {int(values['driver_pd_code'])}, "
           f"pull-up {values['pullup_ohm']:.2f} ohm at code {int(values['driver_pu_code'])}, termination "
           f"{values['termination_ohm']:.2f} ohm at code {int(values['termination_code'])}")
    return {**{name: int(values[name]) for name in CALIBRATED_CODES},
            "driver_pulldown_ohm": values["pulldown_ohm"], "driver_pullup_ohm": values["pullup_ohm"],
            "termination_ohm": values["termination_ohm"], "cpu_seconds": seconds}


def sampling_delays(corner, report=print):
    """Sampling delay per delay code from the WCK source edge (s), and the clock path's start-up
    time, duty cycle and odd skew at START_CODE, from the delay sweep."""
    swept = delay_sweep(corner, report=report)
    delays = swept["delays"]
    if np.any(np.diff(delays) <= 0):
        raise BlockError("the sampling delay is not monotonic in the delay code")
    report(f"delay: WCK to receiver {swept['receiver'] * 1e12:.2f} ps, codes 0 to 63 from "
           f"{delays[0] * 1e12:.2f} to {delays[-1] * 1e12:.2f} ps, largest step "
           f"{np.diff(delays).max() * 1e12:.2f} ps")
    clock = swept["clock"]
    report(f"clock: start-up {clock['restart_time'] * 1e9:.3f} ns, duty {clock['duty_cycle'] * 100:.2f}%, "
           f"odd skew {clock['odd_skew'] * 1e12:+.2f} ps")
    return {"sampling_delay": delays.tolist(), **clock, "cpu_seconds": swept["cpu_seconds"]}


def foreign(module, function, owner):
    """A block run that another block's own module provides."""
    import importlib

    try:
        found = getattr(importlib.import_module(f"cosfex.{module}"), function)
    except (ImportError, AttributeError):
        raise BlockError(f"cosfex.{module}.{function} is not there yet ({owner})") from None
    return found


def canceller_tables(corner, termination, report=print):
    """Each code's added rx_in response to a neighbour edge, on the model grid, and tau_n, with
    the termination at its calibrated code.

    cosfex.canceller.response(corner, folder, termination=code) gives tau_n, the grid time (s, 0
    at the start of the neighbour's source ramp) and response(side, code, edge): the rx_in voltage
    at the code less that at code 0, for edge "rising" or "falling".
    """
    response = foreign("canceller", "response", "canceller block")
    before = children_cpu()
    result = response(corner, corner.sub("canceller"), report=report, termination=termination)
    seconds = children_cpu() - before
    try:
        tau_n = float(result.tau_n)
        grid = np.asarray(result.time, dtype=float)
    except (AttributeError, TypeError, ValueError) as error:
        raise BlockError(f"the canceller response lacks {error}") from None
    times = RESPONSE_START + RESPONSE_STEP * np.arange(int(round(AC_LENGTH / RESPONSE_STEP)) + 1)
    if grid[0] > times[0] or grid[-1] < times[-1]:
        raise BlockError(f"the canceller responses span {grid[0] * 1e12:.0f} to {grid[-1] * 1e12:.0f} ps, "
                         f"not the model's {times[0] * 1e12:.0f} to {times[-1] * 1e12:.0f} ps")
    tables = {}
    for side in SIDES:
        tables[side] = {}
        for code in range(-15, 16):
            if code == 0:
                continue
            tables[side][str(code)] = {}
            for edge, theirs in (("rise", "rising"), ("fall", "falling")):
                try:
                    values = np.asarray(result.response(side, code, theirs), dtype=float)
                except Exception as error:
                    raise BlockError(f"the canceller response has no {side} code {code} {theirs}: {error}") from None
                if values.shape != grid.shape:
                    raise BlockError(f"the {side} code {code} {theirs} response is not on its grid")
                tables[side][str(code)][edge] = settle(np.interp(times, grid, values), 0.0)
    return {"tau_n": tau_n, "cancel": tables, "cpu_seconds": seconds}


def slicer_tables(corner, report=print):
    """Offset per trim code of each lane slicer at the lane seed, and the aperture offset."""
    offset_table = foreign("slicer", "offset_table", "blocks")
    aperture_offset = foreign("slicer", "aperture_offset", "blocks")
    before = children_cpu()
    table = offset_table(corner, corner.sub("slicer"), seed=LANE_SEED, report=report)
    aperture = aperture_offset(corner, corner.sub("aperture"), report=report)
    seconds = children_cpu() - before
    try:
        offsets = {slicer: [float(value) for value in table[slicer]] for slicer in mismatch.LANE_SLICERS}
        aperture = float(aperture)
    except (KeyError, TypeError, ValueError) as error:
        raise BlockError(f"the slicer runs lack {error}") from None
    if any(len(values) != 63 for values in offsets.values()):
        raise BlockError("a slicer offset table does not hold the 63 trim codes")
    return {"offsets": offsets, "aperture": aperture, "cpu_seconds": seconds}


def dac_levels(corner, report=print):
    """Each DAC code's level alone, in volts."""
    levels_alone = foreign("dac", "levels_alone", "lane")
    before = children_cpu()
    levels = levels_alone(corner, corner.sub("dac"), range(64))
    seconds = children_cpu() - before
    missing = [code for code in range(64) if code not in levels]
    if missing:
        raise BlockError(f"the DAC run gave no level for codes {missing[:8]}")
    return {"dac_levels": [float(levels[code]) for code in range(64)], "cpu_seconds": seconds}


def children_cpu():
    """CPU seconds of every finished child process, ngspice runs included."""
    import resource

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# all runs of one corner

def measure(corner, report=print):
    """Every model parameter of the corner from its block runs, one ngspice run after another."""
    check_ports()
    cpu = {}
    sources = {}

    def step(name, source, function, *arguments):
        report(f"blocks: {name} ({source})")
        result = function(corner, *arguments, report=report) if arguments else function(corner, report=report)
        seconds = result["cpu_seconds"] if isinstance(result, dict) else result.cpu_seconds
        cpu[name] = round(float(seconds), 1)
        sources[name] = source
        report(f"blocks: {name} took {seconds:.1f} CPU s")
        return result

    driver = step("driver", "benches/driver.sp", driver_calibration)
    victim = step("victim", "transmitter, channel, termination, R_s, canceller at code 0, six slicers",
                  measure_victim, driver)
    crosstalk = step("fext", "bench neighbours, channel, quiet victim driver, the same receiver load",
                     measure_fext, driver)
    cancel = step("canceller", "cosfex.canceller.response", canceller_tables, driver["termination_code"])
    delays = step("delay", "WCK pair and enable restarted from idle, clock receiver, delay line, clock "
                  "buffer into the clock pin charge", sampling_delays)
    slicers = step("slicer", "cosfex.slicer.offset_table and aperture_offset", slicer_tables)
    levels = step("dac", "cosfex.dac.levels_alone", dac_levels)
    report(f"blocks: {sum(cpu.values()):.1f} CPU s in all")

    from cosfex.model import Parameters

    return Parameters(
        corner=corner.name, vdd=corner.vdd, ui=UI, tx_launch=victim.tx_launch,
        response_start=RESPONSE_START, response_step=RESPONSE_STEP, rx_low=victim.rx_low,
        victim_rise=victim.rise, victim_fall=victim.fall, fext=crosstalk.responses,
        cancel=cancel["cancel"], tau_n=cancel["tau_n"], rx_pole=crosstalk.rx_pole,
        cancel_load=crosstalk.cancel_load, sampling_delay=delays["sampling_delay"],
        odd_skew=delays["odd_skew"], aperture=slicers["aperture"], offsets=slicers["offsets"],
        dac_levels=levels["dac_levels"], driver_pd_code=driver["driver_pd_code"],
        driver_pu_code=driver["driver_pu_code"], termination_code=driver["termination_code"],
        driver_pullup_ohm=driver["driver_pullup_ohm"], driver_pulldown_ohm=driver["driver_pulldown_ohm"],
        termination_ohm=driver["termination_ohm"], duty_cycle=delays["duty_cycle"],
        restart_time=delays["restart_time"],
        generated_by=f"python3 -m cosfex.bench (block runs at {corner.name})",
        sources=sources, cpu_seconds=cpu)


# plots

def plot_victim(path, time, vectors, edges):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9, 6), dpi=100, layout="constrained")
    top, bottom = figure.subplots(2, 1)
    top.plot(time * 1e9, vectors["v(pad_tx)"], label="pad_tx", linewidth=0.8)
    top.plot(time * 1e9, vectors["v(rx_in)"], label="rx_in", linewidth=0.8)
    top.set_xlabel("time (ns)")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    delay = (RESPONSE_START + RESPONSE_STEP * np.arange(edges["rise"].size)) * 1e12
    bottom.plot(delay, edges["rise"] * 1e3, label="rise")
    bottom.plot(delay, -edges["fall"] * 1e3, label="fall, negated")
    bottom.set_xlabel("time from the bit's launch (ps)")
    bottom.set_ylabel("rx_in change (mV)")
    bottom.set_title(f"tx_launch {edges['tx_launch'] * 1e12:.1f} ps, swing {edges['swing'] * 1e3:.1f} mV, "
                     f"kickback {edges['kickback_mv']:.1f} mV peak to peak", fontsize=9)
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    figure.savefig(path)


def plot_clock(path, time, vectors, found):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9, 4), dpi=100, layout="constrained")
    axis = figure.subplots(1, 1)
    for name in ("v(wck_far)", "v(cko)", "v(ckob)"):
        axis.plot(time * 1e9, vectors[name], label=name, linewidth=0.6)
    axis.axvline((CLOCK_START + found["restart_time"]) * 1e9, color="black", linestyle=":")
    axis.set_xlabel("time (ns)")
    axis.set_title(f"start-up {found['restart_time'] * 1e9:.2f} ns, duty {found['duty_cycle'] * 100:.1f}%, "
                   f"odd skew {found['odd_skew'] * 1e12:.2f} ps", fontsize=9)
    axis.legend(fontsize=8)
    figure.savefig(path)


def plot_sweep(path, time, vectors, delays):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9, 6), dpi=100, layout="constrained")
    top, bottom = figure.subplots(2, 1)
    codes, times, _ = sweep_schedule()
    for name in ("v(ckr)", "v(xdelay_line.s3a)", "v(xdelay_line.s7a)", "v(ckd)", "v(cko)"):
        top.plot((time - times[-1]) * 1e12, vectors[name], label=name, linewidth=0.8)
    top.set_xlim(-100, 500)
    top.set_xlabel(f"time from the change to code {codes[-1]} (ps)")
    top.legend(fontsize=8)
    bottom.plot(np.arange(64), delays * 1e12, ".-", linewidth=0.6)
    bottom.plot(codes, delays[codes] * 1e12, "o", fillstyle="none", label="swept")
    bottom.set_xlabel("delay code")
    bottom.set_ylabel("WCK source to cko (ps)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    figure.savefig(path)


def plot_fext(path, time, vectors, responses):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9, 6), dpi=100, layout="constrained")
    top, bottom = figure.subplots(2, 1)
    for name in ("v(rx_in)", "v(left_far)", "v(right_far)"):
        top.plot(time * 1e9, vectors[name], label=name, linewidth=0.8)
    top.set_xlabel("time (ns)")
    top.legend(fontsize=8)
    for side in SIDES:
        for edge in EDGES:
            values = responses[side][edge] * (1 if edge == "rise" else -1)
            delay = (RESPONSE_START + RESPONSE_STEP * np.arange(values.size)) * 1e12
            bottom.plot(delay, values * 1e3, label=f"{side} {edge}" + (", negated" if edge == "fall" else ""))
    bottom.set_xlabel("time from the neighbour's edge (ps)")
    bottom.set_ylabel("rx_in change (mV)")
    bottom.legend(fontsize=8)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    figure.savefig(path)


# hand runs

def corner_by_name(name, folder):
    """Header and cell list as signoff writes them, for a run by hand outside signoff."""
    with (ROOT / "signoff" / "cosfex.limits.toml").open("rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in corners:
        raise BlockError(f"no corner {name} in the limits")
    entry = corners[name]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path("/opt/pdk")
    lines = [f"* {name}", f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    header_file = folder / "header.spice"
    header_file.write_text("\n".join(lines) + "\n")
    with (ROOT / "signoff" / "cosfex.toml").open("rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{ROOT / "analog" / cell}.sp"\n' for cell in cells))
    return Corner(name=name, process=entry["process"], vdd=entry["vdd"], temp=entry["temp"],
                  res_scale=entry["params"]["res_scale"], cap_scale=entry["params"]["cap_scale"],
                  wire_scale=entry["params"]["wire_scale"], header=header_file, netlist=netlist,
                  folder=folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs of the link model, by hand")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--run", choices=("victim", "fext", "clock", "sweep", "pins"), default="victim")
    parser.add_argument("--codes", type=int, nargs=3, default=(16, 16, 15),
                        help="driver pull-down, driver pull-up and termination codes")
    parser.add_argument("--cancel", type=int, nargs=2, default=(0, 0), help="fext: canceller codes")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or ROOT / "build" / "blocks" / arguments.corner)
    corner = corner_by_name(arguments.corner, folder)
    if arguments.run == "victim":
        edges = measure_victim(corner, dict(zip(CALIBRATED_CODES, arguments.codes)))
        print(f"tx_launch = {edges.tx_launch * 1e12:.2f} ps, swing {edges.swing * 1e3:.1f} mV, "
              f"rx_low {edges.rx_low * 1e3:.1f} mV, kickback {edges.kickback_mv:.1f} mV")
    elif arguments.run == "pins":
        loads = pin_charge(corner)
        print(f"cko {loads['cko'] * 1e15:.2f} fF, ckob {loads['ckob'] * 1e15:.2f} fF")
    elif arguments.run == "clock":
        found = measure_clock(corner)
        print(", ".join(f"{name} {value:.4g}" for name, value in found.items()))
    elif arguments.run == "sweep":
        found = sampling_delays(corner)
        print(f"sampling_delay = {' '.join(f'{value * 1e12:.2f}' for value in found['sampling_delay'])} ps")
    else:
        folder = "fext" if tuple(arguments.cancel) == (0, 0) else "fext_{}_{}".format(*arguments.cancel)
        crosstalk = measure_fext(corner, dict(zip(CALIBRATED_CODES, arguments.codes)),
                                 cancel=tuple(arguments.cancel), folder=folder)
        for side in SIDES:
            for edge in EDGES:
                values = crosstalk.responses[side][edge]
                print(f"{side} {edge}: peak {values.min() * 1e3:.2f} / {values.max() * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
