"""Model, lane and crosstalk benches"""

import argparse
import json
import math
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from cosfex.blocks import BlockError
from cosfex.codes import Codes
from cosfex.eye import plot_eye
from cosfex.model import JITTER, NOISE, Link, ModelError, Parameters
from cosfex.raw import RawError
from cosfex.spice import ROOT, SpiceError, corner_from_environment

CORNERS = ("tt", "ss", "ff")
TARGET_BER = 1e-12
MARGIN_BITS = 1 << 16
MARGIN_START = 64
CASES = ROOT / "tests" / "cases"
EXPORT_COMMAND = "python3 -m cosfex.bench export"


class BenchError(RuntimeError):
    """A step of the bench cannot give its figure."""


# patterns

def prbs31(count, seed=0x7FFFFFFF):
    """PRBS31 (x^31 + x^28 + 1) from a non-zero 31-bit seed, bit 0 of the seed sent first."""
    if not 0 < seed < (1 << 31):
        raise ValueError(f"seed must be a non-zero 31-bit integer, not {seed!r}")
    bits = np.empty(count + 31, dtype=np.uint8)
    bits[:31] = [(seed >> index) & 1 for index in range(31)]

    # each new bit depends on bits 31 and 28 back, so 28 can be made at once
    position = 31
    while position < count + 31:
        chunk = min(28, count + 31 - position)
        bits[position:position + chunk] = (bits[position - 31:position - 31 + chunk]
                                           ^ bits[position - 28:position - 28 + chunk])
        position += chunk
    return bits[:count]


def margin_patterns(count):
    """Victim and neighbours on PRBS31 from seeds far apart, so no line is a shift of another."""
    return prbs31(count, 0x7FFFFFFF), prbs31(count, 0x2AAAAAAA), prbs31(count, 0x5A5A5A5A)


# statistical margin

def pulse_peak(parameters):
    """Delay from a bit's launch to the middle of its isolated pulse at rx_in.

    The middle is taken between the pulse's half-height points, which a flat top leaves
    well defined.
    """
    link = Link(parameters, noise=0.0, jitter=0.0)
    bits = np.zeros(64, dtype=np.uint8)
    bits[8] = 1
    link.launch(bits, np.zeros(64), np.zeros(64))
    origin = parameters.tx_launch + 8 * parameters.ui
    times = origin + np.arange(0.0, parameters.response_end, 0.25e-12)
    times = times[times < link.covered_until()]
    pulse = link.waveform(times, Codes()) - parameters.rx_low
    above = times[pulse > pulse.max() / 2]
    return float((above[0] + above[-1]) / 2 - origin)


def conditioned_samples(parameters, codes, count=MARGIN_BITS, coupling=1.0):
    """Noiseless rx_in at count instants of PRBS31, with each instant's bits and local slope.

    The bit under instant k is the one whose pulse peaks nearest to it.
    """
    victim, left, right = margin_patterns(count + 2 * MARGIN_START + 64)
    link = Link(parameters, noise=0.0, jitter=0.0, coupling=coupling)
    link.launch(victim, left, right)
    times, index = link.instant_times(MARGIN_START, count, codes)
    peak = pulse_peak(parameters)
    sent = np.rint((times - parameters.tx_launch - peak) / parameters.ui).astype(np.int64)
    if sent.min() < 1 or times.max() + 1e-12 >= link.covered_until():
        raise BenchError("the margin pattern does not cover its instants")
    volts = link.waveform(times, codes)
    step = 0.25e-12
    slope = (link.waveform(times + step, codes) - link.waveform(times - step, codes)) / (2 * step)
    return {"times": times, "index": index, "volts": volts, "slope": slope,
            "current": victim[sent], "previous": victim[sent - 1]}


def gaussian_tail(x):
    """Q(x), the upper tail of the unit normal."""
    return 0.5 * np.array([math.erfc(value / math.sqrt(2)) for value in np.ravel(x)]).reshape(np.shape(x))


def shifted_error_rate(margins, sigmas, shift):
    """Mean error rate when every margin shrinks by shift."""
    reduced = (margins - shift) / sigmas
    near = reduced < 12
    if not np.any(near):
        return 0.0
    return float(np.sum(gaussian_tail(reduced[near])) / margins.size)


def margin_at(margins, sigmas, target=TARGET_BER):
    """Largest shift of a trip point at which the mean error rate stays at target, by bisection."""
    low, high = -0.5, 0.5
    if shifted_error_rate(margins, sigmas, low) > target:
        return low
    for _ in range(60):
        middle = (low + high) / 2
        if shifted_error_rate(margins, sigmas, middle) <= target:
            low = middle
        else:
            high = middle
    return low


def vmargin(parameters, codes, count=MARGIN_BITS, noise=NOISE, jitter=JITTER, coupling=1.0):
    """Voltage margin at a bit error rate of 1e-12 of the DFE-conditioned eye, by slicer and side.

    Each data slicer's trip point (its threshold plus its offset at its trim code) is moved up and
    down. The samples it decides are those after a one (hi) or after a zero (lo), on its own
    phase. Every sample errs with the Gaussian probability of its margin over
    sqrt(noise^2 + (slope * jitter)^2), and the mean over the pattern must stay at 1e-12.
    Returns the smallest of the eight margins and all of them, in volts.
    """
    samples = conditioned_samples(parameters, codes, count, coupling)
    sigmas = np.sqrt(noise ** 2 + (samples["slope"] * jitter) ** 2)
    margins = {}
    for slicer in ("ehi", "elo", "ohi", "olo"):
        level = slicer[1:]
        parity = 0 if slicer.startswith("e") else 1
        chosen = (samples["index"] % 2 == parity) & (samples["previous"] == (1 if level == "hi" else 0))
        trip = parameters.dac_levels[getattr(codes, f"thr_{level}")] + parameters.offset(slicer, codes.trim[slicer])
        ones = chosen & (samples["current"] == 1)
        zeros = chosen & (samples["current"] == 0)
        if not ones.any() or not zeros.any():
            raise BenchError(f"the margin pattern gives slicer {slicer} no ones or no zeros")

        # a trip point moved up costs the ones, moved down the zeros
        up = margin_at(samples["volts"][ones] - trip, sigmas[ones])
        down = margin_at(trip - samples["volts"][zeros], sigmas[zeros])
        margins[f"{slicer}_up"] = up
        margins[f"{slicer}_down"] = down
    return min(margins.values()), margins


# two-dimensional margin scan

SCAN_BITS = 4096
SCAN_STEPS = 24


def margin_scan(parameters, codes, count=SCAN_BITS, steps=SCAN_STEPS):
    """Errors of the DFE-selected data over every delay code and a threshold shift.

    Both data thresholds move together by -steps..steps DAC codes about their trained levels, as
    the logic's scan moves them; the data bit is the hi slicer's decision after a one and the lo
    slicer's after a zero, each with its offset at its trim code. The model is noiseless here, so
    a cell counts the errors of count bits of PRBS31. Returns the shifts in volts and the error
    counts, one row a delay code.
    """
    lsb = parameters.vdd / 128
    shifts = np.arange(-steps, steps + 1) * lsb
    errors = np.zeros((64, shifts.size), dtype=np.int64)
    for delay in range(64):
        samples = conditioned_samples(parameters, replace(codes, delay=delay), count)
        odd = samples["index"] % 2 == 1
        after_one = samples["previous"] == 1
        trip = np.empty(samples["volts"].size)
        for slicer in ("ehi", "elo", "ohi", "olo"):
            level = slicer[1:]
            chosen = (odd == slicer.startswith("o")) & (after_one == (level == "hi"))
            trip[chosen] = (parameters.dac_levels[getattr(codes, f"thr_{level}")]
                            + parameters.offset(slicer, codes.trim[slicer]))
        decided = samples["volts"][:, None] > trip[:, None] + shifts[None, :]
        errors[delay] = np.count_nonzero(decided != (samples["current"][:, None] == 1), axis=0)
    return shifts, errors


def plot_margin_scan(shifts, errors, codes, count, corner, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 4), dpi=100, layout="constrained")
    axis = figure.subplots()
    rate = np.log10(np.maximum(errors, 0.5) / count)
    image = axis.imshow(rate.T, origin="lower", aspect="auto", cmap="viridis",
                        extent=(-0.5, 63.5, shifts[0] * 1e3, shifts[-1] * 1e3))
    axis.contour(np.arange(64), shifts * 1e3, (errors == 0).T.astype(float), levels=[0.5], colors="white",
                 linewidths=0.8)
    axis.plot([codes.delay], [0.0], marker="+", color="red", markersize=12)
    axis.set_xlabel("delay code")
    axis.set_ylabel("data threshold shift (mV)")
    axis.set_title(f"model margin scan at {corner}, {count} bits of PRBS31 a cell, noiseless; "
                   "white: error-free", fontsize=9)
    figure.colorbar(image, ax=axis, label="log10 error rate")
    figure.savefig(path)


# eye at trained codes

def model_eye(parameters, codes, victim, left, right, first, count):
    """The model's DFE-conditioned eye at codes, measured as the lane measures its transistor eye.

    The instants are the model's own from instant first on, count of them, each on the bit whose
    pulse peaks nearest, and the thresholds are the DAC levels of the codes.
    """
    from cosfex import eye as conditioned

    link = Link(parameters, noise=0.0, jitter=0.0)
    link.launch(victim, left, right)
    times, index = link.instant_times(first, count, codes)
    sent = np.rint((times - parameters.tx_launch - pulse_peak(parameters)) / parameters.ui).astype(np.int64)
    if sent.min() < 1 or sent.max() >= victim.size or times.max() + 2 * parameters.ui >= link.covered_until():
        raise BenchError("the launched pattern does not cover the eye's instants")
    dense = np.arange(times[0] - 2 * parameters.ui, times[-1] + 2 * parameters.ui, 0.25e-12)
    volts = link.waveform(dense, codes)
    even = index % 2 == 0
    high, low = parameters.dac_levels[codes.thr_hi], parameters.dac_levels[codes.thr_lo]
    return conditioned.conditioned_eye(dense, volts, times[even], times[~even], victim[sent[even]],
                                       victim[sent[~even]], (high + low) / 2, (high - low) / 2,
                                       ui=parameters.ui)


# training

def train(parameters, report=print):
    """The logic trained in Icarus under cocotb against the model on PRBS31."""
    try:
        from cosfex import train as training
    except ImportError:
        raise BenchError("cosfex.train is not there yet, so the logic cannot be trained on the model") from None
    report(f"bench: training the logic on the model at {parameters.corner}")

    # The simulator's Python runs in its own folder and must still import the project.
    paths = [str(ROOT), *filter(None, os.environ.get("PYTHONPATH", "").split(os.pathsep))]
    os.environ["PYTHONPATH"] = os.pathsep.join(dict.fromkeys(paths))
    result = training.train(parameters)

    # A training that misses is a result: its figures carry the bounds and fail their rows.
    for failure in result.failures:
        report(f"bench: training: {failure}")
    report(f"bench: trained codes {result.codes}")
    return result


# modes

def run_model(corner, report=print):
    from cosfex import blocks

    report(f"bench: block runs at {corner.name} in {corner.folder}")
    parameters = blocks.measure(corner, report=report)
    path = corner.folder / f"model_{corner.name}.json"
    parameters.to_json(path)
    report(f"bench: parameters written to {path}")
    plot_parameters(parameters, corner.folder / "parameters.png")
    return parameters


def model_figures(parameters, result, folder, report=print):
    shifts, errors = margin_scan(parameters, result.codes, SCAN_BITS)
    open_codes = np.flatnonzero(errors[:, shifts.size // 2] == 0)
    report(f"bench: margin scan, delay codes open at the trained thresholds: "
           f"{open_codes.min() if open_codes.size else '-'} to {open_codes.max() if open_codes.size else '-'}, "
           f"trained delay code {result.codes.delay}")
    plot_margin_scan(shifts, errors, result.codes, SCAN_BITS, parameters.corner, folder / "margin_scan.png")
    worst, margins = vmargin(parameters, result.codes)
    report(f"bench: vmargin from {MARGIN_BITS} bits of PRBS31 in the model, Gaussian slicer noise "
           f"{NOISE * 1e3:.1f} mV rms and Gaussian clock jitter {JITTER * 1e12:.2f} ps rms "
           "through each sample's slope, extrapolated to a bit error rate of 1e-12 (an estimate)")
    for name, value in margins.items():
        report(f"bench: vmargin {name} {value * 1e3:.2f} mV")

    from cosfex import bathtub
    bathtub.write(parameters, result.codes, folder, report=report)
    return {"train_us": result.train_us, "wake_words": result.wake_words, "vmargin_1e12_mv": worst * 1e3}


def lane_codes(parameters, codes):
    """The trained codes with the driver and termination codes of the impedance calibration, which
    the controller writes and training leaves alone."""
    return replace(codes, driver_pd=parameters.driver_pd_code, driver_pu=parameters.driver_pu_code,
                   termination=parameters.termination_code)


def run_lane(corner, parameters, codes, report=print):
    """The corner's whole transistor deck at the trained codes, and the model's eye beside it.

    The lane launches its neighbours at the model's TX launch and takes the eye at the model's
    aperture; the model's eye is measured the same way, on the same patterns, over the same span
    of instants. The lane prints its own figures; this returns the two that compare.
    """
    from cosfex import lane

    needed = ("Timing", "simulate", "measure", "report", "FIRST_WORD", "SETTLE", "EYE_UI")
    missing = [name for name in needed if not hasattr(lane, name)]
    if missing:
        raise BenchError(f"cosfex.lane cannot yet run at trained codes (it lacks {', '.join(missing)})")
    timing = lane.Timing(tx_launch=parameters.tx_launch - lane.FIRST_WORD, aperture=parameters.aperture)
    write_codes(corner.folder / "codes.json", codes, timing)
    stim, done = lane.simulate(corner, codes, timing)
    report(f"bench: lane deck took {done.cpu_seconds:.1f} CPU s, "
           f"{done.cpu_seconds / stim.victim.size:.2f} s a bit")
    result = lane.measure(corner.vdd, timing, stim, done.raw)
    lane.report(result, codes, parameters.dac_levels, corner.vdd)
    plot_eye(result.eye, corner.folder / "eye.png")
    report(f"bench: eye plot written to {corner.folder / 'eye.png'}")

    # model eye over the lane's span of instants
    start = stim.first_bit + lane.SETTLE
    stop = start + lane.EYE_UI * parameters.ui
    base = parameters.sampling_delay[codes.delay] + parameters.aperture
    first = int(math.ceil((start - base) / parameters.ui))
    count = int(math.ceil((stop - base) / parameters.ui)) - first
    model = model_eye(parameters, codes, stim.victim, stim.left[:stim.victim.size],
                      stim.right[:stim.victim.size], first, count)
    eye = result.eye
    report(f"bench: model eye {model.height * 1e3:.2f} mV, {model.width:.3f} UI, transistor eye "
           f"{eye.height * 1e3:.2f} mV, {eye.width:.3f} UI, at the trained codes")
    report(f"bench: eye centres from the trained instant, model {model.centre_even * 1e12:+.2f} ps even and "
           f"{model.centre_odd * 1e12:+.2f} ps odd, transistors {eye.centre_even * 1e12:+.2f} and "
           f"{eye.centre_odd * 1e12:+.2f} ps")
    if eye.height <= 0:
        raise BenchError(f"the transistor eye is closed ({eye.height * 1e3:.1f} mV), so the model cannot be "
                         "compared with it")
    return {"eye_height_error_pct": abs(model.height - eye.height) / eye.height * 100,
            "phase_error_ps": max(abs(eye.centre_even), abs(eye.centre_odd)) * 1e12,
            "deck_cpu_seconds": done.cpu_seconds}


def write_codes(path, codes, timing):
    """The trained codes and the lane's timing, for plots of the run."""
    path.write_text(json.dumps({"generated_by": "python3 -m cosfex.bench lane (codes trained on the model)",
                                "codes": codes.as_dict(), "tx_launch": timing.tx_launch,
                                "aperture": timing.aperture, "wck_phase": timing.wck_phase}, indent=1))


def read_codes(path):
    from cosfex import lane

    table = json.loads(Path(path).read_text())
    return Codes(**table["codes"]), lane.Timing(tx_launch=table["tx_launch"], aperture=table["aperture"],
                                               wck_phase=table["wck_phase"])


def process_cpu():
    """CPU seconds of this process and of every child process it has waited for."""
    import resource

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cosfex model, lane and xtalk benches")
    parser.add_argument("mode", choices=("model", "lane", "xtalk", "export"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "signoff"),
                        help="export: where the signoff run folders are")
    arguments = parser.parse_args(argv)
    if arguments.mode == "export":
        return export(Path(arguments.folder))

    try:
        corner = corner_from_environment()
        parameters = run_model(corner)
        if arguments.mode == "xtalk":
            # bench xtalk trains the logic once at every neighbour skew itself
            from cosfex import xtalk
            result = None
            figures = xtalk.run(corner, parameters)
        else:
            result = train(parameters)
            if arguments.mode == "model":
                figures = model_figures(parameters, result, corner.folder)
            else:
                figures = run_lane(corner, parameters, lane_codes(parameters, result.codes))
    except (BenchError, BlockError, SpiceError, ModelError, RawError, OSError) as error:
        print(f"bench: error: {error}", file=sys.stderr)
        return 1

    # count this process and every child it waited for: ngspice, Icarus and the model alike
    blocks_cpu = sum(parameters.cpu_seconds.values())
    training_cpu = getattr(result, "cpu_seconds", 0.0)
    deck_cpu = figures.pop("deck_cpu_seconds", 0.0)
    cpu = process_cpu()
    print(f"bench: CPU s: block runs {blocks_cpu:.1f}, training {training_cpu:.1f}, lane deck {deck_cpu:.1f}, "
          f"the rest {cpu - blocks_cpu - training_cpu - deck_cpu:.1f}")
    print(f"cpu_seconds = {cpu:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


# parameter files for the logic bench

def export(folder):
    """Copy each corner's parameters from its latest model run into tests/cases."""
    for name in CORNERS:
        found = sorted(folder.glob(f"*/spec/model/{name}/model_{name}.json"), key=lambda path: path.stat().st_mtime)
        if not found:
            print(f"export: no model_{name}.json under {folder}; run "
                  f"'signoff sim signoff/cosfex.toml model --corner {name}' first", file=sys.stderr)
            return 1
        parameters = Parameters.from_json(found[-1])
        parameters.generated_by = (f"signoff sim signoff/cosfex.toml model --corner {name}, "
                                   f"then {EXPORT_COMMAND}")
        target = CASES / f"model_{name}.json"
        parameters.to_json(target)
        print(f"export: {found[-1]} -> {target}")
    return 0


def plot_parameters(parameters, path):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(10, 7), dpi=100, layout="constrained")
    axes = figure.subplots(2, 2)
    delay = (parameters.response_start + parameters.response_step
             * np.arange(len(parameters.victim_rise))) * 1e12
    axes[0, 0].plot(delay, np.asarray(parameters.victim_rise) * 1e3, label="rise")
    axes[0, 0].plot(delay, -np.asarray(parameters.victim_fall) * 1e3, label="fall, negated")
    axes[0, 0].set_title("victim edges at rx_in (mV)", fontsize=9)
    for side in ("left", "right"):
        values = np.asarray(parameters.fext[side]["rise"]) * 1e3
        axes[0, 1].plot(delay[:values.size], values, label=f"{side} FEXT")
        for code in ("4", "8", "15"):
            values = np.asarray(parameters.cancel[side][code]["rise"]) * 1e3
            axes[0, 1].plot(delay[:values.size], values, linewidth=0.6, label=f"{side} code {code}")
    axes[0, 1].set_title("neighbour rise at rx_in (mV)", fontsize=9)
    axes[1, 0].plot(np.asarray(parameters.sampling_delay) * 1e12)
    axes[1, 0].set_title("sampling delay per code (ps)", fontsize=9)
    for slicer, values in parameters.offsets.items():
        axes[1, 1].plot(range(-31, 32), np.asarray(values) * 1e3, label=slicer)
    axes[1, 1].set_title("slicer offset per trim code (mV)", fontsize=9)
    for axis in axes.flat:
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=7)
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
