#!/usr/bin/env python3
"""Slicer aperture from a data-edge sweep"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosfex import spice  # noqa: E402
from cosfex.raw import crossings, interpolate, read_raw  # noqa: E402
from find_codes import write_setup  # noqa: E402

PERIOD = 125e-12
UI = 62.5e-12
FIRST_EDGE = 500e-12
OFFSETS = np.arange(-90e-12, 40.5e-12, 1e-12)
CLOCK_EDGE = 12e-12
DATA_EDGE = 25e-12
DATA_OHM = 150.0
SWING = 0.1


def deck(corner):
    """One slicer, a data pulse of 1 UI each cycle, its rising edge stepped against the clock."""
    vdd = corner.vdd
    vref = 0.75 * vdd
    low, high = vref - SWING, vref + SWING
    points = [(0.0, low)]
    for index, offset in enumerate(OFFSETS):
        rise = FIRST_EDGE + index * PERIOD + offset - DATA_EDGE / 2
        fall = rise + UI
        points += [(rise, low), (rise + DATA_EDGE, high), (fall, high), (fall + DATA_EDGE, low)]
    text = " ".join(f"{time * 1e12:.3f}p {volts:.4f}" for time, volts in points)
    stop = FIRST_EDGE + OFFSETS.size * PERIOD + PERIOD
    width = PERIOD / 2 - CLOCK_EDGE
    return "\n".join([
        f"* Slicer aperture sweep at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vref ref 0 {vref:.4f}",
        "Rref ref thr 1.2k",
        "Cref thr vss 300f",
        f"Vdata data_src 0 PWL({text})",
        f"Rdata data_src in {DATA_OHM}",
        f"Vclk clk_src 0 PULSE(0 {vdd} {FIRST_EDGE * 1e12 - CLOCK_EDGE * 1e12 / 2:.3f}p "
        f"{CLOCK_EDGE * 1e12:.3f}p {CLOCK_EDGE * 1e12:.3f}p {width * 1e12:.3f}p {PERIOD * 1e12:.3f}p)",
        "Rclk clk_src clk 30",
        "Xslicer in thr clk vss vss vss vss vss vss vss q qb vdd vss slicer",
        # load q and qb as the DFE mux and its dummy do
        "Nlq lq q vss vss nmos_lvt l=20n nfin=2",
        "Nlqp lq q vdd vdd pmos_lvt l=20n nfin=2",
        "Nlqb lqb qb vss vss nmos_lvt l=20n nfin=2",
        "Nlqbp lqb qb vdd vdd pmos_lvt l=20n nfin=2",
        ".control",
        f"tran 0.5p {stop * 1e12:.1f}p 0 0.5p",
        "write aperture.raw v(in) v(thr) v(clk) v(q)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def aperture(raw, vdd):
    """Offsets of the data edge at which the decision flips, rising and falling, from the clock crossing."""
    time, vectors = read_raw(raw, ["v(in)", "v(thr)", "v(clk)", "v(q)"])
    clock = crossings(time, vectors["v(clk)"], vdd / 2, "rising")
    clock = clock[clock > FIRST_EDGE - PERIOD / 2][:OFFSETS.size]
    if clock.size != OFFSETS.size:
        sys.exit(f"aperture_sweep: {clock.size} clock edges where {OFFSETS.size} are needed")

    # measure each data edge at the slicer pin, against the threshold
    difference = vectors["v(in)"] - vectors["v(thr)"]
    rises = crossings(time, difference, 0.0, "rising")
    falls = crossings(time, difference, 0.0, "falling")
    rise_offset = np.array([rises[np.argmin(np.abs(rises - edge - offset))] - edge
                            for edge, offset in zip(clock, OFFSETS)])
    fall_offset = np.array([falls[np.argmin(np.abs(falls - edge - offset - UI))] - edge
                            for edge, offset in zip(clock, OFFSETS)])
    decisions = interpolate(time, vectors["v(q)"], clock + 0.85 * PERIOD) > vdd / 2

    # find where the decision flips: a rising edge before the aperture gives a one
    flips = np.flatnonzero(np.diff(decisions.astype(int)))
    if flips.size != 2:
        sys.exit(f"aperture_sweep: the decision flips {flips.size} times, not twice: "
                 f"{''.join('1' if bit else '0' for bit in decisions)}")
    first, second = flips
    falling = (fall_offset[first] + fall_offset[first + 1]) / 2
    rising = (rise_offset[second] + rise_offset[second + 1]) / 2
    return rising, falling


def main():
    parser = argparse.ArgumentParser(description="Aperture offset of the lane slicer at one corner")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "aperture" / arguments.corner
    corner = write_setup(arguments.corner, folder)
    print(f"aperture_sweep: {OFFSETS.size} data edges at {arguments.corner}", flush=True)
    run = spice.run(folder, "aperture", deck(corner), raw="aperture.raw")
    rising, falling = aperture(run.raw, corner.vdd)
    print(f"rising_edge_ps = {rising * 1e12:.2f}")
    print(f"falling_edge_ps = {falling * 1e12:.2f}")
    print(f"aperture_ps = {(rising + falling) / 2 * 1e12:.2f}")


if __name__ == "__main__":
    main()
