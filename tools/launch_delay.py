#!/usr/bin/env python3
"""TX launch delay from a transmitter run"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosfex import lane, spice  # noqa: E402
from cosfex.raw import read_raw  # noqa: E402
from find_codes import write_setup  # noqa: E402

WORDS = 14


def deck(corner, codes, timing):
    """Transmitter and channel with the lane's sources, the far ends terminated, neighbours idle."""
    vdd = corner.vdd
    stim = lane.stimulus(WORDS, timing)
    lines = [f"* TX launch delay at {corner.name}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / part}" for part in ("channel/channel.sp", "analog/transmitter.sp")]
    supply = f"PWL(0 0 {lane.SUPPLY_RAMP * 1e12:.0f}p {vdd})"
    lines += [f"Vtx vtx 0 {supply}", f"Vnb vnb 0 {supply}", "Vss vss 0 0"]
    lines.append(lane.clock_source("ck8", "ck8", vdd, 0.0, lane.CLOCK, lane.CLOCK_EDGE, lane.CLOCK_OHM))
    lines.append(lane.clock_source("ck8b", "ck8b", vdd, 0.0, lane.CLOCK, lane.CLOCK_EDGE, lane.CLOCK_OHM,
                                   inverted=True))
    reset = [(0.0, vdd), (lane.RESET_END, vdd), (lane.RESET_END + lane.CLOCK_EDGE, 0.0)]
    lines.append(lane.pwl_source("txreset", "txreset", reset, lane.DATA_OHM))
    word_bits = stim.victim.reshape(-1, 8)
    for index in range(8):
        points = lane.pwl_bits(word_bits[:, index], lane.FIRST_WORD, lane.WORD, lane.DATA_EDGE, 0.0, vdd)
        lines.append(lane.pwl_source(f"d{index}", f"d{index}", points, lane.DATA_OHM))
    nodes = lane.code_nodes(codes)
    lines += [f"Vc_{node} {node} 0 {vdd if nodes[node] else 0}" for node in
              ["enable", *[f"code{index}" for index in range(5)]]]
    lines += ["Xtx d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b txreset enable code0 code1 code2 code3 code4 pad_tx vtx vss "
              "transmitter",
              "Xchannel left_near pad_tx right_near left_far pad_rx right_far vss channel",
              "Rleft_near left_near vnb 40", "Rright_near right_near vnb 40",
              "Rleft_far left_far vnb 40", "Rright_far right_far vnb 40", "Rrx pad_rx vnb 40",
              ".option rshunt=1e9 cshunt=1e-16 klu", ".save v(pad_tx)", ".control",
              f"tran {lane.MAX_STEP * 1e12:.1f}p {stim.stop * 1e12:.1f}p 0 {lane.MAX_STEP * 1e12:.1f}p uic",
              "write launch.raw v(pad_tx)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stim


def main():
    parser = argparse.ArgumentParser(description="TX launch delay at one corner, with that corner's driver code")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "launch" / arguments.corner
    corner = write_setup(arguments.corner, folder)
    codes, timing, _ = lane.load_codes(arguments.corner)
    text, stim = deck(corner, codes, timing)
    print(f"launch_delay: {WORDS} words at {arguments.corner}", flush=True)
    run = spice.run(folder, "launch", text, raw="launch.raw")
    time, vectors = read_raw(run.raw, ["v(pad_tx)"])
    pad = vectors["v(pad_tx)"]
    settled = pad[time > 3e-9]
    launch, misses, count = lane.pattern_delay(time, pad, stim.victim, lane.FIRST_WORD,
                                               (settled.min() + settled.max()) / 2, first=24)
    print(f"launch_delay: {misses} of {count} bits miss at the best delay")
    print(f"tx_launch_ps = {launch * 1e12:.1f}")


if __name__ == "__main__":
    main()
