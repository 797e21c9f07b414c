"""ngspice raw files"""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    """A raw file, or a vector taken from it, cannot be used."""


class Vectors(dict):
    """Vectors by lower-case name. A missing name raises RawError."""

    def __missing__(self, name):
        if isinstance(name, str) and name.lower() in self:
            return self[name.lower()]
        raise RawError(f"no vector {name!r}; there are {', '.join(sorted(self))}")


def read_raw(path, names=None):
    """Read the transient plot of an ngspice raw file, binary or ASCII.

    Returns (time, vectors). Vectors maps the lower-case vector names
    (e.g. ``v(xlane.rx_in)``, ``i(vdd)``) to arrays. With names given, only
    those are returned and each must exist.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from error

    plots = _parse_plots(data, path)
    transient = [plot for plot in plots if plot["plotname"].lower().startswith("transient")]
    if len(transient) != 1:
        found = ", ".join(repr(plot["plotname"]) for plot in plots)
        raise RawError(f"{path}: needs exactly one transient plot, found {found}")
    plot = transient[0]

    variables = plot["variables"]
    if variables[0] != "time":
        raise RawError(f"{path}: the scale is {variables[0]!r}, not time")
    table = plot["values"]
    time = np.ascontiguousarray(table[:, 0])

    # Pick the vectors
    if names is None:
        wanted = variables[1:]
    else:
        wanted = [name.lower() for name in names]
        missing = [name for name in wanted if name not in variables[1:]]
        if missing:
            raise RawError(f"{path}: no vector {', '.join(missing)}; "
                           f"there are {', '.join(variables[1:])}")
    vectors = Vectors()
    for name in wanted:
        vectors[name] = np.ascontiguousarray(table[:, variables.index(name)])

    # Check values and time axis
    for name, values in [("time", time), *vectors.items()]:
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise RawError(f"{path}: {name} is not finite at point {bad[0]} ({values[bad[0]]})")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        index = backwards[0]
        raise RawError(f"{path}: time goes back at point {index + 1} "
                       f"({time[index]:.6g} s to {time[index + 1]:.6g} s)")
    return time, vectors


def interpolate(time, values, at):
    """Linear interpolation of a vector at the given times, all inside the data."""
    time, values = _waveform(time, values)
    at = np.asarray(at, dtype=float)
    if not np.all(np.isfinite(at)):
        raise RawError("interpolation times are not finite")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise RawError(f"interpolation times {at.min():.6g} s to {at.max():.6g} s are outside "
                       f"the data ({time[0]:.6g} s to {time[-1]:.6g} s)")
    return np.interp(at, time, values)


def crossings(time, values, level, direction):
    """Times where a vector crosses level, 'rising' or 'falling', linearly interpolated.

    A sample exactly at the level counts as above it.
    """
    time, values = _waveform(time, values)
    above = values >= level
    if direction == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rising' or 'falling', not {direction!r}")
    start = values[index] - level
    fraction = start / (values[index] - values[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise RawError(f"time {time.shape} and values {values.shape} must be matching "
                       "1-D arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise RawError("time or values are not finite")
    if np.any(np.diff(time) < 0):
        raise RawError("time is not monotonic")
    return time, values


def _parse_plots(data, path):
    plots = []
    position = 0
    while True:
        # Skip blank space between plots
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
        if position >= len(data):
            break
        header, kind, position = _parse_header(data, position, path)
        points, variables = header["points"], header["variables"]

        if kind == "binary":
            size = points * len(variables) * 8
            if position + size > len(data):
                raise RawError(f"{path}: truncated, {len(data) - position} bytes of data "
                               f"where {size} are needed")
            table = np.frombuffer(data, dtype="<f8", count=points * len(variables),
                                  offset=position).reshape(points, len(variables))
            position += size
        else:
            end = data.find(b"\nTitle:", position)
            end = len(data) if end < 0 else end + 1
            table = _parse_ascii(data[position:end], points, len(variables), path)
            position = end
        plots.append({"plotname": header["plotname"], "variables": variables,
                      "values": table})
    if not plots:
        raise RawError(f"{path}: empty file")
    return plots


def _parse_header(data, position, path):
    fields = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if not line:
            continue
        if line in ("Binary:", "Values:"):
            kind = "binary" if line == "Binary:" else "ascii"
            break
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(variables)):
                raise RawError(f"{path}: garbled variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line!r}")
        fields[key.strip().lower()] = value.strip()
        in_variables = key.strip().lower() == "variables"

    # Check the header against itself
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields["flags"].lower().split()
        plotname = fields["plotname"]
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: garbled header ({error})") from error
    if "complex" in flags or "real" not in flags:
        raise RawError(f"{path}: plot {plotname!r} is not real data (flags {flags})")
    if count != len(variables) or count < 2 or points < 1:
        raise RawError(f"{path}: header lists {len(variables)} of {count} variables "
                       f"and {points} points")
    return {"plotname": plotname, "points": points, "variables": variables}, kind, position


def _parse_ascii(section, points, count, path):
    tokens = section.split()
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path}: {len(tokens)} values where {points * (count + 1)} are needed "
                       "(truncated or garbled)")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise RawError(f"{path}: garbled value ({error})") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise RawError(f"{path}: point numbers are out of sequence")
    return table[:, 1:]
