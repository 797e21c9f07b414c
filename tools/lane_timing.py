"""Model and lane timing side by side"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cosfex import bench, lane  # noqa: E402
from cosfex.model import Link, Parameters  # noqa: E402
from cosfex.raw import crossings, read_raw  # noqa: E402


def lag_fit(time, lane_wave, model_wave, span=8e-12, step=0.05e-12):
    """Shift (s) of the model waveform that best fits the lane's, with its rms residue."""
    best = None
    for shift in np.arange(-span, span + step / 2, step):
        residue = lane_wave - np.interp(time - shift, time, model_wave)
        rms = float(np.sqrt(np.mean((residue - residue.mean()) ** 2)))
        if best is None or rms < best[1]:
            best = (float(shift), rms, float(residue.mean()))
    return best


def edge_groups(label, time, wave, level, bits, launch, start, stop, flight=0.0):
    """Crossings of level by each victim transition, less the bit's nominal launch, grouped by
    edge and by the parity of the bit, in ps. flight is the rough delay from launch to crossing."""
    groups = {}
    for sense in ("rising", "falling"):
        moments = crossings(time, wave, level, sense)
        moments = moments[(moments > start) & (moments < stop)]
        for moment in moments:
            # the transition of this sense launched nearest one flight before the crossing
            nearest = int(np.rint((moment - launch - flight) / lane.UI))
            wanted = [index for index in range(nearest - 3, nearest + 4)
                      if 0 < index < bits.size and bits[index] != bits[index - 1]
                      and (bits[index] == 1) == (sense == "rising")]
            if not wanted:
                continue
            index = min(wanted, key=lambda index: abs(index - nearest))
            key = f"{sense} {'odd' if index % 2 else 'even'}"
            groups.setdefault(key, []).append((moment - launch - index * lane.UI) * 1e12)
    for key in sorted(groups):
        values = np.array(groups[key])
        print(f"timing: {label} {key}: {values.size} edges, {np.mean(values):.2f} ps after launch "
              f"(spread {np.ptp(values):.2f} ps)")
    return {key: np.array(values) for key, values in groups.items()}


def compare(folder, plot=None):
    folder = Path(folder)
    corner = folder.name
    parameters = Parameters.from_json(folder / f"model_{corner}.json")
    codes, timing = bench.read_codes(folder / "codes.json")
    stim = lane.stimulus(lane.WORDS, timing)
    names = ["v(xlane.xrx.rx_in)", "v(xlane.pad_tx)", "v(xlane.xrx.cko)", "v(xlane.xrx.ckob)"]
    time, vectors = read_raw(folder / "lane" / "lane.raw", names)
    vdd = parameters.vdd
    start = stim.first_bit + lane.SETTLE
    stop = start + lane.EYE_UI * lane.UI
    print(f"timing: {folder}, delay code {codes.delay}, thr {codes.thr_hi}/{codes.thr_lo}")

    # rx_in, model against lane
    link = Link(parameters, noise=0.0, jitter=0.0)
    link.launch(stim.victim, stim.left[:stim.victim.size], stim.right[:stim.victim.size])
    grid = np.arange(start, stop, 0.25e-12)
    model_rx = link.waveform(grid, codes)
    lane_rx = np.interp(grid, time, vectors["v(xlane.xrx.rx_in)"])
    shift, rms, offset = lag_fit(grid, lane_rx, model_rx)
    print(f"timing: rx_in of the lane lags the model's by {shift * 1e12:+.2f} ps "
          f"(rms residue {rms * 1e3:.2f} mV, mean offset {offset * 1e3:+.2f} mV)")

    # pad, launch against the model's
    pad = vectors["v(xlane.pad_tx)"]
    middle = (pad[time > start].min() + pad[time > start].max()) / 2
    launch, misses, _ = lane.pattern_delay(time, pad, stim.victim, lane.FIRST_WORD, middle,
                                           first=int((start - stim.first_bit) / lane.UI))
    print(f"timing: TX pad launch {launch * 1e12:.2f} ps after the first word, model "
          f"{(parameters.tx_launch - lane.FIRST_WORD) * 1e12:.2f} ps")
    edge_groups("TX pad", time, pad, middle, stim.victim, parameters.tx_launch, start, stop)
    model_rx_full = link.waveform(grid, codes)
    level = (lane_rx.max() + lane_rx.min()) / 2
    lane_groups = edge_groups("lane rx_in", time, vectors["v(xlane.xrx.rx_in)"], level, stim.victim,
                              parameters.tx_launch, start, stop, flight=110e-12)
    model_groups = edge_groups("model rx_in", grid, model_rx_full, level, stim.victim,
                               parameters.tx_launch, start, stop, flight=110e-12)
    for key in lane_groups:
        print(f"timing: rx_in {key}: lane - model {np.mean(lane_groups[key]) - np.mean(model_groups[key]):+.2f} ps")

    # sampling instants, model against the lane's clock crossings
    rows = {}
    for label, node, parity in (("even", "v(xlane.xrx.cko)", 0), ("odd", "v(xlane.xrx.ckob)", 1)):
        edges = crossings(time, vectors[node], vdd / 2, "rising")
        edges = edges[(edges > start) & (edges < stop)]
        index = np.rint((edges - parameters.sampling_delay[codes.delay]) / lane.UI).astype(int)
        index = index + (index % 2 != parity)
        model = index * lane.UI + parameters.sampling_delay[codes.delay] + (parity * parameters.odd_skew)
        rows[label] = edges - model
        print(f"timing: {label} clock crossing {np.mean(rows[label]) * 1e12:+.2f} ps from the model's "
              f"(spread {np.ptp(rows[label]) * 1e12:.2f} ps)")

    # eye centres at the trained codes
    base = parameters.sampling_delay[codes.delay] + parameters.aperture
    first = int(np.ceil((start - base) / parameters.ui))
    count = int(np.ceil((stop - base) / parameters.ui)) - first
    eye = bench.model_eye(parameters, codes, stim.victim, stim.left[:stim.victim.size],
                          stim.right[:stim.victim.size], first, count)
    print(f"timing: model eye {eye.height * 1e3:.2f} mV centred {eye.centre_even * 1e12:+.2f} (even) and "
          f"{eye.centre_odd * 1e12:+.2f} ps (odd) from its instants")

    if plot:
        from matplotlib.figure import Figure

        figure = Figure(figsize=(10, 4), dpi=100, layout="constrained")
        axis = figure.subplots()
        window = grid < start + 3e-9
        axis.plot(grid[window] * 1e9, lane_rx[window] * 1e3, label="lane rx_in", linewidth=0.8)
        axis.plot(grid[window] * 1e9, model_rx[window] * 1e3, label="model rx_in", linewidth=0.8)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel("mV")
        axis.set_title(f"{corner}: lane lags the model by {shift * 1e12:+.2f} ps", fontsize=9)
        axis.legend(fontsize=8)
        axis.grid(linewidth=0.3)
        figure.savefig(plot)
        print(f"timing: plot written to {plot}")
    return shift, rows, eye


def main():
    parser = argparse.ArgumentParser(description="Model and lane timing from a lane run folder")
    parser.add_argument("folder", help="the corner folder of a lane run, e.g. build/signoff/cosfex.sim.lane/spec/lane/ss")
    parser.add_argument("--plot", default=None)
    arguments = parser.parse_args()
    compare(arguments.folder, arguments.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
