"""FEXT canceller bench and block response"""

import os

# One core a bench: numpy's BLAS would otherwise spread its threads over a busy machine.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse
import json
import re
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cosfex import netlist, spice
from cosfex.codes import TYPICAL, calibrated_termination, cancel_range_for, termination_lines
from cosfex.raw import RawError, read_raw

ROOT = spice.ROOT
UI = 62.5e-12
CLOCK_PERIOD = 2 * UI
GRID = 0.1e-12
SYNTH_GRID = 0.25e-12
MAX_STEP = 2e-12

# bench sources, as the lane drives its neighbours and clocks
LINE_OHM = 40.0
LINE_EDGE = 20e-12
CLOCK_OHM = 100.0
CLOCK_EDGE = 10e-12
CODE_EDGE = 20e-12
DAC_OHM = 1.2e3
DAC_CAP = 300e-15
THRESHOLD_CODES = {"thr_hi": 39, "thr_lo": 29, "thr_err": 59}
SLICERS = (("ehi", "thr_hi", "cko"), ("elo", "thr_lo", "cko"), ("ohi", "thr_hi", "ckob"),
           ("olo", "thr_lo", "ckob"), ("err", "thr_err", "cko"), ("dummy", "thr_err", "ckob"))
SIDES = ("left", "right")
PREFIX = {"left": "l", "right": "r"}
CODES = tuple(range(-15, 16))
UNITS = (1, 2, 4, 8)

# random-data runs for tau_n
PATTERN_SEEDS = (1, 2)
PATTERN_BITS = 128
LONG_BITS = 4096
SUPERPOSITION_LIMIT = 0.02
WARMUP_BITS = 16
AGREEMENT = 0.03

# edge segments of the response run
# A code change disturbs rx_in for about 300 ps (gates charge through their bootstrap resistors,
# plates jump to the pad, the inverting stage powers up), and a neighbour edge starts to move the
# far-end pad about 95 ps after its launch.
RESPONSE_SETTLE = 300e-12
RESPONSE_SPACING = 275e-12
RESPONSE_SPAN = 350e-12
RESPONSE_QUIET = 60e-12
RESPONSE_LEAD = 50e-12
RESPONSE_EXTENT = 1.0e-9
LONG_SPACING = 0.5e-9
TAIL_FIT = 120e-12
SYNTH_SEED = 7
PAD_OHM = 20.0


class CancellerError(RuntimeError):
    """A canceller run or measurement failed or gave no usable result."""


# series resistor, read from the receiver so the bench cannot drift from it
def series_resistor():
    """The R_s expression of the receiver's netlist; the slicer's Rcal must be the same."""
    receiver = (ROOT / "analog" / "receiver.sp").read_text()
    slicer = (ROOT / "analog" / "slicer.sp").read_text()
    found = re.search(r"^Rs\s+pad\s+rx_in\s+\{([^}]+)\}", receiver, re.M | re.I)
    cal = re.search(r"^Rcal\s+thr\s+thrc\s+\{([^}]+)\}", slicer, re.M | re.I)
    if not found or not cal:
        raise CancellerError("R_s in analog/receiver.sp or Rcal in analog/slicer.sp is missing")
    value, cal_value = (re.sub(r"\s+", "", text.group(1)) for text in (found, cal))
    if value != cal_value:
        raise CancellerError(f"Rcal ({cal_value}) does not follow R_s ({value})")
    return value


def series_ohms(expression, res_scale):
    """Value of an R_s expression of the form NUMBER*res_scale."""
    match = re.fullmatch(r"([0-9.eE+-]+)\*res_scale", expression)
    if not match:
        raise CancellerError(f"cannot read R_s from {expression!r}")
    return float(match.group(1)) * res_scale


# signal processing on uniform grids
def uniform(time, values, step, start, stop):
    """values resampled on start, start + step, ... up to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise CancellerError("a waveform needs matching 1-D time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise CancellerError("a waveform holds values that are not finite")
    slack = 1e-6 * step
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise CancellerError(f"window {start:.4g} to {stop:.4g} s is outside the waveform "
                             f"({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + step * np.arange(int(np.floor((stop - start) / step + 1e-6)) + 1)
    return grid, np.interp(grid, time, values)


def pole(values, tau, step):
    """First-order low-pass 1/(1 + s*tau), exact for a piecewise-linear input.

    The recursion runs in blocks of cumulative sums, short enough that the growing weights
    stay finite.
    """
    values = np.asarray(values, dtype=float)
    if tau < 0 or step <= 0:
        raise CancellerError(f"pole needs tau >= 0 and step > 0, not {tau} and {step}")
    if tau < step / 50 or values.size < 2:
        return values.copy()
    decay = np.exp(-step / tau)
    lead = tau / step * (1 - decay)
    # y[n] = decay*y[n-1] + u[n], u[n] = x[n] - decay*x[n-1] - lead*(x[n] - x[n-1])
    drive = np.empty_like(values)
    drive[0] = values[0]
    drive[1:] = values[1:] - decay * values[:-1] - lead * (values[1:] - values[:-1])
    block = max(1, min(4096, int(200 * tau / step)))
    out = np.empty_like(values)
    state = 0.0
    for begin in range(0, values.size, block):
        chunk = drive[begin:begin + block]
        powers = decay ** np.arange(1, chunk.size + 1)
        out[begin:begin + chunk.size] = powers * (state + np.cumsum(chunk / powers))
        state = out[begin + chunk.size - 1]
    return out


def slope(values, step):
    return np.gradient(np.asarray(values, dtype=float), step)


def regressor(pad, tau_pole, step):
    """d/dt of the pad voltage passed through the rx_in pole."""
    return slope(pole(pad, tau_pole, step), step)


def periodic(values, step, period):
    """Mean over every period of the grid, repeated along it (the clock-locked part)."""
    values = np.asarray(values, dtype=float)
    count = int(round(period / step))
    if abs(count * step - period) > 1e-3 * step or values.size < count:
        raise CancellerError("the clock period must be a whole number of grid steps inside the window")
    phase = np.arange(values.size) % count
    mean = np.bincount(phase, values, count) / np.bincount(phase, None, count)
    return mean[phase]


def least_squares(target, columns):
    """Coefficients of columns plus a constant that best fit target, and the residual."""
    matrix = np.column_stack(list(columns) + [np.ones_like(target)])
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise CancellerError("a fit was given values that are not finite")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise CancellerError("a fit has a flat or repeated regressor (no neighbour edges?)")
    coefficients, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coefficients[:-1], target - matrix @ coefficients


def fit_pole(source, target, step, low=0.2e-12, high=40e-12):
    """Time constant of the single pole that best maps source onto target.

    source and target may be lists of separate pieces, each filtered from its own start.
    """
    pieces = list(zip(source, target)) if isinstance(source, list) else [(source, target)]

    def error(tau):
        filtered = np.concatenate([pole(piece, tau, step) for piece, _ in pieces])
        wanted = np.concatenate([np.asarray(piece, dtype=float) for _, piece in pieces])
        return np.sum(least_squares(wanted, [filtered])[1] ** 2)
    ratio = (np.sqrt(5) - 1) / 2
    lower, upper = low, high
    inner_low, inner_high = upper - ratio * (upper - lower), lower + ratio * (upper - lower)
    error_low, error_high = error(inner_low), error(inner_high)
    for _ in range(36):
        if error_low < error_high:
            upper, inner_high, error_high = inner_high, inner_low, error_low
            inner_low = upper - ratio * (upper - lower)
            error_low = error(inner_low)
        else:
            lower, inner_low, error_low = inner_low, inner_high, error_high
            inner_high = lower + ratio * (upper - lower)
            error_high = error(inner_high)
    best = (lower + upper) / 2
    if best < low * 1.01 or best > high * 0.99:
        raise CancellerError(f"the rx_in pole fit ran to its limit ({best * 1e12:.2f} ps)")
    return best


def fit_coupling(rx_in, pads, tau_pole, step, period=None, rounds=8):
    """Coupling tau of each neighbour: rx_in = -sum(tau * d/dt pole(pad)) + constant.

    With period given, a clock-locked waveform (the slicers' kickback) is fitted along with it.
    Returns the coefficients by name and the residual.
    """
    names = list(pads)
    flat = [name for name in names if np.ptp(pads[name]) < 1e-3]
    if flat:
        raise CancellerError(f"the {', '.join(flat)} pad is flat: no neighbour edges to fit")
    columns = [-regressor(pads[name], tau_pole, step) for name in names]
    target = np.asarray(rx_in, dtype=float)
    for _ in range(rounds if period else 1):
        coefficients, residual = least_squares(target, columns)
        if period:
            fitted = np.column_stack(columns) @ coefficients
            target = rx_in - periodic(rx_in - fitted, step, period)
    return dict(zip(names, coefficients)), residual


def check_coupling(tau):
    """Every budget is a multiple of tau_n, which the inductive channel makes positive."""
    for side, value in tau.items():
        if not value > 0:
            raise CancellerError(f"the {side} coupling {value * 1e12:.3f} ps is not positive: the "
                                 "neighbour couples capacitively, or a sign is swapped")


def fit_gain(delta, pad, tau_pole, step):
    """Equivalent coupling of a canceller response: delta = gain * d/dt pole(pad) + constant."""
    if np.ptp(pad) < 1e-3:
        raise CancellerError("the pad is flat: no neighbour edges to fit")
    coefficients, residual = least_squares(np.asarray(delta, dtype=float),
                                           [regressor(pad, tau_pole, step)])
    return coefficients[0], residual


def fit_lag(delta, reference, step, span=(-10e-12, 40e-12), resolution=0.02e-12):
    """Delay and scale that best map reference onto delta: delta(t) = k * reference(t - lag).

    A 1 ps scan over span finds the best region and a fine scan around it the value.
    """
    delta = np.asarray(delta, dtype=float)
    grid = np.arange(delta.size) * step
    centred = delta - delta.mean()

    def score(shift):
        moved = np.interp(grid - shift, grid, reference)
        moved = moved - moved.mean()
        power = float(np.sum(moved * moved))
        if power <= 0:
            raise CancellerError("the lag reference is flat")
        cross = float(np.sum(centred * moved))
        return float(np.sum(centred * centred)) - cross * cross / power, cross / power

    coarse = np.arange(span[0], span[1] + 0.5e-12, 1e-12)
    best = coarse[int(np.argmin([score(shift)[0] for shift in coarse]))]
    fine = np.arange(best - 1e-12, best + 1e-12 + resolution / 2, resolution)
    errors = [score(shift)[0] for shift in fine]
    shift = float(fine[int(np.argmin(errors))])
    if shift <= span[0] + resolution or shift >= span[1] - resolution:
        raise CancellerError(f"the lag fit ran to its limit ({shift * 1e12:.2f} ps)")
    return shift, score(shift)[1]


def ideal_capacitor(across, gain, tau_pole, step):
    """rx_in response of an ideal capacitor C, given the voltage across it.

    gain is C*R and tau_pole R*(C_rx + C), the rx_in pole with the capacitor's own load.
    """
    return gain * regressor(across, tau_pole, step)


# code levels
def code_bits(code):
    """[sign, bit 0, ..., bit 3] of a signed canceller code; sign 1 for a negative code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -15 <= code <= 15:
        raise CancellerError(f"canceller code {code!r} is outside -15..15")
    magnitude = abs(int(code))
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(4)]


def code_nodes(code_left, code_right, cancel_range=0):
    """Level (0 or 1) of each canceller code port for a pair of codes and the range bit."""
    if cancel_range not in (0, 1) or isinstance(cancel_range, bool):
        raise CancellerError(f"the range bit must be 0 or 1, not {cancel_range!r}")
    nodes = {}
    for side, code in (("left", code_left), ("right", code_right)):
        sign, *magnitude = code_bits(code)
        prefix = PREFIX[side]
        nodes[f"{prefix}sign"] = sign
        for bit, level in enumerate(magnitude):
            nodes[f"{prefix}{bit}"] = level
    nodes["range"] = cancel_range
    return nodes


CODE_PORTS = tuple(code_nodes(0, 0))


def core_levels(code_left, code_right, cancel_range=0):
    """Level of each decoded port of fext_canceller_core, in the core's port order, as the cell's
    own decoder (fext_canceller_codes) gives it; the sign bits reach the core undecoded."""
    inputs = code_nodes(code_left, code_right, cancel_range)
    cells = netlist.read(ROOT / "analog" / "fext_canceller.sp")
    levels = {**inputs, **netlist.levels(cells["fext_canceller_codes"], inputs)}
    return {port: levels[port] for port in cells["fext_canceller_core"].ports if port in levels}


def gate_levels(code):
    """Gate levels (0 or 1) of one side of fext_canceller_core at a signed code, by port suffix."""
    levels = core_levels(code, 0)
    return {port[1:]: level for port, level in levels.items() if port.startswith("l")}


CORE_PORTS = tuple(core_levels(0, 0))


# the deck
@dataclass
class Plan:
    """One transient: the neighbours' near-end levels and the codes over time.

    levels[side] lists (time, level) changes of that neighbour's source, each a LINE_EDGE ramp
    starting at time; codes lists (time, code_left, code_right), the first at time 0. The range
    bit holds for the whole run.
    """

    stop: float
    levels: dict
    codes: list
    clocked: bool = True
    cancel_range: int = 0
    saved: tuple = ("v(rx_in)", "v(left)", "v(right)", "v(victim)", "i(vcx)", "v(linv)", "v(rinv)")


def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(?!\+)", text, re.M | re.I | re.S)
    if not match:
        raise CancellerError(f"no subcircuit {name} in {path}")
    return match.group(1).replace("\n+", " ").split()


def check_ports():
    """The bench wires the blocks by these port lists; a changed block must fail here."""
    wanted = {"termination": ["pad", "t0", "t1", "t2", "t3", "t4", "vdd", "vss"],
              "fext_canceller": ["left", "right", "sum", *CODE_PORTS, "vdd", "vss"],
              "fext_canceller_core": ["left", "right", "sum", *CORE_PORTS, "linv", "rinv", "vdd", "vss"],
              "slicer": ["in", "thr", "clk", "cal", "tsign", "t0", "t1", "t2", "t3", "t4", "q", "qb",
                         "vdd", "vss"]}
    for name, ports in wanted.items():
        found = subckt_ports(ROOT / "analog" / f"{name.removesuffix('_core')}.sp", name)[:len(ports) + 1]
        found = [port for port in found if "=" not in port]
        if found != ports:
            raise CancellerError(f"{name} ports are {' '.join(found)}, the bench wires {' '.join(ports)}")


def pwl(points):
    return " ".join(f"{moment * 1e12:.3f}p {volts:.5f}" for moment, volts in points)


def stepped(changes, edge, low, high, start_level):
    """PWL points of a two-level signal that ramps over edge at each (time, level) change."""
    points = [(0.0, high if start_level else low)]
    level = start_level
    for moment, new in changes:
        if new != level:
            points += [(moment, high if level else low), (moment + edge, high if new else low)]
            level = new
    return points


def deck(corner, plan, title, rs, termination=TYPICAL.termination):
    vdd = corner.vdd
    lines = [f"* Canceller bench {title} at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", f".include {ROOT / 'channel' / 'channel.sp'}"]

    # supplies, the canceller on its own so its power can be read
    lines += [f"Vdd vdd 0 {vdd}", f"Vcx vcx 0 {vdd}", "Vss vss 0 0", f"Vnb vnb 0 {vdd}"]

    # neighbours through 40 ohm with the driver's swing, victim driver holding a zero
    for side in SIDES:
        changes = sorted(plan.levels.get(side, []))
        lines.append(f"V{side} {side}_src 0 PWL({pwl(stepped(changes, LINE_EDGE, 0.0, vdd, 0))})")
        lines.append(f"R{side} {side}_src {side}_near {LINE_OHM}")
        lines.append(f"R{side}_far {side} vnb {LINE_OHM}")
    lines += [f"Rvictim victim_near vss {LINE_OHM}",
              "Xchannel left_near victim_near right_near left victim right vss channel"]

    # receiver input network as in the receiver
    lines += [*termination_lines("victim", termination, vdd),
              f"Rs victim rx_in {{{rs}}}", "Cw_rx_in rx_in vss {1e-15*cap_scale*wire_scale}"]

    # The core takes the decoded gate levels, as in the lane deck, so that no static decoder runs.
    ports = " ".join(f"c_{port}" for port in CORE_PORTS)
    lines.append(f"Xcanceller left right rx_in {ports} linv rinv vcx vss fext_canceller_core")

    # codes as decoded logic levels, stepped at the plan's times
    for port in CORE_PORTS:
        changes = [(moment, core_levels(left, right, plan.cancel_range)[port]) for moment, left, right in plan.codes]
        first = changes[0][1]
        lines.append(f"Vc_{port} c_{port} 0 PWL({pwl(stepped(changes[1:], CODE_EDGE, 0.0, vdd, first))})")

    # thresholds as the DAC outputs give them, and the slicer clocks
    for name, code in THRESHOLD_CODES.items():
        lines += [f"V{name} {name}_src 0 {vdd * (64 + code) / 128:.5f}",
                  f"R{name} {name}_src {name} {DAC_OHM}", f"C{name} {name} vss {DAC_CAP}"]
    for name, inverted in (("cko", False), ("ckob", True)):
        low, high = (vdd, 0.0) if inverted else (0.0, vdd)
        if plan.clocked:
            width = CLOCK_PERIOD / 2 - CLOCK_EDGE
            source = (f"PULSE({low} {high} 30p {CLOCK_EDGE * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
                      f"{width * 1e12:.2f}p {CLOCK_PERIOD * 1e12:.2f}p)")
        else:
            source = f"{low}"
        lines += [f"V{name} {name}_src 0 {source}", f"R{name} {name}_src {name} {CLOCK_OHM}",
                  f"Cw_{name} {name} vss {{3e-15*cap_scale*wire_scale}}"]

    # Six slicers on rx_in with the dummy error slicer, each output loaded by a dfe_select input while clocked. An unclocked
    # slicer holds its outputs, so their loads cannot reach rx_in and are left out.
    lines.append("Vzero zero 0 0")
    for slicer, threshold, clock_net in SLICERS:
        lines.append(f"X{slicer} rx_in {threshold} {clock_net} zero zero zero zero zero zero zero "
                     f"{slicer}_q {slicer}_qb vdd vss slicer")
        for output in ("q", "qb") if plan.clocked else ():
            lines += [f"N{slicer}{output}n {slicer}_{output}_load {slicer}_{output} vss vss nmos_lvt l=20n nfin=2",
                      f"N{slicer}{output}p {slicer}_{output}_load {slicer}_{output} vdd vdd pmos_lvt l=20n nfin=2"]

    saved = " ".join(plan.saved)
    # A 1 Tohm shunt on every node: the ff run with the slicers' trim banks on one node stopped on
    # a 2.5e-24 s time step at 45 ps without it
    lines += [".option klu rshunt=1e12", f".save {saved}", ".control",
              f"tran 0.5p {plan.stop * 1e12:.2f}p 0 {MAX_STEP * 1e12:.1f}p",
              f"write canceller.raw {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, folder, name, plan, rs, report=print, termination=TYPICAL.termination):
    """Run one plan, the termination at its code; returns (time, vectors, cpu seconds)."""
    report(f"canceller: {name} at {corner.name}, {plan.stop * 1e9:.2f} ns")
    done = spice.run(folder, name, deck(corner, plan, name, rs, termination), raw="canceller.raw",
                     report=report)
    time, vectors = read_raw(done.raw, plan.saved)
    if time[-1] < plan.stop * 0.9999:
        raise CancellerError(f"{name}: the transient stopped at {time[-1] * 1e9:.3f} ns")
    return time, vectors, done.cpu_seconds


# tau_n from random data
@dataclass
class CouplingRun:
    seed: int
    tau: dict
    tau_pole: float
    residual_mv: float
    fext_mv: float
    cpu_seconds: float


def random_bits(seed, count):
    """Random bits of each neighbour; each side has its own generator, so a longer pattern of
    the same seed starts with the shorter one."""
    return {side: np.random.default_rng([seed, index]).integers(0, 2, count)
            for index, side in enumerate(SIDES)}


def bit_levels(bits, first):
    return [(first + index * UI, int(bit)) for index, bit in enumerate(bits)]


FIRST_BIT = 0.2e-9


def coupling_run(corner, folder, seed, rs, count=PATTERN_BITS, report=print, termination=TYPICAL.termination,
                 cancel_range=0):
    """tau_n of both neighbours from one random-data run, victim quiet, canceller off."""
    bits = random_bits(seed, WARMUP_BITS + count)
    stop = FIRST_BIT + (WARMUP_BITS + count) * UI
    plan = Plan(stop=stop, levels={side: bit_levels(bits[side], FIRST_BIT) for side in SIDES},
                codes=[(0.0, 0, 0)], cancel_range=cancel_range)
    time, vectors, seconds = simulate(corner, folder, f"coupling_seed{seed}", plan, rs, report, termination)
    start = FIRST_BIT + WARMUP_BITS * UI
    return coupling_from_waveforms(time, vectors, start, stop, seed, seconds)


def coupling_from_waveforms(time, vectors, start, stop, seed=0, seconds=0.0):
    _, rx = uniform(time, vectors["v(rx_in)"], GRID, start, stop)
    _, victim = uniform(time, vectors["v(victim)"], GRID, start, stop)
    pads = {side: uniform(time, vectors[f"v({side})"], GRID, start, stop)[1] for side in SIDES}
    for side, pad in pads.items():
        if np.ptp(pad) < 0.1:
            raise CancellerError(f"the {side} pad does not toggle ({np.ptp(pad) * 1e3:.1f} mV)")
    tau_pole = fit_pole(victim - periodic(victim, GRID, CLOCK_PERIOD),
                        rx - periodic(rx, GRID, CLOCK_PERIOD), GRID)
    tau, residual = fit_coupling(rx, pads, tau_pole, GRID, CLOCK_PERIOD)
    check_coupling(tau)
    fext = rx - periodic(rx, GRID, CLOCK_PERIOD)
    return CouplingRun(seed=seed, tau=tau, tau_pole=tau_pole, residual_mv=float(np.std(residual)) * 1e3,
                       fext_mv=float(np.std(fext)) * 1e3, cpu_seconds=seconds)


# edge responses of single bits and signs
UNIT_CODES = (1, 2, 4, 8, -1, -2, -4, -8)
FULL_CODES = (15, -15)
CHECK_CODES = (7, -7)
RESPONSE_START = 0.25e-9
EDGES = ("rising", "falling")


def segment_duration():
    return RESPONSE_SETTLE + RESPONSE_SPACING + RESPONSE_SPAN


@dataclass
class Schedule:
    """A response run: its plan, the launches of its code segments, of its long edges, and the
    windows of its power segments."""

    plan: Plan
    launches: list
    long_launches: list
    power: list


def response_plan(codes, clocked=False, power_bits=0, start=RESPONSE_START, long_edges=True,
                  references=True, cancel_range=0):
    """Reference segments for each side at code 0, then each side at each code, alternating.

    Each segment sets its code, launches a rising edge on its side's neighbour after
    RESPONSE_SETTLE and a falling one RESPONSE_SPACING later, and ends RESPONSE_SPAN after
    that; the other side stays quiet and at code 0. With long_edges, each neighbour then rises
    and falls once more at code 0 with LONG_SPACING between edges, long enough for the slow
    tail of the crosstalk to die. With power_bits, two segments follow with both sides at +15
    and then -15 on random data, for the supply power.
    """
    # The first pair only gives each line the same history as every later segment.
    segments = [("left", 0), ("right", 0)] * 2 if references else []
    segments += [(side, code) for code in codes for side in SIDES]
    length = segment_duration()
    levels = {side: [] for side in SIDES}
    schedule = [(0.0, 0, 0)]
    launches = []
    for index, (side, code) in enumerate(segments):
        begin = start + index * length
        schedule.append((begin, code if side == "left" else 0, code if side == "right" else 0))
        rise = begin + RESPONSE_SETTLE
        levels[side] += [(rise, 1), (rise + RESPONSE_SPACING, 0)]
        if index >= 2:
            launches.append((side, code, rise, rise + RESPONSE_SPACING))
    stop = start + len(segments) * length

    long_launches = []
    if long_edges:
        schedule.append((stop, 0, 0))
        for index, side in enumerate(SIDES):
            rise = stop + RESPONSE_SETTLE + 2 * index * LONG_SPACING
            levels[side] += [(rise, 1), (rise + LONG_SPACING, 0)]
            long_launches.append((side, 0, rise, rise + LONG_SPACING))
        stop += RESPONSE_SETTLE + 4 * LONG_SPACING

    power = []
    if power_bits:
        bits = random_bits(PATTERN_SEEDS[0] + 100, 2 * power_bits)
        for index, code in enumerate((15, -15)):
            begin = stop + index * power_bits * UI
            schedule.append((begin, code, code))
            for side in SIDES:
                chunk = bits[side][index * power_bits:(index + 1) * power_bits]
                levels[side] += bit_levels(chunk, begin)
            power.append((code, begin + 0.25e-9, begin + power_bits * UI))
        stop += 2 * power_bits * UI
        for side in SIDES:
            levels[side].append((stop, 0))
    plan = Plan(stop=stop + 0.1e-9, levels=levels, codes=schedule, clocked=clocked, cancel_range=cancel_range)
    return Schedule(plan=plan, launches=launches, long_launches=long_launches, power=power)


def edge_windows(time, vectors, launches):
    """rx_in, pad and victim pad around every launch, on a grid from RESPONSE_LEAD before it."""
    count = int(round((RESPONSE_LEAD + RESPONSE_SPAN) / GRID)) + 1
    windows = {}
    for side, code, rise, fall in launches:
        for edge, launch in (("rising", rise), ("falling", fall)):
            start = launch - RESPONSE_LEAD
            stop = start + (count - 1) * GRID
            windows[(side, code, edge)] = {key: uniform(time, vectors[name], GRID, start, stop)[1][:count]
                                           for key, name in (("rx", "v(rx_in)"), ("pad", f"v({side})"),
                                                             ("victim", "v(victim)"))}
    return windows


def long_steps(time, vectors, long_launches, template=None):
    """FEXT at rx_in and pad step responses from the long edges, on the response grid from
    RESPONSE_LEAD before the launch and continued past LONG_SPACING by their decay; template
    takes the clock-locked kickback off. The falling window still holds the slow end of the
    rising response, which is taken off.

    pads[(pad, side, edge)] is the step of pad `pad` when neighbour `side` makes `edge`: each
    neighbour's pad also moves a little with the other neighbour, through the victim line.
    """
    count = int(round((RESPONSE_LEAD + RESPONSE_EXTENT) / GRID)) + 1
    measured = int(round(LONG_SPACING / GRID)) + 1
    fext, pads = {}, {}
    for side, _, rise, fall in long_launches:
        windows = {}
        for edge, launch in (("rising", rise), ("falling", fall)):
            start = launch - RESPONSE_LEAD
            stop = start + (measured - 1) * GRID
            rx = uniform(time, vectors["v(rx_in)"], GRID, start, stop)[1][:measured]
            if template is not None:
                kick, origin = template
                rx = rx - kick[(int(round((start - origin) / GRID)) + np.arange(measured)) % kick.size]
            windows[edge] = {"rx": rx}
            for pad in SIDES:
                windows[edge][pad] = uniform(time, vectors[f"v({pad})"], GRID, start, stop)[1][:measured]
        zero = np.zeros(measured)
        fext[(side, "rising")], fext[(side, "falling")], _, _ = edge_delta(
            windows["rising"]["rx"], windows["falling"]["rx"], zero, zero, GRID, count, LONG_SPACING)
        for pad in SIDES:
            pads[(pad, side, "rising")], pads[(pad, side, "falling")] = pad_steps(
                windows["rising"][pad], windows["falling"][pad], GRID, count, LONG_SPACING)
    return fext, pads


@dataclass
class CancellerResponse:
    """Canceller responses at rx_in for one corner.

    responses[(side, edge)] has one row per code -15..15 (row code + 15): the rx_in voltage with
    the canceller at that code minus the voltage at code 0, for one neighbour edge (0 to VDD or
    back at its near-end source through 40 ohm, a LINE_EDGE ramp), on the grid time, where
    t = 0 is the start of the neighbour's ramp. Codes other than single bits are the unit
    responses summed with the rx_in loading of the other units restored (see unit_sum).
    """

    corner: str
    step: float
    time: np.ndarray
    responses: dict
    tau_n: float
    tau_n_runs: dict
    tau_pole: float
    units: dict
    pads: dict
    fext: dict
    loads: dict
    cpu_seconds: float
    tails: dict = field(default_factory=dict)
    source_ratios: dict = field(default_factory=dict)
    load_scales: dict = field(default_factory=dict)

    def response(self, side, code, edge):
        if side not in SIDES or edge not in EDGES:
            raise CancellerError(f"no response for side {side!r}, edge {edge!r}")
        code_bits(code)
        return self.responses[(side, edge)][code + 15]


def unit_sum(parts, loads, tau_pole, step, source_ratio=0.0):
    """Response of a code from the responses of its units, each measured alone.

    A unit alone loads rx_in with only its own C*R (g), all of them together with the sum (G).
    Undoing each unit's own loading, (1 + s*g/Y0) with Y0 = (1 + s*tau_pole)/R, and applying
    the total, Y0/(Y0 + s*G), restores it. The source that drives the plates (the pad, or the
    inverting stage) slows in the same way with its load: source_ratio is its impedance over R,
    so a unit alone sees the pole source_ratio*g and the code source_ratio*G.
    """
    total = 0.0
    free = 0.0
    for unit, response in parts:
        load = loads[unit]
        unloaded = response + load * slope(pole(response, tau_pole, step), step)
        free = free + unloaded + source_ratio * load * slope(unloaded, step)
        total += load
    filtered = pole(pole(free, source_ratio * total, step), tau_pole + total, step)
    return filtered + tau_pole * slope(filtered, step)


def golden_search(error, lower, upper, rounds=30):
    """Middle of the bracket that a golden-section search leaves around the least error."""
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(rounds):
        inner_low, inner_high = upper - golden * (upper - lower), lower + golden * (upper - lower)
        if error(inner_low) < error(inner_high):
            upper = inner_high
        else:
            lower = inner_low
    return (lower + upper) / 2


def fit_source_ratio(direct, parts, loads, tau_pole, step, high=4.0):
    """source_ratio of unit_sum that best rebuilds a directly measured code from its units."""
    def error(ratio):
        return sum(np.sum((unit_sum(edge_parts, loads, tau_pole, step, ratio) - wanted) ** 2)
                   for wanted, edge_parts in zip(direct, parts))
    return golden_search(error, 0.0, high)


LOAD_SCALES = (0.2, 1.5)


def fit_load_scale(direct, parts, loads, tau_pole, step):
    """Factor on every unit's load with which unit_sum best rebuilds a directly measured code,
    the source taken as stiff."""
    def error(scale):
        scaled = {key: value * scale for key, value in loads.items()}
        return sum(np.sum((unit_sum(edge_parts, scaled, tau_pole, step) - wanted) ** 2)
                   for wanted, edge_parts in zip(direct, parts))
    scale = golden_search(error, *LOAD_SCALES)
    if not LOAD_SCALES[0] * 1.01 < scale < LOAD_SCALES[1] * 0.99:
        raise CancellerError(f"the units' load scale ran to its limit ({scale:.3f})")
    return scale


def extend_tail(values, step, count):
    """values continued to count points by the exponential decay of their last TAIL_FIT.

    The decay is read from the means of the two halves of that stretch; a tail that does not
    decay steadily towards zero (a sign change, or a ratio outside 1.05 to 50) is continued
    by a 50 ps ramp to zero instead, and the second value returned is False.
    """
    values = np.asarray(values, dtype=float)
    extra = count - values.size
    if extra <= 0:
        return values[:count], True
    half = int(round(TAIL_FIT / step / 2))
    first, second = values[-2 * half:-half], values[-half:]
    decays = (np.all(np.sign(first) == np.sign(second[-1])) and np.all(np.sign(second) == np.sign(second[-1]))
              and 1.05 < np.mean(first) / np.mean(second) < 50)
    after = step * np.arange(1, extra + 1)
    if decays:
        tau = half * step / np.log(np.mean(first) / np.mean(second))
        tail = values[-1] * np.exp(-after / tau)
    else:
        tail = values[-1] * np.clip(1 - after / 50e-12, 0, None)
    return np.concatenate([values, tail]), bool(decays)


def edge_delta(rising, falling, rising_reference, falling_reference, step, count, spacing=RESPONSE_SPACING):
    """Rising and falling responses of one code from its windows and the code-0 windows.

    Nothing has reached the pad before RESPONSE_QUIET, so what a window holds there is left
    over from the code change and its mean is taken off. The falling window still holds the
    tail of the rising response, which is taken off too. Both are continued to count points.
    """
    shift = int(round(spacing / step))
    quiet = int(round((RESPONSE_LEAD + RESPONSE_QUIET) / step))
    rising = rising - rising_reference
    rising, rising_decays = extend_tail(rising - np.mean(rising[:quiet]), step, count + shift)
    falling = falling - falling_reference
    falling = falling - rising[shift:shift + falling.size]
    falling, falling_decays = extend_tail(falling - np.mean(falling[:quiet]), step, count)
    return rising[:count], falling, rising_decays, falling_decays


def extend_step(values, step, count):
    """A step response continued to count points: its slope decays as extend_tail continues it."""
    rate, _ = extend_tail(slope(values, step), step, count)
    continued = values[-1] + np.cumsum(rate[values.size:]) * step
    return np.concatenate([values, continued])


def pad_steps(rising, falling, step, count, spacing=RESPONSE_SPACING):
    """The pad's rising and falling step responses; the falling window still rises slowly after
    the rising edge, and that continuation is taken off."""
    shift = int(round(spacing / step))
    quiet = int(round((RESPONSE_LEAD + RESPONSE_QUIET) / step))
    up = extend_step(rising - np.mean(rising[:quiet]), step, count + shift)
    down = falling - np.mean(falling[:quiet]) - (up[shift:shift + falling.size] - np.mean(up[shift:shift + quiet]))
    return up[:count], extend_step(down, step, count)


def code_units(code):
    sign = -1 if code < 0 else 1
    return [sign * unit for unit in UNITS if abs(code) & unit]


def build_response(corner, windows, steps, tau_pole, rs_ohms, seconds):
    """CancellerResponse from the edge windows of a response run and its long steps."""
    step = GRID
    count = int(round((RESPONSE_LEAD + RESPONSE_EXTENT) / step)) + 1
    time = -RESPONSE_LEAD + step * np.arange(count)
    units, tails = {}, {}
    measured = sorted({code for _, code, _ in windows} - {0})
    fext, pads = steps
    for side in SIDES:
        for code in measured:
            (units[(side, code, "rising")], units[(side, code, "falling")],
             tails[(side, code, "rising")], tails[(side, code, "falling")]) = edge_delta(
                windows[(side, code, "rising")]["rx"], windows[(side, code, "falling")]["rx"],
                windows[(side, 0, "rising")]["rx"], windows[(side, 0, "falling")]["rx"], step, count)

    # each unit loads rx_in with C*R, read from the area of its sign-0 response to a pad step
    loads = {}
    for side in SIDES:
        swing = pads[(side, side, "rising")][-1]
        if swing < 0.1:
            raise CancellerError(f"the {side} pad swings only {swing * 1e3:.1f} mV")
        for unit in UNITS:
            area = np.sum(units[(side, unit, "rising")][time > 0]) * step
            if area <= 0:
                raise CancellerError(f"the {side} unit {unit} response has no positive area")
            loads[(side, unit)] = loads[(side, -unit)] = area / swing

    # The areas overstate what each unit loads rx_in by (Design notes, Codes from units with range
    # set), so the loads are scaled to rebuild each side's full cancelling code, measured directly.
    tau_free = tau_pole * (rs_ohms + PAD_OHM) / rs_ohms
    scales, rebuild_loads = {}, {}
    for side in SIDES:
        parts = [[((side, unit), units[(side, unit, edge)]) for unit in code_units(15)] for edge in EDGES]
        direct = [units[(side, 15, edge)] for edge in EDGES]
        scales[side] = fit_load_scale(direct, parts, loads, tau_free, step)
        rebuild_loads.update({key: value * scales[side] for key, value in loads.items() if key[0] == side})

    # the source impedance of each sign from its full code, measured directly
    ratios = {}
    for side in SIDES:
        for full in FULL_CODES:
            parts = [[((side, unit), units[(side, unit, edge)]) for unit in code_units(full)] for edge in EDGES]
            direct = [units[(side, full, edge)] for edge in EDGES]
            ratios[(side, int(np.sign(full)))] = fit_source_ratio(direct, parts, rebuild_loads, tau_free, step)

    # every other code from its units
    responses = {}
    for side in SIDES:
        for edge in EDGES:
            rows = np.zeros((len(CODES), count))
            for code in CODES:
                if code == 0:
                    continue
                if (side, code, edge) in units and code in UNIT_CODES + FULL_CODES:
                    rows[code + 15] = units[(side, code, edge)]
                    continue
                parts = [((side, unit), units[(side, unit, edge)]) for unit in code_units(code)]
                rows[code + 15] = unit_sum(parts, rebuild_loads, tau_free, step, ratios[(side, int(np.sign(code)))])
            responses[(side, edge)] = rows

    # tau_n on long random data built from the lines' step responses
    runs = {}
    for seed in PATTERN_SEEDS:
        for side, value in pattern_coupling(LineEdges(fext={0: fext, 1: fext}, pads={0: pads, 1: pads},
                                                      cpu_seconds=0.0), seed, LONG_BITS, tau_pole).items():
            runs[(side, seed)] = value
    check_coupling({f"{side} seed {seed}": value for (side, seed), value in runs.items()})
    tau_n = float(np.mean(list(runs.values())))
    return CancellerResponse(corner=corner.name, step=step, time=time, responses=responses, tau_n=tau_n,
                             tau_n_runs=runs, tau_pole=tau_pole, units=units, pads=pads, fext=fext,
                             loads=loads, cpu_seconds=seconds, tails=tails, source_ratios=ratios,
                             load_scales=scales)


def superpose(bits, rising, falling, step, settle=True):
    """Waveform of a bit stream from its edge responses, each starting RESPONSE_LEAD early.

    rising and falling are arrays, or dicts of arrays by the parity of the bit (0 even, 1 odd).
    With settle, a response holds its last value after its window (a step response); without,
    it ends at zero (a transient).
    """
    shapes = {edge: shape if isinstance(shape, dict) else {0: shape, 1: shape}
              for edge, shape in (("rising", rising), ("falling", falling))}
    per = UI / step
    count = shapes["rising"][0].size
    out = np.zeros(int(round(bits.size * per)) + count)
    level = 0
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        shape = shapes["rising" if bit else "falling"][index % 2]
        begin = int(round(index * per))
        out[begin:begin + count] += shape
        if settle:
            out[begin + count:] += shape[-1]
        level = bit
    lead = int(round(RESPONSE_LEAD / step))
    return out[lead:lead + int(round(bits.size * per))]


def response(corner, folder, report=print, termination=TYPICAL.termination, cancel_range=None):
    """Canceller responses and tau_n at a corner (a cosfex.spice.Corner), run in folder, with the
    termination at its code. The range bit is the one the logic sets from that code unless given."""
    started = clock.process_time()
    rs = series_resistor()
    if cancel_range is None:
        cancel_range = cancel_range_for(termination)
    report(f"canceller: range bit {cancel_range} at termination code {termination}")
    schedule = response_plan(UNIT_CODES + FULL_CODES, cancel_range=cancel_range)
    time, vectors, seconds = simulate(corner, Path(folder), "response", schedule.plan, rs, report,
                                      termination)
    windows = edge_windows(time, vectors, schedule.launches)
    tau_pole = reference_pole(windows)
    return build_response(corner, windows, long_steps(time, vectors, schedule.long_launches), tau_pole,
                          series_ohms(rs, corner.res_scale), seconds + clock.process_time() - started)


def reference_pole(windows):
    """rx_in pole at code 0, fitted from the victim pad to rx_in over the reference edges."""
    keys = [(side, 0, edge) for side in SIDES for edge in EDGES]
    victim = [windows[key]["victim"] - windows[key]["victim"][0] for key in keys]
    rx = [windows[key]["rx"] - windows[key]["rx"][0] for key in keys]
    return fit_pole(victim, rx, GRID)


# tau_n on long random patterns, from the clocked step responses of the lines
QUIET_START = 0.5e-9


@dataclass
class LineEdges:
    """FEXT at rx_in and pad step responses of each neighbour at code 0, on the response grid
    from RESPONSE_LEAD before the launch, by the parity of the bit launched (0 even, 1 odd)."""

    fext: dict
    pads: dict
    cpu_seconds: float


def clock_template(time, values, end):
    """Mean waveform of the two clock periods before end, and the grid time of its first point."""
    count = int(round(CLOCK_PERIOD / GRID))
    grid, quiet = uniform(time, values, GRID, end - 2 * CLOCK_PERIOD, end)
    template = quiet[:2 * count].reshape(2, count).mean(axis=0)
    return template - template.mean(), grid[0]


def line_edges_plan(cancel_range=0):
    """Long edges of each side launched on the random runs' bit grid, once from an even and
    once from an odd bit, since the slicers load rx_in differently in their two clock phases."""
    spacing = int(round(LONG_SPACING / UI))
    index = int(np.ceil((QUIET_START + RESPONSE_SETTLE - FIRST_BIT) / UI))
    levels = {side: [] for side in SIDES}
    launches = {0: [], 1: []}
    for parity in (0, 1):
        index += (index - parity) % 2
        for side in SIDES:
            rise = FIRST_BIT + index * UI
            levels[side] += [(rise, 1), (rise + spacing * UI, 0)]
            launches[parity].append((side, 0, rise, rise + spacing * UI))
            index += 2 * spacing
    plan = Plan(stop=FIRST_BIT + (index + 1) * UI, levels=levels, codes=[(0.0, 0, 0)], clocked=True,
                cancel_range=cancel_range)
    return plan, launches


def line_edges(corner, folder, rs, report=print, termination=TYPICAL.termination, cancel_range=0):
    """Step responses of both lines, from each clock phase, from a clocked run of long edges."""
    plan, launches = line_edges_plan(cancel_range)
    time, vectors, seconds = simulate(corner, folder, "edges", plan, rs, report, termination)
    template = clock_template(time, vectors["v(rx_in)"], QUIET_START)
    steps = {parity: long_steps(time, vectors, launches[parity], template) for parity in (0, 1)}
    return LineEdges(fext={parity: steps[parity][0] for parity in steps},
                     pads={parity: steps[parity][1] for parity in steps}, cpu_seconds=seconds)


def pattern_coupling(edges, seed, count, tau_pole):
    """tau of each side fitted on a random pattern built from the step responses."""
    bits = random_bits(seed, WARMUP_BITS + count)
    skip = int(round(WARMUP_BITS * UI / SYNTH_GRID))

    def shapes(table, key):
        return {parity: resample(table[parity][key], GRID, SYNTH_GRID) for parity in (0, 1)}

    rx = sum(superpose(bits[side], shapes(edges.fext, (side, "rising")), shapes(edges.fext, (side, "falling")),
                       SYNTH_GRID, settle=False) for side in SIDES)[skip:]
    pads = {pad: sum(superpose(bits[side], shapes(edges.pads, (pad, side, "rising")),
                               shapes(edges.pads, (pad, side, "falling")), SYNTH_GRID) for side in SIDES)[skip:]
            for pad in SIDES}
    tau, _ = fit_coupling(rx, pads, tau_pole, SYNTH_GRID)
    return tau


# figures of every code
@dataclass
class CodeFigures:
    gain: float
    lag: float
    load: float


def resample(values, step, new_step):
    grid = np.arange(0, (values.size - 1) * step + new_step / 2, new_step)
    return np.interp(grid, np.arange(values.size) * step, values)


def code_figures(result, tau_pole, rs_ohms):
    """Equivalent coupling, lag against an ideal capacitor and rx_in load C*R of every code.

    The coupling is the least-squares gain of the code's response on long random data built
    from its edge responses, against the same regressor as tau_n. The ideal capacitor has the
    code's own C*R (its loading of rx_in included) and is driven by the voltage between the
    pad and rx_in at code 0, since rx_in's own crosstalk adds to that across the capacitor.
    """
    step = result.step
    bits = random_bits(SYNTH_SEED, WARMUP_BITS + LONG_BITS)
    skip = int(round(WARMUP_BITS * UI / SYNTH_GRID))
    tau_free = result.tau_pole * (rs_ohms + PAD_OHM) / rs_ohms
    figures = {}
    for side in SIDES:
        pads = {edge: resample(result.pads[(side, side, edge)], step, SYNTH_GRID) for edge in EDGES}
        pad = superpose(bits[side], pads["rising"], pads["falling"], SYNTH_GRID)[skip:]
        for code in CODES:
            if code == 0:
                continue
            edges = {edge: resample(result.response(side, code, edge), step, SYNTH_GRID) for edge in EDGES}
            delta = superpose(bits[side], edges["rising"], edges["falling"], SYNTH_GRID, settle=False)[skip:]
            gain, _ = fit_gain(delta, pad, tau_pole, SYNTH_GRID)
            load = sum(result.loads[(side, unit)] for unit in code_units(code))
            measured = np.concatenate([result.response(side, code, edge) for edge in EDGES])
            ideal = np.concatenate([ideal_capacitor(result.pads[(side, side, edge)] - result.fext[(side, edge)],
                                                    np.sign(code) * load, tau_free + load, step)
                                    for edge in EDGES])
            lag, _ = fit_lag(measured, ideal, step)
            figures[(side, code)] = CodeFigures(gain=gain, lag=lag, load=load)
    return figures


def check_codes(result, figures, tau_pole):
    """Rebuilt responses of the check codes against their direct runs: rms error and gain error."""
    step = result.step
    bits = random_bits(SYNTH_SEED, WARMUP_BITS + LONG_BITS)
    skip = int(round(WARMUP_BITS * UI / SYNTH_GRID))
    after = result.time > 0
    errors = {}
    for side in SIDES:
        pads = {edge: resample(result.pads[(side, side, edge)], step, SYNTH_GRID) for edge in EDGES}
        pad = superpose(bits[side], pads["rising"], pads["falling"], SYNTH_GRID)[skip:]
        for code in CHECK_CODES:
            direct = {edge: result.units[(side, code, edge)] for edge in EDGES}
            rms = max(np.std((result.response(side, code, edge) - direct[edge])[after])
                      / np.std(direct[edge][after]) for edge in EDGES)
            edges = {edge: resample(direct[edge], step, SYNTH_GRID) for edge in EDGES}
            delta = superpose(bits[side], edges["rising"], edges["falling"], SYNTH_GRID, settle=False)[skip:]
            gain, _ = fit_gain(delta, pad, tau_pole, SYNTH_GRID)
            errors[(side, code)] = (rms, figures[(side, code)].gain / gain - 1)
    return errors


# capacitances at 8 GHz, from small-signal runs of the same network
CAP_FREQUENCY = 8e9
LOW_FREQUENCY = 1e9


def capacitance_deck(corner, rs, cases, termination=TYPICAL.termination, cancel_range=0):
    """AC runs of the input network at each (code_left, code_right): the canceller's capacitance
    on rx_in (current into its sum port over the rx_in voltage) and, at full code, on each pad
    (current into its port over the pad voltage, the pad driven from the neighbour's near end).

    The slicers are left out: they load rx_in beside the canceller and change neither current,
    and each AC run solves its own operating point.
    """
    vdd = corner.vdd
    lines = [f"* Canceller capacitances at {corner.name}", f".include {corner.header}",
             f".include {corner.netlist}", f".include {ROOT / 'channel' / 'channel.sp'}",
             f"Vdd vdd 0 {vdd}", f"Vcx vcx 0 {vdd}", "Vss vss 0 0", f"Vnb vnb 0 {vdd}"]
    for side in SIDES:
        lines += [f"V{side} {side}_src 0 dc {vdd / 2} ac 0", f"R{side} {side}_src {side}_near {LINE_OHM}",
                  f"R{side}_far {side} vnb {LINE_OHM}", f"Vsense_{side} {side} {side}_port 0"]
    lines += [f"Rvictim victim_near vss {LINE_OHM}",
              "Xchannel left_near victim_near right_near left victim right vss channel",
              *termination_lines("victim", termination, vdd), f"Rs victim rx_in {{{rs}}}",
              "Cw_rx_in rx_in vss {1e-15*cap_scale*wire_scale}", "Irx 0 rx_in dc 0 ac 0", "Vsense_sum rx_in sum 0"]
    ports = " ".join(f"c_{port}" for port in CODE_PORTS)
    lines.append(f"Xcanceller left_port right_port sum {ports} vcx vss fext_canceller")
    first = code_nodes(*cases[0], cancel_range)
    lines += [f"Vc_{port} c_{port} 0 {vdd * first[port]}" for port in CODE_PORTS]
    control = [".control"]
    for index, (left, right) in enumerate(cases):
        nodes = code_nodes(left, right, cancel_range)
        control += [f"alter vc_{port} dc = {vdd * nodes[port]}" for port in CODE_PORTS]
        control += ["alter irx ac = 1", *capacitance_lines(f"crx{index}", "vsense_sum", "rx_in", CAP_FREQUENCY),
                    "alter irx ac = 0"]
        for side in SIDES:
            if abs(left if side == "left" else right) != 15:
                continue
            control += [f"alter v{side} ac = 1",
                        *capacitance_lines(f"cpad{index}{side}", f"vsense_{side}", side, CAP_FREQUENCY),
                        *capacitance_lines(f"clow{index}{side}", f"vsense_{side}", side, LOW_FREQUENCY),
                        f"alter v{side} ac = 0"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def capacitance_lines(name, sense, node, frequency):
    """Control lines of one ac point that print as name the capacitance that the current through
    the sense source sees at node: the imaginary part of current over voltage, over omega."""
    omega = 2 * np.pi * frequency
    return [f"ac lin 1 {frequency:g} {frequency:g}", f"let {name} = imag(i({sense})/v({node}))/{omega:.9g}",
            f"print {name}"]


def capacitances(corner, folder, rs, report=print, termination=TYPICAL.termination, cancel_range=0):
    """rx_in capacitance of the canceller at every code of each side, and pad capacitance at
    full code, in F. Returns (rx_in by (left, right) codes, pad by (side, code), low-frequency pad)."""
    cases = [(0, 0)] + [(code, 0) for code in CODES if code] + [(0, code) for code in CODES if code]
    done = spice.run(folder, "capacitance", capacitance_deck(corner, rs, cases, termination, cancel_range),
                     report=report)
    return (*capacitance_results(done, cases), done.cpu_seconds)


def capacitance_results(done, cases):
    """rx_in capacitance by (left, right) codes, and pad capacitance at 8 and 1 GHz by (side, code),
    read from a finished capacitance run; every value must be there."""
    names = [f"crx{index}" for index in range(len(cases))]
    pads = [(index, side) for index, case in enumerate(cases) for side, code in zip(SIDES, case)
            if abs(code) == 15]
    values = done.measures(names + [f"cpad{index}{side}" for index, side in pads]
                           + [f"clow{index}{side}" for index, side in pads])
    rx_in = {case: values[f"crx{index}"] for index, case in enumerate(cases)}
    pad = {(side, cases[index][SIDES.index(side)]): values[f"cpad{index}{side}"] for index, side in pads}
    low = {(side, cases[index][SIDES.index(side)]): values[f"clow{index}{side}"] for index, side in pads}
    return rx_in, pad, low


# ideal capacitors, to check the model that the lag is measured against
def ideal_check(corner, folder, rs, result, windows, rs_ohms, report=print, termination=TYPICAL.termination,
                cancel_range=0):
    """Lag of an ideal capacitor (the full code's C*R, on the left pad) against the ideal-capacitor
    model that every code's lag is read against, from a run of the reference segments."""
    load = sum(result.loads[("left", unit)] for unit in UNITS)
    farads = load / (rs_ohms + PAD_OHM)
    schedule = response_plan((), long_edges=False, cancel_range=cancel_range)
    text = deck(corner, schedule.plan, "ideal", rs, termination)
    text = text.replace("Xcanceller", f"Cideal left rx_in {farads:.6e}\nXcanceller", 1)
    done = spice.run(folder, "ideal", text, raw="canceller.raw", report=report)
    time, vectors = read_raw(done.raw, schedule.plan.saved)
    ideal = edge_windows(time, vectors, schedule.launches)
    rising, falling, _, _ = edge_delta(ideal[("left", 0, "rising")]["rx"], ideal[("left", 0, "falling")]["rx"],
                                       windows[("left", 0, "rising")]["rx"], windows[("left", 0, "falling")]["rx"],
                                       GRID, result.time.size)
    tau_free = result.tau_pole * (rs_ohms + PAD_OHM) / rs_ohms
    model = [ideal_capacitor(result.pads[("left", "left", edge)] - result.fext[("left", edge)], load, tau_free + load, GRID)
             for edge in EDGES]
    lag, _ = fit_lag(np.concatenate([rising, falling]), np.concatenate(model), GRID)
    return lag, farads, done.cpu_seconds


# the bench
CHECK_LIMITS = {1: (0.05, 0.02), -1: (0.12, 0.10)}
IDEAL_LIMIT = 0.5e-12


def sign_summary(codes, tau_n):
    """Budget figures of both signs from every code's figures, the worse side of each."""
    gains = {side: np.array([codes[(side, code)].gain if code else 0.0 for code in CODES]) for side in SIDES}
    positive = {side: gains[side][15:] for side in SIDES}
    negative = {side: -gains[side][15::-1] for side in SIDES}
    lags = {sign: max(codes[(side, code)].lag for side in SIDES for code in CODES if code * sign > 0)
            for sign in (1, -1)}
    return {"full_scale_ratio": min(positive[side][-1] for side in SIDES) / tau_n,
            "full_scale_max_ratio": max(positive[side][-1] for side in SIDES) / tau_n,
            "lsb_ratio": min(positive[side][-1] for side in SIDES) / 15 / tau_n,
            "lsb_max_step_ratio": max(np.max(np.diff(positive[side])) for side in SIDES) / tau_n,
            "lsb_min_ratio": min(np.min(np.diff(positive[side])) for side in SIDES) / tau_n,
            "lag_ps": lags[1] * 1e12,
            "lag_full_ps": max(codes[(side, 15)].lag for side in SIDES) * 1e12,
            "opposite_full_scale_ratio": min(negative[side][-1] for side in SIDES) / tau_n,
            "opposite_lsb_min_ratio": min(np.min(np.diff(negative[side])) for side in SIDES) / tau_n,
            "opposite_lag_ps": lags[-1] * 1e12}


def code_name(code):
    return f"{'p' if code > 0 else 'm'}{abs(code)}"


def bench(corner, report=print):
    """Every figure of the canceller bench at one corner, and the checks that must hold."""
    check_ports()
    rs = series_resistor()
    rs_ohms = series_ohms(rs, corner.res_scale)
    figures, failures, seconds = {}, [], {}

    # termination at its calibrated code, as the driver bench sets it in the lane, and the range
    # bit that the logic sets from it
    termination, figures["termination_ohm"] = calibrated_termination(corner, corner.sub("termination"), report)
    figures["termination_code"] = termination
    selected = cancel_range_for(termination)
    figures["cancel_range"] = selected

    # tau_n on transistor random data, victim quiet, canceller off
    runs = [coupling_run(corner, corner.sub(f"coupling_seed{seed}"), seed, rs, report=report,
                         termination=termination, cancel_range=selected) for seed in PATTERN_SEEDS]
    seconds["coupling"] = sum(run.cpu_seconds for run in runs)
    tau_pole = float(np.mean([run.tau_pole for run in runs]))
    direct = {(side, run.seed): run.tau[side] for run in runs for side in SIDES}
    figures.update(tau_pole_ps=tau_pole * 1e12, fext_rms_mv=np.mean([run.fext_mv for run in runs]),
                   fext_residual_rms_mv=np.mean([run.residual_mv for run in runs]))

    # The same fit on the same patterns rebuilt from the lines' step responses shows that they
    # superpose; on 4096-bit patterns it no longer depends on the pattern drawn.
    edges = line_edges(corner, corner.sub("edges"), rs, report, termination, selected)
    seconds["edges"] = edges.cpu_seconds
    long, error = {}, 0.0
    for seed in PATTERN_SEEDS:
        rebuilt = pattern_coupling(edges, seed, PATTERN_BITS, tau_pole)
        for side in SIDES:
            error = max(error, abs(rebuilt[side] / direct[(side, seed)] - 1))
        for side, value in pattern_coupling(edges, seed, LONG_BITS, tau_pole).items():
            long[(side, seed)] = value
    check_coupling({f"{side} seed {seed}": value for (side, seed), value in long.items()})
    for (side, seed), value in direct.items():
        figures[f"tau_n_{side}_seed{seed}_direct_ps"] = value * 1e12
    for (side, seed), value in long.items():
        figures[f"tau_n_{side}_seed{seed}_ps"] = value * 1e12
    tau_n = float(np.mean(list(long.values())))
    spread = max(long.values()) / min(long.values()) - 1
    figures.update(tau_n_ps=tau_n * 1e12, tau_n_spread_pct=spread * 100,
                   tau_n_direct_spread_pct=(max(direct.values()) / min(direct.values()) - 1) * 100,
                   superposition_error_pct=error * 100)
    if spread > AGREEMENT:
        failures.append(f"tau_n of left, right and both seeds spread by {spread * 100:.2f}%, over 3%")
    if error > SUPERPOSITION_LIMIT:
        failures.append(f"the step responses rebuild the transistor random-data fit only within "
                        f"{error * 100:.2f}%, over {SUPERPOSITION_LIMIT * 100:.0f}%")

    # every code at both range settings, the logic's own first
    for cancel_range in (selected, 1 - selected):
        found, missed, result, waveforms, spent = range_figures(corner, rs, rs_ohms, termination, cancel_range,
                                                                tau_n, tau_pole, report)
        failures += [f"range {cancel_range}: {failure}" for failure in missed]
        figures.update({f"{name}_range{cancel_range}": value for name, value in found.items()
                        if not name.startswith(("lag_left", "lag_right", "additivity_"))})
        if cancel_range == selected:
            figures.update(found)
            kept = result, waveforms
        seconds.update({f"{name}_range{cancel_range}": value for name, value in spent.items()})

    figures["response_cpu_seconds"] = seconds[f"response_range{selected}"]
    figures["cpu_seconds"] = sum(seconds.values())
    return figures, failures, kept[0], kept[1]


def range_figures(corner, rs, rs_ohms, termination, cancel_range, tau_n, tau_pole, report=print):
    """Figures, failed checks, response and waveforms of every code at one setting of the range bit."""
    figures, failures, seconds = {}, [], {}

    # edge responses, rebuilt codes and direct checks
    schedule = response_plan(UNIT_CODES + FULL_CODES + CHECK_CODES, power_bits=16, cancel_range=cancel_range)
    power_windows = schedule.power
    time, vectors, seconds["response"] = simulate(corner, corner.sub(f"response_range{cancel_range}"), "response",
                                                  schedule.plan, rs, report, termination)
    windows = edge_windows(time, vectors, schedule.launches)
    result = build_response(corner, windows, long_steps(time, vectors, schedule.long_launches),
                            reference_pole(windows), rs_ohms, seconds["response"])
    codes = code_figures(result, tau_pole, rs_ohms)
    figures["tau_n_edges_ps"] = result.tau_n * 1e12
    figures["tau_n_edges_ratio"] = result.tau_n / tau_n
    for (side, code), value in codes.items():
        figures[f"gain_{side}_{code_name(code)}_ps"] = value.gain * 1e12
        figures[f"lag_{side}_{code_name(code)}_ps"] = value.lag * 1e12
    for side in SIDES:
        for sign in (1, -1):
            figures[f"source_ratio_{side}_{'cancelling' if sign > 0 else 'opposite'}"] = result.source_ratios[(side, sign)]
        figures[f"load_scale_{side}"] = result.load_scales[side]

    # summary of each sign
    figures.update(sign_summary(codes, tau_n))
    if figures["lsb_min_ratio"] <= 0:
        failures.append("the cancelling sign is not monotonic")

    # codes rebuilt from units against their direct runs
    for (side, code), (rms, gain) in check_codes(result, codes, tau_pole).items():
        name = code_name(code)
        figures[f"additivity_{side}_{name}_rms_pct"] = rms * 100
        figures[f"additivity_{side}_{name}_gain_pct"] = gain * 100
        limit_rms, limit_gain = CHECK_LIMITS[int(np.sign(code))]
        if rms > limit_rms or abs(gain) > limit_gain:
            failures.append(f"code {code} of the {side} side rebuilt from its units misses its direct run "
                            f"by {rms * 100:.1f}% rms and {gain * 100:.1f}% in gain "
                            f"(stated bound {limit_rms * 100:.0f}% and {limit_gain * 100:.0f}%)")

    # supply power, both sides on random data at each sign's full code
    for code, start, stop in power_windows:
        inside = (time > start) & (time < stop)
        figures[f"power_{code_name(code)}_mw"] = -np.mean(vectors["i(vcx)"][inside]) * corner.vdd * 1e3
    figures["power_mw"] = max(figures[f"power_{code_name(code)}_mw"] for code, _, _ in power_windows)
    figures["power_off_mw"] = -np.mean(vectors["i(vcx)"][time < RESPONSE_START]) * corner.vdd * 1e3

    # ideal capacitors against their model
    lag, farads, seconds["ideal"] = ideal_check(corner, corner.sub(f"ideal_range{cancel_range}"), rs, result,
                                                windows, rs_ohms, report, termination, cancel_range)
    figures["ideal_model_lag_ps"] = lag * 1e12
    figures["ideal_capacitor_ff"] = farads * 1e15
    if abs(lag) > IDEAL_LIMIT:
        failures.append(f"an ideal capacitor lags the model that the codes' lags are read against by "
                        f"{lag * 1e12:.2f} ps")

    # capacitances
    rx_in, pad, low, seconds["capacitance"] = capacitances(corner, corner.sub(f"capacitance_range{cancel_range}"),
                                                            rs, report, termination, cancel_range)
    off = rx_in[(0, 0)] / 2
    figures["rx_in_cap_off_ff"] = off * 1e15
    for code in CODES:
        if code:
            figures[f"rx_in_cap_left_{code_name(code)}_ff"] = (rx_in[(code, 0)] - off) * 1e15
            figures[f"rx_in_cap_right_{code_name(code)}_ff"] = (rx_in[(0, code)] - off) * 1e15
    figures["rx_in_cap_full_ff"] = max(rx_in[(15, 0)], rx_in[(0, 15)]) * 1e15 - off * 1e15
    figures["pad_cap_full_ff"] = max(pad[(side, 15)] for side in SIDES) * 1e15
    figures["pad_cap_full_1ghz_ff"] = max(low[(side, 15)] for side in SIDES) * 1e15
    figures["opposite_pad_cap_full_ff"] = max(pad[(side, -15)] for side in SIDES) * 1e15

    return figures, failures, result, windows, seconds




def plot_waveforms(path, result, windows, corner_name):
    """rx_in with the canceller off and at each full code, and the neighbour pad, for a look."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(3, 2, figsize=(10, 8), sharex=True)
    for column, edge in enumerate(EDGES):
        reference = windows[("left", 0, edge)]
        axes[0][column].plot(result.time[:reference["pad"].size] * 1e12, reference["pad"])
        axes[0][column].set_title(f"left neighbour, {edge} edge")
        for code, style in ((0, "-"), (15, "--"), (-15, ":")):
            rx = windows[("left", code, edge)]["rx"]
            axes[1][column].plot(result.time[:rx.size] * 1e12, rx * 1e3, style, label=f"code {code}")
        for code in (1, 7, 15, -7, -15):
            axes[2][column].plot(result.time * 1e12, result.response("left", code, edge) * 1e3, label=f"{code}")
        axes[1][column].legend(fontsize=7)
        axes[2][column].legend(fontsize=7, ncol=2)
    axes[0][0].set_ylabel("pad (V)")
    axes[1][0].set_ylabel("rx_in (mV)")
    axes[2][0].set_ylabel("code minus code 0 (mV)")
    for axis in axes[2]:
        axis.set_xlabel("time from the near-end edge (ps)")
    for row in axes:
        for axis in row:
            axis.grid(True)
    figure.suptitle(f"Canceller at {corner_name}")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="FEXT canceller bench at the signoff corner")
    parser.parse_args(argv)
    started = clock.process_time()
    try:
        corner = spice.corner_from_environment()
        print(f"canceller: corner {corner.name}, R_s {series_resistor()}", flush=True)
        figures, failures, result, windows = bench(corner)
        plot_waveforms(corner.folder / "canceller_waveforms.png", result, windows, corner.name)
    except (CancellerError, spice.SpiceError, RawError, OSError) as error:
        print(f"canceller: error: {error}", file=sys.stderr)
        return 1
    figures["cpu_seconds"] += clock.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    with (corner.folder / "canceller_figures.json").open("w") as handle:
        label = f"{corner.name} res {corner.res_scale:g} cap {corner.cap_scale:g}"
        json.dump({"corner": corner.name, "label": label, "figures": figures}, handle, indent=1)
    for failure in failures:
        print(f"canceller: check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
