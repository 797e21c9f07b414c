#!/usr/bin/env python3
"""Driver impedance code sweep."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

TARGET_OHM = 40.0
CODES = range(32)
HERE = os.path.dirname(os.path.abspath(__file__))
DRIVER = os.path.join(HERE, "..", "analog", "driver.sp")


def corner_vdd(header):
    text = open(header).read()
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        sys.exit(f"error: no vdd parameter in {header}")
    return float(match.group(1))


def deck(header, driver, vdd):
    lines = [
        "* driver code sweep",
        f".include {header}",
        f".include {driver}",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "venable enable 0 {vdd}",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "vpd_pad pad_pd 0 {vdd/2}",
        "vpu_pad pad_pu 0 {vdd/2}",
    ]
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(5)]
    codes = " ".join(f"code{bit}" for bit in range(5))
    lines += [
        f"xpulldown low enable {codes} pad_pd vdd vss driver",
        f"xpullup high enable {codes} pad_pu vdd vss driver",
        ".control",
    ]
    for code in CODES:
        for bit in range(5):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"alter vcode{bit} dc = {level}")
        lines += ["op", f"print {code} i(vpd_pad) i(vpu_pad)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, vdd):
    table = {}
    for block in re.split(r"^\s*Doing analysis", log, flags=re.MULTILINE)[1:]:
        found = dict(re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", block, re.MULTILINE))
        codes = [key for key in found if key.isdigit()]
        if len(codes) != 1 or "i(vpd_pad)" not in found or "i(vpu_pad)" not in found:
            continue
        code = int(codes[0])
        pulldown = -float(found["i(vpd_pad)"])
        pullup = float(found["i(vpu_pad)"])
        if pulldown <= 0 or pullup <= 0:
            sys.exit(f"error: code {code} gives no leg current (pull-down {pulldown} A, pull-up {pullup} A)")
        table[code] = (vdd / 2 / pulldown, vdd / 2 / pullup)
    return table


def main():
    parser = argparse.ArgumentParser(description="Find the driver code nearest 40 ohm at one corner.")
    parser.add_argument("header", help="corner header, for example hdr_tt.spice")
    parser.add_argument("--driver", default=DRIVER, help="driver netlist")
    parser.add_argument("--table", action="store_true", help="print every code")
    args = parser.parse_args()

    # read the corner supply
    header = os.path.abspath(args.header)
    vdd = corner_vdd(header)
    print(f"corner header {header}, vdd {vdd} V", flush=True)

    # run every code in one ngspice job, from the working folder so its .spiceinit loads the models
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "driver_code.sp")
        open(path, "w").write(deck(header, os.path.abspath(args.driver), vdd))
        print("running ngspice on codes 0..31", flush=True)
        run = subprocess.run(["ngspice", "-b", path], cwd=os.getcwd(), capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.MULTILINE):
        sys.stderr.write(log[-3000:])
        sys.exit(f"error: ngspice failed (exit {run.returncode})")

    # check that every code was measured
    table = parse(log, vdd)
    missing = [code for code in CODES if code not in table]
    if missing:
        sys.stderr.write(log[-3000:])
        sys.exit(f"error: no result for codes {missing}")

    if args.table:
        print("code  pulldown_ohm  pullup_ohm")
        for code in CODES:
            print(f"{code:4d}  {table[code][0]:12.2f}  {table[code][1]:10.2f}")

    # Take the code whose worse side is nearest the target, because pull-down and pull-up share it.
    error = np.array([max(abs(table[c][0] - TARGET_OHM), abs(table[c][1] - TARGET_OHM)) for c in CODES])
    best = int(np.argmin(error))
    pulldown, pullup = table[best]
    print(f"code {best}")
    print(f"pulldown_ohm {pulldown:.2f}")
    print(f"pullup_ohm {pullup:.2f}")
    # Report a miss without failing, so the limit rows still see the figures.
    if abs(pulldown / TARGET_OHM - 1) > 0.10 or abs(pullup / TARGET_OHM - 1) > 0.10:
        print("warning: calibrated code is outside 40 ohm +-10%", flush=True)


if __name__ == "__main__":
    main()
