"""Clock path idle and restart figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cosfex.blocks import BlockError, clock_start  # noqa: E402
from cosfex.raw import RawError, crossings, read_raw  # noqa: E402

# the schedule of the deck, with idle current taken over the last nanosecond before the restart
# and clear of its first edge
RESTART = 1.5e-9
IDLE = (RESTART - 1.01e-9, RESTART - 0.01e-9)
PERIOD = 125e-12

# steady figures come from the last whole periods of the run
STEADY_PERIODS = 8

VECTORS = ["v(vdd)", "i(vsupply)", "v(wck)", "v(wckb)", "v(xclock_receiver.tap)", "v(cko)", "v(ckob)",
           "v(ck2)", "i(@r.xclock_receiver.rt_p[i])", "i(@r.xclock_receiver.rt_n[i])"]


class MeasureError(ValueError):
    """The waveforms do not hold what the figure needs."""


def mean_over(time, values, start, stop):
    """Time average of values over [start, stop], both ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def figures(time, vectors):
    """Idle current, restart, duty, WCK swing and termination power of a clock_start run."""
    vdd = float(np.max(vectors["v(vdd)"]))
    steady = (time[-1] - STEADY_PERIODS * PERIOD, time[-1])
    found = clock_start(time, vectors["v(cko)"], vectors["v(ckob)"], vdd, start=RESTART)

    # divider running at the word clock by the end
    ck2 = crossings(time, vectors["v(ck2)"], vdd / 2, "rising")
    ck2 = ck2[ck2 > steady[0] - 4 * PERIOD]
    if ck2.size < 2 or np.any(np.abs(np.diff(ck2) - 4 * PERIOD) > 0.05 * PERIOD):
        raise MeasureError(f"ck2 does not run at a quarter of the clock by the end ({ck2.size} edges)")

    # differential swing at the receiver pins, the smaller of the two polarities
    window = time > steady[0]
    differential = vectors["v(wck)"][window] - vectors["v(wckb)"][window]
    swing = min(float(differential.max()), float(-differential.min()))

    # power dissipated in both termination legs, v*i
    tap = vectors["v(xclock_receiver.tap)"]
    legs = ((vectors["v(wck)"] - tap) * vectors["i(@r.xclock_receiver.rt_p[i])"]
            + (vectors["v(wckb)"] - tap) * vectors["i(@r.xclock_receiver.rt_n[i])"])
    return {"clock_idle_ua": -mean_over(time, vectors["i(vsupply)"], *IDLE) * 1e6,
            "clock_run_ua": -mean_over(time, vectors["i(vsupply)"], *steady) * 1e6,
            "clock_restart_ns": found["restart_time"] * 1e9,
            "cko_duty_pct": found["duty_cycle"] * 100,
            "wck_differential_mv": swing * 1e3,
            "wck_termination_mw": mean_over(time, legs, *steady) * 1e3}


def ngspice_cpu(pid=None, levels=4):
    """CPU seconds of the ngspice process that called this one through its shell command."""
    pid = pid or os.getppid()
    for _ in range(levels):
        try:
            text = Path(f"/proc/{pid}/stat").read_text()
        except OSError as error:
            raise MeasureError(f"cannot read the stat of process {pid}: {error.strerror}") from None
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise MeasureError("no ngspice process above this one")


def main():
    if sys.argv[1:] == ["cpu"]:
        try:
            print(f"cpu_seconds = {ngspice_cpu():.1f}")
        except MeasureError as error:
            print(f"clock_start: {error}", file=sys.stderr)
            return 1
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, vectors = read_raw(folder / "clock_start.raw", VECTORS)
        found = figures(time, vectors)
    except (MeasureError, BlockError, RawError) as error:
        print(f"clock_start: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
