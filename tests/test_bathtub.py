"""Model bathtub curves"""

import json

import numpy as np
import pytest

from cosfex import bathtub, bench
from cosfex.codes import Codes
from cosfex.model import Parameters

Q_1E12 = 7.0345


def flat_parameters():
    offsets = {slicer: [0.0] * 63 for slicer in ("ehi", "elo", "ohi", "olo", "err")}
    return Parameters.synthetic(tail=0.0, edge_sigma=2e-12, offsets=offsets)


def centred_codes(parameters, hi=40, lo=24):
    peak = bench.pulse_peak(parameters)
    phases = [(parameters.tx_launch + peak - delay - parameters.aperture) % parameters.ui
              for delay in parameters.sampling_delay]
    delay = int(np.argmin([min(phase, parameters.ui - phase) for phase in phases]))
    return Codes(delay=delay, thr_hi=hi, thr_lo=lo, cancel_left=7, cancel_right=7)


def test_tail_is_the_gaussian_q_function():
    rates = bathtub.tail([0.0, Q_1E12, 40.0, -40.0])
    assert rates[0] == pytest.approx(0.5)
    assert rates[1] == pytest.approx(1e-12, rel=1e-3)
    assert rates[2] == 0.0 and rates[3] == 1.0


def test_a_raised_trip_point_costs_the_ones():
    print("a one 5 mV above and a zero 3 mV below the trip point, 1 mV noise, trip moved up 2 mV")
    volts, trip = np.array([0.505, 0.497]), np.full(2, 0.5)
    current, slope = np.array([1, 0]), np.zeros(2)
    rate = bathtub.error_rate(volts, slope, trip, current, shift=2e-3, noise=1e-3, jitter=0.0)
    expected = (bathtub.tail([3.0])[0] + bathtub.tail([5.0])[0]) / 2
    assert rate == pytest.approx(expected, rel=1e-9)
    lowered = bathtub.error_rate(volts, slope, trip, current, shift=-2e-3, noise=1e-3, jitter=0.0)
    assert lowered == pytest.approx((bathtub.tail([7.0])[0] + bathtub.tail([1.0])[0]) / 2, rel=1e-9)


def test_jitter_counts_only_through_the_slope():
    volts, trip, current = np.array([0.505]), np.array([0.5]), np.array([1])
    still = bathtub.error_rate(volts, np.zeros(1), trip, current, noise=1e-3, jitter=2e-12)
    steep = bathtub.error_rate(volts, np.array([1e9]), trip, current, noise=1e-3, jitter=2e-12)
    assert still == pytest.approx(bathtub.tail([5.0])[0])
    assert steep == pytest.approx(bathtub.tail([5.0 / np.sqrt(5.0)])[0])


def test_voltage_opening_of_a_flat_eye_matches_vmargin():
    print("flat eye: the threshold bathtub crosses 1e-12 where vmargin puts the worst side of each slicer")
    parameters = flat_parameters()
    codes = centred_codes(parameters)
    shifts, rates = bathtub.voltage_curve(parameters, codes, count=2048, step=0.25e-3)
    low, high = bathtub.opening(shifts, rates)
    _, margins = bench.vmargin(parameters, codes, count=2048)
    up = min(margins["ehi_up"], margins["ohi_up"], margins["elo_up"], margins["olo_up"])
    down = min(margins["ehi_down"], margins["ohi_down"], margins["elo_down"], margins["olo_down"])
    print(f"opening {low * 1e3:+.2f} to {high * 1e3:+.2f} mV, vmargin down {down * 1e3:.2f} up {up * 1e3:.2f} mV")
    assert high == pytest.approx(up, abs=0.5e-3)
    assert low == pytest.approx(-down, abs=0.5e-3)


def test_phase_bathtub_is_open_at_the_centre_and_narrows_with_jitter():
    parameters = flat_parameters()
    codes = centred_codes(parameters, 36, 28)
    phases, calm = bathtub.phase_curve(parameters, codes, count=1024, jitter=0.5e-12)
    _, shaken = bathtub.phase_curve(parameters, codes, count=1024, jitter=4e-12)
    calm_low, calm_high = bathtub.opening(phases, calm)
    shaken_low, shaken_high = bathtub.opening(phases, shaken)
    print(f"0.5 ps: {calm_low * 1e12:+.0f} to {calm_high * 1e12:+.0f} ps, "
          f"4 ps: {shaken_low * 1e12:+.0f} to {shaken_high * 1e12:+.0f} ps")
    assert calm[0] > 1e-3 and calm[-1] > 1e-3
    assert calm_high - calm_low > 0.5 * parameters.ui
    assert shaken_high - shaken_low <= calm_high - calm_low - 2e-12


def test_opening_is_none_when_closed_at_zero():
    assert bathtub.opening([-1.0, 0.0, 1.0], [0.5, 1e-3, 0.5]) is None
    assert bathtub.opening([-1.0, 0.0, 1.0, 2.0], [0.5, 0.0, 0.0, 0.5]) == (0.0, 1.0)


def test_write_leaves_data_and_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(bathtub, "PHASE_BITS", 512)
    monkeypatch.setattr(bathtub, "VOLTAGE_BITS", 1024)
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2.0")
    parameters = flat_parameters()
    lines = []
    bathtub.write(parameters, centred_codes(parameters), tmp_path, report=lines.append)
    curves = json.loads((tmp_path / "bathtub.json").read_text())
    assert curves["noise_v"] == 1e-3 and curves["jitter_s"] == 0.5e-12
    assert curves["run"] == "bench model at tt, wire_scale 2"
    assert (tmp_path / "bathtub.png").stat().st_size > 0
    assert any(line.startswith("bathtub: phase opening at 1e-12") for line in lines)
