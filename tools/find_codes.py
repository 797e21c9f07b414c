#!/usr/bin/env python3
"""Lane code sweeps"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosfex import lane, slicer, spice  # noqa: E402
from cosfex.raw import crossings, interpolate, read_raw  # noqa: E402
from cosfex.spice import SPICEINIT  # noqa: E402

PHASE_STEP = 0.5e-12
CANCELLER_MV_PER_CODE = 1.0
CROSSTALK_FLOOR = 2e-3
LANE_SEED = 11


def corner_settings(name):
    with (ROOT / "signoff" / "cosfex.limits.toml").open("rb") as handle:
        limits = tomllib.load(handle)
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    sys.exit(f"find_codes: no corner {name} in the limits")


def write_setup(name, folder):
    """Header and cell list as the sign-off tool writes them for a command bench."""
    corner = corner_settings(name)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name}", f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    with (ROOT / "signoff" / "cosfex.toml").open("rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{ROOT / "analog" / cell}.sp"\n' for cell in cells))
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    return lane.Corner(name=name, vdd=corner["vdd"], header=header, netlist=netlist, folder=folder / "lane")


def run_deck(corner, folder, name):
    """Run a bench deck at this corner, with the header and cells that signoff would give it."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = re.sub(r"^(\.include\s+)(?!/)(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}", text, flags=re.M)
    deck = f"* {name} at {corner.name}\n.include {corner.header}\n.include {corner.netlist}\n{text}"
    print(f"find_codes: running benches/{name}.sp", flush=True)
    return spice.run(folder / name, name, deck)


def driver_code(corner, folder):
    return int(run_deck(corner, folder, "driver").measures(["driver_code"])["driver_code"])


def delay_step_ps(corner, folder):
    return run_deck(corner, folder, "delay_line").measures(["range_ps"])["range_ps"] / 63


def trim_codes(corner, folder, seed):
    return slicer.trim_codes(corner, folder / "trim", seed)


def launch_delay(time, vectors, stim, vdd):
    """Time from the first word's bench edge to its first bit at the TX pad.

    The pad is sampled at the bit centres of every trial launch on a 1 ps grid, and the middle of
    the span of launches that best reproduce the sent pattern is the bit centre. A few misses are
    allowed, because near-end crosstalk and the power-up bits left in the serialiser reach the pad.
    """
    pad = vectors["v(xlane.pad_tx)"]
    middle = (pad.min() + pad.max()) / 2
    trials = np.arange(0.0, 1.5e-9, 1e-12)
    centres = lane.FIRST_WORD + (np.arange(stim.victim.size) + 0.5) * lane.UI
    misses = np.array([np.count_nonzero((interpolate(time, pad, centres + trial) > middle) != stim.victim)
                       for trial in trials if centres[-1] + trial < time[-1]])
    clean = np.flatnonzero(misses == misses.min())
    if misses.min() > stim.victim.size // 20 or np.any(np.diff(clean) != 1):
        raise SystemExit(f"find_codes: the TX pad never shows the sent pattern (fewest misses {misses.min()})")
    return float(trials[clean].mean())


def phase_scan(time, rx_in, even, odd, bits_even, bits_odd):
    """Fit of the conditioned samples at each phase offset: (offset, height, level, tap)."""
    instants = np.concatenate([even, odd])
    order = np.argsort(instants)
    symbols = 2.0 * np.concatenate([bits_even, bits_odd])[order] - 1
    is_even = np.concatenate([np.ones(even.size, bool), np.zeros(odd.size, bool)])[order]
    instants = instants[order]
    rows = []
    for offset in np.arange(-lane.UI / 2, lane.UI / 2 + PHASE_STEP / 2, PHASE_STEP):
        samples = interpolate(time, rx_in, instants + offset)
        design = np.column_stack([np.ones(samples.size - 1), symbols[1:], symbols[:-1]])
        level, _, tap = np.linalg.lstsq(design, samples[1:], rcond=None)[0]
        conditioned = samples[1:] - tap * symbols[:-1]
        heights = []
        for phase in (is_even[1:], ~is_even[1:]):
            ones = conditioned[phase & (symbols[1:] > 0)]
            zeros = conditioned[phase & (symbols[1:] < 0)]
            heights.append(ones.min() - zeros.max())
        rows.append((offset, min(heights), level, tap))
    return rows


def crosstalk_fit(samples, symbols, left, right, start_bit):
    """mV at the sampling instant per neighbour transition, at the lag that fits best.

    The victim's own cursors are fitted in the same least-squares problem, because the
    neighbours' PRBS7 patterns are shifted copies of the victim's and would borrow its ISI.
    """
    lags = (-1, 0, 1)
    kept = np.arange(3, samples.size - 1)
    columns = [np.ones(kept.size)] + [symbols[kept + shift] for shift in (0, -1, 1, -2, -3)]
    for pattern in (left, right):
        transitions = np.diff(2.0 * pattern - 1) / 2
        for lag in lags:
            index = start_bit + kept + lag - 1
            if index.min() < 0 or index.max() >= transitions.size:
                raise ValueError("the neighbour pattern does not cover the sampled bits")
            columns.append(transitions[index])
    fit = np.linalg.lstsq(np.column_stack(columns), samples[kept], rcond=None)[0]
    gains = {}
    for number, side in enumerate(("left", "right")):
        part = fit[6 + 3 * number:9 + 3 * number]
        best = int(np.argmax(np.abs(part)))
        gains[side] = (lags[best], float(part[best]))
    return gains


def calibrate(corner, codes, stim, raw, step_ps):
    """Codes that centre the sampling phase and reference, set the tap and correct the canceller."""
    time, vectors = read_raw(raw, lane.SAVED)
    vdd = corner.vdd
    launch = launch_delay(time, vectors, stim, vdd)
    start = lane.FIRST_WORD + launch + lane.SETTLE
    stop = stim.stop - 0.3e-9
    rx_in = vectors["v(xlane.xrx.rx_in)"]
    even, odd = lane.sampling_instants(time, vectors, vdd, *lane.eye_window(stim, launch))
    instants = np.sort(np.concatenate([even, odd]))
    window = (time > start) & (time < stop)
    vref = float(np.mean(vectors["v(xlane.xrx.thr_hi)"][window]) + np.mean(vectors["v(xlane.xrx.thr_lo)"][window])) / 2
    ordered, found = lane.align_instants(stim.victim, time, rx_in, instants, vref)
    bit_of = dict(zip(instants, ordered))
    bits_even = np.array([bit_of[t] for t in even])
    bits_odd = np.array([bit_of[t] for t in odd])

    rows = phase_scan(time, rx_in, even, odd, bits_even, bits_odd)
    offset, height, level, tap = max(rows, key=lambda row: row[1])
    print(f"find_codes: launch {launch * 1e12:.1f} ps, best phase offset {offset * 1e12:+.1f} ps, "
          f"height {height * 1e3:.1f} mV, level {level * 1e3:.1f} mV, tap {tap * 1e3:.1f} mV", flush=True)

    samples = interpolate(time, rx_in, instants + offset)
    symbols = 2.0 * ordered - 1
    crosstalk = crosstalk_fit(samples, symbols, stim.left, stim.right, found.latency)
    print(f"find_codes: crosstalk at the instant, mV per transition: "
          + ", ".join(f"{side} {gain * 1e3:+.1f} at lag {lag}" for side, (lag, gain) in crosstalk.items()), flush=True)

    lsb = vdd / 128
    delay = codes["rx"]["delay"] + int(round(offset * 1e12 / step_ps))
    per_ui = int(round(lane.UI * 1e12 / step_ps))
    while delay > 63:
        delay -= per_ui
    while delay < 0:
        delay += per_ui
    updated = {**codes, "rx": dict(codes["rx"]), "canceller": dict(codes["canceller"]), "timing": dict(codes["timing"])}
    updated["rx"]["delay"] = delay
    updated["rx"]["vref"] = int(round(level / lsb - 64))
    updated["rx"]["h1"] = int(round(tap / lsb))
    for side, (_, gain) in crosstalk.items():
        if abs(gain) < CROSSTALK_FLOOR:
            continue
        change = -int(round(gain * 1e3 / CANCELLER_MV_PER_CODE))
        updated["canceller"][side] = int(np.clip(codes["canceller"][side] + change, -15, 15))
    updated["timing"]["tx_launch_ps"] = round(launch * 1e12, 1)
    return updated


def write_codes(path, codes, corner, searched):
    steps = "driver code search, trim search at the lane seed, then a" if searched else \
        "driver and trim codes kept from the start file, then a"
    text = [f"# Lane codes at {corner}, generated by tools/find_codes.py ({steps}",
            "# lane run whose rx_in samples set delay, reference, tap and canceller)", ""]
    text.append(f"lane_seed = {codes['lane_seed']}")
    for table in ("driver", "rx", "trim", "canceller", "timing", "capture"):
        text += ["", f"[{table}]"]
        for key, value in codes[table].items():
            text.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    path.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Find the lane's codes at one corner and write codes/lane_CORNER.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--words", type=int, default=41)
    parser.add_argument("--start", help="code file to start from (default: the corner's own)")
    parser.add_argument("--skip-blocks", action="store_true", help="keep the driver and trim codes of the start file")
    parser.add_argument("--raw", help="analyse this earlier lane run instead of running the lane")
    parser.add_argument("--step-ps", type=float, help="delay step, in place of a delay-line sweep")
    arguments = parser.parse_args()

    folder = ROOT / "build" / "codes" / arguments.corner
    corner = write_setup(arguments.corner, folder)
    start = Path(arguments.start) if arguments.start else ROOT / "codes" / f"lane_{arguments.corner}.toml"
    with start.open("rb") as handle:
        codes = tomllib.load(handle)

    if not arguments.skip_blocks:
        codes["driver"]["code"] = driver_code(corner, folder)
        codes["trim"] = trim_codes(corner, folder, codes["lane_seed"])
        print(f"find_codes: driver {codes['driver']['code']}, trim {codes['trim']}", flush=True)
    step_ps = arguments.step_ps or delay_step_ps(corner, folder)
    print(f"find_codes: delay step {step_ps:.2f} ps", flush=True)

    if arguments.raw:
        stim, raw = lane.stimulus(codes, arguments.words), Path(arguments.raw)
    else:
        stim, raw, _ = lane.simulate(corner, codes, arguments.words)
    updated = calibrate(corner, codes, stim, raw, step_ps)
    path = ROOT / "codes" / f"lane_{arguments.corner}.toml"
    write_codes(path, updated, arguments.corner, not arguments.skip_blocks)
    print(f"find_codes: wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
