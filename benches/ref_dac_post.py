"""Reference DAC figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cosfex.raw import RawError, crossings, interpolate, read_raw  # noqa: E402

BITS = 6
CODES = 1 << BITS

# a level is read this long before its code changes
GUARD = 20e-12

# kickback is averaged over this many whole clock periods at the end of the run
PERIODS = 40

# a code held for less than this is a code change in progress
SHORTEST = 100e-12


class MeasureError(ValueError):
    """The waveforms do not hold what the figure needs."""


def decode(bits, vdd):
    """Code at every time point from the six bit waveforms at the DAC pins, bit 0 first."""
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} bit waveforms, not {BITS}")
    code = np.zeros(len(bits[0]), dtype=int)
    for index, waveform in enumerate(bits):
        code |= (np.asarray(waveform) > vdd / 2).astype(int) << index
    return code


def segments(time, code, shortest=SHORTEST):
    """(code, start, end) of each span of one code, end being where the code changed.

    Spans shorter than shortest are the few picoseconds between bit edges of one code change,
    and are left out.
    """
    change = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate([[0], change])
    ends = np.concatenate([change, [len(code) - 1]])
    spans = []
    for first, last in zip(starts, ends):
        value, start, end = int(code[first]), float(time[first]), float(time[last])
        if end - start < shortest and last != len(code) - 1:
            continue
        if spans and spans[-1][0] == value:
            spans[-1] = (value, spans[-1][1], end)
        else:
            spans.append((value, start, end))
    return spans


def sweep_levels(time, out, spans):
    """Level of each code 0..63 at its last point before the code changes; the codes must count up."""
    found = [code for code, _, _ in spans]
    for first in range(len(found) - CODES + 1):
        if found[first:first + CODES] == list(range(CODES)):
            break
    else:
        raise MeasureError(f"the sweep does not count 0 to {CODES - 1}: codes {found[:10]}")
    ends = np.array([end for _, _, end in spans[first:first + CODES]]) - GUARD
    return np.asarray(out)[np.searchsorted(time, ends, side="right") - 1]


def linearity(levels, vdd):
    """Worst error against VDD*(64+n)/128 and the smallest and largest steps, in LSB."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasureError(f"{levels.size} levels, not {CODES}")
    lsb = vdd / 128
    ideal = vdd * (64 + np.arange(CODES)) / 128
    steps = np.diff(levels) / lsb
    return float(np.max(np.abs(levels - ideal)) / lsb), float(steps.min()), float(steps.max())


def settle_time(time, out, start, end, final, tolerance):
    """Time from start until out stays within tolerance of final, up to end.

    Returns None when out is still outside the band at end.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no points between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    t, error = time[inside], np.abs(out[inside] - final) - tolerance
    if error[-1] > 0:
        return None
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]

    # interpolate the last exit between the two points around it
    fraction = error[last] / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def step_windows(spans, low, high):
    """(start, end) of the low-to-high and high-to-low code steps, each until the next change."""
    windows = {}
    for (before, _, _), (after, start, end) in zip(spans, spans[1:]):
        if (before, after) in ((low, high), (high, low)):
            windows.setdefault((before, after), (start, end))
    missing = [pair for pair in ((low, high), (high, low)) if pair not in windows]
    if missing:
        raise MeasureError(f"no code step {missing[0][0]} to {missing[0][1]}")
    return windows[(low, high)], windows[(high, low)]


def kickback(time, loaded, alone, clock, vdd, periods=PERIODS):
    """Mean and peak of loaded minus alone over the last whole clock periods.

    The window runs between rising clock edges, so the ripple averages out.
    """
    edges = crossings(time, clock, vdd / 2, "rising")
    if edges.size < periods + 1:
        raise MeasureError(f"{edges.size} rising clock edges, fewer than {periods + 1}")
    start, end = edges[-periods - 1], edges[-1]
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    difference = interpolate(time, loaded - alone, grid)
    mean = np.trapezoid(difference, grid) / (end - start)
    return float(mean), float(np.max(np.abs(difference))), (float(start), float(end))


def plot(path_settle, path_kick, sweep, kick, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # settling of both steps, in LSB from the final level
    time, vectors, windows, finals, lsb = sweep
    figure, axes = plt.subplots(1, 2, figsize=(11, 4), sharey=True)
    for axis, (start, end), final, name in zip(axes, windows, finals, ("0 to 63", "63 to 0")):
        inside = (time >= start - 0.5e-9) & (time <= min(end, start + 10e-9))
        for vector, label in (("v(thr)", "with two slicers"), ("v(alone)", "alone")):
            axis.plot((time[inside] - start) * 1e9, (vectors[vector][inside] - final) / lsb, label=label)
        axis.axhspan(-0.5, 0.5, color="0.85")
        axis.axvline(8, color="r", linestyle="--")
        axis.set_ylim(-3, 3)
        axis.set_title(f"step {name}")
        axis.set_xlabel("time after the code change (ns)")
    axes[0].set_ylabel("output - final level (LSB)")
    axes[0].legend()
    figure.suptitle(f"settle {figures['settle_ns']:.2f} ns to 1/2 LSB")
    figure.tight_layout()
    figure.savefig(path_settle, dpi=100)
    plt.close(figure)

    # kickback ripple over the averaged window
    time, vectors, (start, end), lsb = kick
    inside = (time >= start) & (time <= end)
    figure, axes = plt.subplots(2, 1, figsize=(11, 6), sharex=True)
    difference = (vectors["v(thr)"] - vectors["v(alone)"]) / lsb
    axes[0].plot(time[inside] * 1e9, difference[inside])
    axes[0].axhline(figures["kickback_mean_lsb"], color="r", label="mean")
    axes[0].set_ylabel("thr - alone (LSB)")
    axes[0].legend()
    axes[1].plot(time[inside] * 1e9, vectors["v(cko)"][inside], label="cko")
    axes[1].plot(time[inside] * 1e9, vectors["v(rx_in)"][inside], label="rx_in")
    axes[1].plot(time[inside] * 1e9, vectors["v(thr)"][inside], label="thr")
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right")
    figure.suptitle(f"kickback {figures['kickback_lsb']:.4f} LSB mean, "
                    f"{figures['kick_peak_lsb']:.3f} LSB peak")
    figure.tight_layout()
    figure.savefig(path_kick, dpi=100)
    plt.close(figure)


def measure(folder, plots=True):
    folder = Path(folder)
    figures = {}

    # linearity from the sweep DAC
    names = ["v(vdd)", "v(sweep)", "v(thr)", "v(alone)", *[f"v(s{bit})" for bit in range(BITS)],
             *[f"v(k{bit})" for bit in range(BITS)]]
    time, vectors = read_raw(folder / "ref_dac_sweep.raw", names)
    vdd = float(vectors["v(vdd)"][-1])
    lsb = vdd / 128
    sweep_spans = segments(time, decode([vectors[f"v(s{bit})"] for bit in range(BITS)], vdd))
    levels = sweep_levels(time, vectors["v(sweep)"], sweep_spans)
    figures["inl_lsb"], figures["step_min_lsb"], figures["step_max_lsb"] = linearity(levels, vdd)
    print(f"ref_dac: levels {levels[0]:.5f} V at code 0 to {levels[-1]:.5f} V at code 63, VDD {vdd:.4f} V")

    # settling of the loaded DAC, both full-scale steps, against the levels alone
    kick_spans = segments(time, decode([vectors[f"v(k{bit})"] for bit in range(BITS)], vdd))
    up, down = step_windows(kick_spans, 0, CODES - 1)
    times = []
    for (start, end), final, name in ((up, levels[-1], "0 to 63"), (down, levels[0], "63 to 0")):
        settled = settle_time(time, vectors["v(thr)"], start, end, final, lsb / 2)
        if settled is None:
            print(f"ref_dac: the {name} step is not within half an LSB at the end of its "
                  f"{(end - start) * 1e9:.1f} ns window")
            settled = end - start
        print(f"ref_dac: step {name} settles in {settled * 1e9:.3f} ns")
        times.append(settled)
    figures["settle_ns"] = max(times) * 1e9
    sweep = (time, vectors, (up, down), (levels[-1], levels[0]), lsb)

    # kickback against the copy alone
    names = ["v(vdd)", "v(thr)", "v(alone)", "v(cko)", "v(rx_in)", *[f"v(k{bit})" for bit in range(BITS)]]
    time, vectors = read_raw(folder / "ref_dac_kick.raw", names)
    mean, peak, window = kickback(time, vectors["v(thr)"], vectors["v(alone)"], vectors["v(cko)"], vdd)
    inside = (time >= window[0]) & (time <= window[1])
    held = np.unique(decode([vectors[f"v(k{bit})"][inside] for bit in range(BITS)], vdd))
    if held.size != 1:
        raise MeasureError(f"the code changes during the kickback window: {list(held)}")
    print(f"ref_dac: kickback at code {held[0]}")
    figures["kickback_mean_lsb"] = mean / lsb
    figures["kickback_lsb"] = abs(mean) / lsb
    figures["kick_peak_lsb"] = peak / lsb
    print(f"ref_dac: kickback window {window[0] * 1e9:.3f} to {window[1] * 1e9:.3f} ns, "
          f"signed mean {mean / lsb:+.5f} LSB")

    if plots:
        plot(folder / "ref_dac_settle.png", folder / "ref_dac_kick.png", sweep,
             (time, vectors, window, lsb), figures)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print("ref_dac: error: SIGNOFF_DIR is not set and no run folder was given", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except (MeasureError, RawError, OSError) as error:
        print(f"ref_dac: error: {error}", file=sys.stderr)
        return 1
    for name in ("inl_lsb", "step_min_lsb", "step_max_lsb", "settle_ns", "kickback_lsb", "kick_peak_lsb"):
        print(f"{name} = {figures[name]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
