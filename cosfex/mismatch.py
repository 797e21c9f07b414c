"""Seeded slicer mismatch"""

import re
from pathlib import Path

import numpy as np

SIGMA_VOLT_ROOT_FIN = 0.030
LANE_SLICERS = ("ehi", "elo", "ohi", "olo", "err")

_DEVICE = re.compile(r"^N(\w+)\s.*\bnfin\s*=\s*(\d+)", re.I)


class MismatchError(ValueError):
    """The slicer netlist gives no devices to draw for."""


def slicer_devices(path):
    """(suffix, nfin) of every transistor of the slicer subcircuit, in file order."""
    devices = []
    for line in Path(path).read_text().splitlines():
        match = _DEVICE.match(line.strip())
        if match:
            devices.append((match[1].lower(), int(match[2])))
    if not devices:
        raise MismatchError(f"{path} holds no transistor with an nfin")
    return devices


def draw(path, seed, slicers=LANE_SLICERS):
    """{slicer: {device suffix: delvtrand in volts}}, sigma 30 mV / sqrt(nfin) a device.

    One generator serves every slicer in the order given, so slicer k of a lane
    always gets the same draw for the same seed.
    """
    devices = slicer_devices(path)
    generator = np.random.default_rng(seed)
    return {slicer: {suffix: float(generator.normal(0.0, SIGMA_VOLT_ROOT_FIN / np.sqrt(nfin)))
                     for suffix, nfin in devices}
            for slicer in slicers}


def alter_lines(draws, prefix):
    """ngspice control lines that set each slicer device's delvtrand under an instance path."""
    return [f"alter @n.{prefix}.x{slicer}.n{suffix}[delvtrand]={value:.6e}"
            for slicer, values in draws.items() for suffix, value in values.items()]
