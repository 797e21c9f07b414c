#!/usr/bin/env python3
"""Lane code sweeps"""

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosfex import lane, spice  # noqa: E402
from cosfex.raw import crossings, interpolate, read_raw  # noqa: E402
from cosfex.spice import SPICEINIT  # noqa: E402

PHASE_STEP = 0.5e-12
CANCELLER_MV_PER_CODE = 1.0
CROSSTALK_FLOOR = 2e-3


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
    params = corner["params"]
    return spice.Corner(name=name, process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                        res_scale=params["res_scale"], cap_scale=params["cap_scale"],
                        wire_scale=params["wire_scale"], header=header, netlist=netlist, folder=folder)


def run_tool(arguments, folder):
    print(f"find_codes: {' '.join(map(str, arguments))}", flush=True)
    done = subprocess.run([sys.executable, *map(str, arguments)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"find_codes: {arguments[0]} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def figure(text, name):
    match = re.search(rf"^{name}\s*[=:]?\s*(-?[0-9.eE+-]+)\s*$", text, re.M)
    if not match:
        sys.exit(f"find_codes: no {name} in the tool's output")
    return float(match[1])


def driver_code(corner, folder):
    output = run_tool([ROOT / "tools" / "driver_code.py", corner.header], folder)
    return int(figure(output, "code"))


def delay_step_ps(corner, folder):
    output = run_tool([ROOT / "tools" / "delay_sweep.py", corner.header], folder)
    return figure(output, "range_ps") / 63


def trim_codes(corner, folder, seed):
    draws = lane.mismatch.draw(ROOT / "analog" / "slicer.sp", seed)
    codes = {}
    for slicer, values in draws.items():
        table = folder / f"mismatch_{slicer}.json"
        table.write_text(json.dumps(values))
        output = run_tool([ROOT / "tools" / "trim_search.py", corner.header, ROOT / "analog" / "slicer.sp",
                           "--mismatch", table, "--no-residual"], folder)
        match = re.search(r"^trim code ([+-]?\d+):", output, re.M)
        if not match:
            sys.exit(f"find_codes: no trim code for slicer {slicer}")
        codes[slicer] = int(match[1])
    return codes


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

    The victim's own cursors are fitted in the same least-squares problem, so that a neighbour
    pattern that happens to correlate with the victim over a short run cannot borrow its ISI.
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


def calibrate(corner, codes, timing, stim, raw, step_ps):
    """Codes that centre the sampling phase and reference, set the tap and correct the canceller."""
    time, vectors = read_raw(raw, lane.SAVED)
    vdd = corner.vdd
    start = stim.first_bit + lane.SETTLE
    arrival = lane.measure_arrival(time, vectors, stim, start)
    rx_in = vectors["v(xlane.xrx.rx_in)"]

    # effective sampling instants of the settled run and the bits they see
    end = min(time[-1] - lane.UI, lane.FIRST_WORD + arrival.arrival + (stim.victim.size - 1) * lane.UI)
    even, odd = (crossings(time, vectors[f"v(xlane.xrx.{name})"], vdd / 2, "rising") + timing.aperture
                 for name in ("cko", "ckob"))
    even, odd = even[(even > start) & (even < end)], odd[(odd > start) & (odd < end)]
    instants = np.sort(np.concatenate([even, odd]))
    seen = arrival.bit_seen(instants)
    ordered = stim.victim[seen]
    bit_of = dict(zip(instants, ordered))
    bits_even = np.array([bit_of[t] for t in even])
    bits_odd = np.array([bit_of[t] for t in odd])

    rows = phase_scan(time, rx_in, even, odd, bits_even, bits_odd)
    offset, height, level, tap = max(rows, key=lambda row: row[1])
    print(f"find_codes: launch {arrival.launch * 1e12:.1f} ps, best phase offset {offset * 1e12:+.1f} ps, "
          f"height {height * 1e3:.1f} mV, level {level * 1e3:.1f} mV, tap {tap * 1e3:.1f} mV", flush=True)

    samples = interpolate(time, rx_in, instants + offset)
    symbols = 2.0 * ordered - 1
    crosstalk = crosstalk_fit(samples, symbols, stim.left, stim.right, int(seen[0]))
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
    updated["timing"]["tx_launch_ps"] = round(arrival.launch * 1e12, 1)
    return updated


def write_codes(path, codes, corner, searched):
    steps = "driver code search, trim search at the lane seed, then a" if searched else \
        "driver and trim codes kept from the start file, then a"
    text = [f"# Lane codes at {corner}, generated by tools/find_codes.py ({steps}",
            "# lane run whose rx_in samples set delay, reference, tap and canceller)", ""]
    text.append(f"lane_seed = {codes['lane_seed']}")
    for table in ("driver", "rx", "trim", "canceller", "timing"):
        text += ["", f"[{table}]"]
        for key, value in codes[table].items():
            text.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    path.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Find the lane's codes at one corner and write codes/lane_CORNER.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--words", type=int, default=lane.WORDS)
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

    try:
        lane_codes, timing, seed = lane.codes_from_table(codes)
    except lane.LaneError as error:
        sys.exit(f"find_codes: {start}: {error}")
    if arguments.raw:
        stim, raw = lane.stimulus(arguments.words, timing), Path(arguments.raw)
    else:
        stim, run = lane.simulate(corner, lane_codes, timing, arguments.words, seed)
        raw = run.raw
    updated = calibrate(corner, codes, timing, stim, raw, step_ps)
    path = ROOT / "codes" / f"lane_{arguments.corner}.toml"
    write_codes(path, updated, arguments.corner, not arguments.skip_blocks)
    print(f"find_codes: wrote {path.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
