#!/usr/bin/env python3
"""Model against a transistor lane run"""

import argparse
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosfex import blocks, lane  # noqa: E402
from cosfex import eye as conditioned  # noqa: E402
from cosfex.codes import Codes  # noqa: E402
from cosfex.model import Link, Parameters  # noqa: E402
from cosfex.raw import read_raw  # noqa: E402


def shifted(table, shift, step):
    """A response table delayed by shift seconds on its own grid."""
    table = np.asarray(table, dtype=float)
    index = np.arange(table.size) - shift / step
    return np.interp(index, np.arange(table.size), table, left=0.0, right=table[-1])


def model_parameters(corner, blocks_folder, fext_folder, neighbour_launch):
    """The corner's measured victim and FEXT responses on synthetic stand-ins for the rest.

    The lane launches its neighbours at its own launch figure, so the FEXT tables are delayed by
    the difference to the measured TX launch.
    """
    time, vectors = read_raw(blocks_folder / "victim" / "victim.raw", ["v(pad_tx)", "v(rx_in)"])
    edges = blocks.victim_edges(time, vectors["v(pad_tx)"], vectors["v(rx_in)"])
    time, vectors = read_raw(fext_folder / "fext.raw", ["v(rx_in)"])
    responses, _ = blocks.fext_responses(time, vectors["v(rx_in)"])
    shift = neighbour_launch - edges["tx_launch"]
    fext = {side: {edge: blocks.settle(shifted(values, shift, blocks.RESPONSE_STEP), 0.0)
                   for edge, values in tables.items()} for side, tables in responses.items()}
    base = Parameters.synthetic(corner)
    return replace(base, tx_launch=edges["tx_launch"], response_start=blocks.RESPONSE_START,
                   response_step=blocks.RESPONSE_STEP, rx_low=edges["rx_low"],
                   victim_rise=edges["rise"], victim_fall=edges["fall"], fext=fext,
                   cancel={side: {code: {edge: [0.0, 0.0] for edge in ("rise", "fall")}
                                  for code in base.cancel[side]} for side in base.cancel},
                   generated_by="tools/model_vs_lane.py"), edges, shift


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lane", required=True, help="lane run folder with lane.raw")
    parser.add_argument("--blocks", required=True, help="block-run folder with victim/victim.raw")
    parser.add_argument("--fext", required=True, help="FEXT run folder at the lane's canceller codes")
    parser.add_argument("--words", type=int, default=41)
    parser.add_argument("--plot", default=None)
    arguments = parser.parse_args()

    with (ROOT / "codes" / f"lane_{arguments.corner}.toml").open("rb") as handle:
        codes = tomllib.load(handle)
    launch = codes["timing"]["tx_launch_ps"] * 1e-12
    stim = lane.stimulus(codes, arguments.words)
    parameters, edges, shift = model_parameters(arguments.corner, Path(arguments.blocks), Path(arguments.fext),
                                                lane.FIRST_WORD + launch)
    print(f"model: tx_launch {edges['tx_launch'] * 1e12:.1f} ps, FEXT delayed {shift * 1e12:+.1f} ps to the "
          f"lane's neighbour launch, swing {edges['swing'] * 1e3:.1f} mV, rx_low {edges['rx_low'] * 1e3:.1f} mV")

    # transistor waveform and its instants
    time, vectors = read_raw(Path(arguments.lane) / "lane.raw")
    vdd = float(np.max(vectors["v(xlane.xrx.cko)"]))
    start, stop = lane.eye_window(stim, launch)
    even, odd = lane.sampling_instants(time, vectors, vdd, start, stop)
    rx_lane = vectors["v(xlane.xrx.rx_in)"]
    window = (time > start) & (time < stop)
    thr_hi = float(np.mean(vectors["v(xlane.xrx.thr_hi)"][window]))
    thr_lo = float(np.mean(vectors["v(xlane.xrx.thr_lo)"][window]))
    vref, h1 = (thr_hi + thr_lo) / 2, (thr_hi - thr_lo) / 2
    instants = np.sort(np.concatenate([even, odd]))
    ordered, found = lane.align_instants(stim.victim, time, rx_lane, instants, vref)
    bit_of = dict(zip(instants, ordered))

    # model at the same bits
    link = Link(parameters, noise=0.0, jitter=0.0)
    count = stim.victim.size
    link.launch(stim.victim, stim.left[:count], stim.right[:count])
    dense = np.arange(start - 2 * lane.UI, min(stop + 2 * lane.UI, link.covered_until() - 1e-12), 0.25e-12)
    rx_model = link.waveform(dense, Codes())
    rx_lane_dense = np.interp(dense, time, rx_lane)

    # eyes measured the same way at the lane's instants
    bits_even = np.array([bit_of[t] for t in even])
    bits_odd = np.array([bit_of[t] for t in odd])
    eyes = {name: conditioned.conditioned_eye(dense, wave, even, odd, bits_even, bits_odd, vref, h1)
            for name, wave in (("lane", rx_lane_dense), ("model", rx_model))}
    at_instants = np.interp(instants, dense, rx_model) - np.interp(instants, dense, rx_lane_dense)
    difference = rx_model - rx_lane_dense
    print(f"lane: {instants.size} instants, plain-decision misses {found.bit_errors}, vref {vref * 1e3:.1f} mV, "
          f"h1 {h1 * 1e3:.1f} mV")
    for name, eye in eyes.items():
        print(f"{name}: eye {eye.height * 1e3:.2f} mV ({eye.height_even * 1e3:.2f} even, "
              f"{eye.height_odd * 1e3:.2f} odd), width {eye.width:.3f} UI, centre even "
              f"{eye.centre_even * 1e12:+.1f} ps, odd {eye.centre_odd * 1e12:+.1f} ps")
    error = (eyes["model"].height - eyes["lane"].height) / eyes["lane"].height * 100
    print(f"eye_height_error_pct = {error:.2f}")
    print(f"rx_in model minus lane: mean {difference.mean() * 1e3:+.2f} mV, rms {difference.std() * 1e3:.2f} mV; "
          f"at the instants mean {at_instants.mean() * 1e3:+.2f} mV, rms {at_instants.std() * 1e3:.2f} mV")

    if arguments.plot:
        plot(arguments.plot, dense, rx_lane_dense, rx_model, instants, eyes)
    return 0


def plot(path, dense, rx_lane, rx_model, instants, eyes):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(12, 8), dpi=100, layout="constrained")
    top, middle, bottom = figure.subplots(3, 1)
    span = (dense > dense[0] + 2e-9) & (dense < dense[0] + 6e-9)
    top.plot(dense[span] * 1e9, rx_lane[span] * 1e3, label="transistor lane", linewidth=0.8)
    top.plot(dense[span] * 1e9, rx_model[span] * 1e3, label="model", linewidth=0.8)
    chosen = instants[(instants > dense[span][0]) & (instants < dense[span][-1])]
    top.plot(chosen * 1e9, np.interp(chosen, dense, rx_lane) * 1e3, "k.", markersize=3, label="lane instants")
    top.set_ylabel("rx_in (mV)")
    top.legend(fontsize=8)
    middle.plot(dense[span] * 1e9, (rx_model - rx_lane)[span] * 1e3, linewidth=0.6)
    middle.set_ylabel("model - lane (mV)")
    middle.set_xlabel("time (ns)")
    for name, eye in eyes.items():
        bottom.plot(eye.offsets * 1e12, np.min(eye.even_traces[eye.even_bits == 1], axis=0) * 1e3,
                    label=f"{name} lowest one", linewidth=0.8)
        bottom.plot(eye.offsets * 1e12, np.max(eye.even_traces[eye.even_bits == 0], axis=0) * 1e3,
                    label=f"{name} highest zero", linewidth=0.8)
    bottom.set_xlabel("offset from the even instants (ps)")
    bottom.set_ylabel("conditioned rx_in (mV)")
    bottom.legend(fontsize=7)
    for axis in (top, middle, bottom):
        axis.grid(linewidth=0.3)
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
