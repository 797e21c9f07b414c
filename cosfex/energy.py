"""Energy per bit from supply currents"""

from dataclasses import dataclass

import numpy as np


class EnergyError(ValueError):
    """The supply data cannot give an energy."""


@dataclass(frozen=True)
class Energy:
    """Result of supply_energy. Charges in coulombs, energies in pJ."""

    energy_pj: float
    pj_per_bit: float
    bits: int
    charge: dict
    supply_pj: dict


def supply_energy(time, currents, voltages, t0, t1, bits):
    """Energy drawn from the supplies over [t0, t1], in total and per bit.

    currents maps each supply to its ngspice branch current, which flows
    from + to - through the source, so a supply delivering power shows a
    negative current. voltages maps the same names to a voltage, either a
    constant or a vector on time. The trapezoid rule runs over the samples
    inside the window, with both ends interpolated. A supply that sinks net
    charge is refused, because it points to a sign or wiring error.
    """
    if set(currents) != set(voltages) or not currents:
        raise EnergyError(f"supplies with currents {sorted(currents)} and with voltages "
                          f"{sorted(voltages)} must be the same, non-empty set")
    time, grid = _window(time, t0, t1)
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise EnergyError(f"bits must be a positive integer, not {bits!r}")

    charge, supply_pj = {}, {}
    for name, current in currents.items():
        current = _finite(current, f"current {name}")
        voltage = _finite(voltages[name], f"voltage {name}")
        if current.shape != time.shape or voltage.shape not in ((), time.shape):
            raise EnergyError(f"supply {name} does not match time {time.shape}")
        if np.any(voltage <= 0):
            raise EnergyError(f"supply {name} has a voltage at or below zero")

        # Integrate delivered charge and energy
        delivered = -np.interp(grid, time, current)
        level = np.interp(grid, time, voltage) if voltage.ndim else np.full(grid.shape, voltage)
        charge[name] = float(np.trapezoid(delivered, grid))
        supply_pj[name] = float(np.trapezoid(delivered * level, grid)) * 1e12
        if charge[name] < 0:
            raise EnergyError(f"supply {name} sinks {-charge[name]:.6g} C net; "
                              "check the sign and the source orientation")

    energy_pj = sum(supply_pj.values())
    return Energy(energy_pj=energy_pj, pj_per_bit=energy_pj / bits, bits=int(bits),
                  charge=charge, supply_pj=supply_pj)


def dissipated_energy(time, voltage, current, t0, t1):
    """Energy in pJ dissipated over [t0, t1] in an element with this voltage across it and this
    current through it, the current flowing from its + to its - terminal.

    The trapezoid rule runs over v*i on the samples inside the window, with both ends
    interpolated. An element that delivers net energy is refused, because a passive one cannot.
    """
    time, grid = _window(time, t0, t1)
    voltage = _finite(voltage, "voltage")
    current = _finite(current, "current")
    if voltage.shape != time.shape or current.shape != time.shape:
        raise EnergyError(f"voltage {voltage.shape} and current {current.shape} do not match time {time.shape}")

    # Integrate v*i on the window grid
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    energy = float(np.trapezoid(power, grid))
    if energy < 0:
        raise EnergyError(f"the element delivers {-energy:.6g} J net; check the current's direction")
    return energy * 1e12


def source_energy(time, voltages, currents, t0, t1):
    """Energy in pJ that each bench source delivers over [t0, t1], by source name.

    voltages maps each source to the voltage at its output and currents to the current that it
    drives out of that output into its load. The figure is the bench source's delivered power,
    the integral of v*i, with the trapezoid rule over the samples inside the window and both ends
    interpolated. The source stands for a push-pull driver between VDD and ground, which draws
    from VDD the charge that it sources while high, so for a source switching between 0 and VDD
    the figure is that charge times VDD. A source that absorbs net energy is refused, because a
    driver into a passive load cannot.
    """
    if set(currents) != set(voltages) or not currents:
        raise EnergyError(f"sources with voltages {sorted(voltages)} and with currents "
                          f"{sorted(currents)} must be the same, non-empty set")
    time, grid = _window(time, t0, t1)
    delivered = {}
    for name in voltages:
        if currents[name] is None:
            raise EnergyError(f"source {name} has no current")
        voltage = _finite(voltages[name], f"voltage {name}")
        current = _finite(currents[name], f"current {name}")
        if voltage.shape != time.shape or current.shape != time.shape:
            raise EnergyError(f"source {name} does not match time {time.shape}")

        # Integrate v*i on the window grid
        power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
        delivered[name] = float(np.trapezoid(power, grid)) * 1e12
        if delivered[name] < 0:
            raise EnergyError(f"source {name} absorbs {-delivered[name]:.6g} pJ net; "
                              "check the current's direction")
    return delivered


def with_dissipation(used, name, energy_pj):
    """used with the energy of a bench-driven part added under its own name."""
    if name in used.supply_pj:
        raise EnergyError(f"{name} is already counted")
    if not np.isfinite(energy_pj) or energy_pj < 0:
        raise EnergyError(f"energy {energy_pj!r} pJ of {name} is not a finite positive number")
    total = used.energy_pj + energy_pj
    return Energy(energy_pj=total, pj_per_bit=total / used.bits, bits=used.bits, charge=dict(used.charge),
                  supply_pj={**used.supply_pj, name: float(energy_pj)})


def _window(time, t0, t1):
    """time as a checked array, and the grid of its samples inside [t0, t1] with both ends."""
    time = _finite(time, "time")
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise EnergyError("time must be a monotonic 1-D array of at least two points")
    if not (np.isfinite(t0) and np.isfinite(t1) and t0 < t1):
        raise EnergyError(f"window {t0:.6g} s to {t1:.6g} s is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise EnergyError(f"window {t0:.6g} s to {t1:.6g} s leaves the data "
                          f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > t0) & (time < t1)
    return time, np.concatenate([[t0], time[inside], [t1]])


def _finite(values, label):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise EnergyError(f"{label} holds NaN or infinite values")
    return values
