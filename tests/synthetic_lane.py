"""Synthetic lane raw files"""

from dataclasses import dataclass, field

import numpy as np

from cosfex import lane

VDD = 0.7
VREF = 0.525
HALF_EYE = 0.060
TAP = 0.025
FLIGHT = 0.7e-9
FLAT = 0.4
CK2_DELAY = 30e-12
EDGE = 10e-12
CURRENTS = {"vtx": 1e-3, "vrx": 6e-3, "vck": 9e-3}
WCK_VOLTS = 0.18
WCK_OHM = 40.0
WCK_SOURCE_OHM = 100.0
TIMING = lane.Timing(tx_launch=540e-12, aperture=5e-12)


@dataclass
class Variant:
    """What the synthetic lane gets wrong, if anything."""

    q_stream: str = "victim"
    rx_stream: str = "victim"
    stuck: dict = field(default_factory=dict)
    mid_rail: tuple = ()
    thr_lo_shift: float = 0.0
    supply_names: dict = field(default_factory=dict)
    odd_shift: float = 0.0


def steps(time, moments, levels, edge, start):
    """Piecewise-constant levels that change at moments with linear edges."""
    wave = np.full(time.shape, float(start))
    previous = float(start)
    for moment, level in zip(moments, levels):
        if level == previous:
            continue
        ramp = np.clip((time - (moment - edge / 2)) / edge, 0.0, 1.0)
        wave += (level - previous) * ramp
        previous = level
    return wave


def bit_waveform(time, bits, centres, values, flat):
    """A wave that holds values[n] over the middle flat fraction of bit n and ramps between."""
    half = flat * lane.UI / 2
    points_time = np.column_stack([centres - half, centres + half]).reshape(-1)
    points_value = np.repeat(values, 2)
    return np.interp(time, points_time, points_value)


def write_raw(path, time, vectors):
    names = list(vectors)
    header = ["Title: synthetic lane", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {time.size}", "Variables:",
              "\t0\ttime\ttime"]
    header += [f"\t{index + 1}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([time, *[vectors[name] for name in names]]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def lane_raw(path, variant=Variant(), timing=TIMING):
    """Write a lane raw file of a clean synthetic lane with the given fault. Returns the stimulus."""
    stim = lane.stimulus(lane.WORDS, timing)
    streams = {"victim": stim.victim, "left": stim.left, "right": stim.right}
    time = np.arange(0.0, stim.stop + 50e-12, 1e-12)
    arrival = lane.FIRST_WORD + timing.tx_launch + FLIGHT
    count = stim.victim.size
    index = np.arange(count)
    vectors = {}

    # pads and rx_in
    sent = stim.victim.astype(float)
    vectors["v(xlane.pad_tx)"] = steps(time, stim.first_bit + index * lane.UI, VDD / 2 + sent * VDD / 2,
                                       EDGE, VDD)
    for name in ("left", "right"):
        bits = streams[name].astype(float)
        vectors[f"v({name}_near)"] = steps(time, stim.first_bit + index * lane.UI, VDD / 2 + bits * VDD / 2,
                                           EDGE, VDD)
    received = streams[variant.rx_stream].astype(float)
    symbols, previous = 2 * received - 1, 2 * np.concatenate([[0.0], received[:-1]]) - 1
    centres = arrival + (index + 0.5) * lane.UI
    shift = np.where(index % 2 == 1, variant.odd_shift, 0.0)
    vectors["v(xlane.xrx.rx_in)"] = bit_waveform(time, received, centres,
                                                 VREF + HALF_EYE * symbols + TAP * previous + shift, FLAT)
    vectors["v(xlane.xrx.thr_hi)"] = np.full(time.shape, VREF + TAP)
    vectors["v(xlane.xrx.thr_lo)"] = np.full(time.shape, VREF - TAP + variant.thr_lo_shift)
    vectors["v(xlane.xrx.thr_err)"] = np.full(time.shape, VREF + 0.1)

    # slicer clocks, the effective instant of cko edge m at the centre of bit 2m
    edges = arrival + (2 * np.arange(-8, count // 2 + 8) + 0.5) * lane.UI - timing.aperture
    edges = edges[edges > 0.2e-9]
    rising = np.column_stack([edges, edges + lane.UI]).reshape(-1)
    cko_levels = np.tile([VDD, 0.0], edges.size)
    vectors["v(xlane.xrx.cko)"] = steps(time, rising, cko_levels, EDGE, 0.0)
    vectors["v(xlane.xrx.ckob)"] = VDD - vectors["v(xlane.xrx.cko)"]
    first_bit_of = np.rint((edges + timing.aperture - arrival) / lane.UI - 0.5).astype(int)

    # RX word clock on every fourth cko edge, words out at its falling edges
    ck2_moments, ck2_levels, word_moments, words = [], [], [], []
    for number, (edge, bit) in enumerate(zip(edges, first_bit_of)):
        if number % 4 == 0:
            ck2_moments.append(edge + CK2_DELAY)
            ck2_levels.append(VDD)
        elif number % 4 == 2:
            ck2_moments.append(edge + CK2_DELAY)
            ck2_levels.append(0.0)
            # the word that the next rising edge reads, from the cko edge 8 cycles before it
            first = bit + 4 - 16
            stream = streams[variant.q_stream]
            words.append([stream[first + j] if 0 <= first + j < count else 0 for j in range(8)])
            word_moments.append(edge + CK2_DELAY + 20e-12)
    vectors["v(rx_clk2)"] = steps(time, ck2_moments, ck2_levels, EDGE, 0.0)
    words = np.array(words, dtype=float)
    for output in range(8):
        levels = words[:, output] * VDD
        if output in variant.stuck:
            levels[:] = variant.stuck[output] * VDD
        if output in variant.mid_rail:
            levels = VDD / 2 + np.where(words[:, output] > 0, 0.01, -0.01)
        vectors[f"v(rx_q{output})"] = steps(time, word_moments, levels, EDGE, 0.0)

    # supplies, and the WCK legs at +-WCK_VOLTS about their centre tap
    for name, current in CURRENTS.items():
        vectors[f"i({variant.supply_names.get(name, name)})"] = np.full(time.shape, -current)
    vectors[lane.WCK_TAP] = np.full(time.shape, VDD / 2)
    for sign, (leg, current) in zip((1, -1), lane.WCK_LEGS.items()):
        across = sign * WCK_VOLTS * np.sign(np.sin(2 * np.pi * time / lane.CLOCK) + 1e-9)
        vectors[leg] = VDD / 2 + across
        vectors[f"i({current})"] = across / WCK_OHM

    # WCK sources switching between 0 and VDD into a load held at VDD/2
    for inverted, (source, current) in zip((False, True), lane.WCK_SOURCES.items()):
        high = (np.sin(2 * np.pi * time / lane.CLOCK) + 1e-9 > 0) != inverted
        vectors[source] = np.where(high, VDD, 0.0)
        vectors[f"i({current})"] = (vectors[source] - VDD / 2) / WCK_SOURCE_OHM
    write_raw(path, time, vectors)
    return stim
