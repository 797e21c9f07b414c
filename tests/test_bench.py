"""Model bench: patterns, statistical margin and parameter files"""

import math
import os
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from cosfex import bench
from cosfex.codes import Codes
from cosfex.model import Link, Parameters

Q_1E12 = 7.0345


def lfsr31(count, seed):
    state = [(seed >> index) & 1 for index in range(31)]
    out = []
    for _ in range(count):
        bit = state[-31] ^ state[-28]
        state.append(bit)
        out.append(bit)
    return state[:31] + out


def test_prbs31_follows_its_polynomial():
    print("checking b[n] = b[n-31] xor b[n-28] against a plain shift register")
    bits = bench.prbs31(400, 0x1234567)
    assert list(bits) == lfsr31(400 - 31, 0x1234567)
    assert 0.45 < bench.prbs31(20000).mean() < 0.55
    with pytest.raises(ValueError):
        bench.prbs31(10, 0)


def flat_parameters():
    """No ISI worth the name: a 2 ps edge, no tail, zero offsets."""
    offsets = {slicer: [0.0] * 63 for slicer in ("ehi", "elo", "ohi", "olo", "err")}
    return Parameters.synthetic(tail=0.0, edge_sigma=2e-12, offsets=offsets)


def centred_delay_code(parameters):
    peak = bench.pulse_peak(parameters)
    phases = [(parameters.tx_launch + peak - delay - parameters.aperture) % parameters.ui
              for delay in parameters.sampling_delay]
    return int(np.argmin([min(phase, parameters.ui - phase) for phase in phases]))


def test_pulse_peak_of_the_synthetic_channel():
    parameters = Parameters.synthetic(tail=0.0)
    assert bench.pulse_peak(parameters) == pytest.approx(130e-12 + 62.5e-12 / 2, abs=1.5e-12)


def test_margin_of_a_flat_eye_is_its_opening_less_seven_sigma():
    print("flat eye: every margin is its distance to the trip point less 7.03 sigma")
    parameters = flat_parameters()
    codes = Codes(delay=centred_delay_code(parameters), thr_hi=40, thr_lo=24,
                  cancel_left=7, cancel_right=7)
    low, high = parameters.rx_low, parameters.rx_low + parameters.swing
    worst, margins = bench.vmargin(parameters, codes, count=4096)
    expected = {
        "ehi_up": high - parameters.dac_levels[40], "ehi_down": parameters.dac_levels[40] - low,
        "elo_up": high - parameters.dac_levels[24], "elo_down": parameters.dac_levels[24] - low,
    }
    for name, opening in expected.items():
        print(f"{name}: {margins[name] * 1e3:.2f} mV against {(opening - Q_1E12 * 1e-3) * 1e3:.2f} mV")
        assert margins[name] == pytest.approx(opening - Q_1E12 * 1e-3, abs=0.1e-3)
    assert worst == pytest.approx(min(expected.values()) - Q_1E12 * 1e-3, abs=0.1e-3)

    # twice the noise costs seven more millivolts
    double, _ = bench.vmargin(parameters, codes, count=4096, noise=2e-3)
    assert worst - double == pytest.approx(Q_1E12 * 1e-3, abs=0.1e-3)


def test_jitter_costs_margin_only_on_a_slope():
    parameters = flat_parameters()
    code = centred_delay_code(parameters)
    codes = Codes(delay=code, thr_hi=36, thr_lo=28, cancel_left=7, cancel_right=7)
    centre, _ = bench.vmargin(parameters, codes, count=2048, jitter=5e-12)
    still, _ = bench.vmargin(parameters, codes, count=2048, jitter=0.0)
    assert centre == pytest.approx(still, abs=0.05e-3)
    # 17 codes of 1.6 ps put the instants 4 ps, two edge sigmas, inside the eye's edge
    moved = code + 17 if code + 17 <= 63 else code - 17
    edge = Codes(delay=moved, thr_hi=36, thr_lo=28, cancel_left=7, cancel_right=7)
    slow, _ = bench.vmargin(parameters, edge, count=2048, jitter=0.0)
    shaken, _ = bench.vmargin(parameters, edge, count=2048, jitter=5e-12)
    assert shaken < slow - 1e-3


def test_offsets_and_sides_pick_the_worst_margin():
    parameters = flat_parameters()
    codes = Codes(delay=centred_delay_code(parameters), thr_hi=36, thr_lo=28, cancel_left=7, cancel_right=7)
    _, plain = bench.vmargin(parameters, codes, count=2048)
    for slicer, shift in (("ohi", 5e-3), ("elo", -5e-3)):
        offsets = {name: [0.0] * 63 for name in ("ehi", "elo", "ohi", "olo", "err")}
        offsets[slicer] = [shift] * 63
        moved = Parameters.synthetic(tail=0.0, edge_sigma=2e-12, offsets=offsets)
        worst, margins = bench.vmargin(moved, codes, count=2048)
        side = "up" if shift > 0 else "down"
        print(f"{slicer} offset {shift * 1e3:+.0f} mV: {side} margin {margins[f'{slicer}_{side}'] * 1e3:.2f} mV")
        assert margins[f"{slicer}_{side}"] == pytest.approx(plain[f"{slicer}_{side}"] - 5e-3, abs=0.05e-3)
        assert worst == pytest.approx(min(margins.values()))


def test_closed_eye_gives_a_negative_margin():
    parameters = flat_parameters()
    codes = Codes(delay=centred_delay_code(parameters), thr_hi=63, thr_lo=28, cancel_left=7, cancel_right=7)
    worst, margins = bench.vmargin(parameters, codes, count=2048)
    assert margins["ehi_up"] < 0
    assert worst == margins["ehi_up"] or worst < margins["ehi_up"]


def test_model_bench_reports_a_training_miss_through_its_figures(monkeypatch, tmp_path, capsys):
    print("bench model prints a training miss as its bounds and puts the project on the simulator's path")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for name, value in (("PROCESS", "tt"), ("VDD", "0.7"), ("TEMP", "25"), ("RES_SCALE", "1"),
                        ("CAP_SCALE", "1"), ("WIRE_SCALE", "1"), ("HEADER", str(tmp_path / "h")),
                        ("NETLIST", str(tmp_path / "n")), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("PYTHONPATH", "elsewhere")
    monkeypatch.setattr(bench, "run_model", lambda corner, report=print: Parameters.synthetic())

    from cosfex import train as training
    seen = {}

    def missed(parameters):
        seen["path"] = os.environ["PYTHONPATH"].split(os.pathsep)
        return SimpleNamespace(failures=["train_tt: training did not reach error-free data within 22 us"],
                               codes=Codes(), train_us=training.TRAIN_BOUND_US,
                               wake_words=training.WAKE_BOUND_WORDS, cpu_seconds=1.0)

    monkeypatch.setattr(training, "train", missed)
    monkeypatch.setattr(bench, "SCAN_BITS", 256)
    assert bench.main(["model"]) == 0
    assert (tmp_path / "margin_scan.png").stat().st_size > 0
    out = capsys.readouterr().out
    assert seen["path"][0] == str(bench.ROOT) and "elsewhere" in seen["path"]
    assert "bench: training: train_tt: training did not reach error-free data" in out
    assert f"train_us = {training.TRAIN_BOUND_US:.4f}" in out
    assert f"wake_words = {training.WAKE_BOUND_WORDS:.4f}" in out


def test_margin_scan_is_open_inside_the_eye_and_closed_far_outside():
    print("margin scan: the synthetic eye is error-free at its best delay and fails 40 codes off its thresholds")
    parameters = Parameters.synthetic("tt")
    codes = Codes(delay=20)
    shifts, errors = bench.margin_scan(parameters, codes, count=512, steps=40)
    assert errors.shape == (64, 81) and math.isclose(shifts[-1], 40 * parameters.vdd / 128)
    centre = errors[:, 40]
    assert np.any(centre == 0) and np.any(centre > 0)
    assert np.all(errors[:, 0] > 0) and np.all(errors[:, -1] > 0)


def test_export_writes_each_corner_with_its_command(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CASES", tmp_path / "cases")
    (tmp_path / "cases").mkdir()
    runs = tmp_path / "signoff"
    for corner in bench.CORNERS:
        folder = runs / "cosfex.sim.model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        Parameters.synthetic(corner=corner).to_json(folder / f"model_{corner}.json")
    assert bench.export(runs) == 0
    for corner in bench.CORNERS:
        written = Parameters.from_json(tmp_path / "cases" / f"model_{corner}.json")
        assert written.corner == corner
        assert f"--corner {corner}" in written.generated_by
        assert bench.EXPORT_COMMAND in written.generated_by


def test_export_fails_on_a_missing_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "CASES", tmp_path)
    folder = tmp_path / "signoff" / "x" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    Parameters.synthetic().to_json(folder / "model_tt.json")
    assert bench.export(tmp_path / "signoff") == 1


def test_gaussian_tail():
    assert bench.gaussian_tail(np.array([0.0]))[0] == pytest.approx(0.5)
    assert bench.gaussian_tail(np.array([Q_1E12]))[0] == pytest.approx(1e-12, rel=1e-3)
    assert math.isclose(bench.margin_at(np.full(10, 0.01), np.full(10, 1e-3)), 0.01 - Q_1E12 * 1e-3,
                        abs_tol=1e-6)


def test_model_eye_of_a_flat_channel_is_its_swing():
    print("no ISI and the canceller at its match: the conditioned eye is the swing less 2 h1")
    parameters = flat_parameters()
    code = centred_delay_code(parameters)
    rng = np.random.default_rng(3)
    victim, left, right = (rng.integers(0, 2, 700).astype(np.uint8) for _ in range(3))
    for hi, lo in ((32, 32), (36, 28)):
        codes = Codes(delay=code, thr_hi=hi, thr_lo=lo, cancel_left=7, cancel_right=7)
        eye = bench.model_eye(parameters, codes, victim, left, right, first=40, count=600)
        h1 = (parameters.dac_levels[hi] - parameters.dac_levels[lo]) / 2
        print(f"h1 {h1 * 1e3:.2f} mV: eye {eye.height * 1e3:.2f} mV, width {eye.width:.3f} UI")
        assert eye.height == pytest.approx(parameters.swing - 2 * h1, abs=0.2e-3)

    # on slower edges the FEXT reaches the instants, and the canceller at its match removes it
    slow = Parameters.synthetic(tail=0.0)
    code = centred_delay_code(slow)
    heights = {cancel: bench.model_eye(slow, Codes(delay=code, cancel_left=cancel, cancel_right=cancel),
                                       victim, left, right, first=40, count=600).height
               for cancel in (0, 7)}
    print(f"slow edges: eye {heights[0] * 1e3:.2f} mV with the canceller off, {heights[7] * 1e3:.2f} mV at its match")
    assert heights[7] > heights[0] + 5e-3


def test_lane_mode_compares_the_model_eye_with_the_transistor_eye(monkeypatch, tmp_path):
    print("a stand-in transistor lane whose eye is 10% taller than the model's, centred 1.5 ps off")
    import sys
    import types

    parameters = flat_parameters()
    codes = Codes(delay=centred_delay_code(parameters), thr_hi=36, thr_lo=28, cancel_left=7, cancel_right=7)
    rng = np.random.default_rng(5)
    victim, left, right = (rng.integers(0, 2, 400).astype(np.uint8) for _ in range(3))
    module = types.ModuleType("cosfex.lane")
    module.FIRST_WORD, module.SETTLE, module.EYE_UI = 0.78e-9, 2.5e-9, 258
    first_bit = parameters.tx_launch
    start = first_bit + module.SETTLE
    base = parameters.sampling_delay[codes.delay] + parameters.aperture
    first = int(math.ceil((start - base) / parameters.ui))
    count = int(math.ceil((start + 258 * parameters.ui - base) / parameters.ui)) - first
    expected = bench.model_eye(parameters, codes, victim, left, right, first, count).height
    state = {"height": 1.1 * expected}
    module.Timing = lambda tx_launch, aperture: types.SimpleNamespace(tx_launch=tx_launch, aperture=aperture,
                                                                       wck_phase=0.0)

    def simulate(corner, codes, timing):
        assert timing.tx_launch == pytest.approx(parameters.tx_launch - module.FIRST_WORD)
        assert timing.aperture == parameters.aperture
        stim = types.SimpleNamespace(first_bit=module.FIRST_WORD + timing.tx_launch, victim=victim,
                                     left=left, right=right)
        return stim, types.SimpleNamespace(raw=None, cpu_seconds=1000.0)

    module.simulate = simulate
    module.measure = lambda vdd, timing, stim, raw: types.SimpleNamespace(
        eye=types.SimpleNamespace(height=state["height"], width=0.5, centre_even=1.5e-12, centre_odd=-0.5e-12))
    module.report = lambda result, codes, alone, vdd: print("lane figures")
    monkeypatch.setitem(sys.modules, "cosfex.lane", module)
    monkeypatch.setattr("cosfex.lane", module, raising=False)
    plotted = []
    monkeypatch.setattr(bench, "plot_eye", lambda eye, path: plotted.append(path))
    corner = types.SimpleNamespace(vdd=0.7, folder=tmp_path)
    figures = bench.run_lane(corner, parameters, codes)
    assert plotted == [tmp_path / "eye.png"]
    print(f"eye_height_error_pct {figures['eye_height_error_pct']:.2f}, phase_error_ps {figures['phase_error_ps']:.2f}")
    assert figures["eye_height_error_pct"] == pytest.approx(100 * 0.1 / 1.1, abs=0.05)
    assert figures["phase_error_ps"] == pytest.approx(1.5)

    state["height"] = -0.01
    with pytest.raises(bench.BenchError):
        bench.run_lane(corner, parameters, codes)


def test_lane_mode_without_the_lane_runner_fails(monkeypatch):
    import sys
    import types

    monkeypatch.setitem(sys.modules, "cosfex.lane", types.ModuleType("cosfex.lane"))
    monkeypatch.setattr("cosfex.lane", sys.modules["cosfex.lane"], raising=False)
    with pytest.raises(bench.BenchError):
        bench.run_lane(None, flat_parameters(), Codes())


def test_trained_codes_file_reads_back(tmp_path):
    from cosfex import lane

    codes = Codes(thr_hi=37, thr_lo=27, delay=41, cancel_left=-3, cancel_right=9).with_trim(ehi=-7, olo=2)
    timing = lane.Timing(tx_launch=0.51e-9, aperture=5.5e-12)
    bench.write_codes(tmp_path / "codes.json", codes, timing)
    assert bench.read_codes(tmp_path / "codes.json") == (codes, timing)


def test_lane_takes_the_calibrated_driver_and_termination_codes():
    parameters = Parameters.synthetic("ss")
    parameters.driver_pd_code, parameters.driver_pu_code, parameters.termination_code = 23, 26, 27
    trained = Codes(thr_hi=39, thr_lo=25, delay=29, cancel_left=2)
    assert bench.lane_codes(parameters, trained) == replace(trained, driver_pd=23, driver_pu=26, termination=27)
