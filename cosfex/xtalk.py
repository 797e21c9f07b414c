"""Crosstalk bench"""

import math
import resource
import subprocess
from dataclasses import dataclass, replace

import numpy as np

from cosfex import blocks, bus, lane
from cosfex.bench import margin_patterns
from cosfex.model import EDGES, SIDES
from cosfex.raw import RawError, read_raw
from cosfex.spice import ROOT, SpiceError, run as run_spice

UI = lane.UI
SUB = 64
STEP = UI / SUB
QUARTERS = (0, 1, 2, 3)
BITS = 1 << 15
FULL = 15
TOLERANCE = 1e-3

# Tables start half a UI before the source ramp, earlier than any response, so each one can be
# split into whole bit slots.
PRE = SUB // 2

# Edge runs, one with the canceller off and one at the measured codes from the operating point
# on. A code step inside a run settles through the plate keepers for several ns, longer than any
# window, so the codes never change within a run. Each line rises and falls on its own and holds
# each level for DWELL, the neighbours first while the victim is still, and the victim rises and
# falls once before its steps are taken.
FIRST_EVENT = 0.5e-9
WINDOW = 10 * UI
DWELL = 24 * UI
PULSES = 4
PULSE_GAP = 10 * UI
HOLD = 8 * UI
CONDITIONAL = 16 * UI
EDGE_GAIN = 250e-12
NEIGHBOURS = (("left_rise", "left", 1, DWELL), ("left_fall", "left", 0, DWELL), ("right_rise", "right", 1, DWELL),
              ("right_fall", "right", 0, DWELL))
VICTIM = tuple((f"{name}_{edge}", "victim", int(edge == "rise")) for name in ("warm", "victim")
               for edge in ("rise", "fall"))

# Both runs end with each neighbour's edges while the victim is high, because the termination and
# the other banks' pad switches load the victim pad differently at its two levels.
VICTIM_HIGH = tuple((f"high{side}_{edge}", side, int(edge == "rise"), WINDOW) for side in ("left", "right")
                    for edge in ("rise", "fall"))

# The off run goes on with victim pulses of 1 to PULSES bits, high ones from the low level and
# low ones from the high level, to take what two close edges do beyond their sum.
PULSE_EVENTS = (*(event for bits in range(1, PULSES + 1)
                  for event in ((f"high{bits}_rise", "victim", 1, bits * UI),
                                (f"high{bits}_fall", "victim", 0, PULSE_GAP))),
                ("victim_up", "victim", 1, PULSE_GAP),
                *(event for bits in range(1, PULSES + 1)
                  for event in ((f"low{bits}_fall", "victim", 0, bits * UI),
                                (f"low{bits}_rise", "victim", 1, PULSE_GAP))))
OFF_EVENTS = (*NEIGHBOURS, *((*event, DWELL) for event in VICTIM), *PULSE_EVENTS, *VICTIM_HIGH)

# The run at the measured codes takes the victim's steps over WINDOW, carried on by the off run's
# tails, and goes on with victim edges while one neighbour is held high, because the pad switches
# of the canceller conduct better on a high pad.
HELD_EVENTS = tuple(event for side in ("left", "right") for event in (
    (f"{side}_up", side, 1, HOLD), (f"{side}victim_rise", "victim", 1, CONDITIONAL),
    (f"{side}victim_fall", "victim", 0, CONDITIONAL), (f"{side}_down", side, 0, HOLD)))
ON_EVENTS = (*NEIGHBOURS, *((*event, WINDOW) for event in VICTIM), *HELD_EVENTS,
             ("victim_high", "victim", 1, PULSE_GAP), *VICTIM_HIGH)
EDGE_RUNS = {"off": OFF_EVENTS, "on": ON_EVENTS}

SHORT = WINDOW + blocks.RESPONSE_START
LONG = DWELL + blocks.RESPONSE_START
TAPS = math.ceil((PRE * STEP + LONG) / UI)
SHORT_INDEX = int(round(SHORT / blocks.RESPONSE_STEP))
SMOOTH_FROM = 400e-12

# Check runs: quiet and off segments in one run with the canceller off, and the trained segment in
# a run of its own at the trained codes, because a code step would take several ns to settle.
# Each eye starts after a guard.
FIRST_BIT = 0.3e-9
SEGMENT = 86
GUARD = 12
TAIL = 4
SEGMENTS = ("quiet", "off", "trained")

# eyes over the superposed patterns
HISTORY = 16
CODE_EDGE = 20e-12

REQUIRED = ["v(rx_in)"]
SAVED = [*REQUIRED, "v(pad_rx)", "v(left_far)", "v(right_far)", "v(thr_hi)", "v(thr_lo)"]
SLICERS = (("ehi", "thr_hi", "cko", "eh ehb"), ("elo", "thr_lo", "cko", "el elb"),
           ("ohi", "thr_hi", "ckob", "oh ohb"), ("olo", "thr_lo", "ckob", "ol olb"),
           ("err", "thr_err", "cko", "er erb"))
CANCEL_PORTS = [f"{side}{name}" for side in ("l", "r")
                for name in ("sign", "signb", *(f"g{kind}{bit}" for kind in ("d", "i", "n") for bit in range(4)))]
STATIC_PORTS = ["tgb", *(f"tg{bit}" for bit in range(5)),
                *(f"{dac}b{bit}" for dac in ("hi", "lo", "er") for bit in range(6)),
                "cal", "force_hi", "force_lo", "rangeb",
                *(f"trim_{slicer}{bit}" for slicer, *_ in SLICERS for bit in range(6))]


class XtalkError(SpiceError):
    """A crosstalk run failed, or its eyes cannot give the figure."""


def skew_of(quarter):
    return quarter * UI / 4


def label(quarter):
    return f"skew{quarter * 25:03d}"


# deck

def canceller_levels(codes, left, right):
    nodes = lane.lane_nodes(replace(codes, cancel_left=left, cancel_right=right))
    return {port: nodes[port] for port in CANCEL_PORTS}


def code_sources(vdd, codes, schedule):
    """Static code levels, and the canceller's gate levels stepped at each (time, left, right)."""
    # the slicers here are whole cells, so their trim ports take the register levels
    nodes = {**lane.code_nodes(codes), **lane.lane_nodes(codes)}
    lines = [f"Vc_{port} {port} 0 {vdd if nodes[port] else 0}" for port in STATIC_PORTS]
    steps = [(moment, canceller_levels(codes, left, right)) for moment, left, right in schedule]
    for port in CANCEL_PORTS:
        points = [(0.0, vdd * steps[0][1][port])]
        for moment, levels in steps[1:]:
            points += [(moment, points[-1][1]), (moment + CODE_EDGE, vdd * levels[port])]
        if len(points) == 1:
            lines.append(f"Vc_{port} {port} 0 {points[0][1]}")
        else:
            lines.append(lane.pwl_source(f"c_{port}", port, points, 1.0, breakpoints=False))
    return lines


def receiver_input(vdd):
    """Termination, R_s, canceller, DACs and five slicers into dfe_select, with the dummy error
    slicer on ckob, on the code nodes."""
    cancel = " ".join(CANCEL_PORTS)
    lines = ["Xtermination pad_rx tgb tg0 tg1 tg2 tg3 tg4 vrx vss termination_core", *blocks.input_network(),
             f"Xcanceller left_far right_far rx_in {cancel} rangeb linv rinv vrx vss fext_canceller_core"]
    for net, prefix in (("thr_hi", "hi"), ("thr_lo", "lo"), ("thr_err", "er")):
        lines.append(f"Xdac_{prefix} {' '.join(f'{prefix}b{bit}' for bit in range(6))} {net} vrx vss ref_dac_core")

    # Hold the slicer clocks, even slicers in reset and odd ones latched, as the canceller's own
    # response runs do. A clocked slicer kicks rx_in by 10 to 25 mV right at its sampling instant,
    # partly by the other phase's last decisions, and loads rx_in by its clock phase, so no
    # superposition of edges follows it to 1 mV.
    for name, level in (("cko", 0.0), ("ckob", vdd)):
        lines += [f"V{name} {name}_src 0 {level}", f"R{name} {name}_src {name} {lane.CLOCK_OHM}",
                  f"Cw_{name} {name} vss {{3e-15*cap_scale*wire_scale}}"]

    # load the slicers with their next stage
    for slicer, threshold, clock_net, outputs in SLICERS:
        trims = " ".join(f"trim_{slicer}{bit}" for bit in (5, 0, 1, 2, 3, 4))
        lines.append(f"X{slicer} rx_in {threshold} {clock_net} cal {trims} {outputs} vrx vss slicer")
    trims = " ".join(f"trim_err{bit}" for bit in (5, 0, 1, 2, 3, 4))
    lines.append(f"X{lane.DUMMY} rx_in thr_err ckob cal {trims} dm dmb vrx vss slicer")
    lines.append("Xdfe eh ehb el elb oh ohb ol olb cko ckob force_hi force_lo even odd vrx vss dfe_select")
    lines += [f"Cw_{node} {node} vss {{1e-15*cap_scale*wire_scale}}"
              for node in ("even", "odd", "er", "erb", "dm", "dmb")]
    return lines


def deck(corner, codes, levels, schedule, stop, title):
    """The two-block bench: bench-driven lines through the channel into the receiver's input, with
    the bus's two other canceller banks on the victim pad at codes.

    levels holds each line's PWL points at its near-end source, schedule the canceller codes.
    """
    vdd = corner.vdd
    lines = blocks.header(corner, f"Cosfex crosstalk {title}")
    lines += blocks.supplies(vdd, ("rx", "nb"), ramp=False)
    for name in ("victim", *SIDES):
        lines.append(lane.pwl_source(name, f"{name}_near", levels[name], lane.LINE_OHM, breakpoints=False))
    lines += [f"R{side}_far {side}_far vnb {lane.LINE_OHM}" for side in SIDES]
    lines.append("Xchannel left_near victim_near right_near left_far pad_rx right_far vss channel")
    lines += code_sources(vdd, codes, schedule)
    lines += receiver_input(vdd)

    # The neighbours' own receivers keep the codes of the victim's training at every skew.
    lines += bus.bank_lines("pad_rx", "left_far", "right_far", codes, vdd)
    return "\n".join(lines + blocks.run_control("xtalk", stop, SAVED, ramp=False)) + "\n"


def simulate(corner, name, text, stop, report=print):
    done = run_spice(corner.sub(f"xtalk_{name}"), "xtalk", text, raw="xtalk.raw", report=report)
    try:
        time, vectors = read_raw(done.raw, REQUIRED)
    except RawError as error:
        raise XtalkError(f"{name}: {error}") from None
    if time[-1] < stop * 0.999:
        raise XtalkError(f"{name}: the transient stopped at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    return time, vectors, done.cpu_seconds


def trained_instant(parameters, codes):
    """Even sampling instant of bit 0 at the trained delay code.

    The model times its instant from the TX pad crossing, which lags a bench source's ramp start
    by half the edge and the pad's own lag.
    """
    instant = parameters.sampling_delay[codes.delay] + parameters.aperture - parameters.tx_launch
    return FIRST_BIT + lane.LINE_EDGE / 2 + lane.PAD_LAG + instant


# edge run

def edge_events(events):
    """Start of each edge's source ramp, by name."""
    starts, moment = {}, FIRST_EVENT
    for name, _, _, rest in events:
        starts[name] = moment
        moment += rest
    return starts


def measured_codes(codes):
    """Canceller codes of the run with the canceller on: the trained ones, or full code where
    training left both at 0."""
    if codes.cancel_left or codes.cancel_right:
        return codes.cancel_left, codes.cancel_right
    return FULL, FULL


def edge_plan(vdd, events):
    """Each line's source, one edge an event, and the stop time."""
    starts = edge_events(events)
    levels = {line: [(0.0, 0.0)] for line in ("victim", *SIDES)}
    for name, line, high, _ in events:
        moment = starts[name]
        levels[line] += [(moment, vdd - vdd * high), (moment + lane.LINE_EDGE, vdd * high)]
    last, _, _, rest = events[-1]
    return levels, starts[last] + rest


@dataclass
class Responses:
    """Edge responses of the two-block bench at rx_in, each from its source ramp's start, on the
    grid of blocks.RESPONSE_START and RESPONSE_STEP.

    victim[0][edge] is the victim's step with the canceller off and victim["loaded"][edge] with
    it at the measured codes, both settled at +-swing, and victim[side][edge] the step at the
    measured codes with that neighbour held high. fext[side][edge] is the neighbour's step,
    settled at 0, and cancel[side][edge] what the canceller adds to it at its measured code.
    pulse[(kind, bits)] is what a victim pulse of that many bits adds to its two edges, from the
    first one's ramp, for high pulses from the low level and low ones from the high level.
    high[side][edge] is what the neighbour's step gains with the victim high, canceller off, and
    high_cancel[side][edge] what the canceller's part gains at its measured code.
    """

    rx_low: float
    swing: float
    victim: dict
    fext: dict
    cancel: dict
    pulse: dict
    high: dict
    high_cancel: dict
    measured: tuple
    drift: dict

    @property
    def centre(self):
        """Delay from a bit's ramp start to the middle of its eye at rx_in."""
        rise = self.victim[0]["rise"]
        half = np.flatnonzero(rise >= self.swing / 2)
        if half.size == 0:
            raise XtalkError("the victim rise never reaches half its swing")
        return blocks.RESPONSE_START + half[0] * blocks.RESPONSE_STEP + UI / 2


def continued(short, long, final):
    """A short table carried on by the slow tail of a long one, settled at final."""
    table = np.concatenate([short, short[-1] + long[short.size:] - long[short.size - 1]])
    return blocks.settle(smoothed(table), final)


def converging(short, long, final):
    """A short step carried on by a long one of the same final value, the difference between them
    shrinking with what the long one has still to go."""
    count = short.size
    remaining = final - long[count - 1]
    share = np.clip((final - long[count:]) / remaining, 0.0, 1.0) if abs(remaining) > 1e-4 else 0.0
    table = np.concatenate([short, long[count:] + (short[-1] - long[count - 1]) * share])
    return blocks.settle(smoothed(table), final)


def smoothed(table):
    """A table whose tail, after SMOOTH_FROM, is filtered by 2 B - B B, with B the average over one
    slicer clock period.

    Any ripple locked to the bit grid that a tail keeps would add up over a long pattern. B removes
    it, and the second pass takes back B's bias on the tail's curvature.
    """
    width = int(round(lane.CLOCK / blocks.RESPONSE_STEP))
    start = int(round((SMOOTH_FROM - blocks.RESPONSE_START) / blocks.RESPONSE_STEP))

    def box(values):
        padded = np.concatenate([np.full(width, values[0]), values, np.full(width, values[-1])])
        return np.convolve(padded, np.ones(width) / width, mode="same")[width:-width]

    once = box(table)
    average = 2 * once - box(once)
    blend = np.clip((np.arange(table.size) - start) / (width / 2), 0.0, 1.0)
    return (1 - blend) * table + blend * average


class Peeler:
    """One edge run's rx_in, from which each edge's response is cut and then taken off, tail
    included, before the next edge is read."""

    def __init__(self, name, time, vectors, events, drifts):
        self.name = name
        self.grid = np.arange(time[0], time[-1], blocks.GRID)
        self.volts = np.interp(self.grid, time, vectors["v(rx_in)"])
        self.events = edge_events(events)
        self.drifts = drifts
        self.still = blocks.Kickback(np.zeros(int(round(lane.CLOCK / blocks.GRID))))

    def level(self, name):
        moment = self.events[name] + blocks.RESPONSE_START
        return blocks._mean(self.grid, self.volts, moment - blocks.QUIET, moment)

    def step(self, name, low, high, length):
        self.drifts[f"{self.name} {name}"] = blocks.drift(self.grid, self.volts, self.still, self.events[name])
        return blocks.response(self.grid, self.volts, self.events[name], self.still, self.still, low, high, length)

    def remove(self, name, table, final):
        """Take a response off the waveform from its event on; its own window is left flat at
        its final level."""
        times = blocks.RESPONSE_START + blocks.RESPONSE_STEP * np.arange(table.size)
        self.volts = self.volts - np.interp(self.grid - self.events[name], times, table - final, left=0.0, right=0.0)


def edge_responses(runs, measured, report=print):
    """Edge responses from the two edge runs, runs["off"] and runs["on"], each (time, vectors)."""
    drifts = {}
    off = Peeler("off", *runs["off"], OFF_EVENTS, drifts)
    on = Peeler("on", *runs["on"], ON_EVENTS, drifts)
    start = blocks.RESPONSE_START

    # levels from the end of the operating point's stretch and of the victim's long high
    rx_low, high = off.level("left_rise"), off.level("victim_fall")
    swing = high - rx_low
    if swing < 0.1:
        raise XtalkError(f"rx_in swings {swing * 1e3:.1f} mV between the victim's levels")
    finals = {"rise": swing, "fall": -swing}
    ends = {"rise": (rx_low, high), "fall": (high, rx_low)}

    # neighbours alone in both runs
    fext, cancel, loaded = {}, {}, {}
    for side in SIDES:
        fext[side], cancel[side], loaded[side] = {}, {}, {}
        for edge in EDGES:
            name = f"{side}_{edge}"
            for run, tables in ((off, fext[side]), (on, loaded[side])):
                table = run.step(name, rx_low, rx_low + 1.0, LONG)
                run.remove(name, table, 0.0)
                tables[edge] = blocks.settle(smoothed(table), 0.0)
            cancel[side][edge] = loaded[side][edge] - fext[side][edge]
        rise = fext[side]["rise"]
        report(f"xtalk: {side} at rx_in: rise {rise.min() * 1e3:+.2f} to {rise.max() * 1e3:+.2f} mV, "
               f"{rise[SHORT_INDEX] * 1e3:+.2f} mV {(SHORT + start) * 1e12:.0f} ps after")
        code = measured[SIDES.index(side)]
        added = cancel[side]["rise"]
        late = added[-1 - int(round(blocks.TAPER / blocks.RESPONSE_STEP))]
        report(f"xtalk: {side} canceller at {code:+d} adds {added.min() * 1e3:+.2f} to {added.max() * 1e3:+.2f} mV "
               f"to a rise, {late * 1e3:+.2f} mV {(LONG - blocks.TAPER) * 1e12:.0f} ps after")

    # Take the victim's steps after one rise and fall of its own. The first rise after the
    # operating point runs about 3 mV below every later rise from 200 to 500 ps after its ramp.
    victim = {0: {}, "loaded": {}}
    for edge in EDGES:
        table = off.step(f"warm_{edge}", *ends[edge], LONG)
        off.remove(f"warm_{edge}", blocks.settle(table, finals[edge]), finals[edge])
    for edge in EDGES:
        victim[0][edge] = blocks.settle(smoothed(off.step(f"victim_{edge}", *ends[edge], LONG)), finals[edge])
        off.remove(f"victim_{edge}", victim[0][edge], finals[edge])

    # Carry the loaded steps on by the off run's tails. Past WINDOW the run at the measured codes
    # holds the slow settling of the keepers, which fitted the trained check segment worse.
    for name in ("warm", "victim"):
        for edge in EDGES:
            table = converging(on.step(f"{name}_{edge}", *ends[edge], SHORT), victim[0][edge], finals[edge])
            on.remove(f"{name}_{edge}", table, finals[edge])
            if name == "victim":
                victim["loaded"][edge] = table

    # victim pulses with the canceller off, less their two edges
    pulse = {}
    off.remove("victim_up", victim[0]["rise"], swing)
    times = start + blocks.RESPONSE_STEP * np.arange(int(round((PULSES * UI + PULSE_GAP) / blocks.RESPONSE_STEP)) + 1)
    for kind, first, second in (("high", "rise", "fall"), ("low", "fall", "rise")):
        for bits in range(1, PULSES + 1):
            name = f"{kind}{bits}"
            table = off.step(f"{name}_{first}", 0.0, 1.0, bits * UI + PULSE_GAP)
            here = times[:table.size]
            edges = (np.interp(here, times, victim[0][first][:times.size], left=0.0)
                     + np.interp(here - bits * UI, times, victim[0][second][:times.size], left=0.0))
            pulse[(kind, bits)] = blocks.settle(table - edges, 0.0)
            off.remove(f"{name}_{first}", victim[0][first], finals[first])
            off.remove(f"{name}_{second}", victim[0][second], finals[second])
            off.remove(f"{name}_{first}", pulse[(kind, bits)], 0.0)
        spans = [f"{pulse[(kind, bits)].min() * 1e3:+.2f} to {pulse[(kind, bits)].max() * 1e3:+.2f}"
                 for bits in range(1, PULSES + 1)]
        report(f"xtalk: {kind} victim pulses of 1 to {PULSES} bits add {', '.join(spans)} mV to their edges")

    # victim edges at the measured codes with one neighbour held high
    for side in SIDES:
        on.remove(f"{side}_up", loaded[side]["rise"], 0.0)
        victim[side] = {}
        for edge in EDGES:
            name = f"{side}victim_{edge}"
            table = converging(on.step(name, *ends[edge], CONDITIONAL + start), victim["loaded"][edge], finals[edge])
            on.remove(name, table, finals[edge])
            victim[side][edge] = table
        on.remove(f"{side}_down", loaded[side]["fall"], 0.0)
        gained = victim[side]["rise"] - victim["loaded"]["rise"]
        report(f"xtalk: victim rise at the measured codes with the {side} neighbour high: {gained.min() * 1e3:+.2f} "
               f"to {gained.max() * 1e3:+.2f} mV from the rise with it low")

    # neighbour edges with the victim high
    on.remove("victim_high", victim["loaded"]["rise"], swing)
    gain, cancel_gain = {}, {}
    for side in SIDES:
        gain[side], cancel_gain[side] = {}, {}
        for edge in EDGES:
            name = f"high{side}_{edge}"
            # Keep each gain to the edge itself. Past EDGE_GAIN it is no larger than the slow
            # settling that the run's earlier edges leave, and carried on it builds up over a
            # toggling neighbour.
            gains = {}
            for run, long in ((off, fext[side][edge]), (on, loaded[side][edge])):
                step = run.step(name, high, high + 1.0, EDGE_GAIN - start)
                gains[run.name] = blocks.settle(step - long[:step.size], 0.0)
                run.remove(name, np.concatenate([long[:step.size] + gains[run.name], long[step.size:]]), 0.0)
            gain[side][edge] = gains["off"]
            cancel_gain[side][edge] = gains["on"] - gains["off"]
        report(f"xtalk: {side} rise with the victim high gains {gain[side]['rise'].min() * 1e3:+.2f} to "
               f"{gain[side]['rise'].max() * 1e3:+.2f} mV, and its canceller part "
               f"{cancel_gain[side]['rise'].min() * 1e3:+.2f} to {cancel_gain[side]['rise'].max() * 1e3:+.2f} mV")

    for key in (0, "loaded"):
        report(f"xtalk: victim {'at the measured codes' if key else 'with the canceller off'}: rise "
               f"{victim[key]['rise'][SHORT_INDEX] * 1e3:.2f} and fall {victim[key]['fall'][SHORT_INDEX] * 1e3:.2f} mV "
               f"{(SHORT + start) * 1e12:.0f} ps after the ramp, swing {swing * 1e3:.2f} mV from {rx_low * 1e3:.2f} mV")
    return Responses(rx_low=rx_low, swing=swing, victim=victim, fext=fext, cancel=cancel, pulse=pulse, high=gain,
                     high_cancel=cancel_gain, measured=tuple(measured), drift=drifts)


# superposition

def fine_table(values, start=blocks.RESPONSE_START, step=blocks.RESPONSE_STEP, shift=0.0):
    """A response table as (TAPS, SUB) slots from PRE samples before its source ramp, read shift
    later; zero before the table and at its final value after it."""
    values = np.asarray(values, dtype=float)
    grid = start + step * np.arange(values.size)
    times = (np.arange(TAPS * SUB) - PRE) * STEP + shift
    return np.interp(times, grid, values, left=0.0, right=values[-1]).reshape(TAPS, SUB)


def transitions(bits):
    """Rises and falls of a stream that starts low, as 0/1 arrays by bit."""
    step = np.diff(np.concatenate([[0], np.asarray(bits, dtype=np.int8)]))
    return (step > 0).astype(float), (step < 0).astype(float)


def convolve(train, table):
    """Waveform slots (bit, sample) of one train of edges through one table of slots."""
    slots = np.zeros((train.size, SUB))
    for tap in range(table.shape[0]):
        slots[tap:] += train[:train.size - tap, None] * table[tap][None, :]
    return slots


def load_of(left, right):
    """Canceller capacitance on rx_in in units of both banks at full code."""
    return (abs(left) + abs(right)) / (2 * FULL)


def victim_tables(responses, left, right):
    """Victim steps less their final values at the given codes, linear in the banks' load between
    the canceller off and the measured codes."""
    scale = load_of(left, right) / load_of(*responses.measured)
    tables = {}
    for edge, final in (("rise", responses.swing), ("fall", -responses.swing)):
        off, loaded = (fine_table(responses.victim[key][edge]) for key in (0, "loaded"))
        tables[edge] = off + scale * (loaded - off) - final
    return tables


def held_share(side, code, measured):
    """Share of the measured code's high-neighbour difference that a code carries: its magnitude
    against the measured one's on the same sign, since only the pad switches of that sign see
    the neighbour's level."""
    if code == 0 or measured == 0 or (code > 0) != (measured > 0):
        return 0.0
    return code / measured


def held_tables(responses, side):
    """What a victim step at the measured codes gains while the neighbour on side is high."""
    return {edge: fine_table(responses.victim[side][edge] - responses.victim["loaded"][edge]) for edge in EDGES}


def held_level(bits, quarter):
    """The neighbour's level through the victim's edge at each bit. A neighbour launched with the
    victim switches during its edge and counts as half high; a later one still holds its last
    bit."""
    bits = np.asarray(bits, dtype=float)
    before = np.concatenate([[0.0], bits[:-1]])
    return 0.5 * (bits + before) if quarter == 0 else before


def pulse_trains(bits):
    """For each victim pulse kind and length up to PULSES, 1 at the bit where such a pulse starts."""
    bits = np.asarray(bits, dtype=np.int8)
    changes = np.flatnonzero(np.diff(np.concatenate([[0], bits])))
    trains = {(kind, length): np.zeros(bits.size) for kind in ("high", "low") for length in range(1, PULSES + 1)}
    for first, second in zip(changes[:-1], changes[1:]):
        length = second - first
        if length <= PULSES:
            trains[("high" if bits[first] else "low", length)][first] = 1.0
    return trains


def pulse_wave(responses, bits, mask=None):
    """What the victim's pulses add beyond their edges, as waveform slots."""
    slots = np.zeros((len(bits), SUB))
    for key, train in pulse_trains(bits).items():
        if train.any():
            slots += convolve(train if mask is None else train * mask, fine_table(responses.pulse[key]))
    return slots


def cancel_shift():
    """Time by which the canceller bench's tables lead this bench's, from its slower source ramp."""
    from cosfex import canceller
    return (canceller.LINE_EDGE - lane.LINE_EDGE) / 2


def block_table(parameters, side, code, edge):
    """The canceller's own response at code from its responses per code, as slot tables."""
    if code == 0:
        return np.zeros((TAPS, SUB))
    try:
        values = parameters.cancel[side][str(code)][edge]
    except KeyError:
        raise XtalkError(f"the block runs hold no canceller response for {side} code {code}") from None
    return fine_table(values, parameters.response_start, parameters.response_step, cancel_shift())


def code_gain(parameters, side, code):
    """Least-squares gain of a code's response onto FULL's, over both edges, from the canceller's
    responses per code."""
    if code == 0:
        return 0.0
    tables = [np.concatenate([block_table(parameters, side, value, edge).ravel() for edge in EDGES])
              for value in (code, FULL)]
    return float(tables[0] @ tables[1] / (tables[1] @ tables[1]))


def neighbour_tables(responses, parameters, side, code):
    """FEXT and the canceller's added response at code, as slot tables.

    The canceller's response per code is corrected by what this bench measured at its measured
    code, scaled by the code's gain, so the measured code is exact and code 0 adds nothing.
    """
    measured = responses.measured[SIDES.index(side)]
    scale = code_gain(parameters, side, code) / code_gain(parameters, side, measured)
    tables = {}
    for edge in EDGES:
        here = fine_table(responses.cancel[side][edge])
        correction = here - block_table(parameters, side, measured, edge)
        tables[edge] = (fine_table(responses.fext[side][edge]) + block_table(parameters, side, code, edge)
                        + scale * correction)
    return tables


def high_tables(responses, parameters, side, code):
    """What the neighbour's step at code gains with the victim high, as slot tables."""
    measured = responses.measured[SIDES.index(side)]
    scale = code_gain(parameters, side, code) / code_gain(parameters, side, measured)
    return {edge: fine_table(responses.high[side][edge] + scale * responses.high_cancel[side][edge]) for edge in EDGES}


def victim_level(bits, quarter):
    """The victim's level through a neighbour's edge at each bit: half high where the two are
    launched together, else the victim's own bit."""
    bits = np.asarray(bits, dtype=float)
    before = np.concatenate([[0.0], bits[:-1]])
    return 0.5 * (bits + before) if quarter == 0 else bits


@dataclass(frozen=True)
class Segment:
    """Bits from first on, up to the next segment, with these codes and neighbours."""

    first: int
    cancel_left: int
    cancel_right: int
    toggling: bool


def superpose(responses, parameters, patterns, segments, quarter=0):
    """rx_in from edge responses, flat on the grid from FIRST_BIT - PRE * STEP.

    An edge takes the tables of the segment it is launched in; a neighbour holds low in a segment
    where it does not toggle.
    """
    victim, left, right = (np.asarray(bits, dtype=np.int8) for bits in patterns)
    count = victim.size
    owner = np.zeros(count, dtype=int)
    for index, segment in enumerate(segments):
        owner[segment.first:] = index
    toggling = np.array([segments[index].toggling for index in owner])
    wave = pulse_wave(responses, victim)
    streams = {"left": np.where(toggling, left, 0), "right": np.where(toggling, right, 0)}
    edges = {"victim": transitions(victim), **{side: transitions(streams[side]) for side in SIDES}}
    held = {side: held_level(streams[side], quarter) for side in SIDES}
    level = victim_level(victim, quarter)
    shift = quarter * SUB // 4
    for index, segment in enumerate(segments):
        mask = (owner == index).astype(float)

        # victim edges of the segment, with its canceller load and the neighbours' levels
        tables = victim_tables(responses, segment.cancel_left, segment.cancel_right)
        rises, falls = edges["victim"]
        wave += convolve(rises * mask, tables["rise"]) + convolve(falls * mask, tables["fall"])
        for side, code, measured in zip(SIDES, (segment.cancel_left, segment.cancel_right), responses.measured):
            share = held_share(side, code, measured)
            if share:
                tables = held_tables(responses, side)
                wave += share * (convolve(rises * mask * held[side], tables["rise"])
                                 + convolve(falls * mask * held[side], tables["fall"]))

        # neighbour edges, launched late by the skew, and what the victim's level adds
        for side, code in (("left", segment.cancel_left), ("right", segment.cancel_right)):
            tables = neighbour_tables(responses, parameters, side, code)
            extra = high_tables(responses, parameters, side, code)
            rises, falls = edges[side]
            flat = (convolve(rises * mask, tables["rise"]) + convolve(falls * mask, tables["fall"])
                    + convolve(rises * mask * level, extra["rise"])
                    + convolve(falls * mask * level, extra["fall"])).ravel()
            if shift:
                flat = np.concatenate([np.zeros(shift), flat[:-shift]])
            wave += flat.reshape(count, SUB)
    wave += responses.rx_low + responses.swing * victim.astype(float)[:, None]
    return wave.ravel()


class Pattern:
    """One pattern's waveform parts, each convolved once, for eyes at any codes and skew with the
    neighbours toggling throughout."""

    def __init__(self, responses, parameters, patterns):
        self.responses = responses
        self.parameters = parameters
        self.bits = [np.asarray(bits, dtype=np.int8) for bits in patterns]
        victim = self.bits[0]
        self.rises, self.falls = transitions(victim)
        self.victim = {}
        for key, codes in (("off", (0, 0)), ("measured", responses.measured)):
            tables = victim_tables(responses, *codes)
            self.victim[key] = convolve(self.rises, tables["rise"]) + convolve(self.falls, tables["fall"])
        self.level = (responses.rx_low + responses.swing * victim.astype(float)[:, None]
                      + pulse_wave(responses, victim))
        self.neighbours = {}
        self.held = {}

    def neighbour(self, side, code, quarter):
        if (side, code, quarter) not in self.neighbours:
            tables = neighbour_tables(self.responses, self.parameters, side, code)
            extra = high_tables(self.responses, self.parameters, side, code)
            rises, falls = transitions(self.bits[SIDES.index(side) + 1])
            level = victim_level(self.bits[0], quarter)
            self.neighbours[(side, code, quarter)] = (convolve(rises, tables["rise"]) + convolve(falls, tables["fall"])
                                                      + convolve(rises * level, extra["rise"])
                                                      + convolve(falls * level, extra["fall"])).ravel()
        return self.neighbours[(side, code, quarter)]

    def held_part(self, side, quarter):
        if (side, quarter) not in self.held:
            level = held_level(self.bits[SIDES.index(side) + 1], quarter)
            tables = held_tables(self.responses, side)
            self.held[(side, quarter)] = (convolve(self.rises * level, tables["rise"])
                                          + convolve(self.falls * level, tables["fall"])).ravel()
        return self.held[(side, quarter)]

    def wave(self, left, right, toggling, quarter=0):
        """rx_in at these canceller codes, flat on the grid from FIRST_BIT - PRE * STEP."""
        scale = load_of(left, right) / load_of(*self.responses.measured)
        flat = (self.level + self.victim["off"] + scale * (self.victim["measured"] - self.victim["off"])).ravel()
        if toggling:
            shift = quarter * SUB // 4
            for side, code, measured in zip(SIDES, (left, right), self.responses.measured):
                share = held_share(side, code, measured)
                if share:
                    flat = flat + share * self.held_part(side, quarter)
                part = self.neighbour(side, code, quarter)
                flat = flat + (np.concatenate([np.zeros(shift), part[:part.size - shift]]) if shift else part)
        return flat


def grid_origin():
    return FIRST_BIT - PRE * STEP


# eyes

@dataclass
class Eye:
    """A conditioned eye at its best phase, with its own least-squares h1.

    offset is from the nominal instants, volts the samples over every offset tried.
    """

    name: str
    height: float
    even: float
    odd: float
    h1: float
    offset: float
    offsets: np.ndarray
    volts: np.ndarray
    bits: np.ndarray
    previous: np.ndarray
    odd_phase: np.ndarray


def instants_between(instant, first, last, centre):
    """Sampling instants of both phases, from the trained instant of bit 0 on every UI, that see
    bits first to last, and which of them are odd."""
    start = FIRST_BIT + centre + (first - 0.5) * UI
    stop = FIRST_BIT + centre + (last + 0.5) * UI
    index = np.arange(math.ceil((start - instant) / UI), math.floor((stop - instant) / UI) + 1)
    return instant + index * UI, index % 2 == 1


def bits_seen(instants, centre):
    """Index of the bit whose eye centre lies nearest each instant, and the mean offset from the
    instants to those centres."""
    seen = np.rint((instants - FIRST_BIT - centre) / UI).astype(int)
    return seen, float(np.mean(FIRST_BIT + centre + seen * UI - instants))


def sample(flat, instants, offsets):
    """The flat grid read at every instant moved by every offset (in grid steps): (offsets, instants)."""
    position = (instants - grid_origin()) / STEP
    lower = np.floor(position).astype(int)
    fraction = position - lower
    index = lower[None, :] + offsets[:, None]
    if index.min() < 0 or index.max() + 1 >= flat.size:
        raise XtalkError("the eye's instants run off the superposed waveform")
    return flat[index] * (1 - fraction) + flat[index + 1] * fraction


def phase_heights(volts, bits, previous, odd, h1=None):
    """Heights of the even and odd conditioned eyes at each offset, and the h1 used.

    Without h1, each offset gets its own least-squares h1 from rx_in = level + main * d(n) +
    h1 * d(n-1), with d = +-1.
    """
    symbols = 2.0 * bits - 1.0
    before = 2.0 * previous - 1.0
    if h1 is None:
        design = np.column_stack([np.ones(bits.size), symbols, before])
        h1 = np.linalg.lstsq(design, volts.T, rcond=None)[0][2]
    else:
        h1 = np.full(volts.shape[0], float(h1))
    conditioned = volts - h1[:, None] * before[None, :]
    heights = []
    for phase in (~odd, odd):
        ones, zeros = phase & (bits == 1), phase & (bits == 0)
        if not ones.any() or not zeros.any():
            raise XtalkError("a phase of the eye sees no ones or no zeros")
        heights.append(conditioned[:, ones].min(axis=1) - conditioned[:, zeros].max(axis=1))
    return heights[0], heights[1], h1


def best_offset(even, odd):
    """Index of the offset at which the worse phase opens most; of equal ones, the middle one."""
    worse = np.minimum(even, odd)
    top = np.flatnonzero(worse == worse.max())
    return int(top[np.argmin(np.abs(top - (even.size - 1) / 2))])


def open_eye(name, volts, bits, previous, odd, offsets, h1=None):
    even_heights, odd_heights, h1s = phase_heights(volts, bits, previous, odd, h1)
    best = best_offset(even_heights, odd_heights)
    height = float(min(even_heights[best], odd_heights[best]))
    if height <= 0:
        raise XtalkError(f"{name}: the conditioned eye is closed at every phase (best {height * 1e3:.2f} mV)")
    return Eye(name=name, height=height, even=float(even_heights[best]), odd=float(odd_heights[best]),
               h1=float(h1s[best]), offset=float(offsets[best] * STEP), offsets=offsets, volts=volts,
               bits=bits, previous=previous, odd_phase=odd)


def eye_offsets(middle):
    """Grid offsets from the nominal instants that span one UI about the eye's centre."""
    return np.arange(int(round((middle - UI / 2) / STEP)), int(round((middle + UI / 2) / STEP)) + 1)


@dataclass
class Window:
    """Instants of one eye, the bits they see and the offsets to try."""

    instants: np.ndarray
    odd: np.ndarray
    bits: np.ndarray
    previous: np.ndarray
    offsets: np.ndarray


def window(instants, odd, victim, centre, first, last):
    seen, middle = bits_seen(instants, centre)
    chosen = (seen >= first) & (seen <= last)
    if np.count_nonzero(chosen) < 32:
        raise XtalkError(f"only {np.count_nonzero(chosen)} instants see bits {first} to {last}")
    seen = seen[chosen]
    return Window(instants=instants[chosen], odd=odd[chosen], bits=victim[seen].astype(int),
                  previous=victim[seen - 1].astype(int), offsets=eye_offsets(middle))


def grid_eye(name, flat, frame, h1=None):
    """The eye of a waveform on the superposition's grid, a full run's or a superposed one."""
    return open_eye(name, sample(flat, frame.instants, frame.offsets), frame.bits, frame.previous, frame.odd,
                    frame.offsets, h1)


# losses

def loss_ratio(quiet, trained, off):
    """(H_quiet - H_trained) / (H_quiet - H_off); the loss with the canceller off must be positive."""
    lost = quiet - off
    if not lost > 0:
        raise XtalkError(f"the eye with the canceller off ({off * 1e3:.2f} mV) is no lower than the quiet "
                         f"eye ({quiet * 1e3:.2f} mV), so no loss to crosstalk can be compared")
    return (quiet - trained) / lost


def worst_skew(ratios):
    """The skew whose ratio is highest; of equal ones, the first."""
    if not ratios:
        raise XtalkError("no skew gave a loss ratio")
    worst = max(ratios.values())
    return next(key for key, value in ratios.items() if value == worst)


def compare(superposed, full, tolerance=TOLERANCE):
    """Differences of each height and loss, superposition less full run, by name; fails on any
    beyond tolerance."""
    missing = [name for name in SEGMENTS if name not in superposed or name not in full]
    if missing:
        raise XtalkError(f"the check lacks the {', '.join(missing)} eye")
    differences = {f"{name}_height": superposed[name] - full[name] for name in SEGMENTS}
    for name in ("off", "trained"):
        differences[f"{name}_loss"] = ((superposed["quiet"] - superposed[name]) - (full["quiet"] - full[name]))
    beyond = {name: value for name, value in differences.items() if not abs(value) <= tolerance}
    return differences, beyond


# bench

def cpu_now():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def train_skews(corner, parameters, report=print):
    """The logic trained on the model at each skew; returns each skew's codes and the CPU."""
    from cosfex import train as training
    from cosfex.bench import lane_codes

    simulator = training.Simulator(corner.sub("train"))
    codes, seconds = {}, 0.0
    for quarter in QUARTERS:
        report(f"xtalk: training the logic on the model with the neighbours {quarter}/4 UI late")
        result = training.train(parameters, skew=skew_of(quarter), wakes=[], name=f"xtalk_{label(quarter)}",
                                simulator=simulator)
        seconds += result.cpu_seconds
        for failure in result.failures:
            report(f"xtalk: training: {failure}")
        if not result.reached:
            raise XtalkError(f"training at {quarter}/4 UI did not reach error-free data in the model")
        codes[quarter] = lane_codes(parameters, result.codes)
        report(f"xtalk: {label(quarter)} trained canceller {codes[quarter].cancel_left:+d} "
               f"{codes[quarter].cancel_right:+d}, h1 {(codes[quarter].thr_hi - codes[quarter].thr_lo) / 2:.1f} "
               f"codes, delay {codes[quarter].delay}, {result.cpu_seconds:.1f} CPU s")
    return codes, seconds


def check_plans(vdd, codes, patterns):
    """Each check run's patterns, sources and segments: quiet and off segments with the canceller
    off, then the trained segment on the next bits at the trained codes."""
    cut = 2 * SEGMENT
    plans = {}
    for name, first, last, segments in (
            ("off", 0, cut + TAIL, [Segment(0, 0, 0, False), Segment(SEGMENT, 0, 0, True)]),
            ("trained", cut, cut + SEGMENT + TAIL, [Segment(0, codes.cancel_left, codes.cancel_right, True)])):
        bits = [np.asarray(line[first:last], dtype=np.int8) for line in patterns]
        toggling = np.zeros(bits[0].size, dtype=bool)
        for index, segment in enumerate(segments):
            toggling[segment.first:] = segment.toggling
        levels = {"victim": lane.pwl_bits(bits[0], FIRST_BIT, UI, lane.LINE_EDGE, 0.0, vdd)}
        for side, line in zip(SIDES, bits[1:]):
            levels[side] = lane.pwl_bits(np.where(toggling, line, 0), FIRST_BIT, UI, lane.LINE_EDGE, 0.0, vdd)
        plans[name] = (bits, levels, [(0.0, segments[-1].cancel_left, segments[-1].cancel_right)], segments)
    return plans


def check_eyes(corner, parameters, codes, responses, instant, report=print):
    """The quiet, off and trained eyes of the full check runs and of their superpositions."""
    plans = check_plans(corner.vdd, codes, margin_patterns(3 * SEGMENT + TAIL))
    eyes, seconds = {}, 0.0
    for run_name, (bits, levels, schedule, segments) in plans.items():
        count = bits[0].size
        stop = FIRST_BIT + responses.centre + (count + 1) * UI
        report(f"xtalk: check run {run_name}, {count} bits at skew 0, canceller at {schedule[0][1]:+d} "
               f"{schedule[0][2]:+d}")
        time, vectors, cpu = simulate(corner, f"check_{run_name}",
                                      deck(corner, codes, levels, schedule, stop, f"check {run_name}"), stop, report)
        seconds += cpu
        times = grid_origin() + STEP * np.arange(count * SUB)
        flat_full = np.interp(times, time, vectors["v(rx_in)"])
        flat_superposed = superpose(responses, parameters, bits, segments)
        names = ("quiet", "off") if run_name == "off" else ("trained",)
        for index, name in enumerate(names):
            first = segments[index].first + GUARD
            last = (segments[index + 1].first if index + 1 < len(segments) else count - TAIL) - 1
            instants, odd = instants_between(instant, first, last, responses.centre)
            frame = window(instants, odd, bits[0], responses.centre, first, last)
            eyes[name] = (grid_eye(f"check {name}", flat_full, frame),
                          grid_eye(f"check {name}", flat_superposed, frame))
            report(f"xtalk: check {name}: full run {eyes[name][0].height * 1e3:.2f} mV at "
                   f"{eyes[name][0].offset * 1e12:+.1f} ps, superposition {eyes[name][1].height * 1e3:.2f} mV at "
                   f"{eyes[name][1].offset * 1e12:+.1f} ps, over {frame.bits.size} instants")
    return eyes, seconds


def check_run(corner, parameters, codes, responses, instant, report=print):
    """The full check runs at skew 0 against their superpositions."""
    eyes, seconds = check_eyes(corner, parameters, codes, responses, instant, report)
    full = {name: pair[0].height for name, pair in eyes.items()}
    superposed = {name: pair[1].height for name, pair in eyes.items()}
    differences, beyond = compare(superposed, full)
    for name, value in differences.items():
        report(f"xtalk: check {name}, superposition less full run: {value * 1e3:+.2f} mV")
    return differences, beyond, eyes, seconds


def run(corner, parameters, report=print):
    """Bench xtalk after the block runs; returns its figures, with the CPU it spent."""
    started = cpu_now()
    cpu = {}

    # train at every skew
    codes, cpu["training"] = train_skews(corner, parameters, report)
    base = codes[0]
    instant = trained_instant(parameters, base)

    # edge responses of the two-block bench, canceller off and at the measured codes
    measured = measured_codes(base)
    runs, cpu["edge_runs"] = {}, 0.0
    for name, events in EDGE_RUNS.items():
        levels, stop = edge_plan(corner.vdd, events)
        left, right = (0, 0) if name == "off" else measured
        report(f"xtalk: edge run {name}, {len(events)} edges, canceller at {left:+d} {right:+d}, stop "
               f"{stop * 1e9:.2f} ns")
        time, vectors, seconds = simulate(corner, f"edges_{name}",
                                          deck(corner, base, levels, [(0.0, left, right)], stop, f"edges {name}"),
                                          stop, report)
        runs[name] = (time, vectors)
        cpu["edge_runs"] += seconds
    responses = edge_responses(runs, measured, report)
    blocks.check_drift("xtalk edges", responses.drift, report)
    plot_responses(corner.folder / "xtalk_responses.png", responses, parameters, codes)

    # superposed eyes at every skew
    before = cpu_now()
    count = BITS + HISTORY + TAIL
    patterns = margin_patterns(count)
    instants, odd = instants_between(instant, HISTORY, count - TAIL - 1, responses.centre)
    frame = window(instants, odd, patterns[0], responses.centre, HISTORY, count - TAIL - 1)
    report(f"xtalk: {frame.bits.size} instants of PRBS31 a skew, {frame.offsets.size} phases each")
    pattern = Pattern(responses, parameters, patterns)
    quiet = grid_eye("quiet", pattern.wave(0, 0, False), frame)
    report(f"xtalk: quiet {quiet.height * 1e3:.2f} mV at {quiet.offset * 1e12:+.1f} ps, h1 {quiet.h1 * 1e3:.2f} mV")
    figures, eyes, ratios = {}, {"quiet": quiet}, {}
    for quarter in QUARTERS:
        name = label(quarter)
        trained_codes = codes[quarter]
        for kind, left, right in (("off", 0, 0), ("trained", trained_codes.cancel_left, trained_codes.cancel_right)):
            eyes[f"{kind}_{name}"] = grid_eye(f"{kind} {quarter}/4 UI", pattern.wave(left, right, True, quarter),
                                                    frame)
        off, trained = eyes[f"off_{name}"], eyes[f"trained_{name}"]
        ratios[quarter] = loss_ratio(quiet.height, trained.height, off.height)

        # split the trained loss into the bank's load on rx_in and the crosstalk left over
        loaded = grid_eye(f"quiet at {quarter}/4 UI codes",
                                pattern.wave(trained_codes.cancel_left, trained_codes.cancel_right, False), frame)
        report(f"xtalk: {name}: quiet at the trained codes {loaded.height * 1e3:.2f} mV, so the bank's load "
               f"costs {(quiet.height - loaded.height) * 1e3:.2f} mV and the crosstalk left over "
               f"{(loaded.height - trained.height) * 1e3:.2f} mV")
        figures[f"eye_height_quiet_trained_codes_{name}_mv"] = loaded.height * 1e3
        report(f"xtalk: {name}: codes {trained_codes.cancel_left:+d} {trained_codes.cancel_right:+d}, quiet "
               f"{quiet.height * 1e3:.2f}, off {off.height * 1e3:.2f}, trained {trained.height * 1e3:.2f} mV, "
               f"losses off {(quiet.height - off.height) * 1e3:.2f} and trained "
               f"{(quiet.height - trained.height) * 1e3:.2f} mV, ratio {ratios[quarter]:.3f} "
               f"(h1 {quiet.h1 * 1e3:.1f} / {off.h1 * 1e3:.1f} / {trained.h1 * 1e3:.1f} mV, phases "
               f"{off.offset * 1e12:+.1f} / {trained.offset * 1e12:+.1f} ps)")
        figures[f"cancel_left_{name}"] = trained_codes.cancel_left
        figures[f"cancel_right_{name}"] = trained_codes.cancel_right
        figures[f"eye_height_off_{name}_mv"] = off.height * 1e3
        figures[f"eye_height_trained_{name}_mv"] = trained.height * 1e3
        figures[f"loss_off_{name}_mv"] = (quiet.height - off.height) * 1e3
        figures[f"loss_trained_{name}_mv"] = (quiet.height - trained.height) * 1e3
        figures[f"fext_loss_ratio_{name}"] = ratios[quarter]
    figures["eye_height_quiet_mv"] = quiet.height * 1e3
    worst = worst_skew(ratios)
    cpu["superposition"] = cpu_now() - before
    report(f"xtalk: worst skew {worst}/4 UI, ratio {ratios[worst]:.3f}; skew 0 ratio {ratios[0]:.3f}")

    # check the superposition on full runs
    differences, beyond, checks, cpu["check_runs"] = check_run(corner, parameters, base, responses, instant, report)
    for name, value in differences.items():
        figures[f"check_{name}_mv"] = value * 1e3
    path = corner.folder / "xtalk_eyes.png"
    plot_eyes(path, eyes, checks, ratios, worst, f"bench xtalk at {corner.name}, {revision()}, schematic: "
              f"{frame.bits.size} superposed bits a skew, check runs of {2 * SEGMENT + TAIL} and {SEGMENT + TAIL} bits")
    report(f"xtalk: eyes plotted to {path}")
    cpu["all"] = cpu_now() - started
    report("xtalk: CPU s " + ", ".join(f"{name} {value:.1f}" for name, value in cpu.items()))
    if beyond:
        raise XtalkError("the superposition misses the full run by more than "
                         f"{TOLERANCE * 1e3:.0f} mV: " + ", ".join(f"{name} {value * 1e3:+.2f} mV"
                                                               for name, value in beyond.items()))
    figures = {"fext_loss_ratio": ratios[worst], "fext_worst_skew_ui": worst / 4, **figures}

    # hand the CPU after the block runs to bench.main under the name it adds
    figures["deck_cpu_seconds"] = cpu["all"]
    return figures


def revision():
    """The commit the bench runs on, marked when the tree differs from it."""
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                              text=True, check=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return "commit unknown"
    return f"commit {done.stdout.strip()}"


# plots

def plot_responses(path, responses, parameters, codes):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(9, 6), dpi=90, layout="constrained")
    top, bottom = figure.subplots(2, 1)
    delay = (blocks.RESPONSE_START + blocks.RESPONSE_STEP * np.arange(responses.victim[0]["rise"].size)) * 1e12
    for key, label_text in ((0, "canceller off"), ("loaded", "canceller {:+d} {:+d}".format(*responses.measured))):
        top.plot(delay, responses.victim[key]["rise"] * 1e3, label=f"victim rise, {label_text}")
        top.plot(delay, -responses.victim[key]["fall"] * 1e3, label=f"victim fall negated, {label_text}")
    fine = (np.arange(TAPS * SUB) - PRE) * STEP * 1e12
    for side in SIDES:
        bottom.plot(delay, responses.fext[side]["rise"] * 1e3, label=f"{side} FEXT rise")
        for quarter in sorted({0, *codes}):
            code = codes[quarter].cancel_left if side == "left" else codes[quarter].cancel_right
            total = neighbour_tables(responses, parameters, side, code)["rise"].ravel()
            bottom.plot(fine, total * 1e3, linewidth=0.7, label=f"{side} rise with canceller {code:+d}")
    top.set_ylabel("rx_in change (mV)")
    bottom.set_ylabel("rx_in change (mV)")
    bottom.set_xlabel("time from the source ramp (ps)")
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    figure.savefig(path)


def eye_panel(axis, eye, title, traces=200):
    h1 = eye.h1
    conditioned = eye.volts - h1 * (2.0 * eye.previous - 1.0)[None, :]
    offsets = eye.offsets * STEP * 1e12
    stride = max(1, eye.bits.size // traces)
    for index in range(0, eye.bits.size, stride):
        axis.plot(offsets, conditioned[:, index] * 1e3, color="tab:red" if eye.bits[index] else "tab:blue",
                  linewidth=0.3, alpha=0.3)
    axis.axvline(eye.offset * 1e12, color="black", linewidth=0.6, linestyle=":")
    axis.set_title(f"{title}: {eye.height * 1e3:.1f} mV", fontsize=7)
    axis.tick_params(labelsize=6)


def plot_eyes(path, eyes, checks, ratios, worst, title):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 5.5), dpi=80, layout="constrained")
    axes = figure.subplots(3, 4, sharey=True)
    eye_panel(axes[0, 0], eyes["quiet"], "quiet")
    for column, name in enumerate(SEGMENTS, start=1):
        full, superposed = checks[name]
        eye_panel(axes[0, column], full, f"check {name}, full run (superposed {superposed.height * 1e3:.1f})")
    for column, quarter in enumerate(QUARTERS):
        name = label(quarter)
        eye_panel(axes[1, column], eyes[f"off_{name}"], f"off, {quarter}/4 UI late")
        mark = " (worst)" if quarter == worst else ""
        eye_panel(axes[2, column], eyes[f"trained_{name}"], f"trained, {quarter}/4 UI, ratio "
                  f"{ratios[quarter]:.2f}{mark}")
    for axis in axes[2]:
        axis.set_xlabel("offset from the trained instant (ps)", fontsize=6)
    for axis in axes[:, 0]:
        axis.set_ylabel("conditioned rx_in (mV)", fontsize=6)
    figure.suptitle(title, fontsize=8)
    figure.savefig(path)
