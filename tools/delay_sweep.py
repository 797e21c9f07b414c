#!/usr/bin/env python3
"""Delay line code sweep"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cosfex.spice import SPICEINIT  # noqa: E402

PERIOD = 125e-12
CYCLES = 3
START = 1e-9
LOAD_CKO = 20e-15
LOAD_CKOB = 15e-15


def header_vdd(header):
    match = re.search(r"\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        sys.exit(f"no vdd parameter in {header}")
    return float(match.group(1))


def code_source(bit, vdd, hold):
    points = [(0.0, 0.0)]
    level = 0.0
    for code in range(64):
        new = vdd * ((code >> bit) & 1)
        t = START + code * hold
        if new != level:
            points += [(t, level), (t + 2e-12, new)]
            level = new
    points.append((START + 64 * hold, level))
    pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"Vd{bit} d{bit} 0 PWL({pwl})"


def deck(header, vdd):
    hold = CYCLES * PERIOD
    stop = START + 64 * hold
    half = vdd / 2
    lines = [
        "* delay line sweep",
        f".include {header}",
        f".include {ROOT / 'analog/delay_line.sp'}",
        f".include {ROOT / 'analog/clock_buffer.sp'}",
        f"Vdd vdd 0 {vdd}",
        f"Vck ckin 0 PULSE(0 {vdd} 0 10p 10p {PERIOD / 2 - 10e-12:.4e} {PERIOD:.4e})",
        f"Vckb ckbin 0 PULSE({vdd} 0 0 10p 10p {PERIOD / 2 - 10e-12:.4e} {PERIOD:.4e})",
        "Rck ckin ck 100",
        "Rckb ckbin ckb 100",
        "Xdl ck ckb d0 d1 d2 d3 d4 d5 ckd ckdb vdd 0 delay_line",
        "Xbuf ckd ckdb cko ckob vdd 0 clock_buffer",
        f"Cl cko 0 {LOAD_CKO}",
        f"Clb ckob 0 {LOAD_CKOB}",
    ]
    lines += [code_source(bit, vdd, hold) for bit in range(6)]
    lines.append(f".tran 0.2p {stop:.4e} 0 0.5p")

    # measure the last input edge of each code and the next output edge
    for code in range(64):
        edge = START + code * hold + (CYCLES - 1) * PERIOD
        lines.append(f".meas tran delay{code} trig v(ck) val={half} rise=1 td={edge - 20e-12:.4e}"
                     f" targ v(cko) val={half} rise=1 td={edge:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", help="corner header, as build/codes/tt/header.spice")
    args = parser.parse_args()
    header = str(Path(args.header).resolve())
    vdd = header_vdd(header)

    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
        Path(folder, "sweep.sp").write_text(deck(header, vdd))
        print(f"running 64 codes at {header}", flush=True)
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0:
        print(log[-3000:])
        sys.exit(f"ngspice failed with code {run.returncode}")

    # collect measures, each must be present once
    values = {}
    for name, value in re.findall(r"^(delay\d+)\s*=\s*([0-9.eE+-]+)", log, re.M):
        values[name] = float(value)
    missing = [f"delay{code}" for code in range(64) if f"delay{code}" not in values]
    if missing:
        print(log[-3000:])
        sys.exit(f"missing measures: {' '.join(missing[:8])}")

    # unwrap delays that pass one clock period
    raw = np.array([values[f"delay{code}"] for code in range(64)])
    delay = np.unwrap(raw * 2 * np.pi / PERIOD) * PERIOD / (2 * np.pi)
    steps = np.diff(delay)
    print("code delays ps: " + " ".join(f"{d * 1e12:.2f}" for d in delay))
    print(f"delay0_ps = {delay[0] * 1e12:.3f}")
    print(f"step_max_ps = {steps.max() * 1e12:.3f}")
    print(f"step_min_ps = {steps.min() * 1e12:.3f}")
    print(f"range_ps = {(delay[-1] - delay[0]) * 1e12:.3f}")


if __name__ == "__main__":
    main()
