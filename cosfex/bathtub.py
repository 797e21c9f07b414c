"""Model bathtub curves"""

import json
import math
import os

import numpy as np

from cosfex.bench import BenchError, conditioned_samples, margin_patterns, pulse_peak
from cosfex.model import JITTER, NOISE, Link

PHASE_BITS = 1 << 14
VOLTAGE_BITS = 1 << 16
PHASE_STEP = 1e-12
PHASE_SPAN = 40e-12
VOLTAGE_STEP = 1e-3
START = 64
FLOOR = 1e-18

# reduced margins beyond this add less than 1e-300 each
FAR = 37.0
ERFC = np.frompyfunc(math.erfc, 1, 1)


def tail(reduced):
    """Q(x) of each reduced margin, zero where it is beyond FAR."""
    reduced = np.asarray(reduced, dtype=float)
    rates = np.where(reduced < -FAR, 1.0, 0.0)
    near = np.abs(reduced) < FAR
    rates[near] = 0.5 * ERFC(reduced[near] / math.sqrt(2)).astype(float)
    return rates


def trip_points(parameters, codes, index, previous):
    """Each sample's data slicer trip point: the hi slicer after a one, the lo after a zero."""
    trip = np.empty(index.size)
    odd = index % 2 == 1
    for slicer in ("ehi", "elo", "ohi", "olo"):
        level = slicer[1:]
        chosen = (odd == slicer.startswith("o")) & ((previous == 1) == (level == "hi"))
        trip[chosen] = parameters.dac_levels[getattr(codes, f"thr_{level}")] + parameters.offset(slicer, codes.trim[slicer])
    return trip


def error_rate(volts, slope, trip, current, shift=0.0, noise=NOISE, jitter=JITTER):
    """Mean Gaussian error probability of the data decisions with every trip point moved by shift."""
    sigma = np.sqrt(noise ** 2 + (slope * jitter) ** 2)
    margin = np.where(current == 1, volts - trip - shift, trip + shift - volts)
    return float(np.mean(tail(margin / sigma)))


def phase_curve(parameters, codes, count=PHASE_BITS, step=PHASE_STEP, span=PHASE_SPAN,
                noise=NOISE, jitter=JITTER):
    """Error rate against a phase offset of every sampling instant, each bit kept on its instant."""
    victim, left, right = margin_patterns(count + 2 * START + 64)
    link = Link(parameters, noise=0.0, jitter=0.0)
    link.launch(victim, left, right)
    times, index = link.instant_times(START, count, codes)
    sent = np.rint((times - parameters.tx_launch - pulse_peak(parameters)) / parameters.ui).astype(np.int64)
    if sent.min() < 1 or times.max() + span + step >= link.covered_until():
        raise BenchError("the bathtub pattern does not cover its instants")
    current, previous = victim[sent], victim[sent - 1]
    trip = trip_points(parameters, codes, index, previous)

    # sample every phase, with one more row either side for the slope
    offsets = np.arange(-span - step, span + 1.5 * step, step)
    rows = np.array([link.waveform(times + offset, codes) for offset in offsets])
    phases, rates = offsets[1:-1], []
    for row in range(1, offsets.size - 1):
        slope = (rows[row + 1] - rows[row - 1]) / (2 * step)
        rates.append(error_rate(rows[row], slope, trip, current, noise=noise, jitter=jitter))
    return phases, np.array(rates)


def voltage_curve(parameters, codes, count=VOLTAGE_BITS, step=VOLTAGE_STEP, noise=NOISE, jitter=JITTER):
    """Error rate against a shift of both data trip points, at the trained phase."""
    samples = conditioned_samples(parameters, codes, count)
    trip = trip_points(parameters, codes, samples["index"], samples["previous"])
    reach = np.abs(samples["volts"] - trip).max() + 5 * noise
    shifts = np.arange(-math.ceil(reach / step), math.ceil(reach / step) + 1) * step
    rates = np.array([error_rate(samples["volts"], samples["slope"], trip, samples["current"], shift, noise, jitter)
                      for shift in shifts])
    return shifts, rates


def bathtub(parameters, codes, noise=NOISE, jitter=JITTER):
    phases, phase_rates = phase_curve(parameters, codes, PHASE_BITS, noise=noise, jitter=jitter)
    shifts, voltage_rates = voltage_curve(parameters, codes, VOLTAGE_BITS, noise=noise, jitter=jitter)
    return {"corner": parameters.corner, "noise_v": noise, "jitter_s": jitter,
            "phase_bits": PHASE_BITS, "voltage_bits": VOLTAGE_BITS, "codes": codes.as_dict(),
            "phase_s": phases.tolist(), "phase_ber": phase_rates.tolist(),
            "shift_v": shifts.tolist(), "shift_ber": voltage_rates.tolist()}


def opening(values, rates, target=1e-12):
    """Span of values about zero over which the rate stays at or below target, or None if it does not at zero."""
    values, rates = np.asarray(values), np.asarray(rates)
    centre = int(np.argmin(np.abs(values)))
    if rates[centre] > target:
        return None
    low = high = centre
    while low > 0 and rates[low - 1] <= target:
        low -= 1
    while high < values.size - 1 and rates[high + 1] <= target:
        high += 1
    return float(values[low]), float(values[high])


def plot(curves, path, run):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8, 3.6), dpi=90, layout="constrained")
    left, right = figure.subplots(1, 2, sharey=True)
    left.semilogy(np.asarray(curves["phase_s"]) * 1e12, np.maximum(curves["phase_ber"], FLOOR))
    left.set_xlabel("sampling phase from the trained instant (ps)")
    left.set_ylabel("bit error rate (estimate)")
    right.semilogy(np.asarray(curves["shift_v"]) * 1e3, np.maximum(curves["shift_ber"], FLOOR))
    right.set_xlabel("data threshold shift from the trained level (mV)")
    for axis in (left, right):
        axis.axhline(1e-12, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylim(FLOOR / 2, 1)
        axis.grid(linewidth=0.3)
    figure.suptitle(f"Model bathtub, {run}, an estimate: Gaussian slicer noise {curves['noise_v'] * 1e3:.1f} mV rms and "
                    f"clock jitter {curves['jitter_s'] * 1e12:.2f} ps rms\n{curves['phase_bits']} bits of PRBS31 a phase, "
                    f"{curves['voltage_bits']} at the trained phase, rates below {FLOOR:.0e} drawn at {FLOOR:.0e}",
                    fontsize=8)
    figure.savefig(path)


def write(parameters, codes, folder, report=print):
    """Bathtub data and plot of the trained codes, with the openings at 1e-12 reported."""
    curves = bathtub(parameters, codes)
    wire = os.environ.get("SIGNOFF_WIRE_SCALE")
    run = f"bench model at {parameters.corner}" + (f", wire_scale {float(wire):g}" if wire else "")
    curves["run"] = run
    (folder / "bathtub.json").write_text(json.dumps(curves))
    plot(curves, folder / "bathtub.png", run)
    for name, values, rates, scale, unit in (("phase", curves["phase_s"], curves["phase_ber"], 1e12, "ps"),
                                             ("threshold", curves["shift_v"], curves["shift_ber"], 1e3, "mV")):
        span = opening(values, rates)
        text = "closed at the trained point" if span is None else f"{span[0] * scale:+.1f} to {span[1] * scale:+.1f} {unit}"
        if span is not None and (span[0] == values[0] or span[1] == values[-1]):
            text += ", open to the end of the curve"
        report(f"bathtub: {name} opening at 1e-12 {text}")
    report(f"bathtub: written to {folder / 'bathtub.png'}")
