"""Channel runs in ngspice"""

import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

CHANNEL_DECK = Path(__file__).resolve().parents[1] / "channel" / "channel.sp"
PORT_OHM = 40.0
SOURCES = ("victim", "left", "right")


class NgspiceError(RuntimeError):
    """ngspice is missing, failed, or wrote no usable output."""


def run_ngspice(deck, folder):
    """Run one deck in batch mode from folder, with one thread, and return its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not on PATH") from error
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)

    # ngspice can abort with exit code 0, so the log is searched as well
    errors = [line for line in log.splitlines() if re.search(r"error|fatal", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:10]) or log[-2000:]
        raise NgspiceError(f"ngspice exit code {result.returncode}:\n{detail}")
    return log


def read_wrdata(path, names, complex_values):
    """Read named vectors from a wrdata file written with wr_vecnames and wr_singlescale.

    Returns (scale, vectors). Complex vectors take two columns (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"no output file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise NgspiceError(f"{path} holds no data")
    header = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise NgspiceError(f"{path} holds a value that is not a number") from error
    width = 1 + len(names) * (2 if complex_values else 1)
    if table.ndim != 2 or table.shape[1] != len(header) or len(header) != width:
        raise NgspiceError(f"{path} has {len(header)} columns, {width} expected")

    vectors = {}
    for index, name in enumerate(names):
        column = 1 + index * (2 if complex_values else 1)
        if header[column].lower() != name.lower():
            raise NgspiceError(f"{path} has no vector {name} (column {column} is {header[column]})")
        if complex_values:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column]
    return table[:, 0], vectors


def bench_ports(prefix, driven, drive="ac 2"):
    """Sources and 40 ohm ports around one channel_core.

    driven ('left', 'victim' or 'right') gets the source drive (e.g. a pulse),
    every other near end a 0 V source behind its 40 ohm.
    """
    lines = []
    for name, line in zip(("left", "victim", "right"), ("l", "v", "r")):
        source = drive if name == driven else ""
        lines += [
            f"V{prefix}_{line} {prefix}_{line}_s 0 dc 0 {source}".rstrip(),
            f"R{prefix}_{line}_s {prefix}_{line}_s {prefix}_{line}_in {PORT_OHM}",
            f"R{prefix}_{line}_load {prefix}_{line}_out 0 {PORT_OHM}",
        ]
    lines.append(f"X{prefix} {prefix}_l_in {prefix}_v_in {prefix}_r_in "
                 f"{prefix}_l_out {prefix}_v_out {prefix}_r_out 0 channel_core")
    return lines


def channel_ac(start=10e6, stop=40e9, points=4000, folder=None):
    """Victim S21 and FEXT from each neighbour of channel_core between 40 ohm ports.

    Each figure is the victim's far-end voltage over 1 V, with a 2 V source behind
    40 ohm on one near end. Returns frequency, s21, fext_left and fext_right.
    """
    # Build one channel_core for each driven line
    deck = ["* Channel ac", ".param cap_scale=1", f".include {CHANNEL_DECK}"]
    for driven in SOURCES:
        deck += bench_ports(driven, driven)
    names = [f"v({driven}_v_out)" for driven in SOURCES]
    deck += [
        ".control",
        f"ac lin {points} {start:g} {stop:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata ac.txt " + " ".join(names),
        ".endc",
        ".end",
    ]

    with tempfile.TemporaryDirectory() as scratch:
        where = Path(folder or scratch)
        run_ngspice("\n".join(deck) + "\n", where)
        frequency, vectors = read_wrdata(where / "ac.txt", names, complex_values=True)
    if len(frequency) != points or abs(frequency[-1] - stop) > 1e-6 * stop:
        raise NgspiceError(f"ac stopped at {frequency[-1]:g} Hz after {len(frequency)} points")
    return {
        "frequency": frequency,
        "s21": vectors["v(victim_v_out)"],
        "fext_left": vectors["v(left_v_out)"],
        "fext_right": vectors["v(right_v_out)"],
    }


def at(frequency, values, target):
    """Complex value at target, interpolated linearly in real and imaginary parts."""
    return np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag)


def db(value):
    return 20 * np.log10(np.abs(value))
