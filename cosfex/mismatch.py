"""Seeded slicer mismatch"""

import re

import numpy as np

from cosfex import netlist

SIGMA_VOLT_ROOT_FIN = 0.030
LANE_SLICERS = ("ehi", "elo", "ohi", "olo", "err")

_FINS = re.compile(r"\bnfin\s*=\s*(\d+)", re.I)


class MismatchError(ValueError):
    """The slicer netlist gives no devices to draw for, or its devices and parameters disagree."""


def _cells(path):
    try:
        cells = netlist.read(path)
    except netlist.NetlistError as error:
        raise MismatchError(str(error)) from None
    if "slicer" not in cells:
        raise MismatchError(f"{path} holds no subcircuit slicer")
    return cells


def slicer_devices(path):
    """(suffix, nfin) of every slicer transistor, in the order of the dv_ parameters of the
    slicer header.

    The seeded draws follow this order, so it must not change when a device moves within the
    file or into a child subcircuit. Each nfin is read from the device's own line.
    """
    cells = _cells(path)

    # device order from the header
    order = [word.split("=")[0][3:].lower() for word in cells["slicer"].parameters if word.lower().startswith("dv_")]

    # fins of every transistor in the file
    fins = {}
    for cell in cells.values():
        for device in cell.transistors:
            match = _FINS.search(device.text)
            if not match:
                continue
            suffix = device.name[1:].lower()
            if suffix in fins:
                raise MismatchError(f"{path} holds transistor {device.name} twice")
            fins[suffix] = int(match[1])

    # every parameter needs its device and every device its parameter
    if not order and not fins:
        raise MismatchError(f"{path} holds no transistor with an nfin")
    unused = [f"dv_{suffix}" for suffix in order if suffix not in fins]
    if unused:
        raise MismatchError(f"the slicer parameters {', '.join(unused)} have no transistor in {path}")
    unlisted = [f"N{suffix}" for suffix in fins if suffix not in order]
    if unlisted:
        raise MismatchError(f"the transistors {', '.join(unlisted)} have no dv_ parameter in the "
                            f"slicer header of {path}")
    return [(suffix, fins[suffix]) for suffix in order]


def child_instances(path):
    """{device suffix: the instance of the slicer cell that holds it (xcodes or xcore)}.

    A bench that instantiates the whole slicer cell alters each device under its instance path
    and this child, for example @n.xdut.xcore.nina.
    """
    cells = _cells(path)
    children = {instance.model: instance.name.lower() for instance in cells["slicer"].instances}

    # the child that holds each device
    places = {}
    for name, cell in cells.items():
        for device in cell.transistors:
            if name not in children:
                raise MismatchError(f"transistor {device.name} sits in {name}, which is no child "
                                    f"instance of the slicer cell in {path}")
            places[device.name[1:].lower()] = children[name]
    return places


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


def alter_lines(draws, prefix, path=None):
    """ngspice control lines that set each device's delvtrand in the slicers under a path prefix.

    The slicers are slicer_core instances, or with the netlist's path given, whole slicer cells,
    whose devices sit one level down in their decoder or core.
    """
    children = child_instances(path) if path is not None else {}
    place = lambda suffix: f"{children[suffix]}." if children else ""
    return [f"alter @n.{prefix}.x{slicer}.{place(suffix)}n{suffix}[delvtrand]={value:.6e}"
            for slicer, values in draws.items() for suffix, value in values.items()]
