#!/usr/bin/env python3
"""Lane run plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosfex import lane  # noqa: E402
from cosfex.bench import read_codes  # noqa: E402
from cosfex import eye as conditioned  # noqa: E402
from cosfex.codes import dac_level  # noqa: E402
from cosfex.raw import crossings, read_raw  # noqa: E402


def clock_synchronous(time, rx_in, instants, offsets, stim, arrival):
    """Level of rx_in at each offset from the instants that the bits do not explain.

    At every offset the samples are fitted by least squares to the victim's bits two before to
    eight after the bit each instant sees, the neighbours' bits three either side, and a constant,
    which is returned.
    """
    seen = arrival.bit_seen(instants)
    columns = [2.0 * stim.victim[seen - k] - 1 for k in range(-2, 9)]
    for stream in (stim.left, stim.right):
        columns += [2.0 * stream[seen - k] - 1 for k in range(-3, 4)]
    design = np.column_stack([*columns, np.ones(instants.size)])
    samples = np.interp(instants[None, :] + offsets[:, None], time, rx_in)
    return np.linalg.lstsq(design, samples.T, rcond=None)[0][-1]


def main():
    parser = argparse.ArgumentParser(description="Plot rx_in, thresholds, word outputs and eye of a lane run")
    parser.add_argument("folder", type=Path, help="run folder of bench lane, holding codes.json and lane/lane.raw")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--words", type=int, default=lane.WORDS)
    parser.add_argument("--at", type=float, default=8.0, help="start of the rx_in and word plots, ns")
    arguments = parser.parse_args()

    from matplotlib.figure import Figure

    codes, timing = read_codes(arguments.folder / "codes.json")
    stim = lane.stimulus(arguments.words, timing)
    raw = arguments.folder / "lane" / "lane.raw"
    result = lane.measure(arguments.vdd, timing, stim, raw)
    time, vectors = read_raw(raw, lane.REQUIRED)
    vdd = arguments.vdd
    start = stim.first_bit + lane.SETTLE
    print(f"plot_lane: eye {result.eye.height * 1e3:.1f} mV, margin {result.margin.worst * 1e3:.1f} mV, "
          f"latency {result.found.latency} (designed {result.designed})")

    # rx_in with the effective sampling instants and the thresholds
    lo, hi = arguments.at * 1e-9, arguments.at * 1e-9 + 2e-9
    shown = (time > lo) & (time < hi)
    figure = Figure(figsize=(12, 4), dpi=100, layout="constrained")
    axis = figure.subplots()
    axis.plot(time[shown] * 1e9, vectors["v(xlane.xrx.rx_in)"][shown] * 1e3, color="black", linewidth=1)
    for name, colour in (("thr_hi", "tab:red"), ("thr_lo", "tab:blue")):
        axis.plot(time[shown] * 1e9, vectors[f"v(xlane.xrx.{name})"][shown] * 1e3, color=colour, label=name)
    for name, colour in (("cko", "tab:green"), ("ckob", "tab:purple")):
        instants = crossings(time, vectors[f"v(xlane.xrx.{name})"], vdd / 2, "rising") + timing.aperture
        instants = instants[(instants > lo) & (instants < hi)]
        for moment, bit in zip(instants, stim.victim[result.arrival.bit_seen(instants)]):
            axis.axvline(moment * 1e9, color=colour, linewidth=0.6)
            axis.text(moment * 1e9, axis.get_ylim()[1], str(bit), fontsize=7, ha="center", va="bottom")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("mV")
    axis.set_title(f"rx_in at {arguments.corner}: instants (cko green, ckob purple) and the bit each sees")
    axis.legend(fontsize=8)
    figure.savefig(arguments.folder / "lane_rx_in.png")

    # thresholds over the run
    figure = Figure(figsize=(10, 4), dpi=100, layout="constrained")
    axis = figure.subplots()
    for name, colour in (("thr_hi", "tab:red"), ("thr_lo", "tab:blue"), ("thr_err", "tab:orange")):
        axis.plot(time * 1e9, vectors[f"v(xlane.xrx.{name})"] * 1e3, color=colour, linewidth=0.6, label=name)
        axis.axhline(dac_level(getattr(codes, name), vdd) * 1e3, color=colour, linestyle="--", linewidth=0.8)
    axis.axvspan(start * 1e9, time[-1] * 1e9, color="grey", alpha=0.15)
    axis.set_ylim(dac_level(codes.thr_lo, vdd) * 1e3 - 30, dac_level(codes.thr_err, vdd) * 1e3 + 30)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("mV")
    axis.set_title("thresholds (dashed: code levels, shaded: measured window)")
    axis.legend(fontsize=8)
    figure.savefig(arguments.folder / "lane_thresholds.png")

    # word outputs at their capture edges
    capture = crossings(time, vectors["v(rx_clk2)"], vdd / 2, "rising")
    capture = capture[(capture > lo) & (capture < hi)]
    figure = Figure(figsize=(12, 6), dpi=100, layout="constrained")
    axis = figure.subplots()
    for index in range(8):
        axis.plot(time[shown] * 1e9, vectors[f"v(rx_q{index})"][shown] + index, linewidth=0.8)
        axis.axhline(index + lane.RAIL_FRACTION * vdd, color="grey", linewidth=0.4)
        axis.axhline(index + (1 - lane.RAIL_FRACTION) * vdd, color="grey", linewidth=0.4)
    axis.plot(time[shown] * 1e9, vectors["v(rx_clk2)"][shown] - 1, color="black", linewidth=0.8)
    for edge in capture:
        axis.axvspan((edge - lane.STABLE) * 1e9, (edge + lane.STABLE) * 1e9, color="tab:green", alpha=0.15)
        axis.axvline(edge * 1e9, color="tab:green", linewidth=0.8)
    axis.set_yticks(np.arange(-1, 8) + 0.35, ["rx_clk2"] + [f"rx_q{index}" for index in range(8)])
    axis.set_xlabel("time (ns)")
    axis.set_title("word outputs at their capture edges, +-100 ps shaded, rail bands in grey")
    figure.savefig(arguments.folder / "lane_words.png")

    # clock-synchronous part of rx_in around each phase's sampling instant
    start_eye, end_eye = start, start + lane.EYE_UI * lane.UI
    figure = Figure(figsize=(9, 4), dpi=100, layout="constrained")
    axis = figure.subplots()
    offsets = np.arange(-20e-12, 30e-12, 0.5e-12)
    for name, label, style in (("cko", "even (cko)", "-"), ("ckob", "odd (ckob)", "--")):
        edges = crossings(time, vectors[f"v(xlane.xrx.{name})"], vdd / 2, "rising")
        instants = edges[(edges > start_eye) & (edges < end_eye)] + timing.aperture
        levels = clock_synchronous(time, vectors["v(xlane.xrx.rx_in)"], instants, offsets, stim, result.arrival)
        at_instant = levels[np.argmin(np.abs(offsets))]
        print(f"plot_lane: {label} level at the instant {at_instant * 1e3:.2f} mV")
        axis.plot(offsets * 1e12, levels * 1e3, style, label=f"{label}: {at_instant * 1e3:.1f} mV at the instant")
    axis.axvline(0, color="black", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time from the phase's sampling instant (ps)")
    axis.set_ylabel("rx_in not explained by the bits (mV)")
    axis.set_title("kickback and other clock-synchronous parts of rx_in")
    axis.legend(fontsize=8)
    figure.savefig(arguments.folder / "lane_kickback.png")

    conditioned.plot_eye(result.eye, arguments.folder / "lane_eye.png")
    print(f"plot_lane: plots written to {arguments.folder}")


if __name__ == "__main__":
    main()
