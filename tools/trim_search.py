#!/usr/bin/env python3
"""Slicer trim search"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile


sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from cosfex import mismatch as mismatch_draw  # noqa: E402
from cosfex.spice import SPICEINIT  # noqa: E402

MAGNITUDE_MAX = 31
PERIOD = 125e-12
FIRST_RISE = 105e-12
TIME_STEP = "1p"
WARMUP = 3


class SimulationError(RuntimeError):
    pass


def read_devices(slicer_path):
    """Return (suffix, nfin) for every transistor of the slicer, in file order."""
    return mismatch_draw.slicer_devices(slicer_path)


def draw_mismatch(slicer_path, seed):
    """delvtrand of each device, drawn as the lane draws its first slicer."""
    return mismatch_draw.draw(slicer_path, seed, slicers=("one",))["one"]


def load_mismatch(json_path):
    with open(json_path) as handle:
        data = json.load(handle)
    return {str(key).lower(): float(value) for key, value in data.items()}


def check_mismatch(slicer_path, mismatch):
    """Reject suffixes that name no slicer device."""
    known = {suffix for suffix, _ in read_devices(slicer_path)}
    unknown = sorted(set(mismatch) - known)
    if unknown:
        raise ValueError(f"no slicer device for {', '.join(unknown)}")


def split_code(code):
    """Signed code to (tsign, magnitude); positive codes set tsign."""
    if abs(code) > MAGNITUDE_MAX:
        raise ValueError(f"code {code} out of range")
    return (1 if code > 0 else 0), abs(code)


def spiceinit_text():
    return SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))


def _signed_term(level):
    return f"+{level}" if isinstance(level, str) else f"{level:+.9g}"


def bench_text(header, slicer, mismatch, code, cal, in_levels, cycles, measures):
    """Slicer bench: 8 GHz clock at 48% duty, in steps once a cycle in precharge.

    in_levels are V(in) - V(thr) per cycle, numbers or expressions in vdd.
    """
    tsign, magnitude = split_code(code)
    params = " ".join(f"dv_{key}={value:.9g}" for key, value in mismatch.items())
    levels = [f"{{0.75*vdd{term}}}" for term in map(_signed_term, in_levels)]
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        change = FIRST_RISE + index * PERIOD - 40e-12
        points.append(f"{change:.6g} {levels[index - 1]}")
        points.append(f"{change + 5e-12:.6g} {levels[index]}")
    code_sources = "\n".join(
        f"vt{bit} t{bit} 0 {{{(magnitude >> bit) & 1}*vdd}}" for bit in range(5))
    stop = FIRST_RISE + cycles * PERIOD
    return f"""* slicer trim bench
.include {header}
.include {slicer}

* supply and clock buffer stand-in
vsupply vdd 0 {{vdd}}
vclock clock_source 0 pulse(0 {{vdd}} 100p 10p 10p 50p 125p)
rclock clock_source clk 100

* rx_in behind R_s and the termination, thr from the DAC with its decoupling
vin in_source 0 pwl({' '.join(points)})
rin in_source in 170
vthr thr_source 0 {{0.75*vdd}}
rthr thr_source thr 500
cthr thr 0 110f
cin in 0 10f

* codes
vcal cal 0 {{{cal}*vdd}}
vtsign tsign 0 {{{tsign}*vdd}}
{code_sources}

* slicer and the next stage
x1 in thr clk cal tsign t0 t1 t2 t3 t4 q qb vdd 0 slicer {params}
cq q 0 2f
cqb qb 0 2f

.nodeset v(q)=0 v(qb)={{vdd}}
.tran {TIME_STEP} {stop:.6g}
.meas tran reached find v(vdd) at={stop - 2e-12:.6g}
{measures}
.end
"""


def run_ngspice(deck, names, optional=()):
    """Run one deck in its own folder and return its measures.

    Every name in names must be measured; a name in optional may be absent.
    """
    with tempfile.TemporaryDirectory(prefix="trim_search_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit_text())
        with open(os.path.join(folder, "bench.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode}\n{log[-2000:]}")

    # ngspice can abort a transient and still exit 0
    for line in log.splitlines():
        if re.search(r"\b(error|fatal|aborted|too small)\b", line, re.I) \
                and not re.search(r"\bmeas", line, re.I):
            raise SimulationError(f"ngspice failed: {line.strip()}\n{log[-2000:]}")

    values = {}
    for name in list(names) + ["reached"] + list(optional):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if match:
            values[name] = float(match.group(1))
        elif name not in optional:
            raise SimulationError(f"measure {name} missing\n{log[-2000:]}")
    return values


def decide(header, slicer, mismatch, code, cycles=WARMUP + 1):
    """Slicer output in cal mode at one code: 1 when the in side wins."""
    sample = FIRST_RISE + (cycles - 0.1) * PERIOD
    measures = (f".meas tran qlast find v(q) at={sample:.6g}\n"
                f".meas tran qblast find v(qb) at={sample:.6g}\n"
                f".meas tran supply find v(vdd) at={sample:.6g}\n")
    # hold in at vdd, the idle line level, so a leak through the open series switch would show
    in_levels = ["0.25*vdd"] * cycles
    deck = bench_text(header, slicer, mismatch, code, 1, in_levels, cycles, measures)
    values = run_ngspice(deck, ["qlast", "qblast", "supply"])
    half = values["supply"] / 2
    q_high = values["qlast"] > half
    if q_high == (values["qblast"] > half):
        raise SimulationError(f"q and qb agree at code {code}: unresolved")
    return int(q_high)


def search_code(header, slicer, mismatch, report=print):
    """Binary search on the cal-mode output sign, sign first, then MSB down."""
    # take the sign from code 0, then keep each bit that leaves the output unchanged
    first = decide(header, slicer, mismatch, 0)
    sign = 1 if first else -1
    report(f"code 0: q={first}, trim sign {'+' if sign > 0 else '-'}")
    magnitude = 0
    for bit in reversed(range(5)):
        trial = magnitude | (1 << bit)
        result = decide(header, slicer, mismatch, sign * trial)
        report(f"code {sign * trial:+d}: q={result}")
        if result == first:
            magnitude = trial
    return sign * magnitude


def ramp_flip(header, slicer, mismatch, code, start, step, count, warmup=WARMUP):
    """Ramp in upward in steps once a cycle, and return the first level where q=1.

    Returns None when q stays low and -inf when q is already high at the start.
    """
    levels = [round(start + index * step, 9) for index in range(count)]
    ramp_start = FIRST_RISE + warmup * PERIOD - 10e-12
    measures = (f".meas tran qstart find v(q) at={ramp_start:.6g}\n"
                f".meas tran supply find v(vdd) at={ramp_start:.6g}\n"
                f".meas tran flip when v(q)={{vdd/2}} rise=1 td={ramp_start:.6g}\n")
    deck = bench_text(header, slicer, mismatch, code, 0, [start] * warmup + levels,
                      warmup + count, measures)
    values = run_ngspice(deck, ["qstart", "supply"], optional=["flip"])
    if values["qstart"] > values["supply"] / 2:
        return -math.inf
    if "flip" not in values:
        return None
    index = int(math.floor((values["flip"] - ramp_start - 10e-12) / PERIOD))
    if index <= 0:
        return -math.inf
    return levels[min(index, count - 1)] - step / 2


def measure_offset(header, slicer, mismatch, code, span=0.048, coarse=0.004,
                   fine=0.0005):
    """Input-referred offset (V): coarse ramp, then a fine ramp around it."""
    # find the trip point to one coarse step, then refine it
    count = int(round(2 * span / coarse)) + 1
    rough = ramp_flip(header, slicer, mismatch, code, -span, coarse, count)
    if rough is None or rough == -math.inf:
        raise SimulationError(f"offset outside +-{span * 1e3:.0f} mV at code {code}")
    start = rough - coarse
    count = int(round(2 * coarse / fine)) + 2
    offset = ramp_flip(header, slicer, mismatch, code, start, fine, count)
    if offset is None or offset == -math.inf:
        raise SimulationError(f"fine ramp missed the offset at code {code}")
    return offset


def trim(header, slicer, mismatch, residual=True, report=print):
    """Search the code, then measure the residual offset (V) at it with cal=0."""
    code = search_code(header, slicer, mismatch, report)
    tsign, magnitude = split_code(code)
    report(f"trim code {code:+d}: tsign={tsign} magnitude={magnitude}")
    offset = None
    if residual:
        offset = measure_offset(header, slicer, mismatch, code)
        report(f"residual offset {offset * 1e3:.2f} mV")
    return code, offset


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find a slicer's offset trim code.")
    parser.add_argument("header", help="corner header, e.g. hdr_tt.spice")
    parser.add_argument("slicer", help="slicer netlist")
    draw = parser.add_mutually_exclusive_group()
    draw.add_argument("--seed", type=int, help="draw delvtrand from this seed")
    draw.add_argument("--mismatch", help="JSON file, device suffix to delvtrand in V")
    parser.add_argument("--no-residual", action="store_true",
                        help="skip the residual offset ramp")
    args = parser.parse_args(argv)

    # pick the mismatch draw
    header = os.path.abspath(args.header)
    slicer = os.path.abspath(args.slicer)
    if args.mismatch:
        mismatch = load_mismatch(args.mismatch)
    elif args.seed is not None:
        mismatch = draw_mismatch(slicer, args.seed)
    else:
        mismatch = {}
    # search, then measure the residual
    try:
        check_mismatch(slicer, mismatch)
        trim(header, slicer, mismatch, not args.no_residual,
             lambda text: print(text, flush=True))
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
