"""dfe_select hold figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cosfex.raw import RawError, crossings, read_raw  # noqa: E402

PERIOD = 125e-12
SKEWS = ("zero", "late", "early")

# the first edges settle the latches after the start from zero volts
FIRST = 0.5e-9

# Case even races each even decision through the odd mux against the odd latch, which closes as
# cko falls and ckob rises. Case odd is the mirror image at the cko rising edge.
CASES = {"even": ("falling", "mux_o", "odd"), "odd": ("rising", "mux_e", "even")}


class MeasureError(ValueError):
    """The waveforms do not hold what the figure needs."""


def hold_margins(time, ck, ckb, mux, vdd, edge):
    """For each closing edge after FIRST, the time from the later of the two clock crossings that
    close the latch to the first mux crossing after the earlier one."""
    other = "rising" if edge == "falling" else "falling"
    closing = crossings(time, ck, vdd / 2, edge)
    closing = closing[(closing > FIRST) & (closing < time[-1] - PERIOD)]
    partner = crossings(time, ckb, vdd / 2, other)
    moves = np.sort(np.concatenate([crossings(time, mux, vdd / 2, "rising"),
                                    crossings(time, mux, vdd / 2, "falling")]))
    if closing.size < 4 or partner.size == 0:
        raise MeasureError(f"only {closing.size} closing edges after {FIRST * 1e9:.1f} ns")
    margins = []
    for moment in closing:
        paired = partner[np.argmin(np.abs(partner - moment))]
        if abs(paired - moment) > PERIOD / 4:
            raise MeasureError(f"no complement edge within a quarter period of {moment * 1e12:.1f} ps")
        later, earlier = max(moment, paired), min(moment, paired)
        after = moves[moves > earlier - PERIOD / 8]
        if after.size == 0 or after[0] > earlier + PERIOD / 2:
            raise MeasureError(f"the mux does not move after the edge at {moment * 1e12:.1f} ps")
        margins.append(after[0] - later)
    return np.array(margins)


def toggles_every_cycle(time, output, vdd):
    """The latched output of a case changes once a cycle after FIRST, with no extra crossing."""
    moves = np.sort(np.concatenate([crossings(time, output, vdd / 2, "rising"),
                                    crossings(time, output, vdd / 2, "falling")]))
    moves = moves[moves > FIRST]
    return moves.size >= 4 and bool(np.all(np.abs(np.diff(moves) - PERIOD) < PERIOD / 4))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = np.inf
    try:
        time, vectors = read_raw(folder / "dfe_select_hold.raw")
        vdd = float(np.max(vectors["v(vdd)"]))
        for case, (edge, mux, output) in CASES.items():
            for skew in SKEWS:
                margins = hold_margins(time, vectors["v(ck)"], vectors[f"v(ckb_{skew})"],
                                       vectors[f"v(x{case}_{skew}.{mux})"], vdd, edge)
                if not toggles_every_cycle(time, vectors[f"v({case}_{skew}_{output})"], vdd):
                    raise MeasureError(f"case {case}, ckob {skew}: the {output} output does not change "
                                       "exactly once a cycle")
                print(f"dfe_select_hold: case {case}, ckob {skew}, margin {margins.min() * 1e12:.2f} ps",
                      flush=True)
                print(f"dfe_select_hold_{case}_{skew}_ps = {margins.min() * 1e12:.3f}")
                worst = min(worst, float(margins.min()))
    except (MeasureError, RawError) as error:
        print(f"dfe_select_hold: {error}", file=sys.stderr)
        return 1
    print(f"dfe_select_hold_margin_ps = {worst * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
