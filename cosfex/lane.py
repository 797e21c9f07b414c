"""Lane bench on transistors"""

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from cosfex import bits as bitcompare
from cosfex import bus
from cosfex import energy as supplyenergy
from cosfex import eye as conditioned
from cosfex import mismatch, netlist, spice
from cosfex.codes import bits as code_bits, dac_level, sign_magnitude
from cosfex.prbs import prbs7, prbs7_reciprocal, prbs9
from cosfex.raw import crossings, interpolate, read_raw

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
WORD = 8 * UI
CLOCK = 2 * UI
PRBS7_PERIOD = 127
LANE_SEED = 11

VICTIM_SEED = 0x7F
LEFT_SEED = 0x12B
RIGHT_SEED = 0x51

# bench timing, from t = 0 where the bench clocks start
# Each divider retimes its reset on the 8 GHz rising edge after the release, here the one at
# 0.375 ns, and leaves reset on the edge after that at 0.5 ns. ck2 then rises at about 0.53 ns and
# every 500 ps after. Words change near ck2's falling edge, a quarter word from either capture.
RESET_END = 0.275e-9
FIRST_WORD = 0.78e-9
SUPPLY_RAMP = 100e-12

# Measure from SETTLE after the first bit leaves the TX pad, when the clock receiver's bias and
# the thresholds have settled. The eye takes 258 UI so that each phase keeps all 127 PRBS7
# positions after the first sample is dropped, and 40 words leave a word of latency search
# beyond the 32 compared words.
SETTLE = 2.5e-9
EYE_UI = 258
COMPARE_WORDS = 32
WORDS = 40
TAIL = 0.3e-9

# a B source holds its last level this long
HOLD = 1e-6

# 2 ps steps keep the 10 to 15 ps edges to several points each at about a third of the CPU of 0.5 ps
MAX_STEP = 2e-12

# bench source impedances and edges
CLOCK_OHM = 100.0
DATA_OHM = 200.0
LINE_OHM = 40.0
CLOCK_EDGE = 10e-12
DATA_EDGE = 15e-12
LINE_EDGE = 15e-12
WCK_EDGE = 20e-12

# A neighbour's 40 ohm source into its 200 fF pad crosses mid-swing about 2.5 ps after the
# middle of the source ramp, so each ramp is placed that much earlier.
PAD_LAG = 2.5e-12

# Both phases share thr_hi and thr_lo, so their openings must sit on them within this
PHASE_OFFSET_BUDGET = 2e-3

# word capture checks
RAIL_FRACTION = 0.15
STABLE = 100e-12

# A neighbour launched further than this from the victim would shift its crosstalk.
LAUNCH_TOLERANCE = 5e-12

SUPPLIES = ("vtx", "vrx", "vck")

# the sixth slicer, on ckob, that balances the error slicer's load
DUMMY = "dummy"
SLICERS = (*mismatch.LANE_SLICERS, DUMMY)

NETLISTS = tuple(ROOT / "analog" / f"{name}.sp" for name in
                 ("driver", "termination", "ref_dac", "fext_canceller", "slicer", "lane"))
SLICER_NETLIST = ROOT / "analog" / "slicer.sp"

# The WCK termination's legs meet at a capacitor-held centre tap and draw nothing from a supply, so
# the power dissipated in each leg is integrated from the voltage across it and its current.
WCK_TAP = "v(xlane.xrx.xclock_receiver.tap)"
WCK_LEGS = {"v(xlane.wck_far)": "@r.xlane.xrx.xclock_receiver.rt_p[i]",
            "v(xlane.wckb_far)": "@r.xlane.xrx.xclock_receiver.rt_n[i]"}

# The bench WCK sources stand for the transmit side's push-pull clock driver, so the energy that
# they deliver through their 40 ohm is counted. It holds the legs' dissipation, which is printed
# beside it and not added again.
WCK_SOURCES = {"v(wck_near_src)": "@rwck[i]", "v(wckb_near_src)": "@rwckb[i]"}

REQUIRED = ["v(xlane.xrx.rx_in)", "v(xlane.pad_tx)", "v(left_near)", "v(right_near)",
            "v(xlane.xrx.cko)", "v(xlane.xrx.ckob)",
            "v(rx_clk2)", "v(xlane.xrx.thr_hi)", "v(xlane.xrx.thr_lo)", "v(xlane.xrx.thr_err)",
            *[f"v(rx_q{index})" for index in range(8)], *[f"i({name})" for name in SUPPLIES],
            WCK_TAP, *WCK_LEGS, *[f"i({current})" for current in WCK_LEGS.values()],
            *WCK_SOURCES, *[f"i({current})" for current in WCK_SOURCES.values()]]
SAVED = [*[name[2:-1] if name.startswith("i(@") else name for name in REQUIRED],
         "v(xlane.pad_rx)", "v(left_far)", "v(right_far)", "v(xlane.xrx.even)", "v(xlane.xrx.odd)"]


class LaneError(RuntimeError):
    """The lane run failed, or its result cannot be trusted."""


@dataclass(frozen=True)
class Timing:
    """Timing that the lane takes from outside, in seconds.

    tx_launch runs from the first word's bench edge to its first bit at the TX pad; the
    neighbours launch at it. aperture is the slicer's effective sampling instant after its clock
    crossing. wck_phase delays the bench WCK.
    """

    tx_launch: float
    aperture: float
    wck_phase: float = 0.0


def code_nodes(codes):
    """Every code that the logic outputs, by the lane's port name: bit k of a code on port
    NAMEk, sign and magnitude codes with the sign on the top bit."""
    nodes = {"cal": codes.cal, "force_hi": codes.force_hi, "force_lo": codes.force_lo}
    for name, value in (("driver_pd_code", codes.driver_pd), ("driver_pu_code", codes.driver_pu),
                        ("termination_code", codes.termination)):
        nodes.update({f"{name}{index}": bit for index, bit in enumerate(code_bits(value, 5))})
    for name, value in (("thr_hi", codes.thr_hi), ("thr_lo", codes.thr_lo), ("thr_err", codes.thr_err),
                        ("delay_code", codes.delay)):
        nodes.update({f"{name}{index}": bit for index, bit in enumerate(code_bits(value, 6))})
    for name, value in (("cancel_left", codes.cancel_left), ("cancel_right", codes.cancel_right)):
        sign, *magnitude = sign_magnitude(value, 4)
        nodes.update({f"{name}{index}": bit for index, bit in enumerate(magnitude)})
        nodes[f"{name}4"] = sign
    nodes["cancel_range"] = codes.cancel_range
    for slicer in mismatch.LANE_SLICERS:
        # a positive trim code sets tsign
        value = codes.trim[slicer]
        nodes.update({f"trim_{slicer}{index}": bit for index, bit in enumerate(code_bits(abs(value), 5))})
        nodes[f"trim_{slicer}5"] = int(value > 0)
    return nodes


@lru_cache(maxsize=None)
def cells():
    """The subcircuits of the cells that hold decoders, and of the lane."""
    return netlist.read(*NETLISTS)


def decoded(name, inputs, rename=None):
    """Output levels of one of the cells' own decoders, named as lane_core takes them."""
    levels = netlist.levels(cells()[name], inputs)
    return {(rename(port) if rename else port): level for port, level in levels.items()}


def lane_nodes(codes):
    """The levels on lane_core's code ports at these codes, by port name.

    Each level is what the cell's own decoder gives for the logic's code (switch-level
    evaluation of its transistors), so a deck that drives the cores with these levels holds
    exactly the decoded state of the lane. The controller's driver enable is held on.
    """
    logic = code_nodes(codes)
    bus = lambda name, width: [logic[f"{name}{index}"] for index in range(width)]
    nodes = {}

    # driver segments and termination legs
    nodes.update(decoded("driver_codes", {"enable": DRIVER_ENABLE,
                                          **{f"pu{index}": bit for index, bit in enumerate(bus("driver_pu_code", 5))},
                                          **{f"pd{index}": bit for index, bit in enumerate(bus("driver_pd_code", 5))}}))
    nodes.update(decoded("termination_codes",
                         {f"t{index}": bit for index, bit in enumerate(bus("termination_code", 5))},
                         lambda port: f"t{port}"))

    # DAC complement codes
    for name, prefix in (("thr_hi", "hi"), ("thr_lo", "lo"), ("thr_err", "er")):
        nodes.update(decoded("ref_dac_codes", {f"n{index}": bit for index, bit in enumerate(bus(name, 6))},
                             lambda port, prefix=prefix: f"{prefix}{port[1:]}"))

    # canceller gates, the sign bits going to the core as well
    canceller = {"range": logic["cancel_range"]}
    for side, name in (("l", "cancel_left"), ("r", "cancel_right")):
        canceller[f"{side}sign"] = logic[f"{name}4"]
        canceller.update({f"{side}{index}": bit for index, bit in enumerate(bus(name, 4))})
    nodes.update({"lsign": canceller["lsign"], "rsign": canceller["rsign"]})
    nodes.update(decoded("fext_canceller_codes", canceller, lambda port: port.replace("_b", "b")))

    # slicer cal complement and trim bank enables
    for slicer in mismatch.LANE_SLICERS:
        trim = bus(f"trim_{slicer}", 6)
        inputs = {"cal": logic["cal"], "tsign": trim[5], **{f"t{index}": trim[index] for index in range(5)}}
        nodes.update(decoded("slicer_codes", inputs, lambda port, slicer=slicer: f"{slicer}_{port}"))

    # codes that reach the cores without a decoder
    nodes.update({port: logic[port] for port in ("cal", "force_hi", "force_lo", *(f"delay_code{index}" for index in range(6)))})
    return nodes


def core_devices():
    """Suffixes of the slicer_core transistors, as the mismatch draws name them."""
    return {device.name[1:].lower() for device in netlist.read(SLICER_NETLIST)["slicer_core"].transistors}


def pwl_bits(bits, start, period, edge, low, high):
    """PWL points of an NRZ bit stream, low before start, each edge a straight ramp of the given 0-100% time."""
    points = [(0.0, low)]
    level = low
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            moment = start + index * period
            points += [(moment, level), (moment + edge, target)]
            level = target
    return points


def pwl_source(name, node, points, ohm, breakpoints=True):
    """A PWL source behind its resistor.

    Without breakpoints the source is a B source of time. ngspice then steps over its corners
    under the truncation error alone, instead of cutting the step to a tenth at each one.
    """
    if breakpoints:
        text = " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)
        source = f"V{name} {node}_src 0 PWL({text})"
    else:
        # pwl() extrapolates past its last point, so hold the last level
        held = [*points, (points[-1][0] + HOLD, points[-1][1])]
        text = ", ".join(f"{time * 1e12:.3f}p,{volts:.4f}" for time, volts in held)
        source = f"B{name} {node}_src 0 V=pwl(time, {text})"
    return f"{source}\nR{name} {node}_src {node} {ohm}"


def clock_points(delay, period, edge, low, high, stop):
    """PWL points of a clock of 50% duty cycle up to stop, its first rising edge at delay."""
    points = [(0.0, low)]
    start = delay
    while start < stop:
        points += [(start, low), (start + edge, high), (start + period / 2, high),
                   (start + period / 2 + edge, low)]
        start += period
    return points if points[1][0] > 0 else points[1:]


def clock_source(name, node, vdd, delay, period, edge, ohm, inverted=False, stop=None):
    """A clock behind its resistor; given a stop, it is written without breakpoints."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    if stop is not None:
        return pwl_source(name, node, clock_points(delay, period, edge, low, high, stop), ohm,
                          breakpoints=False)
    width = period / 2 - edge
    return (f"V{name} {node}_src 0 PULSE({low} {high} {delay * 1e12:.3f}p {edge * 1e12:.3f}p "
            f"{edge * 1e12:.3f}p {width * 1e12:.3f}p {period * 1e12:.3f}p)\n"
            f"R{name} {node}_src {node} {ohm}")


DRIVER_ENABLES = ["en_base", "en_baseb", *(f"en_pd{index}" for index in range(5)),
                  *(f"en_pu{index}b" for index in range(5))]

# the controller's driver enable, outside the lane logic, holds the driver on
DRIVER_ENABLE = 1


def lane_ports():
    """lane_core's ports, which the deck's nodes take by name."""
    return cells()["lane_core"].ports


@dataclass(frozen=True)
class Stimulus:
    """Bits sent on the three lines, bit n of each leaving its TX pad at first_bit + n*UI."""

    words: int
    victim: np.ndarray
    left: np.ndarray
    right: np.ndarray
    first_bit: float
    stop: float


def stimulus(words, timing):
    count = words * 8
    first_bit = FIRST_WORD + timing.tx_launch
    return Stimulus(words=words, victim=prbs7(count, VICTIM_SEED), left=prbs9(count, LEFT_SEED),
                    right=prbs7_reciprocal(count, RIGHT_SEED), first_bit=first_bit,
                    stop=first_bit + count * UI + TAIL)


def deck(corner, codes, timing, stim, seed=LANE_SEED):
    """The lane deck at this corner: models, cells, parents, bench sources and codes.

    The supplies ramp from zero and the run starts from zero volts (uic), because the lane's
    operating point does not solve reliably (see the design notes).
    """
    vdd = corner.vdd
    lines = [f"* Cosfex lane at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / part}" for part in
              ("channel/channel.sp", "analog/transmitter.sp", "analog/receiver.sp", "analog/lane.sp")]

    # supplies
    supply = f"PWL(0 0 {SUPPLY_RAMP * 1e12:.0f}p {vdd})"
    lines += [f"V{name} v{name} 0 {supply}" for name in ("tx", "rx", "ck", "nb")] + ["Vss vss 0 0"]

    # Write every bench source without breakpoints. About 90 source corners a nanosecond each cut
    # the step to 0.2 ps, which cost 45% more time points than the 2 ps maximum step alone; the
    # lane run at tt kept its eye within 0.3 mV without them.
    stop = stim.stop

    # transmit clocks and reset
    lines.append(clock_source("ck8", "ck8", vdd, 0.0, CLOCK, CLOCK_EDGE, CLOCK_OHM, stop=stop))
    lines.append(clock_source("ck8b", "ck8b", vdd, 0.0, CLOCK, CLOCK_EDGE, CLOCK_OHM, inverted=True,
                              stop=stop))
    reset = [(0.0, vdd), (RESET_END, vdd), (RESET_END + CLOCK_EDGE, 0.0)]
    lines.append(pwl_source("txreset", "txreset", reset, DATA_OHM, breakpoints=False))
    lines.append(pwl_source("rxreset", "rx_divider_reset", reset, DATA_OHM, breakpoints=False))

    # data words, d0 first, one word every 500 ps
    word_bits = stim.victim.reshape(-1, 8)
    for index in range(8):
        lines.append(pwl_source(f"d{index}", f"tx_d{index}",
                                pwl_bits(word_bits[:, index], FIRST_WORD, WORD, DATA_EDGE, 0.0, vdd),
                                DATA_OHM, breakpoints=False))

    # neighbours, each bit at its pad with the victim's
    for name, bits in (("left", stim.left), ("right", stim.right)):
        points = pwl_bits(bits, stim.first_bit - PAD_LAG - LINE_EDGE / 2, UI, LINE_EDGE, 0.0, vdd)
        lines.append(pwl_source(name, f"{name}_near", points, LINE_OHM, breakpoints=False))
    lines += ["Rleft_far left_far vnb 40", "Rright_far right_far vnb 40"]

    # hang the neighbours' own canceller banks on the victim pad
    lines += bus.bank_lines("xlane.pad_rx", "left_far", "right_far", codes, vdd)

    # forwarded clock, push-pull through 40 ohm, and rx_clock_enable held high for the run
    lines.append(clock_source("wck", "wck_near", vdd, timing.wck_phase, CLOCK, WCK_EDGE, LINE_OHM,
                              stop=stop))
    lines.append(clock_source("wckb", "wckb_near", vdd, timing.wck_phase, CLOCK, WCK_EDGE, LINE_OHM,
                              inverted=True, stop=stop))
    lines.append(f"Vckenable rx_clock_enable 0 {vdd}")

    # codes as DC levels, as the cells' own decoders give them
    nodes = lane_nodes(codes)
    lines += [f"Vc_{node} {node} 0 {vdd if bit else 0}" for node, bit in nodes.items()]

    # Start each threshold at its code's level, because its 300 fF would take 6 ns at ss to
    # charge through the ladder after the supply ramp.
    levels = {"thr_hi": codes.thr_hi, "thr_lo": codes.thr_lo, "thr_err": codes.thr_err}
    lines.append(".ic " + " ".join(f"v(xlane.xrx.{name})={dac_level(code, vdd):.4f}"
                                   for name, code in levels.items()))

    # the lane at the decoded levels
    lines.append(f"Xlane {' '.join(lane_ports())} lane_core")

    # seeded slicer mismatch on the slicer cores, then the run from a supply ramp
    kept = core_devices()
    draws = {slicer: {suffix: value for suffix, value in values.items() if suffix in kept}
             for slicer, values in mismatch.draw(SLICER_NETLIST, seed, slicers=SLICERS).items()}
    # A 1 Gohm shunt on every node gives each a DC path. No shunt capacitance: 0.1 fF on every
    # node slowed the clock path by 11.5 ps at tt. KLU takes about a sixth off the run.
    lines.append(".option rshunt=1e9 klu")
    lines.append(".save " + " ".join(SAVED))
    control = [".control", *mismatch.alter_lines(draws, "xlane.xrx"),
               f"tran {MAX_STEP * 1e12:.1f}p {stim.stop * 1e12:.1f}p 0 {MAX_STEP * 1e12:.1f}p uic",
               f"write lane.raw {' '.join(SAVED)}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def simulate(corner, codes, timing, words=WORDS, seed=LANE_SEED):
    """Write and run the lane deck. Returns the stimulus and the finished run."""
    stim = stimulus(words, timing)
    print(f"lane: corner {corner.name}, {stim.words} words, stop {stim.stop * 1e9:.2f} ns", flush=True)
    run = spice.run(corner.sub("lane"), "lane", deck(corner, codes, timing, stim, seed), raw="lane.raw",
                    report=print)
    return stim, run


def pattern_delay(time, wave, bits, first_bit, level, h1=0.0, first=1, step=0.5e-12, span=1.5e-9):
    """Delay after first_bit of the middle of the widest span over which the wave shows the bits.

    Bit n is read at first_bit + delay + (n + 1/2)*UI, against level, less h1 for a one before
    it and plus h1 for a zero (the DFE's own decision), for every n from first on. Each trial
    delay on a grid of step over [0, span) counts its misses, and the middle of the longest run
    of trials with the fewest misses is returned with that count.
    """
    bits = np.asarray(bits)
    index = np.arange(first, bits.size)
    index = index[first_bit + span + (index + 1) * UI < time[-1]]
    if index.size < 64:
        raise LaneError(f"only {index.size} bits lie inside the waveform")
    trials = np.arange(0.0, span, step)
    moments = first_bit + trials[:, None] + (index[None, :] + 0.5) * UI
    samples = np.interp(moments, time, wave) - h1 * (2.0 * bits[index - 1] - 1.0)
    misses = np.count_nonzero((samples > level) != bits[index], axis=1)

    # middle of the longest run at the fewest misses
    best = np.flatnonzero(misses == misses.min())
    runs = np.split(best, np.flatnonzero(np.diff(best) != 1) + 1)
    longest = max(runs, key=len)
    return float(trials[longest].mean()), int(misses.min()), index.size


@dataclass(frozen=True)
class Arrival:
    """Measured timing of the run, in seconds from the first word's bench edge.

    launch is the victim's first bit at its TX pad, arrival the centre of its eye at rx_in less
    half a UI, and the neighbours' launches are taken at their near-end pads.
    """

    launch: float
    arrival: float
    left: float = float("nan")
    right: float = float("nan")

    @property
    def flight(self):
        return self.arrival - self.launch

    def bit_seen(self, instants):
        """Index of the sent bit whose eye centre at rx_in lies nearest to each instant."""
        return np.rint((np.asarray(instants) - FIRST_WORD - self.arrival) / UI - 0.5).astype(int)


def measure_arrival(time, vectors, stim, start):
    """Launch delays at the three near-end pads and eye centre at rx_in, fitted to the bits after start."""
    first = int(math.ceil((start - stim.first_bit) / UI))
    launches = {}
    for name, node, bits in (("victim", "xlane.pad_tx", stim.victim), ("left", "left_near", stim.left),
                             ("right", "right_near", stim.right)):
        pad = vectors[f"v({node})"]
        settled = pad[time > start]
        middle = (settled.min() + settled.max()) / 2
        launches[name], misses, count = pattern_delay(time, pad, bits, FIRST_WORD, middle, first=first)
        if misses > count // 50:
            raise LaneError(f"the {name} TX pad does not show its bits ({misses} of {count} miss at best)")
    rx_in = vectors["v(xlane.xrx.rx_in)"]
    level, tap = cursor_fit(time, rx_in, stim.victim, FIRST_WORD, first)
    arrival, misses, count = pattern_delay(time, rx_in, stim.victim, FIRST_WORD, level, tap, first=first)
    if misses > count // 50:
        raise LaneError(f"rx_in does not show the victim's bits ({misses} of {count} miss at best)")
    return Arrival(launch=launches["victim"], arrival=arrival, left=launches["left"], right=launches["right"])


def cursor_fit(time, wave, bits, first_bit, first, step=1e-12, span=1.5e-9):
    """Middle level and first post-cursor of the wave at the delay where it best follows the bits.

    The levels come from the wave itself, not from the thresholds, so that a threshold outside
    the eye still leaves the timing measurable.
    """
    bits = np.asarray(bits)
    index = np.arange(first, bits.size)
    index = index[first_bit + span + (index + 1) * UI < time[-1]]
    symbols = 2.0 * bits[index] - 1.0
    trials = np.arange(0.0, span, step)
    samples = np.interp(first_bit + trials[:, None] + (index[None, :] + 0.5) * UI, time, wave)
    best = int(np.argmax((samples - samples.mean(axis=1, keepdims=True)) @ symbols))
    design = np.column_stack([np.ones(index.size), symbols, 2.0 * bits[index - 1] - 1.0])
    level, cursor, tap = np.linalg.lstsq(design, samples[best], rcond=None)[0]
    if cursor <= 0:
        raise LaneError("rx_in does not follow the victim's bits at any delay")
    return float(level), float(tap)


def word_instants(time, vectors, vdd, capture, aperture):
    """Effective sampling instant of each of q0..q7, one row per capture edge.

    Counted in cko cycles from a rising edge n at which ck4 rises: dfe_select holds the even
    decision of edge n from n + 1/2 to n + 3/2 and the odd one (ckob, n + 1/2) from n + 1 to
    n + 2. The deserialiser retimes odd on the ck8 falling edge and takes four-bit groups at each
    ck4 falling edge, n + 1: the odd decision of n - 2, the even of n - 1, the odd of n - 1 and
    the even of n. Its ck2 stage moves q1..q7 at a ck2 falling edge, the halves taken at the
    ck2 edges before it, and q0 one ck2 cycle later, so the outputs that change at the ck2
    falling edge m + 2 and are read at the ck2 rising edge m + 4 hold the decisions of cko
    edges m - 4 to m - 1 in time order. The RX divider moves ck2 on a cko rising edge, so q_j
    at a capture edge holds the decision of the slicer clock crossing 16 - j UI before the last
    cko rising edge ahead of it: even j on cko, odd j on ckob. The slicer sees rx_in at its
    clock crossing plus the aperture offset.
    """
    even = crossings(time, vectors["v(xlane.xrx.cko)"], vdd / 2, "rising")
    odd = crossings(time, vectors["v(xlane.xrx.ckob)"], vdd / 2, "rising")
    rows = []
    for edge in capture:
        before = np.flatnonzero(even < edge)
        if before.size < 9:
            raise LaneError(f"fewer than 8 cko cycles before the capture edge at {edge * 1e9:.3f} ns")
        first = even[before[-1] - 8:before[-1] - 4]
        later = [odd[np.flatnonzero(odd > moment)[0]] if np.any(odd > moment) else np.nan for moment in first]
        row = np.empty(8)
        row[0::2], row[1::2] = first, later
        if not np.all(np.diff(row) > 0.6 * UI) or not np.all(np.diff(row) < 1.4 * UI):
            raise LaneError(f"the slicer clocks before {edge * 1e9:.3f} ns do not alternate one UI apart")
        rows.append(row + aperture)
    return np.array(rows), float(np.median(capture - even[np.searchsorted(even, capture) - 1]))


def designed_latency(arrival, instants):
    """Latency at which the received bits must match the victim's, from the design and the run.

    Received bit k is q_j of captured word p (k = 8p + j) and is compared with sent bit
    k + latency. instants holds the effective sampling instant of each q_j, one row a word, as
    the deserialiser's design gives them (word_instants). Bit n of the victim leaves the TX pad
    at FIRST_WORD + launch + n UI, with the launch delay measured at the pad in this run, and
    reaches the centre of its eye at rx_in one flight time later, also measured in this run.
    Each instant sees the bit whose eye centre lies nearest, so the designed latency is the bit
    that q0 of the first word sees. The bits seen must run on one a UI, or the mapping is wrong.
    """
    seen = arrival.bit_seen(np.asarray(instants).reshape(-1))
    if not np.array_equal(np.diff(seen), np.ones(seen.size - 1, int)):
        raise LaneError("consecutive word outputs do not see consecutive sent bits")
    return int(seen[0])


def captured_words(time, vectors, vdd, capture):
    """rx_q0..rx_q7 read at each capture edge, each checked to sit near a rail and hold over +-STABLE."""
    low, high = RAIL_FRACTION * vdd, (1 - RAIL_FRACTION) * vdd
    columns = []
    for index in range(8):
        name = f"v(rx_q{index})"
        wave = vectors[name]
        values = interpolate(time, wave, capture)
        for edge, value in zip(capture, values):
            if low < value < high:
                raise LaneError(f"rx_q{index} reads {value * 1e3:.0f} mV at the capture edge at "
                                f"{edge * 1e9:.3f} ns, not within {RAIL_FRACTION:.0%} of a rail")

            # check no crossing of VDD/2 around the edge
            inside = (time > edge - STABLE) & (time < edge + STABLE)
            around = np.concatenate([interpolate(time, wave, [edge - STABLE, edge + STABLE]), wave[inside]])
            if np.any((around > vdd / 2) != (value > vdd / 2)):
                raise LaneError(f"rx_q{index} crosses VDD/2 within {STABLE * 1e12:.0f} ps of the capture "
                                f"edge at {edge * 1e9:.3f} ns")
        bits = (values > vdd / 2).astype(np.uint8)
        if bits.min() == bits.max():
            raise LaneError(f"rx_q{index} stays at {bits[0]} over all {bits.size} captured words")
        columns.append(bits)
    return np.column_stack(columns)


def check_bits(stim, received, designed):
    """Compare the received bits with the victim's within one word of the designed latency.

    Fails when either neighbour's stream, at any latency, fits as well as or better than the
    victim's.
    """
    latest = stim.victim.size - received.size
    latencies = range(max(designed - 8, 0), min(designed + 8, latest) + 1)
    if designed - 8 < 0 or designed + 8 > latest:
        raise LaneError(f"the designed latency {designed} leaves no full word of search inside "
                        f"the {stim.victim.size} bits sent")
    victim, _ = bitcompare.fewest_errors(stim.victim, received, latencies)
    fits = {}
    for name, stream in (("left", stim.left), ("right", stim.right)):
        errors, latency = bitcompare.fewest_errors(stream, received, range(stream.size - received.size + 1))
        fits[name] = errors
        if errors <= victim:
            raise LaneError(f"the received bits fit the {name} neighbour's stream at latency {latency} "
                            f"with {errors} errors, no worse than the victim's {victim}")
    return bitcompare.compare(stim.victim, received, latencies, min_bits=254), fits


def phase_positions(bits_seen, phase):
    """PRBS7 positions that one phase's samples cover."""
    return np.unique(np.asarray(bits_seen)[phase] % PRBS7_PERIOD)


@dataclass(frozen=True)
class Result:
    found: bitcompare.Comparison
    designed: int
    neighbour_errors: dict
    arrival: Arrival
    ck2_delay: float
    eye: conditioned.Eye
    margin: conditioned.Margin
    instants: int
    energy: supplyenergy.Energy
    thresholds: dict
    wck_termination_pj: float


def measure(vdd, timing, stim, raw):
    """Bits, eye, margin and energy of a lane run."""
    time, vectors = read_raw(raw, REQUIRED)
    if time[-1] < stim.stop * 0.999:
        raise LaneError(f"the transient stopped at {time[-1] * 1e9:.3f} ns, not {stim.stop * 1e9:.3f} ns")
    start = stim.first_bit + SETTLE

    # thresholds in place over the settled run
    window = time > start
    thresholds = {name: float(np.mean(vectors[f"v(xlane.xrx.{name})"][window]))
                  for name in ("thr_hi", "thr_lo", "thr_err")}
    vref = (thresholds["thr_hi"] + thresholds["thr_lo"]) / 2
    h1 = (thresholds["thr_hi"] - thresholds["thr_lo"]) / 2
    arrival = measure_arrival(time, vectors, stim, start)
    if abs(arrival.launch - timing.tx_launch) > LAUNCH_TOLERANCE:
        raise LaneError(f"the TX pad launches at {arrival.launch * 1e12:.1f} ps, not at the "
                        f"{timing.tx_launch * 1e12:.1f} ps that launched the neighbours")
    for name in ("left", "right"):
        skew = getattr(arrival, name) - arrival.launch
        if abs(skew) > LAUNCH_TOLERANCE:
            raise LaneError(f"the {name} neighbour reaches its pad {skew * 1e12:+.1f} ps from the victim")

    # words whose bits were all sampled after start
    capture = crossings(time, vectors["v(rx_clk2)"], vdd / 2, "rising")
    capture = capture[(capture > start) & (capture < time[-1] - STABLE)]
    instants, ck2_delay = word_instants(time, vectors, vdd, capture, timing.aperture)
    kept = instants[:, 0] > start
    instants, capture = instants[kept][:COMPARE_WORDS], capture[kept][:COMPARE_WORDS]
    if capture.size < COMPARE_WORDS:
        raise LaneError(f"only {capture.size} words were captured after the settling time, "
                        f"{COMPARE_WORDS} are needed")
    received = bitcompare.words_to_bits(captured_words(time, vectors, vdd, capture))
    designed = designed_latency(arrival, instants)
    found, fits = check_bits(stim, received, designed)

    # conditioned eye at the effective sampling instants
    even = crossings(time, vectors["v(xlane.xrx.cko)"], vdd / 2, "rising") + timing.aperture
    odd = crossings(time, vectors["v(xlane.xrx.ckob)"], vdd / 2, "rising") + timing.aperture
    end = min(start + EYE_UI * UI, time[-1] - 2 * UI, FIRST_WORD + arrival.arrival + stim.victim.size * UI)
    even, odd = even[(even > start) & (even < end)], odd[(odd > start) & (odd < end)]
    both = np.sort(np.concatenate([even, odd]))
    phase_of_sample = np.isin(both[1:], odd).astype(int)
    seen = arrival.bit_seen(both)
    for label, index in (("even", 0), ("odd", 1)):
        covered = phase_positions(seen[1:], phase_of_sample == index)
        if covered.size != PRBS7_PERIOD:
            raise LaneError(f"the {label} phase samples {covered.size} of the {PRBS7_PERIOD} PRBS7 "
                            f"positions in {both.size} UI; extend the run")
    if seen[0] < 1 or seen[-1] >= stim.victim.size:
        raise LaneError("the eye window samples bits that were not sent")
    bit_of = dict(zip(both, stim.victim[seen]))
    even_bits = np.array([bit_of[moment] for moment in even])
    odd_bits = np.array([bit_of[moment] for moment in odd])
    rx_in = vectors["v(xlane.xrx.rx_in)"]
    eye = conditioned.conditioned_eye(time, rx_in, even, odd, even_bits, odd_bits, vref, h1, ui=UI)
    margin = conditioned.threshold_margin(time, rx_in, even, odd, even_bits, odd_bits,
                                          vectors["v(xlane.xrx.thr_hi)"], vectors["v(xlane.xrx.thr_lo)"])

    # energy over whole words from the settling time, while the TX still sends
    words = int((min(time[-1], stim.first_bit + stim.victim.size * UI) - start) // WORD)
    supplies = {name: vectors[f"i({name})"] for name in SUPPLIES}
    used = supplyenergy.supply_energy(time, supplies, {name: vdd for name in SUPPLIES}, start,
                                      start + words * WORD, words * 8)
    termination = sum(supplyenergy.dissipated_energy(time, vectors[leg] - vectors[WCK_TAP],
                                                     vectors[f"i({current})"], start, start + words * WORD)
                      for leg, current in WCK_LEGS.items())
    driver = supplyenergy.source_energy(time, {name: vectors[name] for name in WCK_SOURCES},
                                        {name: vectors[f"i({current})"] for name, current in WCK_SOURCES.items()},
                                        start, start + words * WORD)
    used = supplyenergy.with_dissipation(used, "wck_driver", sum(driver.values()))
    return Result(found=found, designed=designed, neighbour_errors=fits, arrival=arrival,
                  ck2_delay=ck2_delay, eye=eye, margin=margin, instants=both.size, energy=used,
                  thresholds=thresholds, wck_termination_pj=termination)


def report(result, codes, alone, vdd):
    """Print the figures of a measured run."""
    found, eye = result.found, result.eye
    arrival = result.arrival
    print(f"lane: launch {arrival.launch * 1e12:.1f} ps (neighbours {(arrival.left - arrival.launch) * 1e12:+.1f} "
          f"and {(arrival.right - arrival.launch) * 1e12:+.1f} ps), flight {arrival.flight * 1e12:.1f} ps, "
          f"ck2 {result.ck2_delay * 1e12:.1f} ps after its cko edge")
    print(f"lane: designed latency {result.designed} bits, found {found.latency}, "
          f"errors at {list(found.error_positions[:10])}")
    print(f"lane: neighbours fit with {result.neighbour_errors['left']} (left) and "
          f"{result.neighbour_errors['right']} (right) errors")
    print(f"lane: eye over {result.instants} UI, even {eye.height_even * 1e3:.1f} mV {eye.width_even:.3f} UI "
          f"centred {eye.centre_even * 1e12:+.1f} ps, odd {eye.height_odd * 1e3:.1f} mV {eye.width_odd:.3f} UI "
          f"centred {eye.centre_odd * 1e12:+.1f} ps, margin even {result.margin.even * 1e3:.1f} mV, "
          f"odd {result.margin.odd * 1e3:.1f} mV")
    for name, value in result.energy.supply_pj.items():
        print(f"energy_{name}_pj_per_bit = {value / result.energy.bits:.4f}")
    print(f"energy_wck_termination_pj_per_bit = {result.wck_termination_pj / result.energy.bits:.4f}")
    lsb = vdd / 128
    for name in ("thr_hi", "thr_lo", "thr_err"):
        in_place, level = result.thresholds[name], alone[getattr(codes, name)]
        print(f"dac_{name}_in_place_mv = {in_place * 1e3:.2f}")
        print(f"dac_{name}_alone_mv = {level * 1e3:.2f}")
        print(f"dac_{name}_shift_lsb = {(in_place - level) / lsb:.3f}")
    print(f"latency_offset_bits = {found.latency - result.designed}")
    print(f"bit_errors = {found.bit_errors}")
    print(f"bits_compared = {found.bits_compared}")
    print(f"eye_height_mv = {eye.height * 1e3:.2f}")
    print(f"eye_margin_mv = {result.margin.worst * 1e3:.2f}")
    print(f"phase_offset_even_mv = {result.margin.offset_even * 1e3:.2f}")
    print(f"phase_offset_odd_mv = {result.margin.offset_odd * 1e3:.2f}")
    print(f"phase_offset_difference_mv = {result.margin.offset_difference * 1e3:.2f}")
    if abs(result.margin.offset_difference) > PHASE_OFFSET_BUDGET:
        print(f"lane: the odd opening sits {result.margin.offset_difference * 1e3:+.2f} mV from the even one "
              f"against the thresholds, outside the budget of {PHASE_OFFSET_BUDGET * 1e3:.0f} mV")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"energy_pj_per_bit = {result.energy.pj_per_bit:.4f}")
