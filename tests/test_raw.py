"""Raw file reader tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cosfex.raw import RawError, crossings, interpolate, read_raw

CASES = Path(__file__).parent / "cases"
TAU = 10e-12
SLOPE = 0.7 / 10e-12


def rc_step(t):
    """Exact response of the RC step deck (1k, 10f, 10 ps ramp to 0.7 V from 10 ps)."""
    t = np.asarray(t) - 10e-12
    ramp = SLOPE * (t - TAU + TAU * np.exp(-t / TAU))
    end = SLOPE * TAU * math.exp(-1.0)
    settle = 0.7 - (0.7 - end) * np.exp(-(t - 10e-12) / TAU)
    return np.where(t < 0, 0.0, np.where(t < 10e-12, ramp, settle))


def write_raw(path, names, table, binary=True, points=None, flags="real"):
    """Write a raw file in ngspice's layout, time first."""
    table = np.asarray(table, dtype=float)
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis",
              f"Flags: {flags}", f"No. Variables: {len(names)}",
              f"No. Points: {len(table) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    if binary:
        data = "\n".join(header + ["Binary:"]).encode() + b"\n" + table.astype("<f8").tobytes()
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f" {index}\t{row[0]:.15e}")
            rows += [f"\t{value:.15e}" for value in row[1:]]
            rows.append("")
        data = "\n".join(header + ["Values:"] + rows).encode()
    Path(path).write_bytes(data)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Run the RC step deck once, writing rc_step.raw and an ASCII copy."""
    assert shutil.which("ngspice"), "ngspice is needed on PATH"
    folder = tmp_path_factory.mktemp("rc_step")
    deck = (CASES / "rc_step.sp").read_text().replace(
        "write rc_step.raw", "write rc_step.raw\nset filetype=ascii\nwrite rc_ascii.raw")
    (folder / "rc_step.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def test_ngspice_raw_matches_rc_response(simulated):
    time, vectors = read_raw(simulated / "rc_step.raw")
    print(f"rc_step.raw: {time.size} points to {time[-1]:.3g} s, {sorted(vectors)}")
    assert sorted(vectors) == ["i(vdd)", "i(vin)", "v(in)", "v(vdd)", "v(xlane.out)"]
    assert time[0] == 0 and time[-1] == pytest.approx(60e-12)

    # Check the ramp, the RC node and the supply current
    assert interpolate(time, vectors["v(in)"], [5e-12, 15e-12, 40e-12]) == pytest.approx(
        [0.0, 0.35, 0.7], abs=1e-12)
    at = np.array([15e-12, 22e-12, 30e-12, 60e-12])
    assert interpolate(time, vectors["v(xlane.out)"], at) == pytest.approx(rc_step(at), abs=1e-3)
    assert vectors["I(Vdd)"] == pytest.approx(-0.7e-3)
    assert crossings(time, vectors["v(in)"], 0.35, "rising") == pytest.approx([15e-12])
    crossing = crossings(time, vectors["v(xlane.out)"], 0.35, "rising")
    expected = 20e-12 + TAU * math.log((0.7 - SLOPE * TAU * math.exp(-1.0)) / 0.35)
    print(f"v(xlane.out) crosses 0.35 V at {crossing[0] * 1e12:.3f} ps, "
          f"exact {expected * 1e12:.3f} ps")
    assert crossing == pytest.approx([expected], abs=0.05e-12)
    assert crossings(time, vectors["v(xlane.out)"], 0.35, "falling").size == 0


def test_ngspice_binary_and_ascii_agree(simulated):
    time, vectors = read_raw(simulated / "rc_step.raw")
    ascii_time, ascii_vectors = read_raw(simulated / "rc_ascii.raw", names=["V(XLANE.OUT)"])
    print(f"ngspice wrote {time.size} points, binary and ASCII")
    assert list(ascii_vectors) == ["v(xlane.out)"]
    assert ascii_time == pytest.approx(time, rel=1e-14)
    assert ascii_vectors["v(xlane.out)"] == pytest.approx(vectors["v(xlane.out)"], abs=1e-15)


@pytest.mark.parametrize("binary", [True, False])
def test_built_file_reads_back(tmp_path, binary):
    table = np.array([[0.0, 0.1, -1e-3], [1e-12, 0.4, -2e-3], [3e-12, 0.2, -1.5e-3]])
    write_raw(tmp_path / "built.raw", ["time", "v(a)", "i(vdd)"], table, binary=binary)
    time, vectors = read_raw(tmp_path / "built.raw")
    assert time == pytest.approx(table[:, 0], abs=0)
    assert vectors["v(a)"] == pytest.approx(table[:, 1], rel=1e-15)
    assert vectors["i(vdd)"] == pytest.approx(table[:, 2], rel=1e-15)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file_raises(tmp_path, binary):
    table = np.column_stack([np.arange(10) * 1e-12, np.linspace(0, 1, 10)])
    write_raw(tmp_path / "whole.raw", ["time", "v(a)"], table, binary=binary)
    data = (tmp_path / "whole.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-30])
    with pytest.raises(RawError, match="truncated"):
        read_raw(tmp_path / "cut.raw")


def test_garbled_files_raise(simulated, tmp_path):
    data = (simulated / "rc_step.raw").read_bytes()
    (tmp_path / "points.raw").write_bytes(data.replace(b"No. Points: 75", b"No. Points: x5"))
    with pytest.raises(RawError, match="garbled header"):
        read_raw(tmp_path / "points.raw")
    (tmp_path / "header.raw").write_bytes(data.replace(b"Variables:\n", b"Variables\n", 1))
    with pytest.raises(RawError):
        read_raw(tmp_path / "header.raw")
    (tmp_path / "noise.raw").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawError):
        read_raw(tmp_path / "noise.raw")
    write_raw(tmp_path / "complex.raw", ["time", "v(a)"], [[0, 1], [1, 2]], flags="complex")
    with pytest.raises(RawError, match="not real"):
        read_raw(tmp_path / "complex.raw")


def test_missing_vector_raises(simulated):
    with pytest.raises(RawError, match=r"no vector v\(rx_in\)"):
        read_raw(simulated / "rc_step.raw", names=["v(xlane.out)", "v(rx_in)"])
    _, vectors = read_raw(simulated / "rc_step.raw")
    with pytest.raises(RawError, match="no vector"):
        vectors["v(xlane.rx_in)"]


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_value_raises(tmp_path, bad):
    table = np.array([[0.0, 0.1], [1e-12, bad], [2e-12, 0.3]])
    write_raw(tmp_path / "bad.raw", ["time", "v(a)"], table)
    with pytest.raises(RawError, match=r"v\(a\) is not finite at point 1"):
        read_raw(tmp_path / "bad.raw")


def test_time_going_back_raises(tmp_path):
    table = np.array([[0.0, 0.1], [2e-12, 0.2], [1e-12, 0.3]])
    write_raw(tmp_path / "back.raw", ["time", "v(a)"], table)
    with pytest.raises(RawError, match="time goes back at point 2"):
        read_raw(tmp_path / "back.raw")


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-12
    values = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert crossings(time, values, 0.25, "rising") == pytest.approx([0.25e-12, 2.5e-12])
    assert crossings(time, values, 0.25, "falling") == pytest.approx([1.75e-12])
    assert crossings(time, values, 0.5, "rising") == pytest.approx([0.5e-12, 3e-12])
    with pytest.raises(ValueError):
        crossings(time, values, 0.5, "up")


def test_interpolate_outside_or_nan_raises():
    time = np.array([0.0, 1e-12, 2e-12])
    values = np.array([0.0, 1.0, 0.0])
    assert interpolate(time, values, [0.5e-12, 1.5e-12]) == pytest.approx([0.5, 0.5])
    with pytest.raises(RawError, match="outside"):
        interpolate(time, values, [2.5e-12])
    with pytest.raises(RawError, match="not finite"):
        interpolate(time, [0.0, np.nan, 0.0], [0.5e-12])
