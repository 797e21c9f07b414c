"""Divider reset sweep figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cosfex.raw import RawError, crossings, read_raw  # noqa: E402

OFFSETS = range(-30, 21, 2)
PERIOD = 125e-12
GRID = 0.1e-12

# The release sweeps across the clock crossing at 255 ps, and the divider runs a few ck4 cycles
# after it. The spans are counted from just before the earliest release, because the run starts
# from zero volts with q4 and q4b equal.
RELEASE = 255e-12
EARLIEST = RELEASE - 45e-12
SETTLED = 3 * PERIOD


class MeasureError(ValueError):
    """The waveforms do not hold what the figure needs."""


def equal_spans(time, first, second, vdd, start, stop):
    """Lengths of the spans in [start, stop] over which two complementary nodes sit within vdd/2."""
    if stop - start < 10 * GRID:
        raise MeasureError(f"window {start * 1e12:.1f} to {stop * 1e12:.1f} ps is too short")
    grid = np.arange(start, stop, GRID)
    close = np.abs(np.interp(grid, time, first) - np.interp(grid, time, second)) < vdd / 2
    edges = np.diff(np.concatenate([[0], close.astype(int), [0]]))
    return (np.flatnonzero(edges == -1) - np.flatnonzero(edges == 1)) * GRID


def sweep_run(time, vectors, vdd):
    """Longest equal span of q4 and q4b after the release, the longest one in steady running, and
    the first ck4 rising edge."""
    if time[-1] < RELEASE + SETTLED + 2 * PERIOD:
        raise MeasureError(f"the run ends at {time[-1] * 1e12:.0f} ps, before the divider settles")
    q4, q4b = vectors["v(xdivider.q4)"], vectors["v(xdivider.q4b)"]
    rising = crossings(time, vectors["v(ck4)"], vdd / 2, "rising")
    rising = rising[rising > EARLIEST]
    settled = rising[rising > RELEASE + SETTLED - 2 * PERIOD]
    if settled.size < 2 or np.any(np.abs(np.diff(settled) - 2 * PERIOD) > 0.05 * PERIOD):
        raise MeasureError(f"ck4 does not run at twice the clock period after the release "
                           f"({settled.size} rising edges in the settled part)")
    released = equal_spans(time, q4, q4b, vdd, EARLIEST, time[-1])
    steady = equal_spans(time, q4, q4b, vdd, RELEASE + SETTLED, time[-1])
    if steady.size == 0:
        raise MeasureError("q4 and q4b never cross in steady running")
    return float(released.max(initial=0.0)), float(steady.max()), float(rising[0])


def runs(folder):
    """Raw files of the sweep by release offset in ps; every offset must be there."""
    found = {}
    for path in Path(folder).glob("divider_reset_*.raw"):
        match = re.fullmatch(r"divider_reset_(-?\d+)\.raw", path.name)
        if match:
            found[int(match.group(1))] = path
    missing = [offset for offset in OFFSETS if offset not in found]
    if missing:
        raise MeasureError(f"no run for release offsets {missing} ps in {folder}")
    return [(offset, found[offset]) for offset in OFFSETS]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst, normal, first_edges = 0.0, 0.0, []
    try:
        for offset, path in runs(folder):
            time, vectors = read_raw(path, ["v(vdd)", "v(xdivider.q4)", "v(xdivider.q4b)", "v(ck4)"])
            vdd = float(np.max(vectors["v(vdd)"]))
            released, steady, first = sweep_run(time, vectors, vdd)
            print(f"divider_reset: release {offset:+d} ps, q4 and q4b equal for {released * 1e12:.1f} ps "
                  f"(steady {steady * 1e12:.1f} ps), first ck4 edge {first * 1e12:.1f} ps", flush=True)
            worst, normal = max(worst, released), max(normal, steady)
            first_edges.append(first)
    except (MeasureError, RawError) as error:
        print(f"divider_reset: {error}", file=sys.stderr)
        return 1
    print(f"divider_equal_ps = {worst * 1e12:.2f}")
    print(f"divider_equal_steady_ps = {normal * 1e12:.2f}")
    print(f"divider_equal_excess_ps = {(worst - normal) * 1e12:.2f}")
    print(f"divider_start_cycles = {np.ptp(first_edges) / PERIOD:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
